Characterisation
================

The Liberty and Verilog views of kapri_c2_1, kapri_mc2_1 and kapri_isinv_1 are measured with ngspice on the netlists that ``signoff extract`` writes from the layouts, so they carry the wiring capacitance of the drawn cells.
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
==================  ==============  ===============================  ==============  ==============  ==========

The hand pin capacitance takes the kit's sg13g2_inv_1 (2.867 fF over 1.86 um of gate), removes one gate-drain overlap of each device (about 0.45 fF/um from the model's overlap length and oxide), because that inverter's output swings against its input while the devices on A of kapri_c2_1 have no drain on Y, and adds the 0.54 fF of extracted wiring on A.

The constraint measurement for the storage cells is in kapri.characterise.constraint and has no user yet.
A point passes only if the output comes within 10% of the swing of its new level and never returns more than 10% of the swing toward the old one, because close to the clock edge a latch output can follow D through the input gate and then fall back (design review R2).
The bisection takes at most six steps after checking both bounds, and can start from the result of the neighbouring point.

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
