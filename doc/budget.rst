CI budget
=========

CI runs ``bash .ci/run`` on a fresh clone, which installs pytest and runs
``make check``. It must end within 60 minutes on two cores, which leaves about
110 CPU minutes. ``make check`` times each of its steps with ``/usr/bin/time``
and prints the figures last, so every CI log carries its own budget.

Measured steps
--------------

The figures below come from ``bash .ci/run`` on a clean clone of commit 8f9acb4,
with an empty HOME, restricted to two cores (``taskset -c 0,1``), on
2026-12-19. The whole run took 4 min 39 s of wall time and 8.3 CPU minutes.

.. list-table::
   :header-rows: 1

   * - step
     - what runs
     - CPU min
     - wall min
   * - install
     - pytest from PyPI (already present on this machine), Debian packages
       only where a tool is missing
     - 0.03
     - 0.04
   * - unit tests
     - 517 tests, a few of which run ngspice
     - 0.57
     - 0.58
   * - views
     - GDS and LEF of the three cells, ``signoff extract``, characterisation
       at both corners (30 ngspice processes on two workers) and the Verilog
     - 2.12
     - 1.12
   * - own checks
     - pin access, rail clearance, the modified C-element bench (3 corners),
       the keeper bench (63 ngspice runs, 99 s on two workers) and the
       characterisation cross-check (12 runs, 9 s of CPU)
     - 4.13
     - 2.11
   * - sign-off
     - ``signoff run signoff/kapri.toml`` whole, including the logic, Liberty
       and arc checks and the mce_input_swap fault
     - 1.49
     - 0.80

Install on a machine that lacks pytest adds the download of pytest and its few dependencies.

Characterisation
----------------

``python3 -m kapri.characterise`` prints the ngspice time of each cell and
corner. Each process runs one thread, so its wall time stands for its CPU
time. These are the figures of the same CI run.

=============  ===============  =========  =======
cell           corner           processes  seconds
=============  ===============  =========  =======
kapri_c2_1     typ_1p20V_25C    5          23.6
kapri_c2_1     slow_1p08V_125C  5          22.9
kapri_mc2_1    typ_1p20V_25C    5          33.5
kapri_mc2_1    slow_1p08V_125C  5          29.0
kapri_isinv_1  typ_1p20V_25C    5          5.6
kapri_isinv_1  slow_1p08V_125C  5          6.6
total                           30         121.3
=============  ===============  =========  =======

A C-element takes about 25 to 35 s a corner: four arcs of 16 points each, and
one process for pin capacitance, input-edge energy and leakage. Most of it is
the 300 fF column, whose transients run for up to 15 ns. The plan's line of 40
CPU minutes for eight cells at two corners allows 150 s for each cell and
corner, and the storage cells will add setup, hold and pulse-width searches to
their arcs.

Against the plan
----------------

The plan's table gives CPU minutes for the finished library. Of its lines,
only these are exercised so far.

.. list-table::
   :header-rows: 1

   * - step
     - plan
     - now
   * - clone and install
     - 3
     - 0.03
   * - unit tests
     - 2
     - 0.57
   * - layouts, LEF, extraction
     - 3
     - 0.10 (GDS, LEF, extraction and Verilog, from the views step)
   * - characterisation, eight cells, two corners
     - 40
     - 2.02 for three cells
   * - signoff checks
     - 20
     - 1.49
   * - faults
     - 7
     - under 0.1, inside the sign-off step
   * - own checks
     - no line
     - 4.13

The upset benches, the strike benches and the routed block are not built
yet. The own checks have no line in the plan, and the keeper bench is most of
them. The plan has to be drawn up again before the storage cells, because the
fast-corner Liberty, the upset and sets benches at CLK = 1 and the keepers on
n10 to n15 all add time (listed in signoff/pending).
