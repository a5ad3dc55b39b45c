HQNUT latch, kapri_hqlat_1
==========================

kapri_hqlat_1 is the HQNUT latch of the paper's Sections 3.1 to 3.3, re-sized
for sg13_lv devices at 1.2 V. It is transparent while CLK = 1, and Q follows D.
Three storage modules (SF1 to SF3) hold the data, each in two modified
C-elements and one C-element, and a tree of six C-elements with weak keepers
(C1 to C6) brings them to the paper's Q node, which we call qn. An output
inverter drives the pin Q from qn, and an input inverter drives dn from D, so
no pin reaches a pass gate or a storage node.

============  ===========================================================
Port          Function
============  ===========================================================
D             data, written while CLK = 1
CLK           transparent while high, holds while low
Q             follows D while CLK = 1, holds the last value while CLK = 0
VDD, VSS      supplies
============  ===========================================================

Circuit
-------

The schematic is cells/kapri_hqlat_1.spice, written from the node table of
the architecture note (Circuits, HQNUT latch). The node names n1 to n15 are the
paper's and are net names in the schematic and text labels in the layout.

A modified C-element is built as a C-element of In1 and an inverted In2 (the
nets i1, i2, i4, i5, i7 and i8). Its stacks have a third device gated by the clock (a PMOS gated
by CLK and an NMOS gated by the local clkb), so the driver is off while its
transmission gate writes. Each of the seven transmission gates has its own
clock inverter, clkb1 to clkb7, which also gates the driver behind it.

=====  ================================  ===================  ==================================
Node   Stage                             Inputs               Devices, W in um (NMOS / PMOS)
=====  ================================  ===================  ==================================
dn     inverter, two fingers             D                    0.74 / 1.12 each
n1     modified C-element, clock-gated   In1 = n3, In2 = n2   stacks 3 x 0.74 / 3 x 1.12,
                                                              i1 = !n2 0.30 / 0.42
n2     modified C-element, clock-gated   In1 = n3, In2 = n1   as n1, i2 = !n1
n3     C-element                         n1, n2               2 x 0.74 / 2 x 1.12
n4     modified C-element, clock-gated   In1 = n6, In2 = n5   as n1, i4 = !n5
n5     modified C-element, clock-gated   In1 = n6, In2 = n4   as n1, i5 = !n4
n6     C-element                         n4, n5               as n3
n7     modified C-element, clock-gated   In1 = n9, In2 = n8   as n1, i7 = !n8
n8     modified C-element, clock-gated   In1 = n9, In2 = n7   as n1, i8 = !n7
n9     C-element                         n7, n8               as n3
n10    C1, C-element with keeper         n1, n8               as n3, keeper as below
n11    C2, C-element with keeper         n2, n4               as n10
n12    C3, C-element with keeper         n5, n7               as n10
n13    C4, C-element with keeper         n10, n11             as n10
n14    C5, C-element with keeper         n11, n12             as n10
n15    C6, C-element with keeper         n13, n14             as n10
qn     inverter, clock-gated             n15                  2 x 0.74 / 2 x 1.12
Q      inverter                          qn                   0.74 / 1.12
=====  ================================  ===================  ==================================

The first input listed is the device at the rail, the second the device at the
output. The clock devices of a gated stack sit at the output. Every other part
has one size:

=============================  ======================  ============  ===========
Part                           Nets                    NMOS W (um)   PMOS W (um)
=============================  ======================  ============  ===========
transmission gates TG1 to TG7  dn to n1, n2, n4, n5,   0.30 (CLK)    0.42 (clkb)
                               n7, n8 and qn
local clock inverters          clkb1 to clkb7          0.30          0.42
keeper sense inverters         k10 to k15              0.30          0.42
keeper feedback, two high      onto n10 to n15         2 x 0.30      2 x 0.42
=============================  ======================  ============  ===========

Every device has L = 0.13 um. The keepers are those of kapri_c2_1 (see the
keeper note), so a C-element of the tree switches against its keeper as the
standalone cell does.

In a held state with Q = v, the nets n3, n6, n9, n10, n11, n12 and n15 hold v,
and n1, n2, n4, n5, n7, n8, n13, n14 and qn hold the complement. While CLK = 1
the gates write dn = !D into the six written nodes and into qn, so Q = D at
once, and the C-elements carry the new value on to n15. With D at the setup
limit, n15 settles up to about 0.3 ns after CLK has fallen.

Transistor count and area
-------------------------

The latch has 158 transistors:

=========================================  =====  =============
Part                                       Count  Transistors
=========================================  =====  =============
modified C-element with clock gating       6      8
transmission gate and its clock inverter   7      4
C-element (n3, n6, n9)                     3      4
C-element with keeper (n10 to n15)         6      10
clock-gated inverter (qn)                  1      4
input inverter, two fingers                1      4
output inverter                            1      2
=========================================  =====  =============

The cell is 67 sites wide, 32.16 by 7.56 um, or 243.1 um2 (figure
kapri_hqlat_1.area_um2 of ``signoff run signoff/kapri.toml`` in ``bash
.ci/run`` on a clean clone of commit 47a1180).
The kit's cells, from the typical Liberty for the area and the kit's CDL netlist
for the transistors, compare as follows:

==============  ===========  ===========  ===================
Cell            Area (um2)   Transistors  um2 per transistor
==============  ===========  ===========  ===================
kapri_hqlat_1   243.13       158          1.54
sg13g2_dlhq_1   30.84        18           1.71
sg13g2_dfrbp_1  52.62        34           1.55
==============  ===========  ===========  ===================

The latch meets the kit's density (sg13g2_dfrbp_1, 1.55 um2 per transistor),
because most of its devices sit in long shared stacks of the main widths and
the keepers and input inverters share a diffusion with the stack beside them.
Its cost is the transistor count. It is 7.9 times the area of sg13g2_dlhq_1
and 4.6 times that of sg13g2_dfrbp_1. A smaller latch would take fewer or
narrower devices, not a denser drawing. The C-elements of n3, n6 and n9 and the
gated stacks only restore a node after an upset, so they could be narrowed,
but that lowers the critical charge of their nodes. Today n3, n6 and n9 need
6.0 fC to 6.6 fC at the typical corner (strike note, Critical charge).

Layout
------

kapri/cells/kapri_hqlat_1.py draws the cell with the pieces of
kapri/cells/latch.py and the C-element stack of kapri/cells/celement.py.

===============  ==================================  ==================================
x (um)           lower half                          upper half
===============  ==================================  ==================================
0 to 1.2         bridges for dn and CLK              bridges for dn and CLK
1.2 to 11.9      SF1: n1, n3, n2                     SF2: n4, n6, n5
12.2 to 19.3     C1 (n10), C3 (n12)                  C2 (n11), C4 (n13)
19.6 to 30.3     SF3: n7, n9, n8                     C5 (n14), C6 (n15), qn, inverter
                                                     to Q with pin Q
30.5 to 32.0     D inverter, pins D and CLK
===============  ==================================  ==================================

A storage module lies in one half: the gated stage of its first node, the
C-element and the gated stage of its second node. The inverters of In2 are
reached on short poly runs, so a module needs no rail crossing. Six poly
bridges carry signals across the VDD rail. The inner wiring is Metal1 and
horizontal Metal2 on six tracks in each half (T0 to T5), none within 0.385 um
of a rail, and all of it is OBS in the LEF. Every net of the schematic carries a
text label.

The two nodes of a written pair are drawn apart, because one strike on both
flips their SF module. The drain diffusions of n1 and n2, of n4 and n5, and of
n7 and n8 are 5.40 um apart, with the C-element and both input inverters
between them. The figure comes from the generator's coordinates, which
tests/test_hqlat.py holds, and a KLayout connectivity extraction of the GDS in
the fresh review of the latch gave the same. Any two nodes of one module flip
it, though, and the C-element's node sits between the two gated stages: the
same extraction gave 2.01 um from n1 to n3 and 2.79 um from n2 to n3, and the
same in SF2 and SF3 (review row W4). SF1 sits above SF2, so n1 and n4, n2 and
n5, and n3 and n6 are 0.96 um apart across the VDD rail. Those pairs lie in
different modules, and each module recovers from one upset. The spacing study
will measure every pair.

CLK reaches every gated stage, so it was first run on one track across the
whole cell between the tracks of the written nodes. In the extracted netlist
it then coupled up to 3.93 fF into a written node, and the falling clock edge
pulled n8 from 1.08 V to 0.81 V (sf, 1.08 V, -40 C) before its driver restored
it. CLK now runs on T0 under the device rows and rises to T3 only between a
stage's clock gate and its clock inverter (review row H2).

==========  ======================  =====================
Net         CLK coupling, first     CLK coupling, now
            layout (fF)             (fF)
==========  ======================  =====================
n1          1.36                    1.05
n2          1.66                    0.90
n4          1.40                    1.06
n5          2.49                    0.86
n7          1.20                    0.86
n8          3.93                    1.04
qn          0.51                    0.76
==========  ======================  =====================

The extracted netlist holds 83.8 fF of wiring capacitance (pex item of the same
sign-off run).

Testbenches
-----------

Three testbenches run in ``make check`` on the netlist that ``signoff extract``
writes, and take ``--netlist schematic`` for the schematic. Each starts ngspice
in its own folder with one thread, and exits non-zero when ngspice fails or
stops early, when a measurement is missing or unreadable, or when a check
fails. An ``.ic`` on a net that the netlist lacks is a failure, because ngspice
only warns of it (review row H1).

The write and retention testbenches start from a held state set by ``.ic`` on
every named net (kapri/hqlat.py). With Q = v, CLK = 0 and D = d:

===============================================  =========
Nets                                             Level
===============================================  =========
n3, n6, n9, n10, n11, n12, n15                   v
n1, n2, n4, n5, n7, n8, n13, n14, qn             !v
i1, i2, i4, i5, i7, i8                           v
k10, k11, k12, k15                               !v
k13, k14                                         v
dn                                               !d
clkb1 to clkb7                                   1
===============================================  =========

The write testbench checks before CLK rises that n1 to n15 and Q sit within
10% of VDD of these levels, which shows that the state holds.

Write (``make bench-write``)
   A 0 is written over a held 1 and a 1 over a held 0, at fs and sf silicon,
   -40 C and 125 C, 1.08 V and 1.32 V (design review R1), and at ss silicon
   and 1.08 V at both temperatures, 20 cases in all. D is at the
   new value from the start, both CLK edges take 50 ps, and Q is loaded with
   5 fF. A run writes when n1 to n15 and Q are all within 10% of VDD of the
   written value as CLK falls through VDD/2, and again 2 ns later. Each case
   is one ngspice process, which runs CLK high for 3 ns (must write) and for
   150 ps (must not), then six steps of geometric bisection, so the least CLK
   high time (VDD/2 to VDD/2) is found to within 4.8%. The runner repeats the
   search from the printed levels and stops if any decision differs from its
   own. Every case must write with CLK high for 2 ns, which is our own bound
   (a 250 MHz clock at half duty).

Retention (``make bench-retention``)
   Twelve latches are held for 10 ms at 125 C with CLK low and D at the value
   opposite to the stored one, which is the worst case for the leakage of the
   seven gates. Each latch starts from the held state with one set flipped, for
   each stored value: SF1, SF2 or SF3 whole, or <n1, n2, n10>, <n1, n2, n11>
   or <n1, n2, n10, n11>. A flipped module leaves two of n10 to n12 with
   unequal inputs, and the last three sets leave n13, n14 or n15 on its keeper
   as well. From 10 ns to 10 ms, Q must stay within 10% of VDD of its stored
   value, and each of n10 to n15 within 10% of VDD of one rail. The corners are
   ff, fs and sf at 1.08 V and 1.32 V (review rows S1 and F5), one ngspice
   process each. The largest time step is 1 ms, which ngspice reaches once the
   latches are quiet.

Function (``make bench-latch``)
   The latch starts transparent with D = 1, then writes 0, holds while D
   toggles three times, writes 1, holds while D toggles three times, and
   writes 0 again, in phases of 2 ns, at typ_1p20V_25C and slow_1p08V_125C.
   Q is judged at the end of every phase, and over the whole of every phase
   with CLK low (from 300 ps after a falling clock edge), within 10% of VDD of
   its rail.

Results
-------

The extracted runs are those of ``make bench-latch bench-write
bench-retention`` at commit 3741c42 on 2026-12-20, with ngspice 45. The
schematic runs are ``python3 benches/write.py --netlist schematic`` and
``python3 benches/retention.py --netlist schematic`` at the same commit.

Least CLK high time that writes, in ps:

===================  =========  =========  ==========  ==========
Corner               Write 0,   Write 1,   Write 0,    Write 1,
                     schematic  schematic  extracted   extracted
===================  =========  =========  ==========  ==========
fs 1.08 V -40 C      930.9      1022.3     1122.6      1232.8
fs 1.32 V -40 C      582.9      610.9      670.8       703.0
fs 1.08 V 125 C      888.3      930.9      1071.2      1122.6
fs 1.32 V 125 C      610.9      640.1      703.0       736.7
sf 1.08 V -40 C      888.3      847.7      1071.2      1022.3
sf 1.32 V -40 C      556.3      530.8      640.1       640.1
sf 1.08 V 125 C      888.3      847.7      1022.3      975.5
sf 1.32 V 125 C      582.9      582.9      703.0       670.8
ss 1.08 V -40 C      1176.4     1176.4     1418.6      1486.6
ss 1.08 V 125 C      1122.6     1122.6     1353.7      1353.7
===================  =========  =========  ==========  ==========

Every case writes within the 2 ns bound. The slowest is a 1 written at ss,
1.08 V, -40 C on the extracted netlist, 1486.6 ps, a margin of 26%. At the
longest CLK high time that did not write, n15 was the only net short of its
rail in 19 of the 20 extracted cases, at the end of the chain n10 or n11, n13,
n15, in which each C-element switches against its keeper. In the other case
(fs, 1.32 V, 125 C, a 0 written) n1, n4 and n8 were short as well. The
extracted netlist adds 10% to 25% to the schematic's figures. The 20
extracted cases took 124 CPU seconds in ngspice.

The ss rows were added after the fresh review (row W2), because the slow
Liberty of the locked corner will be characterised at ss and 1.08 V. With the
first drawing, whose D inverter had one finger, the write of a 0 at ss,
1.08 V, 125 C needed 2063.0 ps and missed the bound. dn then had to charge the
seven written nodes through one kit-sized inverter and set the write time
(row W1). The extracted write times of that drawing at fs and sf were up to
1632.5 ps (fs, 1.08 V, 125 C, a 0 written), at commit 8ab707d.

Least margin of Q and of n10 to n15 to the 10% limit over the 10 ms hold, in mV:

==================  =========  ==========  =================================
Corner              Schematic  Extracted   Where (extracted)
==================  =========  ==========  =================================
ff 1.08 V 125 C     105.7      98.2        n13, <n1, n2, n10, n11>, Q = 1
ff 1.32 V 125 C     130.5      129.1       n13, <n1, n2, n10, n11>, Q = 0
fs 1.08 V 125 C     106.1      95.9        n13, <n1, n2, n10, n11>, Q = 1
fs 1.32 V 125 C     125.4      123.0       n13, <n1, n2, n10, n11>, Q = 1
sf 1.08 V 125 C     107.3      95.2        n13, <n1, n2, n10, n11>, Q = 0
sf 1.32 V 125 C     127.0      126.1       n13, <n1, n2, n10, n11>, Q = 0
==================  =========  ==========  =================================

Every latch keeps Q, and n10 to n15 stay within 13 mV of a rail for 10 ms at
all six corners. The least margin is n13 in the set that flips both its
inputs, which switches n13 and leaves it on its keeper. The six extracted
corners took 151 CPU seconds in ngspice on six workers.

The functional transient passed at both locked corners. The least margin of Q
was 119.2 mV at typ_1p20V_25C and 107.2 mV at slow_1p08V_125C, against limits
of 120 mV and 108 mV, both while D toggled with the latch shut.

Sizing
------

The main stacks have the widths of the C-element cells (NMOS 0.74 um, PMOS
1.12 um), and the gates, clock inverters, input inverters of the modified
C-elements and keepers have the least widths that take a contact (0.30 um and
0.42 um). The D inverter has two fingers of the kit's inverter widths. The two
testbenches bound the sizing from either side:

- While the gates write, the gated drivers are off, so the write time is the
  time dn takes to charge the seven written nodes through the gates, and then
  the time the C-element chain to n15 takes to switch against its keepers.
  With one finger the D inverter set it (2063.0 ps at ss, 1.08 V, 125 C).
  Two fingers brought that case to 1353.7 ps, for one site more, and left the
  chain as the last part in 19 of 20 cases. In a copy of the extracted
  netlist with a D inverter three times the kit's width, the slowest case
  improved by only another 9%, so we stopped at two.
- The keepers hold n10 to n15 within 13 mV of a rail for 10 ms at the leakiest
  corners, so a weaker keeper would still hold, and a stronger one would slow
  the chain. The keeper ratio is that of kapri_c2_1, which the keeper bench
  checks at 21 corners.

Node upsets
-----------

The node-upset checker reads the extracted latch into 37 nodes (the paper's
sixteen, the six inverted In2 nets, the six keeper sense nets, the seven
local clocks, dn and Q). No set of one to four of them changes Q, for either
stored value, and the latch folded back to the paper's sixteen nodes gives the
hand model's verdict on every set of one to five nodes. Bench upset_hqlat
carries the first result into signoff. The checker note gives the reading and
the tables.

Cross-checks
------------

tests/test_write.py runs the R1 case (a 1 written at fs, 1.08 V, -40 C) through
the testbench with a bracket of 0.5 ns to 2 ns and two steps. A plain deck in
tests/cases, with its own hand-written start state, then runs the same case at
a four times finer time step, with CLK high 5% longer than the least time found
and 5% shorter than the longest time that did not write. At commit 3741c42 on
the schematic, the testbench gave no write at 707.1 ps and a write at
1000.0 ps, and the plain deck wrote at 1050.0 ps and did not write at 671.8 ps
(n13, n14 and n15 short of their rails), as the test requires.

The time step of the testbench (10 ps, at most 50 ps) reads some cases one
bisection step short. ``python3 benches/write.py --netlist extracted --finer
4`` at commit 3741c42 moved three of the 20 extracted cases up by one step
(fs, 1.32 V, -40 C, a 1 written, and both fs, 1.32 V, 125 C cases), and left
the slowest case, 1486.6 ps, unchanged (review row W3).

Two modified copies of the schematic, kept out of the repository, showed that
the testbenches catch the faults they are there for:

- With the clock-gating devices of the six written nodes held on, neither case
  tried (fs, 1.08 V, -40 C, write 1, and sf, 1.08 V, -40 C, write 0) wrote
  with CLK high for 3 ns. n1 stopped at 0.853 V while a 1 was written, which
  is the ratio fight of review row R1.
- Without the keepers on n10 to n15, the retention testbench at ff, 1.32 V
  failed 32 checks in 9 of the 12 latches, and Q was lost in five.

tests/test_latch_function.py runs the functional testbench on the schematic,
and on a copy whose output inverter reads n15 instead of qn, which must fail.
tests/test_hqlat.py checks that each of n1 to n15 and qn is driven by the stage
of the node table, with its inputs in series chains in the listed order from
the rail, and fails on ten planted wrong connections, among them a NAND and a
NOR in place of a C-element (review row W5).

Findings
--------

- Every write and retention case passes on the extracted netlist. The write
  time, 1.49 ns at worst, is about ten times the least CLK pulse of
  sg13g2_dlhq_1 (0.12 ns in the kit's slow Liberty at the fastest slew). The
  Liberty's CLK high width at the slow corner, 1.11 ns to 1.66 ns, is of the
  same size.
- The clock feed-through of the first layout was found by the write testbench
  on the extracted netlist and removed in the layout (review row H2).

The testbenches do not cover mismatch, CLK or D slews other than 50 ps, loads
other than 5 fF, data that changes while CLK is high, or retention at other
temperatures. Strikes are the subject of the strike note. Delays, setup, hold
and pulse width over slews and loads come from the Liberty (below).

Timing beside sg13g2_dlhq_1
---------------------------

The latch's Liberty is characterised on the extracted netlist at the three
corners (characterisation note). ``python3 -m kapri.characterise.compare``
reads lib/kapri_CORNER.lib and the kit's sg13g2_stdcell_CORNER.lib at points
that lie on both grids, so nothing is interpolated. The kit latch's GATE is our
CLK. The figures below come from the Liberty files committed with this note.

=====================  ====================  ==========  ==========  =========  ==========  ==========  =========
Figure                 Slew, load            typ, ours   typ, kit    ratio      slow, ours  slow, kit   ratio
=====================  ====================  ==========  ==========  =========  ==========  ==========  =========
CLK to Q, rise         0.0186 ns, 1 fF       133 ps      151 ps      0.88       228 ps      233 ps      0.98
CLK to Q, rise         0.174 ns, 23.4 fF     293 ps      273 ps      1.07       446 ps      407 ps      1.10
CLK to Q, rise         0.174 ns, 108 fF      560 ps      507 ps      1.10       869 ps      774 ps      1.12
CLK to Q, rise         1.263 ns, 23.4 fF     560 ps      411 ps      1.36       800 ps      611 ps      1.31
CLK to Q, fall         0.0186 ns, 1 fF       202 ps      161 ps      1.26       327 ps      250 ps      1.31
CLK to Q, fall         0.174 ns, 23.4 fF     367 ps      274 ps      1.34       567 ps      414 ps      1.37
CLK to Q, fall         0.174 ns, 108 fF      617 ps      460 ps      1.34       976 ps      725 ps      1.35
CLK to Q, fall         1.263 ns, 23.4 fF     573 ps      398 ps      1.44       867 ps      607 ps      1.43
D to Q, rise           0.0186 ns, 1 fF       163 ps      177 ps      0.92       273 ps      273 ps      1.00
D to Q, rise           0.174 ns, 23.4 fF     335 ps      298 ps      1.12       507 ps      447 ps      1.14
D to Q, rise           0.174 ns, 108 fF      597 ps      533 ps      1.12       922 ps      814 ps      1.13
D to Q, rise           1.263 ns, 23.4 fF     699 ps      436 ps      1.60       959 ps      647 ps      1.48
D to Q, fall           0.0186 ns, 1 fF       206 ps      156 ps      1.32       333 ps      241 ps      1.38
D to Q, fall           0.174 ns, 23.4 fF     379 ps      267 ps      1.42       575 ps      403 ps      1.43
D to Q, fall           0.174 ns, 108 fF      627 ps      453 ps      1.38       981 ps      714 ps      1.37
D to Q, fall           1.263 ns, 23.4 fF     724 ps      390 ps      1.86       1006 ps     588 ps      1.71
=====================  ====================  ==========  ==========  =========  ==========  ==========  =========

Constraints are given at the slews of D and CLK (both the fastest, then both
1.263 ns). A negative hold lets D change before the closing edge.

=====================  ==============  ==========  ==========  ==========  ==========
Figure                 Slews (ns)      typ, ours   typ, kit    slow, ours  slow, kit
=====================  ==============  ==========  ==========  ==========  ==========
setup, D rising        0.0186          703 ps      103 ps      1094 ps     159 ps
setup, D rising        1.263           1338 ps     256 ps      1738 ps     391 ps
setup, D falling       0.0186          703 ps      47 ps       1094 ps     76 ps
setup, D falling       1.263           1030 ps     16 ps       1321 ps     51 ps
hold, D rising         0.0186          -8 ps       -95 ps      -19 ps      -147 ps
hold, D rising         1.263           -233 ps     -227 ps     -286 ps     -332 ps
hold, D falling        0.0186          -63 ps      -37 ps      -84 ps      -61 ps
hold, D falling        1.263           -188 ps     -8 ps       -246 ps     -38 ps
CLK high width         0.0186          718 ps      80 ps       1105 ps     122 ps
CLK high width         1.263           1178 ps     2085 ps     1657 ps     2085 ps
=====================  ==============  ==========  ==========  ==========  ==========

Through the latch the delays are those of a plain latch to within about 40% at
the kit's middle slew, because Q is driven from qn by one inverter in both
cells. The falling edges are the slower ones, since qn rises through the two
PMOS in series of its clock-gated inverter before Q falls. The setup is four
to sixty times the kit latch's and the CLK high width at the fastest slew nine
times, because every storage node must be written through its transmission
gate before the edge, and the pulse must let the C-element chain reach n15
(write testbench above). At a CLK slew of
1.263 ns our pulse is a triangle that peaks at about three quarters of VDD and
crosses 50% the width apart, which is not the kit's convention, so that row
compares two definitions. With both slews equal the hold is negative, close to
zero at the fastest slews, and at a slow CLK with a fast D it is positive (up to
0.14 ns at the slow corner), because D must not half write the SF modules
while the slow edge closes their gates (characterisation note). Beside the kit latch the CLK pin is also a
larger load, 40.1 fF against 2.3 fF at typ_1p20V_25C, and the leakage is
1.64 nW against 0.37 nW (the mean of the states in each Liberty).
