# The platform's grid, with TopMetal1 straps every 7.56 um instead of every
# 37.8 um. Each strap drops a via stack with a Metal2 pad onto every rail it
# crosses, so most row-cell instances meet one on a VDD and a VSS rail, which
# is the hazard that rules Metal2 out of the rail band (design review F1).
# The added straps fall on the platform's own where they meet, on the same net.
source $::env(PLATFORM_DIR)/pdn.tcl
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {15.12} -offset {13.600} \
  -extend_to_core_ring
