CI budget
=========

CI runs ``bash .ci/run`` on a fresh clone, which installs pytest and runs
``make check``. It must end within 60 minutes on two cores, which leaves about
110 CPU minutes. ``make check`` times each of its steps with ``/usr/bin/time``
and prints the figures last, so every CI log carries its own budget.

Measured steps
--------------

The figures below come from ``bash .ci/run`` on a clean clone of commit 3743640,
with an empty HOME, restricted to two cores (``taskset -c 0,1``), on
2026-12-19. The whole run took 1 min 40 s of wall time and 2.8 CPU minutes.

.. list-table::
   :header-rows: 1

   * - step
     - what runs
     - CPU min
     - wall min
   * - install
     - pytest from PyPI (already present on this machine), Debian packages
       only where a tool is missing
     - 0.02
     - 0.02
   * - unit tests
     - 335 tests, two of which run ngspice
     - 0.30
     - 0.30
   * - views
     - GDS of the three cells and their LEF
     - 0.03
     - 0.03
   * - own checks
     - pin access, rail clearance, the modified C-element bench (3 corners),
       and ``signoff extract`` with the keeper bench (63 ngspice runs, 45 s
       on two workers)
     - 1.87
     - 0.96
   * - sign-off
     - ``signoff run signoff/kapri.toml`` whole, including the
       mce_input_swap fault
     - 0.59
     - 0.35

Install on a machine that lacks pytest adds the download of pytest and its few dependencies.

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
     - 0.02
   * - unit tests
     - 2
     - 0.30
   * - layouts, LEF, extraction
     - 3
     - 0.04 (extraction runs inside the keeper bench step)
   * - signoff checks
     - 20
     - 0.59
   * - faults
     - 7
     - under 0.05, inside the sign-off step
   * - own checks
     - no line
     - 1.87

Characterisation, the upset benches, the strike benches and the routed block
are not built yet. The own checks have no line in the plan. They are small
beside the remaining lines, but the plan has to be drawn up again before the
storage cells, because the fast-corner Liberty, the upset and sets benches at
CLK = 1 and the keepers on n10 to n15 all add time (listed in signoff/pending).
