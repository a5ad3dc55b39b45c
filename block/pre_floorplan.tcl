# Sourced by ORFS before its floorplan step (PRE_FLOORPLAN_TCL).
#
# eliminate_dead_logic in OpenROAD 26Q2 takes the inout pin of the kit's bus
# holder, sg13g2_sighold, as the driver of the net it holds. Walking back from
# the outputs it stops there, and removes the input-split inverter behind it,
# that cell's fan-in and the shift register. dont_touch on
# the held nets keeps them, and post_floorplan.tcl takes it off again so that
# the later steps may buffer and resize those nets as any other.
set_dont_touch [get_nets lane*_y]
