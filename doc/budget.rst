CI budget
=========

CI runs ``bash .ci/run`` on a fresh clone, which installs make where it is
missing and runs ``make check``, whose set-up installs pytest and any missing
Debian package. It must end within 60 minutes on two cores, which leaves about
110 CPU minutes. ``make check`` times each of its steps with ``/usr/bin/time``
and prints the figures last, so every CI log carries its own budget.

Measured steps
--------------

The figures below come from ``bash .ci/run`` on a clean clone of commit 9b8b7f7,
the first with the latch's Liberty, with an empty HOME, restricted to two cores
(``taskset -c 0,1``) and a copy of shared/ beside the clone, on 2026-12-20. The
whole run took 40 min 48 s of wall time and 75.4 CPU minutes (user and
system). The run of commit 046181c, before the latch was characterised, took
30 min 50 s and 57.1 CPU minutes, and the run of commit 47a1180, before the
strike benches, 17 min 30 s and 29.8 CPU minutes. Figures from run to run on
this machine can differ by half, as the own checks show (6.4 CPU minutes at
ce61107, 9.5 at 046181c and 7.1 at 9b8b7f7, with much the same benches).

.. list-table::
   :header-rows: 1

   * - step
     - what runs
     - CPU min
     - wall min
   * - install
     - pytest from PyPI, Debian packages only where a tool is missing
     - 0.04
     - 0.04
   * - unit tests
     - 1,373 tests, a few of which run ngspice
     - 1.22
     - 1.17
   * - views
     - GDS and LEF of the four cells, ``signoff extract``, characterisation
       of four cells at three corners (114 ngspice processes on two workers)
       and the Verilog
     - 28.39
     - 14.28
   * - routed block
     - ``make block``: ORFS from synthesis to the final GDS, NUM_CORES = 2
     - 3.72
     - 2.50
   * - own checks
     - pin access, rail clearance, the modified C-element bench (3 corners),
       the keeper bench (63 ngspice runs), the three latch testbenches, the
       characterisation cross-check at three corners, the paper models, the
       tests marked extracted, the checker's comparison and the block's
       placement report
     - 7.09
     - 3.86
   * - sign-off
     - ``signoff run signoff/kapri.toml`` whole: the drawn, logic, Liberty,
       arc and routed checks, the benches upset_hqlat, qcrit and sets_hqlat
       at both corners, the goal and the faults mce_input_swap, feedback_cut
       and feedback_cut_sets
     - 32.84
     - 17.08
   * - sign-off, fast Liberty
     - ``signoff run signoff/kapri_fast.toml``: logic, Liberty and arcs at
       fast_1p32V_m40C, the latch's included
     - 2.06
     - 1.82

signoff runs its checks side by side, so their wall times overlap: arcs took
780 s of the sign-off step's wall time, spec 690 s, logic 264 s, abutment
246 s, faults 243 s and routed 65 s (the kit's KLayout DRC and the LVS of the
block's GDS).

HQNUT latch
-----------

The latch's own checks are its three testbenches on the extracted netlist,
with these ngspice times in the same CI run:

============================  =========  =========================
testbench                     processes  time
============================  =========  =========================
``make bench-write``          20         113.6 CPU s
``make bench-retention``      6          144.0 CPU s
``make bench-latch``          2          4.8 s wall on two workers
============================  =========  =========================

In the run of 47a1180 the same testbenches took 166.3 and 258.6 CPU s, so they
are of the order of 3 to 7 CPU minutes together.

Its drawn checks run inside signoff. ``signoff run`` of a configuration that
lists the latch alone, with ``--only drc,lvs,pex,lef,original`` on one core,
took 26.7 CPU s at commit 73c7943, 25 s of it in the kit's DRC deck, and
``signoff extract`` of the latch alone took 2.3 CPU s. In the routed block the
latch adds 12 instances. Its characterisation is described below.

Characterisation
----------------

``python3 -m kapri.characterise`` prints the ngspice time of each cell and
corner. Each process runs one thread, so its wall time stands for its CPU
time. These are the figures of the same CI run.

=============  ===============  =========  =======
cell           corner           processes  seconds
=============  ===============  =========  =======
kapri_c2_1     typ_1p20V_25C    5          28.5
kapri_c2_1     slow_1p08V_125C  5          27.1
kapri_c2_1     fast_1p32V_m40C  5          29.5
kapri_mc2_1    typ_1p20V_25C    5          31.9
kapri_mc2_1    slow_1p08V_125C  5          35.8
kapri_mc2_1    fast_1p32V_m40C  5          31.5
kapri_isinv_1  typ_1p20V_25C    5          7.2
kapri_isinv_1  slow_1p08V_125C  5          7.8
kapri_isinv_1  fast_1p32V_m40C  5          5.7
total                           45         204.9
=============  ===============  =========  =======

The fast corner (design review S4) adds 67 ngspice-seconds for the three
cells, a third of the total.

A C-element takes about 16 to 43 s a corner over the runs so far: four arcs of 16 points each, and
one process for pin capacitance, input-edge energy and leakage. Most of it is
the 300 fF column, whose transients run for up to 15 ns. The plan's line of 40
CPU minutes for eight cells at two corners allows 150 s for each cell and
corner.

The latch
~~~~~~~~~

The latch takes 23 processes a corner: four arcs, six constraint tables, and
its leakage and each of its twelve pin copies apart. ``python3 -m
kapri.characterise`` with four workers (``--jobs 4``) on this machine, on the
tree committed with the latch's Liberty, gave these ngspice seconds:

===============  ====  ======  ====  =====
corner           arcs  tables  pins  total
===============  ====  ======  ====  =====
typ_1p20V_25C    152   369     56    577
slow_1p08V_125C  140   349     49    541
fast_1p32V_m40C  165   356     62    584
===============  ====  ======  ====  =====

That is 28.4 CPU minutes at the three corners, against about 22 in the plan
below, and 30.8 for the whole library. An arc point of the latch costs about
2.4 s and a search run about 2.2 s (setup and hold tables of 32 runs, pulse
tables of 16). The searches take the arc decks' tolerance, which costs about
half as much again as the looser one first used (design review J2). The
three C-elements together stay at about 2.4 CPU minutes.

With the kit's grid of 7 by 7 delay tables, every arc would take 49 points
instead of 16 and every input edge seven slews instead of four. That adds
about 310 s a corner for the latch's arcs, 70 s for the C-elements and 20 s
for the quiet edges, so about 20 CPU minutes at three corners. The kit's 4 by
4 constraint tables would add 12 points to each of the latch's six tables,
about 1,070 s a corner or 54 CPU minutes more. Together the library's
characterisation would take about 105 CPU minutes, nearly all that CI has, so
we keep 4 by 4 delay and 2 by 2 constraint tables.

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

Strike benches
--------------

signoff runs qcrit and sets_hqlat once a corner, and the fault
feedback_cut_sets runs sets_hqlat again at both corners on the patched latch.
Each command prints its own ngspice time. These are the figures of the CI run
of 046181c, each command with two workers (JOBS = 2):

==========================  ===============  ========  =======  =======
bench                       corner           runs      CPU s    wall s
==========================  ===============  ========  =======  =======
qcrit                       typ_1p20V_25C    720       615.0    496
qcrit                       slow_1p08V_125C  384       310.1    312
sets_hqlat                  typ_1p20V_25C    152       241.6    184
sets_hqlat                  slow_1p08V_125C  152       249.0    174
sets_hqlat, fault run       typ_1p20V_25C    152       215.4    143
sets_hqlat, fault run       slow_1p08V_125C  152       192.7    98
total                                                  1823.8
==========================  ===============  ========  =======  =======

A run of qcrit is one bisection step: 74 searches of the latch and 16 of
sg13g2_dfrbp_1 at the typical corner, 32 and 16 at the slow one, eight steps
each. One step on the extracted latch costs about 1.0 CPU s and one struck set
about 1.6 CPU s, most of it in the PSP model evaluations at the time points
that the PWL's 43 breakpoints force. The state runs and the start of each
ngspice process add about 2%. The strike benches and their fault take 30.4
CPU minutes, against the plan's 20 for the qcrit and sets benches and 7 for
faults.

The plan for the whole library
------------------------------

The plan's table gives CPU minutes for the finished library, eight cells at
two corners. The run of 046181c gives these figures for the parts built so
far, and the next column adds our estimate for the four open issues: the
latch's Liberty at three corners, spacing and leakage, the batched checker
with capture mode, and kapri_hqdff_1 drawn with its upset and write benches.

.. list-table::
   :header-rows: 1

   * - step
     - plan
     - now
     - with the open issues
   * - clone and install
     - 3
     - 0.1
     - 0.1
   * - unit tests
     - 2
     - 1.6
     - 2.5
   * - layouts, LEF, extraction
     - 3
     - 0.2
     - 0.3
   * - characterisation
     - 40
     - 3.4 (three cells, three corners)
     - 26
   * - upset benches
     - 3
     - 0.5 (upset_hqlat)
     - 3
   * - qcrit and sets benches
     - 20
     - 23.6
     - 23.6
   * - routed block
     - 12
     - 4.9
     - 6
   * - signoff checks
     - 20
     - 5.4 (without benches and faults)
     - 12
   * - faults
     - 7
     - about 7.6 (6.8 of it the rerun of sets_hqlat)
     - 8
   * - own checks
     - none
     - 9.5
     - 18
   * - total
     - 110
     - 57.1
     - 100

The table's "now" column is the run of 046181c. In the run of 9b8b7f7 the
characterisation took 1696.5 ngspice seconds, 28.3 CPU minutes, of which the
latch took 1565.2 s (502.3 typical, 506.7 slow, 556.2 fast), against the 26
minutes estimated here, and the whole run 75.4 CPU minutes. With the open issues 22 to 24 still to come,
the estimate rises to about 105 CPU minutes, close to the 110 that CI has, so
the give-ways below may be needed sooner.

The estimates take one bisection step or one set on the latch at 1 to 1.6 CPU
s and a characterisation point of the latch at about 2.5 CPU s:

- The latch's Liberty at three corners needs about 180 points a corner (delay
  tables of D to Q and CLK to Q, setup and hold at 2 by 2 for both data values
  with six steps each, pulse width, energy and leakage), so about 22 CPU
  minutes, and signoff's logic and arc checks simulate it again.
- The flip-flop has about twice the devices of the latch. Its write testbench
  runs at both edges (about 6 CPU minutes) and its upset bench at both clock
  levels and in capture mode (about 2 batched).
- The fast corner of every storage cell adds a third to its characterisation,
  as it does for the C-elements now.

That leaves about 10 CPU minutes, far too little for the strike benches of the
flip-flop, the counter bit and the hit register, which at the latch's scope
would take about 90 CPU minutes for the flip-flop alone (twice the devices,
twice the nodes, both clock levels). So the following give way, in this
order, and each is taken when the cell that needs it is drawn:

1. The strike PWL drops from 43 to 29 points (steps of 0.1 ps to 0.5 ps, then
   22% growth), which delivers 0.40% more charge than Equation (1). A run by
   hand of four searches of the latch at 046181c took 20.1 CPU s against 29.2
   with 43 points, 31% less, and moved one of the four critical charges by one
   bisection step.
2. Bisections start from the node's capacitance: six steps over 1 to 2 times
   C times VDD/2, as the check of n3 bounds the ratio (strike note), instead
   of eight over 1 fC to 256 fC. That is 25% less qcrit and a finer bracket.
   One AC analysis a hold state gives every node's capacitance.
3. The critical charge of a flip-flop is searched at the typical corner on
   every node and at the slow corner on the paper's sixteen nodes of each
   latch, as for the latch. Its sets run from one saved state a corner, stored
   value and clock level (design review L4), with the sample of four-node
   sets at 24 at the typical corner and 12 at the slow one.
4. The fast corner of the storage cells, which serves only hold timing in the
   block, takes 3 by 3 delay tables and constraint searches of four steps
   seeded from the typical corner.
5. The counter bit and the hit register reuse the flip-flop's and the latch's
   storage core, so their strike benches strike the nodes that differ from
   the core's (next-state logic, set and clear gates) and the paper's sets
   and recovery paths on the core.

No check is dropped. The retention testbench keeps its six corners (design
review F5) and every storage cell keeps its fault.
