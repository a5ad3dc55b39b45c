Design review table
===================

This table follows every finding of the design review of the KAPRI plan (rows
R, B, M and N, and the later changes L1 to L6) and four cases raised by a
second review of the plan (S1 to S4).
For each one we give the severity, the fix or the reason there is none, and the
test or run that checks it. We keep the table up to date as the design moves.
Where the check does not exist yet, the row says "not built yet" and names the
part that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - Writing a 1 into an SF module that holds 0 becomes a ratio fight between
       TG1 and the NMOS stack on n1. On hand netlists n1 stops at 0.42 V (fs,
       1.08 V, 25 C) and at 0.45 V (ss, 1.08 V, -40 C).
     - serious
     - The drivers of the written nodes and of Q are clock-gated and are off
       while the gates write.
     - Built for kapri_hqlat_1. ``make bench-write`` (benches/write.py, part
       of ``make check``) writes a 0 and a 1 into the extracted latch at fs
       and sf silicon, -40 C and 125 C, 1.08 V and 1.32 V, and every case must
       write with CLK high for 2 ns (results in the HQNUT latch note). The
       other storage cells are not drawn yet, so the study stays in
       signoff/pending for them.
   * - R2
     - With D arriving 0.65 ns before the falling CLK edge (ss, 125 C), Q
       follows D through TG7, drops back to the old level after the edge and
       settles 1.5 ns later. A bisection on the final value accepts this point.
     - serious
     - A constraint point passes only when Q reaches the new value and never
       returns to within 10% of the swing toward the old one.
     - tests/test_constraint.py runs the criterion of
       kapri.characterise.constraint on a synthetic output that reaches the
       new level and falls back, which must fail, and on fall-backs of 9.5% and
       10.5% of the swing. The latch's setup at every corner is searched with
       this rule on Q (``make lib``), and tests/test_search.py holds it on
       recorded runs of the extracted latch.
   * - R3
     - Grouping the extracted latch by channel connection merges the D buffer,
       seven transmission gates, six C-element stacks and the Q inverter into
       one stage of 44 devices with eight outputs, which matches no type. Seven
       nodes also have two drivers, which one type per node cannot express.
     - serious
     - The recogniser removes transmission gates first. A node may have a gate
       and a storage driver. An open gate sets its value where the driver is
       off or agrees, and gives X where the two fight (U2). Inverter and
       C-element pairs are folded back into type 4 before the comparison on the
       sixteen paper nodes.
     - The checker's model holds both drivers and clock enables:
       tests/test_upset.py (the clock_strike case and the gate and enable
       cases). tests/test_recognise.py (the clock-gated inverter with its
       gate, tests/cases/recognise/shared_clock.sp with gates that are not
       complementary, which stops with a stage of two outputs, and the fold of
       the latch's schematic), the bench upset_hqlat on the extracted latch,
       and ``make upset-compare`` (checker note, Drawn cells).
   * - R4
     - With two values only, cutting the feed of n2 into the modified
       C-element of n1 leaves a floating input that keeps its last value. No
       set of one to four nodes then fails, and the fault is missed. In ngspice
       the floating gate sits at 0.62 V to 0.68 V.
     - serious
     - The checker uses 0, 1 and X, and an output at X is a failure. The
       feedback_cut fault cuts the feed of n3 into n1 in SF1 and ties the open
       input to a rail in schematic and layout alike, so the set
       <n1, n8, n11, n12> fails.
     - The three values are built: tests/test_upset.py (an input tied nowhere
       gives X and fails, a tied input does not, a node whose driver is missing
       does not hold). The feedback_cut entry on row hqlat_extracted is in
       signoff/kapri.toml, and the worked set fails with Q = 1
       (tests/test_recognise.py, the fault on the schematic). The entry
       feedback_cut_sets on row hqlat_sets is in signoff/kapri.toml too and is
       caught by five sets with Q = 1 at the typical corner and four at the
       slow one (strike note, Faults; row T1). A fault planted in the
       layout alone must fail lvs instead. The mce_input_swap entry in
       signoff/kapri.toml, which swaps the inputs of a modified C-element in
       its layout generator, is that case.
   * - R5
     - In kapri_hitreg_1 HIT was both the data and the enable. When HIT falls,
       the data reaches the gates only about 33 to 61 ps before they close
       (slow corner, kit gate delays), so a hit can be written away. A
       hand-built simulation dipped by only 22 mV, so the loss is not shown,
       but the race is real.
     - serious
     - Set gates pass a constant set level while HIT = 1, and clear gates pass
       the clear level while CLR & !HIT. Liberty describes the cell as a latch
       with preset and clear.
     - Not built yet. The logic and arc checks of signoff on kapri_hitreg_1 and
       a bench with HIT pulses of the shortest stated width come with the
       HQNUT latch and the storage cells.
   * - B1
     - Ten cells at two corners with 5 by 5 delay tables, 3 by 3 constraint
       tables and eight bisection steps need at least 15,000 CPU seconds
       (125 minutes on two cores) against a 25-minute line.
     - serious
     - Delay tables are 4 by 4 and constraint tables 2 by 2, with at most six
       seeded bisection steps. One ngspice process serves a cell, corner and
       arc group and loops with alterparam from ``.ic`` states. Slews reach
       1.263 ns, and the drive variants wait.
     - The characterisation time of each of the three central cells is in
       the CI budget note, from the CI run. The storage cells add theirs when
       they are characterised.
   * - B2
     - The strike bench on kapri_hqlat_1 alone (960 critical-charge runs, 260
       set runs and 128 runs of sg13g2_dfrbp_1) takes 4,400 CPU seconds, or 37
       minutes on two cores. The EXP source delivers 1.6% less charge than
       asked at a 1 ps step and 47% less at 10 ps.
     - serious
     - The strike is a PWL source and bisection runs inside one process.
       Critical charge is found on every node at the typical corner and on the
       sixteen paper nodes at the slow corner. Node sets are struck at one
       stated charge.
     - Built. tests/test_strike.py holds the PWL's charge to Equation (1)
       within 1% and fails a PWL with too few points, and every run checks
       the integral of its sources. The qcrit and sets_hqlat times are in the
       CI budget note (Strike benches).
   * - B3
     - The set charge was taken from the critical charges of the same run, so
       the feedback_cut fault reran the whole strike bench, another 37 minutes.
     - serious
     - Sets are struck at a stated charge, which a ``[[goal]]`` keeps at three
       times the largest critical charge or more. The fault reruns the sets
       bench only.
     - Built. The goal set_charge_over_qcrit in signoff/kapri.toml (150 fC
       against 17.8 fC, 8.4), and the faults time with the rerun of
       sets_hqlat in the CI budget note (Strike benches).
   * - B4
     - Every set of one to four nodes with both stored values gives 1.05
       million sets at 60 nodes and 28 million at 136. Scanning the adjacency
       matrix on each evaluation takes 911 s for the flip-flop and 1,942 s for
       the counter bit, beyond the 30-minute run limit of signoff.
     - serious
     - Nodes are stage outputs. Evaluation works from fan-in lists and visits
       again only the fan-out of nodes that changed. Each cell has one upset
       bench.
     - ``python3 -m kapri.upset benchmark --all`` checks every set of one to
       four nodes of a 60-node circuit, both stored values, in about a minute
       on one core (CI budget note, Node-upset checker). The time of each
       upset bench of a storage cell comes with the HQNUT latch and the
       storage cells.
   * - B5
     - The checks of one flip-flop issue need about 2.9 hours of machine time,
       longer than the issue itself.
     - serious
     - The fixes of B1 to B4 bring ``signoff run --only`` for one cell within
       about 30 minutes.
     - Not built yet. Each storage cell issue states its measured check time
       (the HQNUT latch and the storage cells).
   * - M1
     - ORFS lays the Metal2 tracks of this platform at a 0.42 um pitch, so a
       cell on the 0.48 um site grid meets them at one of seven offsets. A pin
       that can be reached at one offset may be blocked at another.
     - minor
     - Every signal pin offers a Via1 landing at each offset, and the routed
       block places each cell several times.
     - tests/test_pin_access.py checks every signal pin in the GDS of each
       built cell for a Via1 landing under a Metal2 track at each of the seven
       offsets. The routed block (``make block``, signoff's routed check)
       routes 12 instances of each cell; since the latches are clocked from
       the block's clock, kapri_mc2_1 met all seven offsets there,
       kapri_isinv_1 and kapri_hqlat_1 six and kapri_c2_1 five (row K3).
   * - M2
     - On the ihp-sg13g2 platform ADDITIONAL_LIBS never reaches synthesis, and
       Yosys stops with "is not part of the design".
     - minor
     - The block passes our Liberty as ADDITIONAL_TYP_LIBS,
       ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS (the fast file as in S4).
     - block/config.mk; ``make block`` synthesises the block with the row
       cells from the typical file.
   * - M3
     - kapri_isinv_1 with A = 1 and B = 0 leaves a stored 0 floating, and it
       drifts to mid-rail in 1.9 us (tt, 125 C).
     - minor
     - No change to the circuit. The cell has no keeper by design, so Liberty
       will describe its output as three-state, with the output capacitance
       measured while the driver is off.
     - The LEF gives Y as OUTPUT TRISTATE, and the Liberty gives
       ``three_state : "A&!B"`` with the capacitance of Y measured while the
       cell is off, which ``benches/characterise_check.py`` compares with a
       constant-current run. The keeper bench
       shows a faster drift at ff (0.33 V in 200 ns at 1.32 V, 125 C), which
       the three-state description covers as well.
   * - M4
     - Critical charge meant a node crossing for our cells but a lost state for
       sg13g2_dfrbp_1, so the two figures could not be compared.
     - minor
     - Both use one definition, and the lost-state charge of sg13g2_dfrbp_1 is
       reported as a second figure.
     - Built. Bench qcrit prints sg13g2_dfrbp_1_min_fc and
       sg13g2_dfrbp_1_lost_fc, with each latch of the flip-flop struck in the
       clock phase in which it stores (strike note, Critical charge).
   * - M5
     - Nets inside a series stack are not stage outputs, so "every internal
       net" could be read two ways.
     - minor
     - Nodes are stage outputs, and the checker report names the nets it
       leaves out.
     - Not built yet (the node-upset checker).
   * - M6
     - A strike on the clock node of TG7 turns the Q inverter off and opens
       TG7, so Q shows a transient as long as the strike.
     - minor
     - No change to the circuit, because no storage node is disturbed and Q
       returns when the strike ends. The datasheet lists it as a known output
       transient.
     - Measured by bench sets_hqlat (``tg7_transient_ps``, strike note,
       Output transient of TG7's clock node). At 150 fC Q dips to 0.43 V with
       Q = 1 at the typical corner for 141 ps past 10% of VDD, and with Q = 0
       it hardly moves (row T6). The datasheet is not built yet
       (signoff/pending).
   * - M7
     - The locked limits held rows for kapri_hqlat_1 only.
     - minor
     - Rows for each storage cell are added to the lock as that cell is drawn.
     - Not built yet (the HQNUT latch and the storage cells).
   * - M8
     - The budget table had no line for install, the upset benches or the
       strike benches, and added up to 55 minutes.
     - minor
     - The table is kept in CPU minutes and lists every step.
     - The CI budget note gives the CPU minutes of each CI step, taken from
       the CI run.
   * - N1
     - A locked signoff/ folder without a pending file was thought to count as
       a locked, empty pending list, so that every own pending row would fail
       the lock.
     - not confirmed
     - None needed. The lock check compares pending rows only where a locked
       pending file or a locked tb/ folder exists.
     - ``signoff run signoff/kapri.toml`` in CI, whose lock check passes with
       our own pending rows.
   * - L1
     - The four paper-model rows (shlr_snu, shlr_dnu, hqnut_model and
       hqnut_five_node_example) stood in signoff's spec table, whose figures
       come from extracted cells. signoff dropped every figure of the bench
       upset_models, so the rows stood in signoff/pending with 'tool:'
       reasons and would have held back every release.
     - serious
     - Fixed. The rows moved, unchanged, to the locked table
       tests/fixtures/hqnut_paper_results.toml, which ``python3 -m kapri.upset
       models`` judges by default and ``make upset-models`` runs in ``make
       check``. The bench left signoff/kapri.toml and the four rows left
       signoff/pending.
     - tests/test_upset.py (the table read by default, a case just past each
       locked limit, a figure not printed, a missing, garbled or other-bench
       table), ``make upset-models``, and the lock check of ``signoff run``
       on both locked files.
   * - S1
     - After a tolerated double upset the latch holds Q only on floating
       nodes, because n10 to n15 have no keepers. With CLK low at 125 C they
       leak away, so a configuration bit held for milliseconds is lost after a
       two-node upset. The checker treats a floating node as holding and the
       sets bench judges Q about 2 ns after the strike, so neither sees it.
     - serious
     - Weak keepers are placed on n10 to n15, and their nodes are added to the
       checker and to the strike sets. A retention bench at 125 C flips each SF module in
       turn, for both stored values.
     - Keepers built in kapri_hqlat_1. ``make bench-retention``
       (benches/retention.py, part of ``make check``) holds the extracted
       latch for 10 ms with each SF module flipped, for both stored values
       (results in the HQNUT latch note). The keeper nodes join the checker
       and the strike sets with those parts, which stand in signoff/pending.
   * - S2
     - Constraint points judged on Q alone miss SF modules that captured wrong
       data. A late TG can leave n1 and n2 wrong while Q is right, so timing is
       met but four-node tolerance is gone.
     - serious
     - A setup, hold or pulse-width point passes only when Q and every storage
       node (n1 to n15 of each holding latch) settle at the captured value.
     - Built for kapri_hqlat_1 (kapri.characterise.search, rule in row D1).
       The other storage cells are not drawn, so
       library:study:constraint_nodes stays in signoff/pending for them.
   * - S3
     - Flip-flop upset benches run with CLK low only, where the master latch
       (transparent at CLK = 0) is not holding. Its holding phase is never
       tested, and a feedback_cut defect in the master passes.
     - serious
     - For flip-flop cells the checker and the strike sets run at CLK = 0 and
       at CLK = 1, each with both stored values, and the failures of both
       count.
     - Not built yet. It comes with kapri_hqdff_1 and kapri_cntbit_1 among the
       storage cells, and with the strike benches.
   * - S4
     - No fast-corner Liberty is made, yet the block passes our Liberty as
       ADDITIONAL_FAST_LIBS. Hold checks at the fast corner then use typical or
       slow clock-to-Q delays of the kapri cells and overstate the hold slack.
     - serious
     - Every cell is characterised at the process, supply and temperature of
       the fast Liberty of the kit (fast_1p32V_m40C, which is ff, 1.32 V and
       -40 C). Only that file is passed as ADDITIONAL_FAST_LIBS, and its CPU
       time gets a line in the budget.
     - Fixed for the three cells. kapri.characterise writes
       lib/kapri_fast_1p32V_m40C.lib, which alone is the block's
       ADDITIONAL_FAST_LIBS; ``signoff run signoff/kapri_fast.toml`` checks it
       (F2), and the CI budget note (Characterisation) gives its CPU time.

Fresh review of the plan changes and the first cells
----------------------------------------------------

One fresh reviewer read the changes S1 to S4 and the first three cells, with
OpenROAD and ngspice probes where a case needed one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - F1
     - Metal2 jumpers crossed the VDD rail. The platform's power grid drops a
       via stack with a 1.84 by 0.29 um Metal2 pad on every rail under a
       TopMetal1 strap, whatever the cell holds there, and placement does not
       avoid it. An OpenROAD probe found 13 clashes in 16 placements, some of
       them shorts from VDD to Y.
     - serious
     - Fixed. The rails are crossed by poly bridges through openings in the
       VDD tap, and no Metal2 or Via1 comes within 0.385 um of a rail centre.
       kapri_c2_1 grew to 6 sites and kapri_mc2_1 to 8. The Y pin sits beside
       the main drains, so the output current does not pass a bridge.
     - ``make railclear`` (kapri.railclear and its tests) at any x, and
       signoff's routed check on the block (DRC clean, LVS matched), whose
       denser TopMetal1 straps put via stacks on the VDD and VSS rails of
       every cell (row K4). ``make block-report`` fails when a cell meets no
       stack on either supply.
   * - F2
     - On this platform ORFS reads FAST_LIB_FILES only when CORNERS is set, so
       ADDITIONAL_FAST_LIBS alone never reaches a hold check, and no locked
       corner checks a fast Liberty.
     - serious
     - The block sets CORNERS = slow fast, and the fast Liberty is checked in a
       configuration of its own.
     - block/config.mk; the floorplan log of ``make block`` shows the fast
       file read with ``-corner fast``, and ORFS's final report has hold
       paths at the fast corner. ``signoff run signoff/kapri_fast.toml`` (kind
       models) passes logic, liberty and arcs on the fast file.
   * - F3
     - signoff's arcs check judges outputs only, so a constraint point set by
       the S2 criterion is called too pessimistic. Several nodes also hold the
       complement of the captured data.
     - serious
     - The criterion reads "the value each node holds for the captured data".
       [models] differs is kept for a point where the two definitions part,
       and none has been found (row D3).
     - signoff's arcs check in ``signoff run signoff/kapri.toml`` and
       ``signoff/kapri_fast.toml`` judges each setup, hold and pulse width of
       the latch at one point, and the study of row D2 compares the two
       definitions over every setup point.
   * - F4
     - A C-element with a keeper is one channel-connected stage of eight
       devices with inputs A, B and yk, which matches no checker type, so the
       recogniser would stop on the latch once n10 to n15 have keepers.
     - serious
     - The recogniser gets a type for a C-element with a keeper, with yk as an
       inverter node, folded back for the sixteen-node comparison.
     - Built. A keeper is part of the type of its node's stage, and the
       sense inverter is a node of its own. For the comparison the keepers
       stay, and the sixteen nodes are the ones flipped.
       tests/test_recognise.py (the C-element with its keeper, the extracted
       kapri_c2_1 and kapri_mc2_1, the latch's n10 to n15).
   * - F5
     - At ss, 1.08 V, 125 C a held node without a keeper keeps its level for
       over 20 us, while it is lost in about 1 us at ff, 1.32 V, so the S1
       retention bench at the locked slow corner would pass a latch without
       keepers. Flipping whole SF modules also leaves the keepers of n13 to
       n15 untested.
     - serious
     - The retention bench runs at ff, fs and sf, 1.08 V and 1.32 V, 125 C, and
       adds the sets <n1,n2,n10>, <n1,n2,n11> and <n1,n2,n10,n11>.
     - ``make bench-retention`` runs these six corners and six sets on the
       extracted latch. A copy of the schematic without the keeper devices
       failed 32 checks in 9 of the 12 latches at ff, 1.32 V, and lost Q in
       five of them (the HQNUT latch note, Cross-checks).
   * - F6
     - ``make abut`` had no rule and the keeper bench was not in
       ``make check``, so the own abutment check beside kit cells, which stood
       in for signoff's, never ran in CI.
     - serious
     - The keeper bench runs in ``make check`` after ``signoff extract``. The
       own abutment check was withdrawn. It rested on a wrong reading: without
       LEF files signoff could not tell our cells' height and reported no kit
       cell of that height, but with them its abutment array holds
       sg13g2_nand2_1, sg13g2_dfrbpq_1 and sg13g2_fill_1 in half rows beside
       our cells, so an own check would repeat sign-off.
     - ``make check`` in CI, and signoff's abutment check.
   * - F7
     - The plan's CI table uses the whole budget, while S1, S3 and S4 add a
       third corner, CLK = 1 runs and larger node sets.
     - serious
     - The budget is planned again before the storage cells, with the grids,
       windows or batching that give way.
     - The CI budget note (The plan for the whole library), from the
       clean-clone CI run of commit 046181c with the strike benches.
   * - F8
     - S3 had a pending row for the flip-flop upset benches at CLK = 1 but
       none for the sets benches, whose strike timing is defined after a
       falling edge only.
     - minor
     - A pending row for the flip-flop sets benches at CLK = 1, with the strike
       after a rising edge.
     - The latch's strike benches are built (strike note). The row
       library:bench:sets_flipflops stands until the flip-flops are drawn.
   * - F9
     - "Floating is X" read literally makes every C-element with unequal
       inputs X. The drawn input-split inverter in contention sits at 0.23 V to
       0.66 V, not at 0 as the paper's table says.
     - minor
     - A stage whose data inputs turn both networks off keeps its value, and a
       cut or floating input gives X. Type 0 gives X in contention by default,
       while the SHLR model keeps the paper's table (``contention paper``).
     - Fixed. tests/test_upset.py (the truth tables in both contention modes,
       the hold cases, the SHLR model). With X for a contention SHLR loses a
       single upset in each stored value (checker note, Results).
   * - F10
     - The C-element helpers wrote fixed labels (n1, p1, k1, k2, yk), so a
       latch built from them would carry several nets of one name.
     - minor
     - Fixed. The helpers take a prefix for their labels.
     - The spacing bench, when built, on the drawn latch.
   * - F11
     - The 6-transistor form in the modified C-element bench had a B inverter
       of 0.64 and 0.42 um, while the cell has 0.42 and 0.30 um.
     - minor
     - Fixed. The bench uses the cell's widths.
     - ``make bench-mc2``.
   * - F12
     - The LEF gave Y of kapri_isinv_1 as a plain output. The cell is 18.14 um2
       for two devices with its upper half empty.
     - minor
     - Fixed for the LEF (OUTPUT TRISTATE). The size stays. In four sites the
       three pin bars do not fit the lower half, and a bridge for Y on either
       side of the devices leaves a VDD tap piece under the Activ area rule
       (Act.d). A form with the NMOS and the PMOS in different halves was not
       tried.
     - ``signoff run`` lef and rebuilt checks.

Fresh review of the poly bridges
--------------------------------

The poly bridges of F1 change the template, because the VDD tap is no longer
whole. One more fresh reviewer read the change and probed it with the kit's
DRC (latch-up rules included, 20 abutted cells in a row) and with the
platform's power grid in OpenROAD, whose via stack lands on every rail under a
strap even through a Metal2 obstruction. The bridges measure about 0.25 kohm
each at the typical sheet resistance, about 1 ps on bn, so a capacitance-only
extraction stays adequate.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - G1
     - A tap opening that touched the cell edge was accepted and the empty
       piece dropped, so a bridge could sit at the edge, where a copy of the
       cell abutted in MY gives Gat.b, Cnt.b, M1.b and M1.d errors.
     - minor
     - Fixed. Every tap piece, including one of zero width, must meet Act.d,
       so an opening keeps at least 0.41 um of tap on each side.
     - tests/test_pcells.py (tap piece limits), and signoff's abutment check
       of our own cells in every flip.
   * - G2
     - The rail band allowed Metal2 at 0.355 um from a rail centre, enough for
       M2.b but not for M2.e beside the 1.84 um grid pad when our Metal2 is
       wider than 0.39 um.
     - minor
     - Fixed. The band is 0.385 um for all Metal2 and Via1.
     - tests/test_railclear.py, ``make railclear``.
   * - G3
     - The cell table of the template note still placed pin Y in the upper
       half.
     - minor
     - Fixed in the note.
     - None needed.
   * - G4
     - ``make check`` printed the budget with ``cat`` of a file that only the
       CI script writes, so it exited 2 when run on its own in a fresh clone.
     - minor
     - Fixed. The budget step prints the files that exist.
     - ``make check`` in a fresh clone.

Characterisation of the central cells
-------------------------------------

These cases came up while the Liberty and Verilog views of the three central
cells were built and signed off.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - C1
     - ``signoff run`` does not simulate the disable arcs of kapri_isinv_1,
       its output energy or the capacitance of its three-state output, so an
       error in those figures would pass sign-off.
     - minor
     - Our own comparison covers them, at one point each, with a second deck
       or a hand calculation.
     - ``benches/characterise_check.py`` in ``make check``.
   * - C2
     - kapri_isinv_1 switches on or off before its input reaches 50% when the
       input is slow, so some enable and disable delays are negative, which a
       Verilog specify block cannot hold.
     - minor
     - Liberty keeps the negative entries. The Verilog delay of such an arc is
       the largest entry of its table instead of the entry at the Verilog
       point.
     - tests/test_verilog.py (delay picker), signoff's liberty check (each
       specify delay within its table).
   * - C3
     - The first Verilog writer kept the last of two timing groups of one arc
       rather than the slower, turned a statetable N in an input column into
       a primitive row that does not compile, and stopped with a traceback on
       an attribute written in the complex form.
     - minor
     - Fixed. The writer keeps the largest delay, accepts N only as a next
       state and refuses complex-form attributes with a message.
     - tests/test_verilog.py.

Routed block
------------

These cases came up while the routed block was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - K1
     - OpenROAD 26Q2's ``eliminate_dead_logic`` takes the inout pin of
       sg13g2_sighold as the driver of the net it holds, and removed 73 of 89
       instances of the first block, every input-split inverter among them.
       The flow went on and routed a block without them.
     - serious
     - ``dont_touch`` on the held nets over the floorplan step
       (block/pre_floorplan.tcl, block/post_floorplan.tcl). A library user who
       holds a three-state net with the kit's bus holder meets the same pass,
       which the routed block note (Flow) describes.
     - signoff's routed check fails when a row cell is missing from the block,
       and ``make block-report`` fails when a cell of the library has no
       instance.
   * - K2
     - In the block, the OR and AND gates that drive kapri_isinv_1 switch at
       different times, so A = 0 with B = 1, the input that Liberty excludes,
       can last for a gate delay during an edge of the lane's data, with
       both devices on.
     - minor
     - None. No steady state reaches it, and the overlap lasts about one gate
       delay. A user who must avoid it drives A and B so that their edges come
       in order.
     - Not tested. Listed here and in the routed block note (Netlist).
   * - K3
     - kapri_mc2_1 met six of the seven Metal2 offsets in the block, not
       0.00 um, so its routes at that offset are not shown in a real block.
       With the latches on the block's clock the placement moved, and now
       kapri_c2_1 misses 0.00 and 0.06 um, and kapri_isinv_1 and
       kapri_hqlat_1 miss 0.00 um.
     - minor
     - None in the block, whose placement repeats from run to run. Pin access
       at every offset is checked on the layout.
     - ``make pinaccess``; ``make block-report`` prints the offsets met.
   * - K4
     - A fresh review of the block found that the platform's TopMetal1
       straps, 37.8 um apart, dropped via stacks on two kapri_c2_1 instances
       only, so the routed block gave no evidence on F1 for kapri_mc2_1 and
       kapri_isinv_1, while the F1 row claimed it for all 36.
     - serious
     - Fixed. block/pdn.tcl adds TopMetal1 straps every 7.56 um to the
       platform's grid, kapri.blockplace reads the grid's Via1 stacks from
       the DEF and reports, for each instance, the rails that meet one, and
       it fails when a cell meets none on VDD or none on VSS. Every cell now
       meets both, and the block stays DRC and LVS clean.
     - ``make block-report`` and tests/test_blockplace.py (a pad that only
       touches the cell's edge, a stack off the rail, stacks of one net only),
       and signoff's routed check.
   * - K5
     - block/config.mk, the Makefile and row K3 said that OR_SEED fixes the
       placement. In this flow it seeds only the detailed router, and
       placement takes no seed.
     - minor
     - Fixed in the comments and in the routed block note. Placement
       repeated in every run, on two and on eight cores.
     - The placement reports of the runs named in the routed block note.
   * - K6
     - block/pre_floorplan.tcl gave the count of removed instances of the
       first eight-lane netlist, not of the committed one (109 of 133).
     - minor
     - Fixed. The comment no longer gives a count.
     - Not tested.
   * - K7
     - kapri.blockplace kept the last of two Metal2 TRACKS lines and the
       last of two kit rows at one height, with no error, so a doubled line
       changed the offsets. Several error paths had no test.
     - minor
     - Fixed. A second TRACKS line for a layer and direction, kit rows at
       one height with different orientations, and a Via1 stack placed in a
       form the reader does not take (at the end of a wire path) now fail.
     - tests/test_blockplace.py (garbled UNITS, TRACKS, section and via lines,
       missing sections, rows and kit rows).
   * - K8
     - The test that every library cell is in the block did not read the
       cell list of signoff/kapri_fast.toml.
     - minor
     - Fixed. The test compares that list too.
     - tests/test_blockplace.py.
   * - K9
     - The first block filled its rows with sg13g2_fill_1 and sg13g2_fill_2
       alone, on a note that the kit's decap cells break rule M1.b, so no row
       cell met a decap cell. That note did not hold here. With the
       platform's fill list, decap cells included, the routed check was DRC
       clean with 3086 devices matched.
     - minor
     - Fixed. The block takes the platform's fill list.
     - signoff's routed check in ``make check``.

Node-upset checker
------------------

These cases came up while the node-upset checker was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - C1
     - Recovery that evaluates only the nodes in the false list, as in the
       paper, reports a ring of three inverters as recovered after one pass,
       and its final state is one the ring cannot hold.
     - serious
     - Recovery also evaluates every node outside the list whose inputs
       changed, and such a node that leaves its stored value joins the list
       again. On the SHLR and HQNUT models both readings give the same verdict
       for every set of one to five nodes.
     - tests/test_upset.py (the rings of one and three inverters are
       undecided, and the comparison with recovery over the list alone).
   * - C2
     - The node order decides races: two inverters of one node feeding a
       modified C-element set it in one order and not in the other.
     - minor
     - Every model is also run in reverse node order, and each set whose
       verdict changes is reported. No verdict of the SHLR or HQNUT model
       changes.
     - tests/test_upset.py (tests/cases/upset/order.txt in both orders),
       ``make upset-models``.
   * - C3
     - The first complement of a stored state flipped every driven node,
       among them the local clock inverter's output, so the other stored
       value of tests/cases/upset/clock_strike.txt was not a state the circuit
       could hold.
     - minor
     - Fixed before commit. Nodes driven only from tied inputs keep their
       value in the complement, and a state that is not settled fails the
       bench.
     - tests/test_upset.py (clock_strike, a model whose stored state does not
       hold).
   * - C4
     - signoff drops the figures of the command bench upset_models, because
       the command never reads ``$SIGNOFF_NETLIST``, and the paper models are
       logic with no netlist. It also runs the bench at both locked corners
       although the entry sets ``no_corners``.
     - minor
     - Fixed by the plan's change L1. The rows left signoff's spec table for
       the locked table of paper results, which ``make upset-models`` judges,
       and the bench left signoff/kapri.toml, so nothing of it is left for
       signoff to drop or to run at a corner.
     - As for L1.

Fresh review of the node-upset checker
--------------------------------------

One fresh reviewer read the checker at commit da232d0 with the architecture,
the paper and rows R3, R4, B4, F4 and F9, and probed it with crafted models,
mutations of the code and a comparison with a full scan on random circuits
(about 259,000 set runs, no difference in verdict or pass count).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - U1
     - Every outcome was kept with all node values: 486 MB for one stored
       value of a 60-node circuit, about 43 GB projected for the counter bit.
     - serious
     - Fixed. Only failing sets are kept, and the order comparison runs set
       by set.
     - ``python3 -m kapri.upset benchmark --all``: 18 MB peak for 1.05 million
       sets (CI budget note).
   * - U2
     - An open gate won against a driver driving the other value. A strike on
       a local clock node of the latch opens only the PMOS of its gate while
       the driver's pull-up stays enabled.
     - minor
     - Fixed. A gate that fights its driver gives X, as a write against a
       driver is a ratio fight (R1).
     - tests/test_upset.py (gate cases, the clkb strike in the other stored
       value of clock_strike).
   * - U3
     - A node with only a transmission gate kept its value while the gate was
       shut, so an SF module with a storage driver missing looked sound.
     - minor
     - Fixed. A node that a clock enable or a shut gate leaves undriven in the
       stored state is X, and only the hold state of the data inputs keeps a
       value. V1 narrowed this: a node floated by a struck control keeps its
       charge.
     - tests/test_upset.py (tests/cases/upset/gate_only.txt does not hold and
       fails single upsets).
   * - U4
     - The architecture says that an undriven or contended node is X, which
       the first checker did not follow.
     - note
     - With U2 and U3 it does, apart from F9's hold state and V1's charge. The
       architecture also says that an open gate sets the node, where we now
       give X for a fight, and describes recovery over the false list alone
       (C1). The checker note states the rules as built. The architecture is
       the project's shared design and is not edited here, so these
       departures are for its owners to take in (V8).
     - Checker note (Circuit model).
   * - U5
     - Model files passed with an output on a held input, a doubled output or
       contention line, entries such as 0_2, +2 and 04, an enable on a
       transmission-gate node, and n and p from one node.
     - minor
     - Fixed. Each is refused with a message.
     - tests/test_upset.py (broken model files).
   * - U6
     - Five of twelve mutations of the code passed every test: a self-loop
       lost, HQNUT failures of one stored value only, the five-node figure, a
       shut gate with an unknown driver, a doubled enable line. Three tests
       asserted too little.
     - minor
     - Fixed with hand cases: an inverter on its own input, SHLR with X for a
       contention and the gate-only module in the full-scan comparison, and
       tests of the figures, doubled lines, settled readings and the SHLR
       report rows. No random circuits were added, so the case list stays
       fixed.
     - tests/test_upset.py.
   * - U7
     - The pass limit counted held inputs (38 for HQNUT), and its wording
       left open whether a stage that ends in the last allowed pass is
       undecided.
     - note
     - Fixed. The limit is twice the driven nodes (32 for HQNUT), and a stage
       that still changes a node in its last allowed pass is undecided.
     - tests/test_upset.py (pass limit, held inputs).
   * - U8
     - The five-node figure counted an X or undecided Q as a change, and a
       comment claimed both stored values for it.
     - minor
     - Fixed. Only a definite change of Q counts, in the stored state as
       written, and the code says so.
     - tests/test_upset.py (the figures).
   * - U9
     - ``python3 -m kapri.upset models`` found its models only from the
       project's root.
     - minor
     - Fixed. The models are found from the package.
     - tests/test_upset.py (the bench run from another folder).
   * - U10
     - A size with no sets showed 0.0 % tolerated.
     - note
     - Fixed. The report prints a dash.
     - tests/test_upset.py (report rows).
   * - U11
     - The benchmark averaged over its samples and printed no time for a
       whole run, and its docstring spoke of a ring that was not there.
     - note
     - Fixed. It prints the projected time, ``--all`` times the whole run, and
       the docstring describes the circuit.
     - CI budget note (Node-upset checker).
   * - U12
     - The false lists of Cases Q1 and Q5 of Section 3.3 also differ from the
       model, not only that of Case Q4, and no test held any of them.
     - note
     - The model's lists are tested and set beside the paper's in the checker
       note. None of the differences changes a verdict.
     - tests/test_upset.py (Section 3.3 cases).
   * - U13
     - ``run_named`` flipped held inputs, which then stayed flipped.
     - note
     - Fixed. Held inputs and floating nets are refused.
     - tests/test_upset.py (held inputs).
   * - U14
     - The model headers claimed more than the paper states: that Q is driven
       by a C-element, and that the worked example fixes n1 = 0.
     - note
     - Fixed. The headers separate what is stated from what is read, and
       note that the paper's recovery paragraph gives other values.
     - tests/cases/upset/shlr.txt and hqnut.txt.

Fresh review of the checker's rules
-----------------------------------

A second fresh reviewer judged C1, U2 and U3 at commit 8ba17af against a
model of the drawn latch read from the architecture (32 upset nodes, a local
clock inverter per gate, modified C-elements as a C-element and an inverter),
with the rules reversed one at a time, nine mutations of the code, and ngspice
runs of one SF module with assumed device sizes. Its verdicts were to keep C1
and U2 and to change U3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - V1
     - Under U3 a node that a struck control floats for the length of the
       strike was X, though it keeps its charge. With one inverter driving all
       seven NMOS enables, the single upset of that inverter failed and 2922
       sets of one to four nodes failed. ngspice kept n1 and n2 within 0.11 V
       of their rails with 200 fC on that inverter. The latch as drawn in the
       architecture never reached the rule.
     - minor
     - Fixed. A node left undriven keeps its charge while one of its controls
       is off its stored value, and is X otherwise.
     - tests/test_upset.py (a strike on a shared enable in
       tests/cases/upset/sf_drawn.txt, gate_only.txt, the enable cases).
   * - V2
     - Unknown conduction was tried device by device, so a node that feeds an
       enable and a gate of one driver was tried in combinations its value
       cannot give, and a node that reads 0 for either value read X.
     - note
     - Fixed. The unknown input nodes are enumerated, each as one input.
     - tests/test_upset.py (one node on two controls).
   * - V3
     - The checker has no drive strength, so a weak keeper cannot be
       written. As a second driver a keeper either fights every switch (X
       under U2) or always wins. Either way a single upset of n15 fails in
       the reviewer's model, while without keepers no set of one to four
       nodes fails.
     - serious
     - Fixed. A keeper is a second driver that drives its node only while no
       gate and no network of the node's driver conducts, so it never fights
       (checker note, Circuit model). Its sense net is an upset node. The
       recogniser finds the keeper in the stage of its node, which suits the
       drawn latch as well as taking it out first would.
     - tests/test_recognise.py (in hold an upset of yk turns the output, with
       equal inputs it does not); bench upset_hqlat, where no set of one to
       four nodes fails.
   * - V4
     - The data hold keeps its value for the whole run, which is right only
       for a node with a keeper. Without keepers on n10 to n15, 60 and 36
       tolerated sets of three nodes would leave Q at X once the held charge
       is gone.
     - note
     - Kept for the hand models, which follow the paper's hold and whose
       drawn counterparts have keepers on n10 to n15. On drawn cells a node
       without a keeper also keeps its charge in the logic model, and the
       recogniser lists such nodes (n1 to n9 and qn in the latch), so that a
       verdict that rests on a charge can be found.
     - Checker note (Circuit model, The HQNUT latch as drawn);
       tests/test_recognise.py (the list for the latch and the hand-written
       clock-gated inverter).
   * - V5
     - No test used the latch's own clock structure, and four of nine
       mutations of the three rules were caught by one test each.
     - minor
     - Fixed. tests/cases/upset/sf_drawn.txt is one SF module as the latch
       draws it, with a clock inverter per gate. A whole drawn latch comes
       with the recogniser and the HQNUT latch.
     - tests/test_upset.py (the drawn SF module, the strike on a shared
       enable, the full-scan comparison).
   * - V6
     - C1 lets races during recovery decide a verdict, and the reverse-order
       run is the only guard.
     - note
     - None needed for the paper models, which show no order change. The
       upset_hqlat bench runs node order and reverse node order and lists
       every set whose verdict changes; on the extracted latch none does. The
       sets whose verdict differs from recovery over the list alone are not
       printed by the bench.
     - tests/test_upset.py (order.txt); tests/test_recognise.py (the
       hand-written clock-gated inverter, six sets change with the order).
   * - V7
     - Four statements of the checker note were loose: the unknown cases, the
       reason for U3, a node "joining the list again", and an input tied
       nowhere making its whole fan-out X. The note did not mention keepers.
     - note
     - Fixed in the checker note.
     - Checker note.
   * - V8
     - The architecture still describes recovery over the false list alone
       and an open gate that sets its node.
     - note
     - Recorded in U4. The shared design is not edited here.
     - None.

Fresh review of the table of paper results
------------------------------------------

The plan's change L1 moved the paper-model rows to a locked table of their
own. One fresh reviewer read the change at commit f535626 (the Makefile's
set-up targets, .ci/run, the reader of the table, the tests and the notes),
probed the reader with 27 crafted tables and ran ``make setup`` without root,
with an empty HOME, with pip offline, with another pytest installed and with
Debian's own Python. It did not run ``make check`` or ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - P1
     - A row whose figure is not of the bench (``upset_model.hqnut_failures``,
       ``upset_models`` with no figure name, or no figure key) was dropped
       without a word, and a table that lacked rows still passed. Only the
       unit test that lists the four row names would have caught it.
     - minor
     - Fixed. Every row must name a figure that ``python3 -m kapri.upset
       models`` prints, and every figure it prints must have a row.
     - tests/test_upset.py (test_bad_limits_file_fails: other bench, wrong
       prefix, no figure name, no figure key, unknown figure, a figure with
       no row).
   * - P2
     - ``max = true`` and ``max = nan`` were judged as met, a misspelt
       ``maxi`` was ignored, a duplicate row was judged twice, and a string
       bound, a row with no name or a ``[spec]`` table stopped with a Python
       traceback instead of an error line.
     - minor
     - Fixed. Bounds must be finite numbers and not booleans, a row takes
       only name, figure, min, max, unit and about, names are unique, and the
       table holds only ``[[spec]]`` rows. Each case fails with a ModelError.
     - tests/test_upset.py (test_bad_limits_file_fails, a case for each).
   * - P3
     - The CI budget note still said that signoff runs the bench once more
       for each locked corner.
     - minor
     - Fixed in the CI budget note.
     - None.
   * - P4
     - ``make`` looked for signoff and ngspice only, but ``signoff extract``
       runs Magic and Netgen. With those off PATH the build stopped inside
       signoff with "magic did not start".
     - minor
     - Fixed. ``make setup-build`` also looks for magic and netgen and names
       the one that is missing.
     - The reviewer's probe with magic and netgen hidden from PATH. No CI
       test, because CI has every tool.
   * - P5
     - ``make setup PYTHON=/usr/bin/python3`` fails in pip with
       "externally-managed-environment", because Debian's own Python refuses
       pip installs. It works here because the pyenv Python comes first on
       PATH.
     - minor
     - Not fixed. The README names the Python that is assumed (3.11 or newer
       with pip and the klayout module, into which pip may install), which is
       the one this machine kind brings. A virtual environment under build/
       would change every recipe and every bench that calls ``python3``.
     - None.
   * - P6
     - Without root, a missing Debian command ended in apt-get's "Permission
       denied" with no hint of the cause.
     - minor
     - Fixed. ``make setup`` names the missing packages and says that
       apt-get needs root.
     - ``make setup DEBIAN_COMMANDS="patch nosuchcommand"`` as user nobody,
       on a clone of f535626 with the new Makefile copied in, which printed
       the message and stopped.

Not confirmed by the same review: the min and max edges (equal to a bound is
met, one past it is not), a missing, empty, garbled or other-bench table
through the command, pip offline with pytest 9.2.0 present, an empty HOME,
``make -j check``, and .ci/run with a failing set-up, which stops before
``make check``.

Findings while drawing the HQNUT latch
--------------------------------------

These cases came up while kapri_hqlat_1 was drawn and its testbenches were
run. The circuit follows the architecture's node table, so no fresh review of
the plan was asked for.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - H1
     - ngspice only warns of an ``.ic`` on a net that the netlist lacks, and
       goes on from its own operating point. A testbench or a
       characterisation deck with a misnamed net would start from the wrong
       state and still report figures.
     - serious
     - Fixed. The failure pattern of kapri/spice.py, which every testbench
       and the characteriser read, includes the warning.
     - tests/test_spice.py, tests/test_write.py and tests/test_retention.py
       feed the warning and require a failure.
   * - H2
     - In the first layout CLK ran across the cell between the tracks of the
       written nodes and coupled up to 3.93 fF into n8. On the extracted
       netlist the falling clock edge pulled n8 from 1.08 V to 0.81 V (sf,
       1.08 V, -40 C), and every write of a 0 failed the write testbench,
       while the schematic passed.
     - serious
     - Fixed in the layout. CLK runs on T0 under the device rows and rises to
       T3 only between a stage's clock gate and its clock inverter. No written
       node couples more than 1.06 fF to CLK, and the cell kept its width.
     - ``make bench-write`` on the extracted netlist, every case within 2 ns
       (the HQNUT latch note, Results).
   * - H3
     - CLK itself goes to the NMOS of all seven gates and to the clock PMOS
       of every gated driver, so a transient on CLK opens every gate at once
       and writes dn into the whole latch. The local clock inverters protect
       against a strike inside the cell, not against one on the clock tree.
     - minor
     - None. Inside the cell CLK touches only gates and has no drain
       diffusion, so a strike in the cell cannot move it. A transient from
       the clock tree's buffer writes every latch it drives, as it does in
       any latch. It goes into the datasheet with the TG7 clock transient.
     - Not simulated. The strike benches strike diffusion nodes only.
   * - H4
     - The latch has no Liberty yet, but the routed block must use every row
       cell. Synthesis and timing cannot see a cell without one.
     - minor
     - Fixed with the latch's Liberty. Synthesis reads the latch from it,
       block/blackbox.v is gone, and the latches take their CLK from the
       block's clock, so paths from kit flip-flops through them are timed at
       the slow and fast corners (the block note gives the paths and slacks).
     - signoff's routed check (DRC and LVS of the block with 12 latches),
       ``make block-report``, tests/test_blockplace.py (no blackbox, every
       latch clocked from the SDC's clock) and 6_latch_paths.rpt of ``make
       block``.

Fresh review of the HQNUT latch
-------------------------------

One fresh reviewer read the schematic, the layout generator, the three
testbenches and their tests, the block and the notes at commit 9317fce, and
probed them with modified netlists and decks. It did not run ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - W1
     - The D inverter, one finger of kit widths, charged the seven written
       nodes through their gates and set the write time of most extracted
       cases, not the C-element chain that the note named. In the deck of a
       0 written at fs, 125 C, dn fell to 0.49 V when CLK rose and took
       1.6 ns to come back.
     - serious
     - Fixed. The D inverter has two fingers (one site more). The note's
       sizing section now says what sets the write time.
     - ``make bench-write`` at commit 3741c42: the slowest case went from
       2063.0 ps to 1353.7 ps at ss, 1.08 V, 125 C, and n15 is the last net
       in 19 of 20 cases.
   * - W2
     - The write testbench ran only fs and sf, as R1 asked, and at ss, 1.08 V,
       125 C, where the slow Liberty will be characterised, a write of a 0
       needed 2063.0 ps, over the 2 ns bound.
     - serious
     - Fixed. The testbench adds ss at 1.08 V, -40 C and 125 C, both values,
       and the D inverter of W1 brings every case within the bound.
     - ``make bench-write`` (20 cases) and tests/test_write.py, which holds
       the case list.
   * - W3
     - The 10 ps time step reads some write times one bisection step (4.8%)
       short, and the note gave the coarse figures as final.
     - minor
     - Stated in the note with a run at a four times finer step. The bound
       keeps 26% margin at the slowest case, which the finer step left
       unchanged.
     - ``python3 benches/write.py --netlist extracted --finer 4`` at commit
       3741c42.
   * - W4
     - Any two nodes of one SF module flip it, not only the written pair. In
       the GDS n1 and n3 are 2.01 um apart and n2 and n3 2.79 um, against
       5.40 um for n1 and n2, and no test held the pair distance.
     - minor
     - Stated in the note. The spacing study measures every pair
       (library:bench:spacing names these), and tests/test_hqlat.py holds
       the written-pair distance of the generator.
     - The reviewer's KLayout connectivity extraction of the GDS, and
       tests/test_hqlat.py.
   * - W5
     - The schematic test took a NAND or a NOR for a C-element, because it
       compared only the set of gate nets of a stage.
     - minor
     - Fixed. The test walks each network as series chains from the rail to
       the node and compares the gate order.
     - tests/test_hqlat.py, with a planted NAND at n3 and NOR at n15.
   * - W6
     - In the routed block the outputs of kapri_c2_1 and kapri_mc2_1 now end
       at the latch, which has no Liberty, so their arcs are no longer on a
       timed path. The resizer does not see the latch's input load either.
     - minor
     - Fixed with the latch's Liberty. The outputs of kapri_c2_1 and
       kapri_mc2_1 are timed into the latch's D, and the resizer sees its
       input load.
     - 6_latch_paths.rpt of ``make block`` (the worst setup path into a latch
       runs through lane 11's kapri_c2_1 and kapri_mc2_1).
   * - W7
     - The held-state sentence of the note named no run, and row H3 put the
       clock-tree transient into a datasheet whose pending row did not list
       it.
     - minor
     - Fixed. The note names the write testbench's own start check, and the
       pending row lists both transients.
     - None.

The reviewer also confirmed, with probes: the schematic against the node table
and the list of changes, the extracted netlist against the schematic net by
net, every label, the LEF, pin access and rail clearance, and the write,
retention and function tables of the note to the digit. Modified schematics
with the clock gating held on, with no inverter in n1's modified C-element and
with no keeper on n15 all failed a testbench, and two of them as an ngspice
abort rather than a named node.

Findings while building the netlist recogniser
----------------------------------------------

These cases came up while the recogniser, bench upset_hqlat and the
feedback_cut fault were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - E1
     - signoff refused bench upset_hqlat run at both corners: a command that
       prints the same at every corner without reading ``$SIGNOFF_HEADER``
       is taken as a mistake.
     - note
     - The bench has ``no_corners`` with its reason. signoff then judges
       row hqlat_extracted at both corners from the one run ("2 values").
     - ``signoff run`` of a configuration with the latch alone,
       ``--only pex,spec,faults``, at commit fd9bbb9.
   * - E2
     - A stage that joins the D inverter and a clock-gated node through a
       gate whose two devices share CLK was matched, by its pull-up and
       pull-down alone, as a clock-gated inverter with a keeper on D: the
       path from D through the gate acts like a keeper.
     - minor
     - A keeper is accepted only where its sense net is a plain inverter of
       the node it keeps, so this stops with a named error. The case in the
       tests has two such nodes and stops on a stage of two outputs, as in
       review row R3.
     - tests/test_recognise.py (the keeper must sense its own node;
       shared_clock.sp).
   * - E3
     - The list of sets whose verdict changes with the order compared the
       failing sets by their names as each run listed them, so a set of the
       reverse run never matched its forward twin and every failing set was
       listed as a change.
     - minor
     - Fixed. The names are put in forward node order before the two runs
       are compared.
     - tests/test_recognise.py (the clock-gated inverter, six changes).
   * - E4
     - The type match reads only which networks conduct, never how strong
       they are, so a keeper as strong as its main stack would be read as a
       weak keeper and the verdicts would not show the fight.
     - note
     - None in the recogniser. The keeper sizes are fixed in the schematic
       (0.42 and 0.30 um against 1.12 and 0.74 um), LVS holds the layout to
       them, and the keeper bench checks the ratio of kapri_c2_1 at 21
       corners.
     - None; reasoning only.

Fresh review of the netlist recogniser
--------------------------------------

One fresh reviewer read the recogniser, the keeper rule, bench upset_hqlat and
the feedback_cut fault at commit fd9bbb9, with crafted netlists, 31 mutations
of the code, the fault planted in the layout and extracted, and ngspice runs
of a C-element whose keeper was scaled and of a keeper against a three-high
stack. It did not run ``make check``, signoff's faults check or ngspice on the
extracted latch.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - Y1
     - With the bench in place, the pending row kapri:spec:hqlat_extracted
       had nothing under it, which signoff fails.
     - serious
     - Fixed before the review ended. The row, library:package:recogniser and
       library:bench:upset_hqlat are gone, and library:fault:feedback_cut
       names only the sets row.
     - The clean-clone CI run of commit 41bd657 (SIGNOFF OPEN, spec 1 of 3
       items passed, faults 2 of 2).
   * - Y2
     - ``--hold CLK=1`` on the extracted latch, the transparent state, gave
       ``failures = 0``: the write at CLK = 0 left every node at X and the
       "hold" was the transparent state.
     - serious
     - Fixed. A write that leaves an output at X, and outputs that change
       when the data changes in the hold, stop the run.
     - tests/test_recognise.py (a wrong hold level, on the clock-gated
       inverter and on the latch).
   * - Y3
     - The recogniser dropped W and L. A C-element whose keeper was six times
       wider read as kapri_c2_1, while in ngspice (tt) 72 fC out of yk left Y
       at 0.905 V with A = B = 1, a single upset that the checker calls
       tolerated.
     - serious
     - Fixed. W, L and m are read, and a keeper stronger against the weakest
       opposite main path than that of kapri_c2_1, whose ratio the keeper
       testbench holds, stops the run with its devices named. No verdict on
       the drawn latch changes, because its keepers are those of kapri_c2_1.
     - tests/test_recognise.py (kapri_c2_1 at the ratio passes, 0.43 um and
       2.52 um keepers fail, the weakest main path and the strongest keeper
       path in both orders, the ratio taken from the schematic of
       kapri_c2_1).
   * - Y4
     - Keeping the charge of an undriven node for the whole run hid the
       failure of row V4: with the keepers of n10 to n15 removed, the bench
       still read 0 for sets of one to three nodes.
     - serious
     - Fixed. On drawn cells a node that nothing drives after recovery goes
       to X, and so does one undriven in the stored state (checker note,
       Circuit model). The hand models keep the paper's hold. On the
       extracted latch no verdict changes. Under feedback_cut, n1 is
       undriven in the Q = 1 state and the worked set ends at X.
     - tests/test_recognise.py (a C-element without a keeper in hold, the
       latch without keepers fails 30 sets of two nodes for each stored
       value, every node of the drawn latch is driven in its stored states,
       the fault on the schematic).
   * - Y5
     - ``compare`` always exited 0, so ``make upset-compare`` could not
       fail. A copy of hqnut.txt with In1 and In2 of n1 swapped gave 20
       differing sets and exit 0.
     - minor
     - Fixed. The command exits 1 when any set differs.
     - tests/test_recognise.py (the swapped model).
   * - Y6
     - The hold changed CLK and D in one settle, in node order, so renaming
       the local clocks to sort after n1 to n15 stopped the run with nodes at
       X.
     - minor
     - Fixed. The held levels are applied first with the data unchanged, and
       the data changes after them.
     - tests/test_recognise.py (the clocks renamed zclk1 to zclk7).
   * - Y7
     - Twelve of 31 mutations passed every test: a keeper beating an open
       gate, gates paired without the inverter check, two gates on one node,
       no ambiguity check, a stage limit of 20, the write checks, folding one
       of two private inverters, comparing one stored value, the joins of
       pieces, and a nested subcircuit.
     - minor
     - Fixed with a case for each. The comparison test also checks that
       both stored values are compared. The stage limit is no longer a
       separate number: it is the largest number of roles a type has, six.
     - tests/test_recognise.py (review cases).
   * - Y8
     - D is held only at the value opposite to the stored one. That is the
       worst case in the latch, where every gate takes dn, but not in a cell
       whose gates take different data, such as the set and clear gates of
       kapri_hitreg_1.
     - note
     - None for the latch. Added to the pending row of kapri_hitreg_1.
     - None; reasoning only.
   * - Y9
     - Pieces NET__k were joined to NET by name alone. A gate between a
       floating net and a static node is read as driving the floating net.
     - note
     - Pieces are now joined only through resistors, and a piece left
       unjoined stops the run. The gate case reads as intended: a net that
       nothing else drives is a gate-only node (type 6).
     - tests/test_recognise.py (a piece joined by a resistor, a piece with
       no resistor).
   * - Y10
     - None. feedback_cut is caught for the right reason: every failing set
       holds one node of SF1 and has Q = 1, where n1 has no pull-down.
     - note
     - None needed.
     - The reviewer's extraction of the patched layout (936 failing sets
       before charge decay).
   * - Y11
     - The checker note had no keeper rule or recogniser, rows R3 to V4 still
       said "not built", a Makefile comment said the bench runs at each
       corner, and the locked row's wording ("sets that change Q") is
       narrower than the figure, which counts X and undecided sets and each
       set once an order.
     - note
     - The note and rows were brought up to date in commit 41bd657 and the
       comment in this change. The locked wording can't be edited here, and
       at a bound of 0 it changes no verdict. The checker note says how the
       figure is counted.
     - None.

Later changes to the plan
-------------------------

The plan's own review table (shared design review, Later changes) holds five
rows beyond L1. This table follows them as the parts are built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - L2
     - The checker and the strike benches looked only at the hold state, so no
       check saw a strike captured at a closing edge.
     - serious
     - The checker gets a capture mode, and the strike benches strike before
       each closing edge.
     - The edge strike of the latch is built: sets_hqlat strikes dn with 60
       fC 100 ps before the middle of the falling CLK edge, from the open
       latch, and Q stays correct at both corners and both stored values
       (strike note, Node sets). The capture mode is not built yet
       (signoff/pending, library:package:capture).
   * - L3
     - Every five-node set of the latch is too many for the spacing study.
     - serious
     - Sets are taken in rising span until the first that fails.
     - Not built yet (library:bench:spacing).
   * - L4
     - A write cycle in every strike run costs too much for the flip-flop.
     - serious
     - Each write runs once a corner, stored value and clock level, and the
       strikes start from its saved voltages with ``.ic``.
     - Built for the latch and sg13g2_dfrbp_1: one state run a corner and
       hold saves every net, and every strike of qcrit and sets_hqlat starts
       from it (strike note, Hold state).
   * - L5
     - The generators label stack nets, which are no nodes.
     - minor
     - A label may name a node or a listed stack net.
     - Not built yet (library:bench:spacing).
   * - L6
     - The checker's rate and a transient read of leakage.
     - serious
     - Bit-parallel batches, and leakage at the DC operating point.
     - Not built yet (library:package:capture and library:bench:leakage).

Findings while building the strike benches
------------------------------------------

These cases came up while kapri.strike, the benches qcrit and sets_hqlat and
the fault feedback_cut_sets were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - T1
     - With the feedback_cut patch planted and 60 fC a node, every set of the
       paper's lists and of the 24-set sample kept Q in ngspice at the typical
       corner (run by hand before commit b4d701d), so the fault was not caught
       on row hqlat_sets. Struck
       C-elements recover from their own correct inputs before an error passes
       two ranks, while the floating n1 stays wrong and Q stays right.
     - serious
     - The fixed list adds the recovery paths, each written node or its local
       clock with the C-elements from it to n15, and the set charge is 150 fC
       (A2). With the fault, three recovery paths and one clock path change Q
       with Q = 1 at both corners, and the paper's Case Q2 set at the typical
       corner. The latch itself tolerates them all.
     - signoff's faults check (feedback_cut_sets caught by
       spec:hqlat_sets), and the run of the patched latch in the strike note
       (Faults).
   * - T2
     - On the patched latch the strike keeps Q for <n1, n8, n11, n12> and
       <n1, n10, n11, n12> with Q = 1, while the checker gives X.
     - note
     - None. The checker lets an error propagate in full before recovery and
       decays a floating node to X, so it is the more pessimistic of the
       two. No set of the drawn latch disagrees.
     - Bench sets_hqlat prints ``disagreements`` and lists each (strike
       note, Disagreements).
   * - T3
     - The replay's check for a node that is not monotonic in charge could
       never fire, because a bisection keeps every later charge inside its
       bracket. A node that is upset at 4 fC but not between 10 and 20 fC
       would be given a critical charge near 20 fC.
     - minor
     - The dead check was taken out. A bisection can't see such a node, so
       the case stays as a listed miss.
     - tests/test_strike.py, test_non_monotonic_node_is_a_problem, marked
       as an expected failure.
   * - T4
     - A strike on TG7's clock node that left Q at the other value made the
       width measurement fail, and the whole chunk of sets stopped with an
       error instead of counting a failing set.
     - minor
     - Fixed. The deck prints each crossing time, 0 where Q does not cross
       or does not return, and the width is worked out from them.
     - tests/test_strike.py, test_tg7_strike_that_changes_q_is_a_failure
       and test_tg7_strike_below_the_level_has_no_width.
   * - T5
     - The deck decides on the exact level while the replay reads seven
       printed digits, so a level within about 0.1 uV of the threshold could
       make the replay disagree with the deck and stop the bench.
     - minor
     - Within 10 uV of the threshold the replay follows the charge that the
       deck struck next.
     - tests/test_strike.py, test_replay_follows_the_deck_on_a_tie and
       test_replay_level_past_the_tie_is_its_own.
   * - T6
     - The plan says a strike on TG7's clock node gives an output transient
       as long as the strike. At 150 fC, Q = 1 dips to 0.43 V at the typical
       corner and 0.69 V at the slow corner, for 141 ps and 176 ps past 10% of
       VDD, and Q = 0 barely moves, because the PMOS of TG7 passes a 0
       poorly.
     - note
     - None in the circuit. The datasheet takes the measured figures.
     - Bench sets_hqlat (``tg7_transient_ps``), strike note.
   * - T7
     - sg13g2_dfrbp_1 is simulated from the kit's SPICE netlist, which has no
       wiring capacitance, while the latch is extracted. On n3 of the latch
       the wiring is 3.07 fF of 8.56 fF.
     - note
     - None in the bench, because the specification names the kit's netlist.
       The flip-flop's extraction, searched once by hand, gives 2.28 fC and
       1.83 fC against 2.09 fC and 1.68 fC, and 7.34 fC and 6.30 fC lost
       against 6.44 fC and 5.66 fC, so the kit's netlist reads about a tenth
       low.
     - ``python3 -m kapri.strike qcrit ... --dfrbp
       build/extracted/sg13g2_dfrbp_1.spice --dfrbp-only`` at both corners
       (strike note, Critical charge).
   * - T8
     - The goal needs the largest critical charge and the set charge, which
       no locked row gives, and signoff passes a goal only figures of spec
       rows (spec.ROW, the worst value over corners).
     - note
     - Two stretch rows in signoff/kapri.toml, qcrit_largest and
       set_charge. qcrit_largest has max = 150, the set charge, so that its
       worst value is the greatest, and a unit test holds the two equal.
       Being stretch rows, they gate nothing. The goal does.
     - signoff's goals check (set_charge_over_qcrit = 8.4), and
       tests/test_strike.py,
       test_largest_critical_charge_row_is_bounded_by_the_set_charge.
   * - T9
     - A factor of 2 in the strike charge or a crossing judged on the wrong
       side would not show in a table of critical charges alone.
     - minor
     - One critical charge is held against the node's capacitance times
       VDD/2: n3 with Q = 1, 6.17 fC against 8.56 fF times 0.6 V, a ratio of
       1.20, held between 1.0 and 1.6.
     - tests/test_strike_extracted.py (marked extracted, run by ``make
       recognise-extracted``).

Fresh review of the strike benches
----------------------------------

One fresh reviewer read the strike package, the two benches, the goal, the
fault and their tests at commit ce61107, with the architecture, the plan's
review and the paper. It ran small ngspice cases of its own on the extracted
latch and the kit flip-flop, a copy of the latch without the keeper of n15,
and nine mutations of the package against tests/test_strike.py. It did not run
``make check`` or a whole ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - A1
     - The comparison with sg13g2_dfrbp_1 was not like for like. Its netlist
       has no wiring capacitance, the latch was searched on every node at the
       typical corner but on sixteen at the slow one (where its clock nodes
       cross at 2.00 fC, below the row's 4.18 fC), and the flip-flop only on
       its storage nodes.
     - serious
     - The strike note compares storage nodes with storage nodes, gives the
       latch's every-node figure at both corners from a run with
       ``--every-node``, and gives the flip-flop on its own extraction too.
       The bench keeps the specified scope, so the row's figure at the slow
       corner covers the sixteen nodes, as the note says. The reviewer's own
       renaming of signoff's internal extraction gave 2.59 fC for net2; the
       netlist that ``signoff extract`` writes gives 2.28 fC, which we use.
     - ``qcrit --every-node`` at the slow corner and ``qcrit --dfrbp
       build/extracted/sg13g2_dfrbp_1.spice --dfrbp-only`` at both corners,
       by hand at commit 046181c (strike note, Critical charge).
   * - A2
     - At 60 fC the paper's own sets did not catch feedback_cut, while at
       100 fC and more the Case Q2 set <n1, n10, n11, n12> did. The verdict
       rested on the charge.
     - serious
     - The set charge is 150 fC. The drawn latch keeps Q for every set of one
       to four nodes at both corners. With the fault, five sets change Q at the
       typical corner, the paper's Case Q2 set among them, and four at the
       slow one. The recovery paths stay in the list.
     - Bench sets_hqlat and signoff's fault run of feedback_cut_sets in the
       clean-clone CI run of 046181c (strike note, Faults).
   * - A3
     - With the keeper of n15 taken out, the checker fails 2,240 sets, but the
       sets bench fails none, because a node held by nothing does not move in
       the 3 ns judged. Eight strikes disagree with the checker, and
       disagreements gate nothing.
     - serious
     - None in the bench. The issue that built it requires that no
       disagreement fails CI. Loss of a keeper is caught by row
       hqlat_extracted (the checker with charge decay), which gates, and the
       strike note lists the case under Limits.
     - The reviewer's copy of the extracted latch without the keeper of n15.
   * - A4
     - The strike benches took about 26 CPU minutes in sign-off and the fault
       rerun 8 more, over the plan's lines, and the CI budget note had no
       section for them, while the pending row for the new plan had been
       taken out.
     - serious
     - The row stayed until the CI budget note gave the measured times and
       the new plan with what gives way (CI budget note, Strike benches and
       The plan for the whole library).
     - The clean-clone CI run named in the CI budget note.
   * - A5
     - The charge check covered only the struck sources, so a gain left on
       between sets would go unseen, and it checks the charge and not the
       shape (a 10 ps fall passes within 1%).
     - minor
     - Every run now integrates the sources it does not strike, which must
       give less than 0.01 fC together. The shape is left to the unit tests,
       which hold the PWL to Equation (1), because every deck takes its PWL
       from that one function.
     - tests/test_strike.py, test_unstruck_sources_must_deliver_nothing and
       the tests of the strike source.
   * - A6
     - These broken benches passed tests/test_strike.py: a sets deck without
       ``.ic``, gains never reset, the set charge halved, the edge strike 300
       ps early, the state saved 100 ps after the data change.
     - minor
     - Tests of the deck text check the ``.ic`` line, that every gain set for
       a set is reset after it, the clock and data waveforms of the edge
       strike and the time the state is saved. A halved charge is caught by
       the goal, and a gain left on by the check of A5.
     - tests/test_strike.py, the tests under DECK CONTENTS.
   * - A7
     - None. The hold state was sound: every net is in the ``.ic``, and a run
       with no charge stayed within 0.1 mV of the saved state on every
       storage node. Only the mid-stack nets of the clock-gated drivers moved,
       by up to 52 mV over 3 ns.
     - note
     - None needed. The strike note says so.
     - The reviewer's run with no charge.
   * - A8
     - None. The windows missed no upset: the crossings come during the pulse,
       every node was at a rail at 3 ns in the reviewer's 38 strikes at the
       slow corner, and dn struck with 60 fC at 40, 20, 10 and 0 ps before and
       10 ps after the closing edge never changed Q at the typical corner.
     - note
     - None needed. The bench strikes 100 ps before the edge, as the plan
       says, and the strike note lists the other times under Limits.
     - The reviewer's runs.


Findings while characterising the latch
---------------------------------------

These cases came up while kapri_hqlat_1 was characterised (kapri.characterise
with the searches of kapri.characterise.search), its Verilog model written and
the routed block given its Liberty.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - D1
     - With the 10% rule of row R2 on every storage node, every hold point
       failed, even with D changing 0.5 ns after the closing edge. The falling
       CLK couples 13% to 15% of the swing into n1, n2, n4, n5, n7 and qn where
       they hold 1, and an edge of D up to 16% into n8 through its
       transmission gate while the gate is off. The kick comes at any
       separation, so the passing bound itself failed (hold tables of the
       typical corner, before this change).
     - serious
     - A storage node must come within 10% of its new level, fall back no
       more than 25% of the swing and end within 10%. Q keeps the 10% rule.
       Every run records the nodes that dipped past 10% and still settled,
       so the kicks stay visible in results.json. A first version allowed
       half the swing, which the fresh review found too loose (row J1).
     - tests/test_constraint.py (the node rule, its limits and a node that
       dips within its limit but ends short), tests/test_search.py (recorded
       runs of the extracted latch, with nodes and Q just inside and just
       past each limit).
   * - D2
     - Whether a setup point exists where Q settles and a storage node does
       not. The study by every node and by Q alone gives the answer for
       setup, and the runs of the characterisation give it for hold and
       pulse width (row J4 and the characterisation note).
     - note
     - Reported in the characterisation note, table by table.
     - ``python3 -m kapri.characterise.study --corner typ_1p20V_25C --corner
       slow_1p08V_125C``.
   * - D3
     - The first fast-corner Liberty gave -62.5 ps for the hold of D falling
       at the fastest slews, and signoff's arc check called it too
       pessimistic. The bisection over 3 ns had left a 47 ps bracket, and a
       search by hand between -60 ps and -110 ps put the hold at -99.8 ps by
       the criterion of that time, so the fault was the bracket.
     - serious
     - The first point of a hold table, which has no seed, is searched
       between 0.2 ns and -0.5 ns (an 11 ps bracket), and the other points
       seeded between 0.5 ns and -1.5 ns. With the node rule of row J1 the
       two definitions now part on hold, for another reason.
     - ``signoff run signoff/kapri_fast.toml`` and ``signoff run
       signoff/kapri.toml`` (arcs of kapri_hqlat_1).
   * - D4
     - The Verilog limits first took the largest entry of the typical tables.
       The setup of 1.308 ns lay outside the fast corner's tables (0.30 ns to
       0.94 ns at the time), and signoff's Liberty check of kapri_fast.toml
       failed.
     - minor
     - A limit is the typical table at the slew of the specify delays (0.174
       ns on both axes), rounded up to 0.1 ps, one ``$setuphold`` for each
       edge of D (row J5).
     - tests/test_verilog.py (the entry between and at index points, each
       edge of D, the rounding), the Liberty check of both configurations.
   * - D5
     - The pin deck of the latch, eighteen copies in one circuit, took 400
       CPU s at the typical corner, and an arc run of the latch at 300 fF
       lasted 13 ns for a Q that settles in about 3 ns.
     - minor
     - Leakage and each pin copy of the latch run as processes of their own
       (50 to 62 CPU s a corner), and the latch's arc runs end 15 kohm times the load after
       the edge, where the C-elements keep 40 kohm.
     - tests/test_characterise.py (the split decks measure the whole deck's
       figures once each).
   * - D6
     - The second deck of the setup check cannot tell a swap of the rise and
       fall setup tables, because both give the same value at the fastest
       slews (703.1 ps at the typical corner).
     - minor
     - None in that check. The Liberty read-back test puts a different value
       in every table and checks where each lands.
     - tests/test_characterise.py (the latch's Liberty read back).
   * - D7
     - The CLK pin of the latch loads the clock with 40 fF, seventeen times
       sg13g2_dlhq_1's 2.3 fF, because it drives seven local clock inverters
       and the clock-gated devices.
     - note
     - None. It is the circuit of the architecture. The routed block buffers
       the twelve latches in its clock tree, and the HQNUT latch note gives
       the figure beside the kit's.
     - ``make block`` (clock tree of the routed block).

Fresh review of the latch's characterisation
--------------------------------------------

One fresh reviewer read the change that characterised kapri_hqlat_1 (commit
08989f2) with the architecture, the issue and the notes. It replayed every
recorded search run with the project's own criterion, ran about ten searches
of first points in ngspice with other node rules, tolerances and windows,
wrote an SDF with OpenSTA, compiled the Verilog model with Icarus and ran 15
single-line mutants of the code against the tests. It did not run ``make
lib``, ``signoff run``, the study or ``make block``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - J1
     - The node rule of half the swing loosened what the issue asks. At the
       committed hold limits the worst storage node dipped 40% to 49.9% of the
       swing at all 24 hold points (n8 49.9% and n1, n2, n4, n5, n7 and qn 45%
       to 48% at the typical corner, fastest slews, -84.4 ps). That is wrong
       data half written through gates that were still open and undone by
       the C-element network, not a kick, while Q dipped 3% to 5%. The
       largest kick at the passing bounds is 18%.
     - serious
     - A storage node may fall back at most 25% of the swing. The holds at
       the fastest slews moved from -84.4 ps to -7.8 ps (D rising) and from
       -150 ps to -62.5 ps (D falling) at the typical corner, and the setup
       from 664.1 ps to 703.1 ps. signoff's arc check, which judges Q alone,
       now finds the cell working 20 ps to 34 ps nearer the edge than our
       hold at both locked corners (typical, D falling: -62.5 ps in the
       table, Q kept at -83.1 ps). Our criterion stays, and [models] differs
       names hold in both configurations with this reason. Setup and pulse
       width still agree with signoff.
     - ``signoff run signoff/kapri.toml --only arcs`` before the entry (four
       hold items too pessimistic) and after it; tests/test_constraint.py,
       tests/test_search.py.
   * - J2
     - The searches ran with ``reltol=1e-3``. Rerun with ``reltol=1e-4`` and
       a 4 ps step, the typical hold of D rising at the fastest slews failed at
       -84.4 ps (n8 at 50.1%), so the committed value was one step (11 ps)
       optimistic.
     - minor
     - The searches take the delay decks' ``reltol=1e-4`` and keep the 20 ps
       largest step. Their ngspice time grew by about half.
     - The characterisation note gives the times; the first two setup points
       of the typical corner agreed with a 2 ns window and the delay decks'
       step.
   * - J3
     - The note stated last brackets of 16 ps to 20 ps for seeded points. Where
       a point differs from the one before by more than an eighth of the
       bounds, the edge of the seed's bracket misses and four halvings are
       left over a wide interval. The point at both slews 1.263 ns, seeded
       from 0.0186/1.263, ended with brackets of 63 ps to 116 ps.
     - minor
     - results.json records the other end of each point's last bracket
       (failing_ns), and the note gives the largest bracket of each search.
       The values are the passing ends, so they err on the safe side. The
       order of the points is unchanged.
     - tests/test_search.py (the failing end lies beyond the value).
   * - J4
     - The question whether Q settles while a storage node does not was
       answered for setup only. The hold runs held such points (slow, -128.1
       ps, n8 alone; typical, -95.3 ps, n8 and qn). The note also said n15
       settles before CLK falls, which at the setup limit it does not.
     - minor
     - The study also lists the runs of every table of the characterisation
       in which Q settled and a storage node did not, and the notes give
       those points and the time n15 takes after the edge.
     - ``python3 -m kapri.characterise.study`` (second part of its output).
   * - J5
     - The Verilog limits came from the fastest slews while the specify
       delays are at 0.174 ns, one ``$setuphold`` served both edges of D, the
       D to Q path had no condition although the Liberty gives ``when :
       "CLK"``, and a negative hold without delayed signals would let a
       simulator with negative timing checks capture data that the cell
       keeps out.
     - minor
     - The limits are the typical tables at 0.174 ns on both axes, one
       ``$setuphold`` for each edge of D with a notifier and delayed D and
       CLK, as the kit's latch has, ``if (CLK)`` on the D to Q path, and a
       notifier on ``$width``.
     - tests/test_verilog.py; the Liberty check of both configurations
       reads the limits against the tables; Icarus copies the delayed
       signals.
   * - J6
     - Some figures in the notes were wrong or stale (the setup ratio beside
       the kit latch, the Verilog limit against the fast tables, "stored its
       value at the limit" where signoff checks the limit plus its
       tolerance, a comment on the hold range).
     - minor
     - Corrected with the new figures.
     - The notes.
   * - J7
     - No test ran the control block of a search deck, so four mutants of
       the deck writer survived every test (the sign of the seed's edge, the
       end check dropped in ngspice, the node threshold taken from the
       output limit, an edge moved by 1%).
     - minor
     - tests/test_search_deck.py runs the generated deck in ngspice on a
       stand-in cell made of behavioural sources, whose setup and node dips
       are known.
     - tests/test_search_deck.py.
   * - J8
     - Nothing checks that the 1 ns window after the later edge is long
       enough.
     - minor
     - None beyond the end check of each node. In the passing runs every net
       is within 10% of its level by 239 ps after the later edge at the slow
       corner (142 ps typical, 82 ps fast), and once every node is within
       10% each C-element has agreeing inputs, so the state is static.
     - The figures come from the runs of the committed Liberty.
   * - J9
     - The replay shares the criterion, the seed rule and the waveforms with
       the deck, so it cannot catch a fault they share (J1 was one). The
       pulse at a CLK slew of 1.263 ns is a triangle that peaks at 77% of
       VDD, so its comparison with the kit's 2.085 ns compares two
       conventions. The energy of a quiet rising CLK edge is negative.
     - note
     - None. The first is why J7 adds a stand-in cell, the second is stated
       in the latch note, and Liberty allows the third.
     - The reviewer's runs.
