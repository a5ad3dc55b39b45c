# Sourced by ORFS after its floorplan step (POST_FLOORPLAN_TCL); see
# pre_floorplan.tcl.
unset_dont_touch [get_nets lane*_y]
