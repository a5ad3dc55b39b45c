# Sourced by ORFS after its final report (POST_FINAL_REPORT_TCL), with the
# extracted parasitics loaded.
#
# ORFS reports only the worst paths of the block, which need not pass through a
# latch. This writes the worst setup and hold paths into the latches' D pins
# and out of their Q pins at each corner, and the worst clock pulse width, to
# 6_latch_paths.rpt.
set filename $::env(REPORTS_DIR)/6_latch_paths.rpt
close [open $filename w]

proc latch_heading { filename text } {
  set fileId [open $filename a]
  puts $fileId "\n=========================================================================="
  puts $fileId $text
  puts $fileId "--------------------------------------------------------------------------"
  close $fileId
}

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    latch_heading $filename "corner $corner, path_delay $delay, into the latches"
    report_checks -corner $corner -path_delay $delay -to [get_pins lane*_lat/D] \
      -format full_clock_expanded -digits 3 >> $filename

    latch_heading $filename "corner $corner, path_delay $delay, out of the latches"
    report_checks -corner $corner -path_delay $delay -through [get_pins lane*_lat/Q] \
      -format full_clock_expanded -digits 3 >> $filename
  }
}

latch_heading $filename "worst clock pulse width of the block, over the corners"
report_check_types -min_pulse_width -verbose -digits 3 >> $filename
