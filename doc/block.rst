The routed block
================

``make block`` has OpenROAD-flow-scripts (ORFS) place and route a small block on
the ihp-sg13g2 platform, with every row cell of the library beside kit cells.
signoff's routed check then runs the kit's DRC and LVS on its GDS. The block
exists to show that the cells place, abut, route and pass DRC and LVS in a real
block, at every Metal2 track offset they can meet (design review M1) and under
the via stacks that the power grid drops on the rails (fresh review F1), and
that paths through the latch are timed between kit flip-flops.

Netlist
-------

``python3 block/netlist.py`` writes block/kapri_block.v, which is committed with
it and checked against it by tests/test_blockplace.py. A shift register of 24
sg13g2_dfrbpq_1 feeds 12 lanes. Each lane i runs

===============  ===================================================================
instance         inputs
===============  ===================================================================
sg13g2_buf_1     s<2i>
sg13g2_inv_1     s<2i+1>
kapri_c2_1       the buffer and the inverter
kapri_mc2_1      A from kapri_c2_1, B from s<2i+2>
kapri_hqlat_1    D from kapri_mc2_1, CLK from clk
sg13g2_or2_1     kapri_hqlat_1 and hold
sg13g2_and2_1    kapri_hqlat_1 and the inverted hold
kapri_isinv_1    A from the OR gate, B from the AND gate
sg13g2_sighold   the output of kapri_isinv_1
sg13g2_dfrbpq_1  the output of kapri_isinv_1, to the output port q<i>
===============  ===================================================================

so every row cell has 12 instances. The input-split inverter is driven so that
A = 0 with B = 1, the input its Liberty excludes, cannot occur in a steady state:
while hold = 0 it inverts, and while hold = 1 it is off and the kit's bus holder
keeps its output. When the inverter's input rises, the AND gate may switch
before the OR gate, so a short overlap of A = 0 and B = 1 can still occur
during an edge.

Synthesis reads the latch from our Liberty, as it does the other row cells.
Its CLK is on the block's clock, so the clock tree buffers it together with
the flip-flops, and the outputs of kapri_c2_1 and kapri_mc2_1 are timed into
the latch's D with its input load seen by the resizer (review rows H4 and W6).
Names are flat, with no buses or escaped names. A new row cell joins each
lane. A test fails while a cell of the library is missing from the netlist,
block/config.mk or the Makefile, while block/blackbox.v exists, and while the
CLK of a latch is on a net other than the clock of block/kapri_block.sdc.

Flow
----

block/config.mk is read by ORFS from its own make in build/block/flow, and the
final views are copied to build/block.

==========================  ====================================================
setting                     value
==========================  ====================================================
ADDITIONAL_LEFS, _GDS       build/lef and build/gds, the views as now drawn
ADDITIONAL_TYP_LIBS         lib of typ_1p20V_25C (synthesis reads it)
ADDITIONAL_SLOW_LIBS        lib of slow_1p08V_125C
ADDITIONAL_FAST_LIBS        lib of fast_1p32V_m40C
CORNERS                     slow fast, without which OpenROAD reads the typical
                            files alone (fresh review F2)
ADDITIONAL_SITES            kapri_double
DIE_AREA, CORE_AREA         150 by 150 um, core from 20 to 130 um, room for the
                            platform's TopMetal power ring
PLACE_DENSITY               0.8
FILL_CELLS                  the platform's, sg13g2_fill_1, sg13g2_fill_2,
                            sg13g2_decap_4 and sg13g2_decap_8
PDN_TCL                     block/pdn.tcl, the platform's grid with TopMetal1
                            straps every 7.56 um instead of every 37.8 um
OR_SEED                     1, the detailed router's seed
POST_FINAL_REPORT_TCL       block/latch_paths.tcl, the paths through the
                            latches at each corner
NUM_CORES                   ``nproc``, set by the Makefile
clock                       10 ns, 20% of it as input and output delay
==========================  ====================================================

The platform ignores ADDITIONAL_LIBS (design review M2), so the three corner
files go in by their own keys. Placement in this flow takes no seed and came
out the same in every run, and OR_SEED fixes the router.

Where a TopMetal1 strap crosses a rail, the grid drops a via stack whose
Metal2 pad (1.84 by 0.29 um) sits on the rail whatever the cell holds there.
With the platform's straps only the two kapri_c2_1 under one strap met such a
stack. block/pdn.tcl sources the platform's grid and adds straps every 7.56 um,
alternately VDD and VSS, which fall on the platform's own where they meet, so
that each cell meets stacks on both its VDD and its VSS rails.

OpenROAD 26Q2's ``eliminate_dead_logic``, which ORFS runs first in its
floorplan step, takes the inout pin of sg13g2_sighold as the driver of the net
it holds. Walking back from the outputs it stops there and removed 73 of the 89
instances of a first eight-lane netlist: every input-split inverter, its
fan-in and the shift register. block/pre_floorplan.tcl sets ``dont_touch`` on
the held nets before that pass and block/post_floorplan.tcl takes it off after
the floorplan, so that the later steps may buffer and resize those nets as any
other. No cell or check was changed for it.

Timing through the latch
------------------------

The latches are clocked from clk, the clock of the flip-flops around them. A
bit that the shift register launches at a rising edge reaches D while the
latch is transparent, passes to Q and is held from the falling edge, half a
period later. The latch's long setup time (up to 1.74 ns in the slow Liberty)
therefore has the whole high phase, and the hold check at D is against the
falling edge half a period before the launch, so it cannot race. We did not
use an inverted clock, which would put the closing edge on the flip-flops'
launching edge, a hold race made worse by the inverter's delay, nor a
shift-register bit, which would need a generated clock in the SDC. The SDC
needs no exception.

OpenSTA times the latch as positive level-sensitive. Data that reaches D after
the rising edge borrows the difference from the latch, and the borrowed time is
handed to the path out of Q. OpenSTA then reports a slack of 0.000 on the path
into D, and the margin there is the borrow limit less the borrow. ORFS reports
only the worst paths of the block, so block/latch_paths.tcl writes the worst
setup and hold paths into and out of the latches at each corner, and the
block's worst clock pulse width, to 6_latch_paths.rpt in ORFS's reports
(build/block/flow/reports/ihp-sg13g2/kapri_block/base). The timing is read with
the parasitics that ORFS extracts from the routed block.

======  =====  =============  =============  ====================  ===========  =================  ==========
corner  check  startpoint     endpoint       latch arc (ns)        borrow (ns)  borrow limit (ns)  slack (ns)
======  =====  =============  =============  ====================  ===========  =================  ==========
slow    setup  shift23/CLK    lane11_lat/D   setup_falling, 1.132  0.849        3.786              0.000
slow    setup  lane4_lat/D    lane4_out/D    D to Q, 0.474         0.815 given                     8.123
slow    hold   shift16/CLK    lane7_lat/D    hold_falling, -0.106                                  5.742
slow    hold   lane5_lat/CLK  lane5_out/D    CLK to Q, 0.312                                       0.391
fast    setup  shift23/CLK    lane11_lat/D   setup_falling, 0.444  0.328        4.519              0.000
fast    setup  lane4_lat/D    lane4_out/D    D to Q, 0.179         0.314 given                     9.232
fast    hold   shift16/CLK    lane7_lat/D    hold_falling, -0.013                                  5.295
fast    hold   lane5_lat/CLK  lane5_out/D    CLK to Q, 0.119                                       0.158
======  =====  =============  =============  ====================  ===========  =================  ==========

The flip-flops are the kit's sg13g2_dfrbpq_1 (shift*, lane*_out), and "given"
is the time that the latch borrowed and handed to the path out of it. The
longest path into a latch runs from shift23 through lane 11's inverter,
kapri_c2_1 and kapri_mc2_1, and borrows 0.849 ns of the 3.786 ns that the slow
corner allows, which leaves 2.937 ns. The tightest hold through a latch is on
the path out of it, because the latch opens on the rising edge at which
lane5_out captures. It holds 0.158 ns at the fast corner, beside 0.13 ns
between two flip-flops of the shift register. The worst clock pulse width is
the high phase at lane11_lat/CLK, 4.917 ns against the 1.181 ns required, with
3.736 ns of slack.

These figures come from 6_latch_paths.rpt of ``make block`` in the clean-clone
CI run of commit 9b8b7f7 (ORFS on two cores), and a run on four cores of the
same tree gave the same figures.

Placement
---------

``make block-report`` runs ``python3 -m kapri.blockplace`` on the final DEF and
writes build/block/placement.txt. It fails where it cannot read the DEF or the
LEF sizes, where a cell of the library has no instance, where a row cell sits
on a pair of kit rows whose lower row is not upright, and where no instance of
a cell meets a via stack on a VDD rail, or none on a VSS rail. The figures below are
from the run named at the end of this section.

``initialize_floorplan`` made 28 CoreSite rows, alternately N and FS, from the
core's lower edge at y = 22.68 um, and 14 kapri_double rows of 7.56 um from the
same edge, also alternately N and FS. Each kapri_double row therefore starts on
an upright kit row, with VSS on both of its edges and VDD in its middle. The
detailed placer put every row cell in a kapri_double row with that row's
orientation, N or FS (mirrored about the x axis); none was mirrored about the
y axis.

The Metal2 offset of an instance is the distance from its left edge to the
next line of the Metal2 track grid at or right of it. The tracks start at x = 0.42 um with a
pitch of 0.42 um, and the cells sit on the 0.48 um site grid, so seven offsets
are possible, 0 to 0.36 um in steps of 0.06 um. A side is counted once for
each neighbour that touches it: a kit cell covers one half of the side, a
kapri cell the whole side, and "none" is a side that nothing touches.

==============  =========  ============  ====================================  ==========  ==========  ============================================
cell            instances  orientations  Metal2 offsets (um)                   VDD stack   VSS stack   neighbours, by sides
==============  =========  ============  ====================================  ==========  ==========  ============================================
kapri_c2_1      12         FS 7, N 5     0.12 0.18 0.24 0.30 0.36              2           3           kit logic 22, kit fill 12, kapri 7
kapri_mc2_1     12         FS 7, N 5     0.00 0.06 0.12 0.18 0.24 0.30 0.36    6           2           kit logic 19, kit fill 9, kapri 10
kapri_isinv_1   12         FS 3, N 9     0.06 0.12 0.18 0.24 0.30 0.36         4           3           kit logic 18, kit fill 14, kapri 8
kapri_hqlat_1   12         FS 6, N 6     0.06 0.12 0.18 0.24 0.30 0.36         12          12          kit logic 11, kit fill 27, kapri 5
==============  =========  ============  ====================================  ==========  ==========  ============================================

The stack columns count the instances with a power-grid via stack on a VDD
rail and on a VSS rail, and "kit fill" counts fill and decap cells.

kapri_mc2_1 met all seven offsets, kapri_isinv_1 and kapri_hqlat_1 six (not
0.00 um) and kapri_c2_1 five (not 0.00 or 0.06 um). ``make pinaccess`` checks
every pin at all seven offsets on the layout, so the routed block is not the
only evidence for an offset. The kit logic cells beside the row cells are
sg13g2_dfrbpq_1, sg13g2_inv_1, sg13g2_buf_1, sg13g2_buf_4, sg13g2_and2_1,
sg13g2_or2_1, sg13g2_sighold and sg13g2_inv_16, the load inverter that the
clock tree places on its leaf nets. Each latch meets via stacks on both
supplies, because it spans several straps. The core is large for its cells
because of the power ring, so many of the other sides face fill or decap
cells.

These figures come from ``make block-report`` after the run of ``make block``
named under Timing through the latch. An earlier run of the same command gave
the same placement.

Sign-off
--------

``signoff run signoff/kapri.toml --only routed`` passed on the same block:
each of the four cells is used as now drawn, the kit's KLayout DRC found no
violation in the block's GDS, and its LVS matched 4506 devices, decap cells
included. The check does not judge the block's timing, antennas or density.

ORFS's own final report of that block (6_finish.rpt) counts no setup or hold
violation. Its worst setup slack of 0.00 ns is the latch's borrow on shift23
to lane11_lat, and its worst hold slack is 0.13 ns, from shift13 to shift14 at
the fast corner. These are not signoff figures.
