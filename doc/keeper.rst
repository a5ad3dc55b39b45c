Keeper of the standalone C-elements
===================================

kapri_c2_1 and kapri_mc2_1 are static C-elements that hold Y with a weak keeper, because a block may leave the inputs in a hold state for longer than the charge on Y lasts at 125 C.
A sense inverter on Y drives yk, and a weak inverter driven by yk, two devices high in each network, drives Y back.
The main stacks must overpower the keeper whenever the inputs ask for a new value.
Sign-off simulates its logic and arc checks only at the typical and slow corners, while the ratio is most at risk at the skewed and cold ones, so this testbench runs every corner.

Keeper sizing
-------------

=============  ============  ===========  ======  ====  =========================
Devices        Type          Arrangement  W (um)  Gate  Role
=============  ============  ===========  ======  ====  =========================
XP1, XP2       sg13_lv_pmos  series       1.12    A, B  main pull-up
XN1, XN2       sg13_lv_nmos  series       0.74    A, B  main pull-down
XPS            sg13_lv_pmos  single       0.42    Y     sense inverter, drives yk
XNS            sg13_lv_nmos  single       0.30    Y     sense inverter, drives yk
XPK1, XPK2     sg13_lv_pmos  series       0.42    yk    keeper pull-up
XNK1, XNK2     sg13_lv_nmos  series       0.30    yk    keeper pull-down
=============  ============  ===========  ======  ====  =========================

Every device has L = 0.13 um.
kapri_mc2_1 has the same devices, with the main stacks gated by A and by bn, which an inverter of 0.42 um and 0.30 um makes from B.
A fall of Y is the main NMOS pair (0.74 um) against the keeper PMOS pair (0.42 um).
A rise is the main PMOS pair (1.12 um) against the keeper NMOS pair (0.30 um), and because of the lower hole mobility it is the weaker of the two ratios.

Testbench
---------

The testbench simulates the netlist that ``signoff extract`` writes from the layout, with its wiring capacitance, at each corner.
Y is loaded with 5 fF to ground, about two inputs of the kit's smallest inverter, and both inputs are driven with 50 ps ramps.
ngspice runs once per cell and corner, in its own folder with the kit's init file and one thread, and a pool of workers (``--jobs``, or the JOBS variable, 1 by default) runs the processes.

For kapri_c2_1 the inputs go through the sequence below.
kapri_mc2_1 gets the same sequence with B inverted, so each step makes the same move of its internal C-element.
Every single-input edge occurs once and each hold state is entered from both driven states, so every arc and both held values are exercised.
A move from one hold state to the other with both inputs changing is a race and is not included.

====  ===========  =======  ==============  =====================
Step  A B          Y        Length          Check
====  ===========  =======  ==============  =====================
      0 0          1        5 ns            start
1     1 0          1 held   200 ns          hold1_10
2     1 1          falls    5 ns            fall_b
3     0 1          0 held   200 ns          hold0_01
4     0 0          rises    5 ns            rise_b
5     0 1          1 held   200 ns          hold1_01
6     1 1          falls    5 ns            fall_a
7     1 0          0 held   200 ns          hold0_10
8     0 0          rises    5 ns            rise_a
9     1 1          falls    5 ns            fall_ab
10    0 0          rises    5 ns            rise_ab
====  ===========  =======  ==============  =====================

The checks are:

- A switching step passes when Y crosses VDD/2 within 1 ns of the input crossing VDD/2 and ends the 5 ns step within 10% of VDD of its new rail.
  The 1 ns bound is our own, about 3.6 times the slowest delay measured.
- A hold passes when Y stays within 10% of VDD of its rail for the whole 200 ns.
  Every corner holds for 200 ns, so the ten corners at 125 C cover the leakage case.
- kapri_isinv_1 goes through 0 0, 1 0 (off from 1), 1 1, 1 0 (off from 0), 0 0, 1 1 and 0 0, and never through 0 1, which turns both devices on.
  Its switching steps are judged as above.
  Its output must still be within 10% of VDD of the previous rail 5 ns into the off state, which shows that nothing drives it.
  The level after 200 ns off is reported and not judged.

The margin is the least distance of any judged level to its 10% limit.
The testbench exits non-zero when ngspice fails or stops early, when a measurement is missing or unreadable, or when a check fails.

The corners are tt at 1.2 V and 25 C, and each of tt, ss, ff, sf and fs at 1.08 V and 1.32 V, at -40 C and 125 C (21 corners).
The first letter of a corner is the NMOS and the second the PMOS.

Results
-------

From ``make bench-keeper``, which rebuilds the views and runs ``signoff extract signoff/kapri.toml`` and ``python3 benches/keeper.py``, run on 2026-12-19 with ngspice 45.
The 63 runs took 12 s on eight workers (the Makefile sets JOBS to the number of cores), and the whole command used 96 s of CPU time.
Delays are the greatest over the arcs of each direction.
Held 1 is the lowest level over the holds of a 1, and held 0 the highest over the holds of a 0.

kapri_c2_1:

===============  =========  =========  ==========  ==========  ===========
Corner           Rise (ps)  Fall (ps)  Held 1 (V)  Held 0 (V)  Margin (mV)
===============  =========  =========  ==========  ==========  ===========
tt 1.20 V 25 C   127.8      74.7       1.200       0.001       119.1
tt 1.08 V -40 C  151.7      95.4       1.080       0.001       107.3
tt 1.08 V 125 C  143.0      98.8       1.079       0.001       107.0
tt 1.32 V -40 C  103.9      62.1       1.320       0.001       131.2
tt 1.32 V 125 C  106.4      70.6       1.319       0.001       130.9
ss 1.08 V -40 C  200.5      114.3      1.080       0.001       107.4
ss 1.08 V 125 C  188.7      117.6      1.079       0.001       107.1
ss 1.32 V -40 C  128.5      70.4       1.320       0.001       131.2
ss 1.32 V 125 C  132.3      80.2       1.319       0.001       131.0
ff 1.08 V -40 C  112.2      79.9       1.080       0.001       107.3
ff 1.08 V 125 C  105.7      85.0       1.079       0.001       107.0
ff 1.32 V -40 C  79.8       55.3       1.320       0.001       131.2
ff 1.32 V 125 C  80.3       64.6       1.319       0.001       130.9
sf 1.08 V -40 C  119.0      110.2      1.080       0.001       107.3
sf 1.08 V 125 C  116.3      113.2      1.079       0.001       107.0
sf 1.32 V -40 C  85.2       68.2       1.320       0.001       131.2
sf 1.32 V 125 C  88.2       77.8       1.319       0.001       131.0
fs 1.08 V -40 C  207.6      83.0       1.080       0.001       107.3
fs 1.08 V 125 C  181.6      87.5       1.079       0.001       107.0
fs 1.32 V -40 C  127.0      56.9       1.320       0.001       131.2
fs 1.32 V 125 C  125.5      65.4       1.319       0.001       130.9
===============  =========  =========  ==========  ==========  ===========

kapri_mc2_1:

===============  =========  =========  ==========  ==========  ===========
Corner           Rise (ps)  Fall (ps)  Held 1 (V)  Held 0 (V)  Margin (mV)
===============  =========  =========  ==========  ==========  ===========
tt 1.20 V 25 C   172.6      137.0      1.190       0.008       110.3
tt 1.08 V -40 C  210.3      173.6      1.068       0.008       96.3
tt 1.08 V 125 C  201.8      174.1      1.069       0.009       96.8
tt 1.32 V -40 C  139.1      112.3      1.310       0.008       121.5
tt 1.32 V 125 C  145.3      123.5      1.310       0.009       122.1
ss 1.08 V -40 C  277.9      216.1      1.065       0.010       93.4
ss 1.08 V 125 C  266.5      216.2      1.066       0.011       93.6
ss 1.32 V -40 C  174.1      130.4      1.310       0.008       121.6
ss 1.32 V 125 C  183.3      146.4      1.309       0.009       120.7
ff 1.08 V -40 C  155.7      138.5      1.072       0.008       99.8
ff 1.08 V 125 C  152.0      142.4      1.071       0.008       99.5
ff 1.32 V -40 C  108.5      94.8       1.312       0.008       123.6
ff 1.32 V 125 C  114.3      106.2      1.310       0.009       122.5
sf 1.08 V -40 C  182.5      178.7      1.070       0.009       97.8
sf 1.08 V 125 C  180.3      179.4      1.071       0.009       98.5
sf 1.32 V -40 C  124.8      112.4      1.311       0.008       123.0
sf 1.32 V 125 C  132.8      125.0      1.310       0.009       122.4
fs 1.08 V -40 C  260.8      171.0      1.067       0.008       95.1
fs 1.08 V 125 C  235.9      172.3      1.067       0.009       95.4
fs 1.32 V -40 C  160.6      112.2      1.311       0.008       122.7
fs 1.32 V 125 C  162.6      123.2      1.310       0.009       121.9
===============  =========  =========  ==========  ==========  ===========

The B arcs of kapri_mc2_1 include its input inverter, which is why this cell is slower than kapri_c2_1.

kapri_isinv_1, with the level of Y after 200 ns off:

===============  =========  =========  ==============  ==============
Corner           Rise (ps)  Fall (ps)  Off from 1 (V)  Off from 0 (V)
===============  =========  =========  ==============  ==============
tt 1.20 V 25 C   35.7       31.9       1.265           -0.057
tt 1.08 V -40 C  41.7       38.2       1.144           -0.056
tt 1.08 V 125 C  41.0       37.6       1.081           0.025
tt 1.32 V -40 C  30.8       28.1       1.393           -0.059
tt 1.32 V 125 C  31.9       29.3       1.321           0.033
ss 1.08 V -40 C  50.1       45.5       1.143           -0.056
ss 1.08 V 125 C  49.9       45.4       1.126           -0.040
ss 1.32 V -40 C  35.2       32.2       1.393           -0.062
ss 1.32 V 125 C  37.1       34.2       1.372           -0.044
ff 1.08 V -40 C  34.1       32.4       1.142           -0.056
ff 1.08 V 125 C  33.2       32.3       1.046           0.276
ff 1.32 V -40 C  26.4       24.7       1.389           -0.062
ff 1.32 V 125 C  26.8       26.0       1.279           0.329
sf 1.08 V -40 C  37.6       41.6       1.143           -0.056
sf 1.08 V 125 C  36.7       41.2       1.081           0.112
sf 1.32 V -40 C  28.6       29.9       1.392           -0.062
sf 1.32 V 125 C  29.2       31.6       1.321           0.136
fs 1.08 V -40 C  45.6       35.1       1.144           -0.056
fs 1.08 V 125 C  45.1       34.8       1.071           -0.005
fs 1.32 V -40 C  32.9       26.4       1.394           -0.062
fs 1.32 V 125 C  34.4       27.5       1.308           -0.003
===============  =========  =========  ==============  ==============

A level beyond the rail is the input edge that turned the output off, coupled into Y through the gate overlap of the device that turns off.

Cross-check
-----------

A separate deck rebuilds kapri_c2_1 at tt from its schematic devices in four copies: the main stacks alone, then with the sense inverter, then with the feedback devices present but held off, and finally the whole cell.
Every copy has the same 5 fF load and input edges (B rises with A high, then A falls, then B falls).
The deck measures delay with its own statements, and gives the DC current of each main stack and each keeper half with Y forced to VDD/2.
The figures are from ``python3 -m pytest -q tests/test_keeper.py -k stack_alone``, run on 2026-12-19, which runs this deck and the testbench on a freshly extracted netlist.

====================================  =========  =========
Copy                                  Fall (ps)  Rise (ps)
====================================  =========  =========
main stacks alone                     54.4       68.2
with the sense inverter               58.7       74.4
with the feedback devices, held off   61.3       78.1
whole schematic cell, keeper working  64.8       111.5
extracted cell in the testbench       70.7       123.5
====================================  =========  =========

The testbench figure is 9% (fall) and 11% (rise) above the schematic cell.
The difference is the layout, mostly the 1.87 fF of wiring capacitance on Y in the extracted netlist.
Y, and bn in kapri_mc2_1, cross the VDD rail on poly bridges through openings in the VDD tap instead of on a Metal2 jumper, which changed the wiring capacitance on Y.
The test that runs the deck requires each testbench delay to lie above the schematic cell's and within 25% of it, which a lost or doubled load, or a delay taken from the wrong edge, would break.

The keeper itself costs 6% on the fall and 43% on the rise (the last two copies).
A hand estimate gives the same split.
At Y = VDD/2 the main NMOS pair sinks 139.8 uA against 37.3 uA from the keeper PMOS pair, and the main PMOS pair sources 96.7 uA against 54.6 uA from the keeper NMOS pair.
The keeper current grows from zero at the starting rail, so we take half of it as its mean over the first half of the swing, and the main stack current as constant.
This predicts a slowdown of 139.8 / (139.8 - 18.6) = 1.15 for the fall and 96.7 / (96.7 - 27.3) = 1.39 for the rise, against 1.06 and 1.43 simulated.
The hand figure for the fall is high because the sense inverter starts to turn the keeper off before Y reaches VDD/2.

Findings
--------

- Both C-elements switch against their keeper and hold at all 21 corners. No check fails.
- The slowest arc is the rise, as the sizing predicts. kapri_c2_1 rises in 207.6 ps at fs, 1.08 V and -40 C, against 151.7 ps at tt for the same supply and temperature, so the skewed corner costs 37%. kapri_mc2_1 rises in 277.9 ps at ss, 1.08 V and -40 C. Both are well inside the 1 ns bound.
- At tt the keeper NMOS pair carries 56% of the current of the main PMOS pair at VDD/2. This is the ratio to watch if the keeper is made stronger or the main stack narrower.
- The held levels of kapri_c2_1 stay within 2 mV of the rail. kapri_mc2_1 dips to 0.986 VDD (ss, 1.08 V, -40 C) when it enters the hold at A = B = 0 from A = 0, B = 1, because bn rises and Y shares charge with the node between the NMOS devices. The keeper restores the full level before the hold ends.
- With its output off, kapri_isinv_1 drifts by up to 0.33 V in 200 ns (off from 0, ff, 1.32 V, 125 C), a quarter of VDD. At the same corner the keepers hold the C-elements within 11 mV of the rail.

The testbench does not cover mismatch, input slews other than 50 ps, loads other than 5 fF, holds longer than 200 ns, noise on the inputs during a hold, or the DC current ratio at corners other than tt.
