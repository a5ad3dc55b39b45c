Characterisation
================

The Liberty and Verilog views of kapri_c2_1, kapri_mc2_1, kapri_isinv_1 and kapri_hqlat_1 are measured with ngspice on the netlists that ``signoff extract`` writes from the layouts, so they carry the wiring capacitance of the drawn cells.
``python3 -m kapri.characterise`` (``make lib``) writes one Liberty file for each locked corner and one for the kit's fast corner, and ``python3 -m kapri.verilog`` (``make verilog``) writes a Verilog model of each cell from the typical one.

=================  =======  =====  ===========  =================================
Corner             Process  VDD    Temperature  Liberty
=================  =======  =====  ===========  =================================
typ_1p20V_25C      tt       1.20V  25 C         lib/kapri_typ_1p20V_25C.lib
slow_1p08V_125C    ss       1.08V  125 C        lib/kapri_slow_1p08V_125C.lib
fast_1p32V_m40C    ff       1.32V  -40 C        lib/kapri_fast_1p32V_m40C.lib
=================  =======  =====  ===========  =================================

The first two are the locked corners of the specification. The fast one is the corner of the kit's fast library; a block passes it to ORFS as ADDITIONAL_FAST_LIBS for its hold checks (design review S4).
All three files are committed and compared with the rebuilt ones by sign-off (``[[rebuilt]]``, figures within 1%), as are the Verilog models.
signoff/kapri.toml judges the two locked corners. No locked corner is fast, and a configuration of kind cells judges every corner it lists, so signoff/kapri_fast.toml, of kind models, runs the logic, Liberty and arc checks on the fast file alone, with the same extracted netlists (fresh review F2).

Method
------

The library uses the kit's thresholds: delays from 50% of the input to 50% of Y, slews from 20% to 80%, with ``slew_derate_from_library`` of 1.
An input edge is a straight ramp over the full swing that lasts the slew divided by 0.6.
Delay and slew tables are 4 by 4, on four of the kit's own index points in each direction.

===========  ================================
Index        Points
===========  ================================
slew (ns)    0.0186, 0.174, 0.6408, 1.263
load (pF)    0.001, 0.0234, 0.108, 0.3
===========  ================================

Each arc of each cell at each corner is one ngspice process.
It starts from an ``.ic`` state (Y and the keeper node yk of the C-elements), holds the side input at its level, and steps through the 16 points with ``alterparam`` and ``reset``.
A fifth process for each cell and corner runs every legal single-input edge from every held state in parallel copies of the cell, for the pin capacitance and the energy of the input edges that leave Y alone, and computes the leakage of every state at one operating point.
A pool of workers (``--jobs``, or the JOBS variable) runs the processes, each in its own folder under build/characterise with one thread.

=========================  ====================================================================================
Figure                     Definition
=========================  ====================================================================================
delay, slew                as above, for each arc and its ``when`` state
pin capacitance            input source charge over VDD for a 0.0966 ns slew, averaged over the legal held states, rise and fall apart
leakage                    power of all sources at the operating point, for each input state and stored value; the cell figure is the mean
output energy              VDD supply energy over the run, less the leakage before and after the edge, less C VDD^2 where Y rises
input energy               the same for an input edge that leaves Y where it is, on the input pin with its ``when`` state
three-state capacitance    charge of a ramp source on Y over VDD, with kapri_isinv_1 off (A = 1, B = 0)
disable delay              input 50% to the driver's rail current falling to 10% of its value before the edge, with 10 kohm from Y to the other rail
disable slew               the same current from 80% to 20%
=========================  ====================================================================================

The C-elements have a ``statetable`` on the inputs with an internal node IQ, and Y is ``state_function : "IQ"``.
Each arc has one output edge and a ``when`` that names the side input: in kapri_c2_1, A rising pulls Y down only while B = 1 and A falling pulls it up only while B = 0.
kapri_isinv_1 has ``function : "!B"`` and ``three_state : "A&!B"``, and sign-off excludes A = 0, B = 1 with ``legal``.
Its four arcs are enables and disables, and the sense of each follows the edge that enables or disables the output (B rising enables, so that arc is ``positive_unate``).
An enable is measured from the output parked at the other rail.

The Verilog model of a C-element is a user-defined primitive made from the ``statetable``, and that of kapri_isinv_1 a ``bufif0``.
Each specify delay is the table entry at a slew of 0.174 ns and a load of 23.4 fF at the typical corner.
Where that entry is not positive, the table's largest entry is used, because a slow input turns a single-stage driver on or off before its own 50% point and a specify block cannot hold a negative delay.

Checks
------

``signoff run`` simulates again each delay and slew table at grid points and bends, pin capacitance, three leakage states and the energy of each pin, and it runs the logic of the Liberty and Verilog against the transistors.
It does not simulate the disable arcs of kapri_isinv_1 or its output energy and three-state capacitance.
``benches/characterise_check.py`` (``make characterise-check``) compares one point of each kind of figure with a hand calculation or a second deck built another way, those that sign-off leaves out included.
The typical-corner rows below come from ``make check`` on the tree of commit 8f9acb4, and the slow corner agrees as closely.
The check runs at the fast corner as well since commit 02bc272, where its rows pass by the same limits (pin capacitance ratio 0.977, leakage 1.000, delay 1.000, output capacitance 1.007, disable delay 1.002 in ``make check`` on that tree).

==================  ==============  ===============================  ==============  ==============  ==========
Figure              Cell            Check                            Characterised   Check value     Limit
==================  ==============  ===============================  ==============  ==============  ==========
pin capacitance     kapri_c2_1      kit inverter per um, less its    2.584 fF        2.578 fF        0.75..1.33
                                    Miller overlap, plus wiring
leakage             kapri_c2_1      own operating point, !A&B&Y      78.24 pW        78.24 pW        5%
delay               kapri_mc2_1     own deck, PWL and .meas          1299 ps         1299 ps         3%
slew                kapri_mc2_1     the same deck                    1241 ps         1241 ps         3%
load energy         kapri_c2_1      supply less the table, 300 fF    432.0 fJ        432.0 fJ (CV2)  10%
load energy         kapri_isinv_1   the same, enable from A          432.7 fJ        432.0 fJ (CV2)  10%
fall energy         kapri_c2_1      falling edge against CV2         55.5 fJ         432.0 fJ        below 0.25
output capacitance  kapri_isinv_1   1 uA into the off output         2.136 fF        2.121 fF        15%
disable delay       kapri_isinv_1   ten times finer time step        17.76 ps        17.28 ps        5% or 2 ps
delay               kapri_hqlat_1   own deck, CLK to Q rise, [2][2]  703.7 ps        703.9 ps        3%
slew                kapri_hqlat_1   the same deck                    477.5 ps        477.5 ps        3%
setup               kapri_hqlat_1   own bisection, nine halvings     703.1 ps        668 ps          625..742.2 ps
==================  ==============  ===============================  ==============  ==============  ==========

The hand pin capacitance takes the kit's sg13g2_inv_1 (2.867 fF over 1.86 um of gate), removes one gate-drain overlap of each device (about 0.45 fF/um from the model's overlap length and oxide), because that inverter's output swings against its input while the devices on A of kapri_c2_1 have no drain on Y, and adds the 0.54 fF of extracted wiring on A.

The latch's rows come from ``python3 benches/characterise_check.py --cell kapri_hqlat_1 --corner typ_1p20V_25C`` on the tree committed with the latch's Liberty, in 39 CPU s.
Its CLK to Q deck starts from the operating point of a transparent latch, closes it, raises D behind it and checks every storage node before its own CLK edge.
Its setup search is a bisection of its own deck over 3 ns with nine halvings, a step of 5.9 ps, four times finer than the characteriser's 39 ps at this point, and its result must lie within the characterised last bracket widened by that bracket on both sides.
A factor of 2 or the edges of D and CLK in hold order fall far outside that window. A swap of the rise and fall setup tables does not, because both give 703.1 ps here (design review D6).
The latch's constraints are described under The latch below.

Results
-------

The figures below are read from lib/kapri_typ_1p20V_25C.lib as built by ``make lib`` at commit 8f9acb4, and from the kit's sg13g2_stdcell_typ_1p20V_25C.lib, at a slew of 0.174 ns and a load of 23.4 fF.
For kapri_isinv_1 the delays are those of the enables (Z to 1 from A, Z to 0 from B).

==============  ====  ===========  =========  =========  ==============  ============
Cell            Pin   Area (um2)   Rise (ps)  Fall (ps)  Pin cap (fF)    Leakage (pW)
==============  ====  ===========  =========  =========  ==============  ============
kapri_c2_1      A     21.773       348        216        2.59            97.8
kapri_mc2_1     A     29.030       353        220        2.69            118.6
kapri_mc2_1     B     29.030       409        289        2.17            118.6
kapri_isinv_1   A     18.144       149                   1.43            44.6
kapri_isinv_1   B     18.144                  137        1.50            44.6
sg13g2_inv_1    A     5.443        161        152        2.87            63.0
sg13g2_nand2_1  A     7.258        163        201        2.89            81.2
sg13g2_nor2_1   A     7.258        231        159        3.04            82.9
==============  ====  ===========  =========  =========  ==============  ============

The main stacks of the C-elements have the devices of sg13g2_nor2_1 in the pull-up and of sg13g2_nand2_1 in the pull-down.
Y rises about 50% later than the NOR output and falls about as fast as the NAND output.
The rise pays for the keeper's NMOS pair, which the pull-up must overpower, and for the sense inverter and keeper drains on Y.
kapri_mc2_1 is slower from B by its input inverter.
The cells are three to four times the area of the kit's two-input gates, because of the keeper, the double-height template and the poly bridges over the VDD rail.

The latch
---------

kapri_hqlat_1 is a Liberty ``latch`` group (enable CLK, data_in D) with ``function : "IQ"`` on Q and ``clock : true`` on CLK.
Its arcs are D to Q while CLK = 1 (``combinational``, ``when : "CLK"``) and CLK to Q on the opening edge (``rising_edge``, one timing group for Q rising with D = 1 and one for Q falling with D = 0).
Pin D carries ``setup_falling`` and ``hold_falling`` against CLK, and pin CLK the ``min_pulse_width`` of CLK = 1.
Leakage is given for the six legal states (D, CLK and Q, with Q = D while CLK = 1), and the energy of CLK edges that leave Q alone (both edges, with D = Q) and of D edges while CLK = 0 goes on the input pins with its ``when``.
Every run starts from an ``.ic`` of all named nets of the latch (n1 to n15, qn, dn, the inverter nets i and k and the local clocks clkb1 to clkb7), taken from the held-state table with the local clocks at 0 while CLK = 1.

Eighteen copies of the latch in one pin deck took 400 CPU s at the typical corner, so the latch runs leakage and each of its twelve pin copies as processes of their own (50 to 62 CPU s a corner).
An arc run ends 1 ns after the edge plus 15 kohm times the load for the latch, where the C-elements take 40 kohm.
At 300 fF the latch's Q has a 20% to 80% slew of 1.2 ns at the typical corner, about 3 kohm, so 15 kohm leaves five times the slow corner's need.

Constraints
~~~~~~~~~~~

Constraint tables are 2 by 2, on the slews 0.0186 ns and 1.263 ns of the constrained pin (``index_1``) and of CLK (``index_2``), with Q loaded by 1 fF.
The pulse width table has the two CLK slews.

==================  ===============================================================  ======================
Table               Run                                                              Data captured
==================  ===============================================================  ======================
setup, rise         D rises with CLK = 1, CLK falls the separation later               1
setup, fall         D falls with CLK = 1, CLK falls the separation later               0
hold, rise          CLK falls with D = 0, D rises the separation later                 0
hold, fall          CLK falls with D = 1, D falls the separation later                 1
pulse width         D at the new value, CLK rises and falls the separation later       the new value of D
==================  ===============================================================  ======================

Separations run from 50% to 50%.
A pulse shorter than its ramps is a triangle whose edges still cross 50% the separation apart.
The pulse width in Liberty is the larger of the widths that write a 1 and a 0 at each slew.

A run passes only when Q and every storage node (n1 to n15 and qn) reach the level each holds for the captured data and stay there to the end of the run, 1 ns after the later edge (design review S2).
Q must come within 10% of the swing of its new level and never fall back more than 10% (design review R2).
A storage node must come within 10% of its new level, fall back no more than 25% of the swing and end within 10%.
The falling CLK couples up to 15% of the swing into n1, n2, n4, n5, n7 and qn where they hold 1, and an edge of D up to 18% into n8, at any separation, so the 10% rule of Q would fail every hold point on the nodes (design review D1).
A dip past 25% is the wrong data half written through a gate that was still open, which the C-element network then undoes (design review J1).
In the passing runs every net was within 10% of its level by 239 ps after the later edge had ended at the slow corner (142 ps typical, 82 ps fast), so the 1 ns window holds four times that.

Each table of each corner is one ngspice process.
It runs the bisection of kapri.characterise.constraint in the control language: both bounds, then six steps, the first point of a table from its bounds alone and each further point from the result of the point before (the points are taken in the order 0.0186/0.0186, 0.0186/1.263, 1.263/1.263, 1.263/0.0186, so each neighbours the one before).
A seeded point runs the seed and the edge of a bracket of one eighth of the bounds on the side where the change must lie, and halves what remains.
The result is the passing end of the last bracket.

==================  =================  ===================  ============================  =============
Search              Passing bound      Failing bound        Last bracket                  Largest found
==================  =================  ===================  ============================  =============
setup               2.5 ns             0                    39 ps, 20 ps when seeded      116 ps
hold, first point   0.2 ns             -0.5 ns              11 ps                         11 ps
hold, other points  0.5 ns             -1.5 ns              16 ps when seeded             87 ps
pulse width         2.5 ns             0.02 ns              39 ps, 19 ps when seeded      109 ps
==================  =================  ===================  ============================  =============

A seeded bracket is that narrow only where the point lies within an eighth of the bounds of the point before.
The point at both slews 1.263 ns differs more from its neighbour at 0.0186/1.263, and its last bracket came to 63 ps to 116 ps (design review J3).
results.json records the other end of each point's last bracket (``failing_ns``), and the last column is the largest of the three corners of the committed files.
The first hold point has its own narrow bounds because the hold at the fastest slews lies within 0.1 ns of zero, and a 31 ps bracket lay beyond the 30% of it that signoff's arc check allows (design review D3).
A search run uses the arc decks' ``reltol=1e-4`` and a largest time step of 20 ps, where the arc decks take a fifth of their first step (design review J2).
With the 1 ns window this left the first two setup points of the typical corner where the arc decks' step and a 2 ns window put them, at 44% of the CPU time.

Every run writes the waveforms of D, CLK, Q and the sixteen nodes with ``wrdata``.
The replay in Python judges every run again with the criterion above, checks that ngspice came to the same verdict and that the edges in the waveforms lie as far apart as the search asked (within 0.5 ps), and replays the bisection to check that it asks for the same separations in the same order.
Any difference stops the characterisation.

``python3 -m kapri.characterise.study`` searches the setup tables twice, by every node and by Q alone under the same 10% rule, and lists the runs in which Q settled and a storage node did not, both in its own searches and in every table of the characterisation (results.json).
These are its results at the typical and slow corners, on the tree that made the Liberty files now committed:

=================  ==================  ===========  ===========  =========  ===========  ===========  =========
Table              Slews D / CLK (ns)  typ, nodes   typ, Q       more       slow, nodes  slow, Q      more
=================  ==================  ===========  ===========  =========  ===========  ===========  =========
setup, rise        0.0186 / 0.0186     703.1 ps     664.1 ps     39.1 ps    1093.8 ps    1015.6 ps    78.1 ps
setup, rise        0.0186 / 1.263      859.4 ps     800.8 ps     58.6 ps    1171.9 ps    1093.8 ps    78.1 ps
setup, rise        1.263 / 1.263       1337.9 ps    1286.6 ps    51.3 ps    1738.3 ps    1611.3 ps    127.0 ps
setup, rise        1.263 / 0.0186      1142.6 ps    1110.8 ps    31.7 ps    1601.6 ps    1552.7 ps    48.8 ps
setup, fall        0.0186 / 0.0186     703.1 ps     664.1 ps     39.1 ps    1093.8 ps    1054.7 ps    39.1 ps
setup, fall        0.0186 / 1.263      507.8 ps     468.8 ps     39.1 ps    839.8 ps     781.3 ps     58.6 ps
setup, fall        1.263 / 1.263       1030.3 ps    888.7 ps     141.6 ps   1320.8 ps    1269.5 ps    51.3 ps
setup, fall        1.263 / 0.0186      1108.4 ps    1084.0 ps    24.4 ps    1594.2 ps    1543.0 ps    51.3 ps
=================  ==================  ===========  ===========  =========  ===========  ===========  =========

Such points exist at every setup point.
At the setup by Q alone, qn, the paper's Q node, falls back more than 25% of its swing at 15 of the 16 points, and the setup by every node is 24 ps to 142 ps longer.
At the sixteenth (typical, 1.263/1.263) every node settled at the setup by Q alone, 1286.6 ps, and the figure by every node is longer only because its last bracket is 83 ps wide (design review J3).
Each difference carries the last brackets of both searches, 11 ps to 116 ps.
With D late, Q first follows D through TG7 and falls back when the storage core takes over after the edge (design review R2), and qn, which drives Q, recovers less before that.
In hold, the runs in which Q settled and a storage node did not have n8, and often the other written nodes of the SF modules with qn, past 25%; n8 alone sets the limit at several points (for example typical, D falling, fastest slews, -73.4 ps).
In the pulse-width tables it is qn again.
n15 and the keeper chain n10 to n14 were never among the nodes that did not settle, although n15 is often the last net to come within 10%, up to about 0.3 ns after CLK has fallen.
The setup is long beside the kit's latch because the storage core must be written through its transmission gates before the edge.

signoff's arc check judges outputs only, with a glitch of up to half the swing and a push-out of the delay under 1% allowed, and calls a limit too pessimistic when the cell still works 30% short of it.
At the fastest slews, where it checks each table, it agrees with our setup and pulse width at both locked corners and at the fast one: the latch stores at the limit plus its tolerance and is disturbed 30% short of it.
On hold the two definitions part.
Before ``[models] differs`` named hold, ``signoff run signoff/kapri.toml --only arcs`` found the cell keeping Q 20 ps to 34 ps nearer the edge than each of the four hold entries at the typical and slow corners (typical, D falling: -62.5 ps in the table, Q kept at -83.1 ps), while in our runs at those separations the wrong data half writes the SF modules past 25% of the swing.
Our criterion stays, so both configurations name hold under ``[models] differs`` with that reason (design review J1). signoff then leaves the latch's hold out of the arc check of signoff/kapri.toml, checks in signoff/kapri_fast.toml (kind models) only that the latch stores at each hold limit, and prints the reason as a note in both.

The Verilog model is a level-sensitive primitive, open while CLK = 1, that a notifier sets to x, as the kit's latch model does.
The paths are ``if (CLK) (D => Q)`` and ``(posedge CLK => (Q +: D))`` at the same table point as the other cells (a slew of 0.174 ns and a load of 23.4 fF).
There is one ``$setuphold(negedge CLK, ...)`` for each edge of D and a ``$width(posedge CLK, ...)``, each with the notifier, and the setup and hold checks drive delayed copies of D and CLK, so that a simulator with negative timing checks keeps the old value where the cell does.
Each limit is the typical table at 0.174 ns on both axes, between its index points, rounded up to 0.1 ps.
Taken at one slew, the limits lie inside the tables of every corner, where the largest typical setup (1.34 ns) would lie beyond the fast corner's tables (0.33 ns to 1.05 ns) and fail signoff's Liberty check there (design review D4 and J5).
Icarus Verilog takes no timing checks and copies the delayed signals from D and CLK.
