Write and retention testbenches of kapri_hqlat_1
================================================

kapri_hqlat_1 is the HQNUT latch, transparent while CLK = 1.
Seven transmission gates write the buffered data dn into n1, n2, n4, n5, n7, n8 and qn, and the drivers behind them are clock-gated, so a write is not a ratio fight (review row R1).
The C-elements that drive n10 to n15 are not clock-gated and carry weak keepers, so a state that leaves their inputs unequal after an upset is held (review rows S1 and F5).
Two testbenches check these two properties on the schematic now and on the extracted netlist once the cell is drawn.

Held state
----------

Both testbenches start from a held state set with ``.ic`` on every named net.
With Q = v, CLK = 0 and D = d:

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

We checked this table with a transient that writes each value with CLK high for 3 ns and then holds it with D at the other value (tt, 1.2 V, 25 C).
All 37 nets settled within 50 mV of the listed rail.
kapri/hqlat.py holds the table, and both testbenches take it from there.
ngspice only warns when an ``.ic`` names a net that the netlist lacks, so both testbenches treat that warning as a failure.

Write testbench
---------------

``benches/write.py`` writes a value over the held opposite value and finds the least CLK high time that writes it.
D is at the new value from the start, CLK rises 100 ps into the run, and both CLK edges take 50 ps.
The CLK high time is measured from VDD/2 to VDD/2, and Q is loaded with 5 fF.

A run writes when n1 to n15 and Q are all within 10% of VDD of the written value as CLK falls through VDD/2, and again 2 ns later.
The second check shows that the latch holds what the gates left.
Before CLK rises, every one of these nets must also be within 10% of VDD of the old value, which shows that the ``.ic`` state holds.

The cases are fs and sf silicon, -40 C and 125 C, 1.08 V and 1.32 V, and a 0 and a 1 written (16 cases).
Each case is one ngspice process.
The first run has CLK high for 3 ns and the second for 150 ps, and these must write and not write.
Six steps of geometric bisection follow, each at the geometric mean of the current bracket, so the least time is found to within 4.8%.
The CLK pulse is changed with ``alter`` between runs, which needs no reset.
The deck decides each step itself and prints every level, and the runner repeats the search from the printed levels and stops if any decision or CLK high time differs from its own.

Every case must write with CLK high for 2 ns, which is a 250 MHz clock at half duty.
This bound is our own.
The testbench fails when a least time is over 2 ns or when the first two runs do not bracket it.

The time step is 10 ps with a largest step of 50 ps.
``--finer 4`` divides both by four, and we ran all 16 cases both ways (see Results).

Retention testbench
-------------------

``benches/retention.py`` holds twelve latches for 10 ms at 125 C with CLK low and D at the value opposite to the stored one, which is the worst case for the leakage of the seven gates.
Each latch starts from the held state with one set of nets flipped, for each stored value:

- SF1 (n1, n2, n3), SF2 (n4, n5, n6) and SF3 (n7, n8, n9)
- n1, n2 and n10
- n1, n2 and n11
- n1, n2, n10 and n11

A flipped SF module leaves n10 and n11, or n11 and n12, or n10 and n12, with unequal inputs.
The last three sets leave n13, n14 or n15 on its keeper as well.

From 10 ns to 10 ms, Q must stay within 10% of VDD of its stored value, and each of n10 to n15 must stay within 10% of VDD of one rail, either one.
The 10 ns window start leaves time for the flipped nets to settle.
The margin is the least distance of these levels to the 10% limit.
The corners are ff, fs and sf silicon at 1.08 V and 1.32 V, all at 125 C, with one ngspice process for the twelve latches of a corner.
The ss corner is left out because it leaks least (review row F5).

The largest time step is 1 ms, which ngspice reaches once the latches are quiet.
A run at ff, 1.32 V with a largest step of 100 us gave the same table to 0.1 mV.

Running
-------

::

    JOBS=3 python3 benches/write.py --netlist schematic
    JOBS=3 python3 benches/retention.py --netlist schematic

``--netlist extracted`` reads build/extracted/kapri_hqlat_1.spice, which must have the ports D CLK Q VDD VSS in that order and the net names of the schematic.
The runs go to build/benches/write and build/benches/retention, one folder for each netlist and case or corner.
Each testbench exits non-zero when ngspice fails or stops early, when a measurement is missing or unreadable, or when a check fails.

Results
-------

The runs below are on the schematic, on 2026-12-20 with ngspice 45.

Least CLK high time that writes, in ps, with the longest time that did not write in parentheses:

===================  ===============  ===============
Corner               Write 0          Write 1
===================  ===============  ===============
fs 1.08 V -40 C      1176.4 (1122.6)  1176.4 (1122.6)
fs 1.32 V -40 C      736.7 (703.0)    736.7 (703.0)
fs 1.08 V 125 C      1122.6 (1071.2)  1122.6 (1071.2)
fs 1.32 V 125 C      772.0 (736.7)    772.0 (736.7)
sf 1.08 V -40 C      1122.6 (1071.2)  1071.2 (1022.3)
sf 1.32 V -40 C      703.0 (670.8)    670.8 (640.1)
sf 1.08 V 125 C      1071.2 (1022.3)  1022.3 (975.5)
sf 1.32 V 125 C      736.7 (703.0)    703.0 (670.8)
===================  ===============  ===============

The 16 cases used 84 s of CPU time (30.8 s on three workers).
With ``--finer 4`` 14 cases gave the same figures, and both cases at fs, 1.08 V, -40 C moved up one bisection step to 1232.8 ps (no write at 1176.4 ps), for 166 s of CPU time.

Least margin of each retention corner:

==================  ===========  ================================
Corner              Margin (mV)  Where
==================  ===========  ================================
ff 1.08 V 125 C     105.7        n13, n1 n2 n10 n11 flipped, Q = 0
ff 1.32 V 125 C     130.5        n10, n1 n2 n10 n11 flipped, Q = 1
fs 1.08 V 125 C     106.1        n13, n1 n2 n10 n11 flipped, Q = 1
fs 1.32 V 125 C     125.4        n13, n1 n2 n10 n11 flipped, Q = 1
sf 1.08 V 125 C     107.3        n10, n1 n2 n10 n11 flipped, Q = 0
sf 1.32 V 125 C     127.0        n13, n1 n2 n10 n11 flipped, Q = 0
==================  ===========  ================================

The six corners used 120 s of CPU time (42.7 s on three workers).
The full tables, with the worst level of Q and of n10 to n15 for every latch, are in build/benches/retention/retention_schematic.txt.

Cross-checks
------------

``tests/test_write.py`` runs the R1 case (a 1 written at fs, 1.08 V, -40 C) through the testbench with a bracket of 0.5 ns to 2 ns and two steps.
A plain deck in tests/cases, with its own hand-written start state, then runs the same case at a four times finer step, with CLK high 5% longer than the least time found and 5% shorter than the longest time that did not write.
On 2026-12-20 the testbench gave no write at 1000.0 ps and a write at 1414.2 ps, and the plain deck wrote at 1484.9 ps and did not write at 950.0 ps (n15 short of its rail).

We also ran two modified copies of the schematic, kept outside the repository:

- With the clock-gating devices of the six written nodes held on, the two cases tried (fs, 1.08 V, -40 C, write 1, and sf, 1.08 V, -40 C, write 0) do not write even with CLK high for 3 ns. n1 stops at 0.853 V when a 1 is written, which is the ratio fight of R1.
- Without the keeper devices on n10 to n15, the retention testbench at ff, 1.32 V fails 32 checks in 9 of the 12 latches, and Q is lost in five of them.

Findings
--------

- Every write case passes, and the slowest needs 1176 ps against the 2 ns bound, so the margin is 41% (38% with the finer step).
- In every case the last net to reach its rail is n15, at the end of the chain of C-elements n10 or n11, n13 and n15. Each of them switches against its keeper, and at 1.08 V this chain sets the write time. When a 0 is written at fs, the nets that the gates take to 1 also arrive late, because the slow PMOS of each gate passes the 1.
- A write at 1.32 V needs about two thirds of the time at 1.08 V. Temperature changes the write time by one bisection step at most.
- Every retention latch holds Q and n10 to n15 within 7 mV of a rail for 10 ms at all six corners. The keepers hold n13 and n15 in the states that leave their inputs unequal, which review row F5 asked for.

The testbenches do not cover mismatch, CLK or D slews other than 50 ps, loads other than 5 fF, data that changes while CLK is high, or retention at other temperatures.
