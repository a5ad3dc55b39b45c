# ORFS configuration of the routed block, read by `make block` from the
# project's root (see the Makefile). KAPRI is the project's root, and the
# views come from build/, as now drawn and characterised.
export PLATFORM       = ihp-sg13g2
export DESIGN_NAME    = kapri_block
export DESIGN_NICKNAME = kapri_block

export VERILOG_FILES  = $(KAPRI)/block/kapri_block.v
export SDC_FILE       = $(KAPRI)/block/kapri_block.sdc

KAPRI_CELLS = kapri_c2_1 kapri_mc2_1 kapri_isinv_1 kapri_hqlat_1
export ADDITIONAL_LEFS = $(KAPRI)/build/lef/kapri_double.lef $(KAPRI_CELLS:%=$(KAPRI)/build/lef/%.lef)
export ADDITIONAL_GDS  = $(KAPRI_CELLS:%=$(KAPRI)/build/gds/%.gds)
# this platform ignores ADDITIONAL_LIBS (design review M2)
export ADDITIONAL_TYP_LIBS  = $(KAPRI)/build/lib/kapri_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(KAPRI)/build/lib/kapri_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(KAPRI)/build/lib/kapri_fast_1p32V_m40C.lib
# without CORNERS, OpenROAD reads the typical files alone and no hold check
# sees the fast Liberty (fresh review F2)
export CORNERS = slow fast
export ADDITIONAL_SITES = kapri_double

# the core is large enough for the platform's TopMetal power ring
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.8

# dense TopMetal1 straps, so that the rails' via stacks meet the row cells
export PDN_TCL = $(KAPRI)/block/pdn.tcl

# the detailed router's seed; placement has none and repeats without it
export OR_SEED = 1

# OpenROAD's dead-logic pass misreads the bus holders (see pre_floorplan.tcl)
export PRE_FLOORPLAN_TCL  = $(KAPRI)/block/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(KAPRI)/block/post_floorplan.tcl

# paths through the latches at each corner, beside ORFS's worst paths
export POST_FINAL_REPORT_TCL = $(KAPRI)/block/latch_paths.tcl
