CI budget
=========

CI runs ``bash .ci/run`` on a fresh clone, which installs pytest and runs
``make check``. It must end within 60 minutes on two cores, which leaves about
110 CPU minutes. ``make check`` times each of its steps with ``/usr/bin/time``
and prints the figures last, so every CI log carries its own budget.

Measured steps
--------------

The figures below come from ``bash .ci/run`` on a clean clone of commit 0f107fd,
with an empty HOME, restricted to two cores (``taskset -c 0,1``), on
2026-12-19. The whole run took 3 min 15 s of wall time and 4.4 CPU minutes.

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
     - 353 tests, two of which run the kit's DRC on an abutment array and two
       of which run ngspice
     - 1.05
     - 1.05
   * - views
     - GDS of the three cells and their LEF
     - 0.02
     - 0.02
   * - own checks
     - pin access, rail clearance, abutment beside kit cells (one kit DRC run
       of 144 groups, 52 s), the modified C-element bench (3 corners), and
       ``signoff extract`` with the keeper bench (63 ngspice runs)
     - 2.74
     - 1.83
   * - sign-off
     - ``signoff run signoff/kapri.toml`` whole, including the
       mce_input_swap fault
     - 0.55
     - 0.33

Install on a machine that lacks pytest adds the download of one wheel. The
kit's DRC is run as one process (``--jobs 1``). Split over two processes with
``--mp`` it took about 2.5 times the CPU on the abutment array and was slower on the
wall clock too.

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
     - 1.05
   * - layouts, LEF, extraction
     - 3
     - 0.04 (extraction runs inside the keeper bench step)
   * - signoff checks
     - 20
     - 0.55
   * - faults
     - 7
     - under 0.05, inside the sign-off step
   * - own checks
     - no line
     - 2.74

Characterisation, the upset benches, the strike benches and the routed block
are not built yet. The own checks have no line in the plan. They are small
beside the remaining lines, but the plan has to be drawn up again before the
storage cells, because the fast-corner Liberty, the upset and sets benches at
CLK = 1 and the keepers on n10 to n15 all add time (listed in signoff/pending).
