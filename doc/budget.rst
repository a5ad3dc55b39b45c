CI budget
=========

CI runs ``bash .ci/run`` on a fresh clone, which installs make where it is
missing and runs ``make check``, whose set-up installs pytest and any missing
Debian package. It must end within 60 minutes on two cores, which leaves about
110 CPU minutes. ``make check`` times each of its steps with ``/usr/bin/time``
and prints the figures last, so every CI log carries its own budget.

Measured steps
--------------

The figures below come from ``bash .ci/run`` on a clean clone of commit 47a1180,
with an empty HOME, restricted to two cores (``taskset -c 0,1``), with pytest
uninstalled first, on 2026-12-20. The whole run took 17 min 30 s of wall time
and 29.8 CPU minutes (user and system). The run of commit 73c7943, with the
first drawing of the latch and 16 write cases, took 10 min 32 s and 18.2 CPU
minutes. Most of the difference is the machine: the unit tests, which hardly
changed, took 92 CPU s against 59, and the same characterisation decks 206.9
ngspice-seconds against 137.1. Figures from run to run on this machine can
differ by half.

.. list-table::
   :header-rows: 1

   * - step
     - what runs
     - CPU min
     - wall min
   * - install
     - pytest 9.2.0 from PyPI, Debian packages only where a tool is missing
     - 0.06
     - 0.06
   * - unit tests
     - 910 tests, a few of which run ngspice
     - 1.53
     - 1.51
   * - views
     - GDS and LEF of the four cells, ``signoff extract``, characterisation
       of three cells at three corners (45 ngspice processes on two workers)
       and the Verilog
     - 3.60
     - 1.90
   * - routed block
     - ``make block``: ORFS from synthesis to the final GDS, NUM_CORES = 2
     - 6.37
     - 4.51
   * - own checks
     - pin access, rail clearance, the modified C-element bench (3 corners),
       the keeper bench (63 ngspice runs), the three latch benches, the
       characterisation cross-check at three corners, the paper models and
       the block's placement report
     - 13.22
     - 6.82
   * - sign-off
     - ``signoff run signoff/kapri.toml`` whole, including the logic, Liberty,
       arc and routed checks and the mce_input_swap fault
     - 4.76
     - 2.49
   * - sign-off, fast Liberty
     - ``signoff run signoff/kapri_fast.toml``: logic, Liberty and arcs at
       fast_1p32V_m40C
     - 0.29
     - 0.17

The routed check, inside the sign-off step, took 136 s of that step's wall
time for the kit's KLayout DRC and the LVS of the block's GDS.

HQNUT latch
-----------

The latch's own checks are its three testbenches on the extracted netlist,
with these ngspice times in the same CI run:

============================  =========  =========================
testbench                     processes  time
============================  =========  =========================
``make bench-write``          20         166.3 CPU s
``make bench-retention``      6          258.6 CPU s
``make bench-latch``          2          6.8 s wall on two workers
============================  =========  =========================

In the run of 73c7943 the write testbench, then 16 cases, took 74.3 CPU s and
the retention testbench 112.4 CPU s, with the same retention decks, so the
testbenches are of the order of 3 to 7 CPU minutes together.

Its drawn checks run inside signoff. ``signoff run`` of a configuration that
lists the latch alone, with ``--only drc,lvs,pex,lef,original`` on one core,
took 26.7 CPU s at commit 73c7943, 25 s of it in the kit's DRC deck, and
``signoff extract`` of the latch alone took 2.3 CPU s. In the routed block the
latch adds 12 instances. The latch is not characterised yet, so its arcs,
constraints and their searches are still to come (listed in signoff/pending).

Characterisation
----------------

``python3 -m kapri.characterise`` prints the ngspice time of each cell and
corner. Each process runs one thread, so its wall time stands for its CPU
time. These are the figures of the same CI run.

=============  ===============  =========  =======
cell           corner           processes  seconds
=============  ===============  =========  =======
kapri_c2_1     typ_1p20V_25C    5          21.2
kapri_c2_1     slow_1p08V_125C  5          20.8
kapri_c2_1     fast_1p32V_m40C  5          33.8
kapri_mc2_1    typ_1p20V_25C    5          27.8
kapri_mc2_1    slow_1p08V_125C  5          39.2
kapri_mc2_1    fast_1p32V_m40C  5          42.7
kapri_isinv_1  typ_1p20V_25C    5          5.2
kapri_isinv_1  slow_1p08V_125C  5          8.8
kapri_isinv_1  fast_1p32V_m40C  5          7.5
total                           45         206.9
=============  ===============  =========  =======

The fast corner (design review S4) adds 84 ngspice-seconds for the three
cells, under half of the total.

A C-element takes about 16 to 43 s a corner over the two runs: four arcs of 16 points each, and
one process for pin capacitance, input-edge energy and leakage. Most of it is
the 300 fF column, whose transients run for up to 15 ns. The plan's line of 40
CPU minutes for eight cells at two corners allows 150 s for each cell and
corner, and the storage cells will add setup, hold and pulse-width searches to
their arcs.

Node-upset checker
------------------

The checker must run every set of one to four nodes, for both stored values,
on a flip-flop of about 60 nodes, which is 1.05 million sets (design review
B4). We time it on a synthetic circuit of 60 nodes: fifteen SF modules (two
modified C-elements and a C-element each), and fifteen C-elements that each
read two neighbouring modules. ``python3 -m kapri.upset benchmark --all`` at
commit 621ddfc, on one core (``taskset -c 3``), checked every set of one to
four nodes of it for both stored values, 1,047,370 sets, in 62.6 CPU seconds
with a peak of 18 MB. That is 16,700 sets a second, against the 911 s that
design review B4 gives for a scan of the adjacency matrix on each evaluation.
Two runs of ``benchmark --sets 500000``, which times every set of one stored
value size by size, gave 18,200 sets a second for sets of four nodes at commit
2c10bf0 and 12,800 at ef662ff, with the same checker code, so the spread from
run to run on this machine is about a third. The evaluation changed after
ef662ff, and ``benchmark --all`` took 61.5 s before the change and 62.6 s
after it. ``make upset-benchmark`` runs a
sample of 20,000 sets of each size and prints the projected time of the whole
run.

The paper models, ``make upset-models``, took 1.3 CPU seconds at commit
d2f78fa. signoff does not run them (checker note, Sign-off). The checker's unit
tests, tests/test_upset.py alone, took 32 s on one core at commit 45a4fd9.

On the drawn latch the checker runs on 37 nodes, 149,036 sets of one to four
nodes over both stored values, and again in reverse node order. The command of
bench upset_hqlat took 29.3 CPU seconds and 21 MB on one core (``taskset -c
6``) at commit 1defb35, so about 10,000 sets a second. Charge decay costs the
difference from the 23.0 s of commit fd9bbb9, which had none. signoff runs it
once, and once more in the feedback_cut fault. ``make upset-compare`` took 2.8
CPU seconds at fd9bbb9. In the clean-clone CI run of commit 2555e15 (two
cores, empty HOME, pytest uninstalled first, 2026-12-20) the sign-off step took
345 CPU seconds and 222 s of wall time, against 310 and 191 s in the run of
41bd657, which had no charge decay. signoff's faults check, mce_input_swap and
feedback_cut together, took 82 s of it, and its spec check 89 s.

Against the plan
----------------

The plan's table gives CPU minutes for the finished library. Of its lines,
only these are exercised so far, with the figures of the run above.

.. list-table::
   :header-rows: 1

   * - step
     - plan
     - now
   * - clone and install
     - 3
     - 0.06
   * - unit tests
     - 2
     - 1.53
   * - layouts, LEF, extraction
     - 3
     - about 0.2 (the views step less the characterisation)
   * - characterisation, eight cells, two corners
     - 40
     - 3.45 for three cells at three corners
   * - routed block
     - 12
     - 6.37 for ORFS; its DRC and LVS are in the sign-off step
   * - signoff checks
     - 20
     - 5.05 (both configurations)
   * - faults
     - 7
     - under 0.2, inside the sign-off step
   * - own checks
     - no line
     - 13.22

The paper models take about a second of the own checks. The upset bench of
the latch takes about half a CPU minute in the sign-off step and as much again
in its fault, against the plan's 3 minutes for the upset benches of every
storage cell. The strike benches are not built yet. The own checks have no line
in the plan, and the keeper bench and the latch's write and retention
testbenches are most of them. The routed block will grow
with each new cell, by about one lane's worth of instances a cell. The plan
has to be drawn up again before the storage cells, because the fast corner of
every storage cell, the upset and sets benches at CLK = 1 and the keepers on
n10 to n15 all add time (listed in signoff/pending).
