Node-upset checker
==================

kapri.upset implements the node-upset checking algorithm of the HQNUT paper
(Section 3.2, Algorithm 1). It flips a set of nodes in a logic model of a
storage cell, lets the error spread and recover, and reports whether the
outputs keep their stored value. It runs on the hand-written models of SHLR
and HQNUT in tests/cases/upset, and on the netlists extracted from our storage
cells.

Circuit model
-------------

A circuit is an ordered node list, an adjacency matrix and a state array, as
in Figure 4 of the paper. Entry (i, j) of the matrix is the input number of
node i at the component that drives node j, and 0 where node i does not feed
it. The state array holds the stored value and the component type of each
node.

====  =====================  ======  =====================================
type  component              inputs  input numbers
====  =====================  ======  =====================================
0     input-split inverter   2       1 on the PMOS gate, 2 on the NMOS gate
1     C-element              2       1 and 2, or 1 and 1 as in Figure 4
2     three-input C-element  3       1 to 3, or all 1
3     inverter               1       1
4     modified C-element     2       1 is In1, 2 is In2
5     clock-gated inverter   1       1, and an enable on both stacks
6     transmission gate      0       a gate line only
in    held input             0       follows the stored value (D)
tie   held input             0       one level for both stored values (CLK)
\-    nothing drives it      0       always X
====  =====================  ======  =====================================

Three kinds of line go beside the matrix. ``enable NODE n=A p=B`` puts an
NMOS gated by A in the pull-down stack of the node's driver and a PMOS gated by
B in its pull-up stack. ``gate NODE data=D n=A p=B`` adds a transmission gate
from D that conducts while A is 1 or B is 0. A node can therefore have a gate
and a storage driver, the case of the written nodes of the latch (design review
R3). ``keeper NODE sense=K`` adds a weak keeper that drives the node to the
inverse of K, where K is the output of the keeper's sense inverter.

Values are 0, 1 and X. Each driver is evaluated as a pull-up and a pull-down
network, switched by the data inputs and, where the driver is clock-gated, by
its enable. For definite inputs the node takes its value as follows:

- one network on and the other off drives the node to 1 or 0;
- both networks off because of the data inputs keeps the node's value, which
  is the hold state of a C-element or of the input-split inverter;
- a node that an enable or a shut transmission gate leaves undriven keeps its
  charge while one of those controls is off its stored value, which lasts as
  long as a strike on the control, and is X otherwise;
- both networks on is a contention, which gives X;
- an open transmission gate sets the node to its data when the driver is off
  or drives the same value, and gives X when the driver drives the other one;
- a keeper drives the node only while no gate and no network of its driver
  conducts, and then sets it to the inverse of its sense node.

Where input nodes are X, every combination of 0 and 1 on those nodes is tried,
and the node takes the common result, or X if the results differ. A node that
feeds two controls of one driver is one input, so no combination that its
value cannot give is tried.

A node that nothing drives is X. An input tied nowhere therefore gives X
wherever its value matters (design review R4), while a cut input tied to a
rail is a held input with a definite level. The data hold keeps its value
because a C-element with unequal inputs would otherwise always be X (fresh
review F9). A node that a clock leaves undriven in the stored state is X, so a
gate-only node whose driver is missing shows up as a state that does not hold
(tests/cases/upset/gate_only.txt). A node that a strike on its enable floats
for a moment keeps its charge. In the fresh review of these rules an ngspice
run of one SF module, with device sizes that the reviewer assumed, kept such
nodes within 0.11 V of their rails (row V1).

The data hold is kept for as long as the run lasts. The paper's model treats
every hold this way. In a drawn cell a keeper does the same as long as its
sense node is right, and a strike on the sense node turns a held node over,
because the keeper is the only driver in the hold (design review F4 and
checker rules review V3). A keeper never fights a driver or a gate in the
model, because it is weak: in the latch its devices are 0.42 and 0.30 um wide
against 1.12 and 0.74 um in the main stacks, and the recogniser refuses a
keeper that is stronger than that (see Drawn cells).

A node without a keeper holds only its charge. The hand models keep it for
the whole run, as the paper does. On a drawn cell the checker runs with charge
decay: after recovery, every node that no network, gate or keeper drives goes
to X, the change spreads, and this repeats until every remaining node is
driven. A node that is undriven in the stored state itself decays in every
run, the empty set included. A charge lasts about 1 us at the leaky corners
(design review F5), far shorter than the time a latch holds its data, so a
verdict must not rest on it (row V4, review row Y4). The recogniser also lists
the nodes that can hold by their charge. In the stored state of the latch each
of them is driven.

In the latch, the gates open only while the clock-gated drivers behind them
are off, so a normal write never meets a fight. A strike on a local clock
node is different. It opens only the PMOS of its gate and turns off only the
NMOS enable of its driver, while CLK = 0 keeps the pull-up enabled, so the
gate can fight the driver's pull-up. We take that as X rather than letting
the gate win, because a write against a driver is a ratio fight (design
review R1). The same review's ngspice run put such a node close to mid-rail
at the 1.08 V corners.

The paper's truth table of the input-split inverter gives 0 when both devices
are on, because its NMOS is the stronger. The drawn kapri_isinv_1 sits between
0.23 V and 0.66 V in that state, so a model takes X by default and
``contention paper`` restores the paper's table. Only the SHLR model uses it
(fresh review F9).

Procedure
---------

For each set of nodes and each stored value:

1. The nodes of the set are flipped and form the false list.
2. Propagation evaluates the nodes outside the false list in node order, pass
   after pass. A node whose value changes joins the list and is not evaluated
   again in this stage. The stage ends with a pass that changes nothing.
3. Recovery evaluates the nodes in the false list in node order. A node that
   returns to its stored value leaves the list. The stage ends with a pass
   that changes nothing.
4. The set is tolerated when every output ends at its stored value.

A set fails when an output ends at the other value (changed), at X, or when a
stage is undecided. A tolerated set is also counted as recovered when the
false list ends empty, which is the paper's self-recovery.

Recovery departs from the paper in one point. The paper checks only the nodes
in the false list, so a node outside it is never looked at again even when a
recovering input changes it. We also evaluate every node outside the list whose
inputs changed, and such a node that leaves its stored value joins the list. Without this, a ring of three inverters would be reported as recovered
while it never settles, and a final state could be one that the circuit
cannot hold. On the SHLR and HQNUT models both readings give the same verdict
for every set of one to five nodes, for both stored values (the test
``test_recovery_beyond_the_list_changes_no_paper_verdict``).

Each stage may take at most twice as many passes as the circuit has driven
nodes, counting the last pass, which changes nothing. A stage that still
changes a node in that last allowed pass is undecided, which the report lists
as a failure. Held inputs do not count, so the HQNUT model has a limit of 32
passes. Propagation cannot reach the limit, because each node joins the list
at most once. Recovery can, on a circuit that oscillates (the rings of one and
of three inverters in tests/cases/upset).

Nodes are evaluated from fan-in lists, and only a node whose inputs changed is
evaluated again (design review B4). A pass takes the queued nodes in node
order, and a node queued behind the one being evaluated is taken in the same
pass, so the result and the pass counts are those of a full scan. The test
``test_matches_a_full_scan`` compares both, verdict and pass counts, on every
set of one to five nodes of each model in tests/cases/upset, and on SHLR with X
for a contention. Only the failing sets are kept, so memory does not grow with
the number of sets.

The other stored value is the complement of the written state, except for X
and for nodes whose value does not depend on the data: tied inputs and nodes
driven only from them, such as a local clock inverter. Before any set is
tried, the empty set is run for each stored value. A state that is not settled
or does not hold without an upset fails the bench.

Node order
----------

Both stages evaluate in node order and keep what they have set, so the order
can decide a race. tests/cases/upset/order.txt is such a circuit: two
inverters of x feed a modified C-element, and an upset on x is tolerated in
one order and changes the output in the other. The checker therefore also
runs each model in reverse node order and lists every set whose verdict
changes. On the SHLR and HQNUT models no verdict changes, for any set of one to
five nodes and either stored value.

The models
----------

Both models are written in the layout of Figure 4: the matrix with its node
names on both axes, then the state array.

SHLR
~~~~

The paper states part of the SHLR model: the latch has three input-split
inverters and two C-elements, the component that drives Q has the inputs n1
and n2, n1 is an input-split inverter of Q (input 1) and Qa (input 2), and n1
stores 0. We read the rest as follows:

- Q and Qa are the two C-elements;
- n2 and n3 are input-split inverters of Q and Qa in the same input order as
  n1, since the paper tells the three inverters apart by nothing else;
- Qa is the C-element of n2 and n3, so that the two C-elements read different
  pairs and n3 drives a node.

The stored state then follows from n1 = 0, with n2 = n3 = 0 and Q = Qa = 1.
The stated part leaves eight readings open: either input order for n2 and for
n3, and n1 or n2 beside n3 at Qa. Each of them gives full single-node tolerance
and at least one failing double-node set in the paper's stored state
(``test_shlr_rows_hold_under_every_reading``),
so the locked rows do not rest on our choice.

HQNUT
~~~~~

The HQNUT model follows the node table of the architecture. Its stored state
has n1 = 0, so Q = 0, which the propagation paragraph of the worked example
implies, while the recovery paragraph gives other values. Both stored values
are checked. It adds the held inputs D,
CLK and CLKB, the clock gating of the six written nodes and of Q, and the
transmission gates TG1 to TG7. In the hold state every gate is shut and every
driver on, so only the sixteen nodes of the paper's model take part.

Results
-------

The tables come from ``python3 -m kapri.upset check tests/cases/upset/NAME.txt
--largest 5 --reverse`` at commit 621ddfc. The locked rows read the sets of
one to four nodes, which the bench prints with the same counts.

SHLR, paper's contention table:

====  ======  =====  =========  ======  ===========
size  stored  tried  tolerated  failed  tolerated %
====  ======  =====  =========  ======  ===========
1     Q 1     5      5          0       100.0
1     Q 0     5      4          1       80.0
2     Q 1     10     9          1       90.0
2     Q 0     10     2          8       20.0
3     Q 1     10     4          6       40.0
3     Q 0     10     0          10      0.0
4     Q 1     5      0          5       0.0
4     Q 0     5      0          5       0.0
5     Q 1     1      0          1       0.0
5     Q 0     1      0          1       0.0
====  ======  =====  =========  ======  ===========

In the paper's stored state (Q = 1) SHLR tolerates every single upset, and
the one double upset it does not tolerate is <Q, Qa>. With Q = 0 it loses Q
to the single upset <Qa>. That flip turns on the NMOS of all three inverters
while their PMOS is on, and the paper's table lets the pull-down win, so n1 to
n3 fall and Q follows. Run with X for a contention, as on
a drawn netlist, SHLR loses single-node tolerance in both stored values
(<Q> with Q = 1 and <Qa> with Q = 0 end at X).

HQNUT:

====  ======  =====  =========  ======  ===========  =========
size  stored  tried  tolerated  failed  tolerated %  recovered
====  ======  =====  =========  ======  ===========  =========
1     Q 0     16     16         0       100.0        16
1     Q 1     16     16         0       100.0        16
2     Q 0     120    120        0       100.0        111
2     Q 1     120    120        0       100.0        111
3     Q 0     560    560        0       100.0        440
3     Q 1     560    560        0       100.0        440
4     Q 0     1820   1820       0       100.0        1106
4     Q 1     1820   1820       0       100.0        1106
5     Q 0     4368   4152       216     95.1         1848
5     Q 1     4368   4152       216     95.1         1848
====  ======  =====  =========  ======  ===========  =========

No set of one to four nodes changes Q for either stored value. The nine double
upsets that are tolerated but not recovered are the three pairs inside each SF
module, which a module cannot recover. The worked set <n1, n8, n11, n12>
recovers in full. After propagation its false list holds n1, n8, n10, n11,
n12, n13, n14, n15 and Q. The paper's text leaves n10 out of this list, though
it flips n10 in the same paragraph. The five-node set <n1, n2, n8, n11, n12>
changes Q for both stored values.

Section 3.3 of the paper names the nodes that each representative set
affects. The model gives these false lists after propagation
(``test_section_3_3_cases``):

.. list-table::
   :header-rows: 1

   * - case
     - set
     - model
     - paper
   * - Q1
     - <n10, n11, n14, Q>
     - n10, n11, n13, n14, n15, Q
     - adds n12, which no flipped node feeds
   * - Q2
     - <n1, n10, n11, n12>
     - n1, n10 to n15, Q
     - the same
   * - Q3
     - <n1, n8, n11, n12>
     - n1, n8, n10 to n15, Q
     - leaves n10 out of its list
   * - Q4
     - <n1, n5, n8, n11>
     - n1, n5, n8, n10, n11, n13
     - the list of <n1, n7, n8, n11>
   * - Q5
     - <n1, n2, n4, n8>
     - n1 to n4, n8, n10, n11, n13
     - leaves out n3, the C-element of n1 and n2

We take the set of Case Q4 as a misprint for <n1, n7, n8, n11>, whose list
the model gives exactly. The lists of Cases Q1 and Q5 read as loose in the
paper. The model tolerates every one of these sets, as the paper does.

Drawn cells
-----------

``python3 -m kapri.upset netlist FILE --cell NAME --hold PIN=LEVEL`` reads a
flat SPICE netlist, either a schematic in cells/ or one that ``signoff
extract`` wrote, recognises its stages, prints them and runs the checker on
them. The recogniser works in these steps:

1. The subcircuit's devices are read with their W, L and m. Only the kit's
   MOS devices are accepted, and capacitors and resistors are dropped. Two
   nets that a resistor joins are one net, as the pieces NET__1, NET__2 of a
   resistance extraction are joined to NET. A piece that no resistor joins to
   its net stops the run. The net keeps a port's name, else its plainest
   piece.
2. Parallel devices (same polarity, gate and channel nets) are merged, so the
   two fingers of the latch's D inverter are one device.
3. Transmission gates are taken out: an NMOS and a PMOS across the same two
   nets whose gates are complementary, that is, one gate net is driven by an
   inverter of the other.
4. The remaining devices are grouped into channel-connected stages. A net of
   a stage that a gate, a transmission gate or a port reads is its output.
   Every other net is inside a series stack, is no node, and is listed.
5. Each stage's pull-up and pull-down are worked out for every combination of
   its gate inputs and matched against every type: inverter, input-split
   inverter, C-element and three-input C-element, each with or without a
   clock enable on either stack and a keeper. A stage of more than six inputs,
   with more than one output, with no output, or with no match or two matches
   stops the run with its devices named.
6. A keeper is accepted only where its sense net is a plain inverter of the
   node it keeps, and where it is weak. Its strongest path in W/L (series
   devices combined) may be at most 0.42/0.74 of the weakest main path of the
   other polarity for a PMOS keeper, and 0.30/1.12 for an NMOS keeper. These
   are the ratios of kapri_c2_1, whose keeper the keeper testbench checks at
   21 corners (review row Y3).
7. Each transmission gate drives the side whose driver is clock-gated or
   absent, from the side that a rail, an input or a driver without an enable
   holds. A gate that can't be oriented this way stops the run, and so does a
   gate input that nothing drives.

Ports that a stage or a gate drives are outputs, and the other ports apart
from the rails are inputs. The ``--hold`` inputs are held, and the others are
data. The stored state comes from a write: the held inputs at their other
level (or at ``--write`` levels) and the data at 0, then at 1, evaluated from X
until nothing changes. Then the held levels are applied with the data
unchanged, and last the data goes to the opposite value, which is the worst
case, as D changes after CLK in the paper's Section 3.3. A write that leaves
an output at X, a held state with a node at X, outputs that change when the
data changes in the hold, and two writes that leave the outputs alike all
stop the run, so a wrong ``--hold`` level can't give a verdict (review row
Y2). The nodes are listed in natural order (clkb1, n1, n2, n10, Q, qn), so
that a schematic and its extracted netlist give the same circuit.

The HQNUT latch as drawn
~~~~~~~~~~~~~~~~~~~~~~~~

The schematic and the extracted netlist of kapri_hqlat_1 give the same
circuit, node for node (``make recognise-extracted``):

.. list-table::
   :header-rows: 1

   * - stage
     - count
     - nodes
   * - C-element of In1 and an inverted In2, clock-gated (enable n clkbN,
       p CLK), with a transmission gate from dn
     - 6
     - n1, n2, n4, n5, n7, n8
   * - C-element
     - 3
     - n3, n6, n9
   * - C-element with a keeper
     - 6
     - n10 to n15
   * - clock-gated inverter with a transmission gate from dn
     - 1
     - qn (the paper's Q)
   * - inverter
     - 21
     - i1, i2, i4, i5, i7, i8, k10 to k15, clkb1 to clkb7, dn, Q

That makes 37 nodes that can be upset, beside the inputs D and CLK. The 56
nets inside series stacks (n1_na, n10_kp and so on) are no nodes. n1 to n9 and
qn have no keeper and hold by their charge while their drivers are off.

For the comparison with the hand model, each C-element whose one data input
comes from an inverter that nothing else reads is folded back into a modified
C-element: In1 is its other input and In2 the inverter's input. This folds n1,
n2, n4, n5, n7 and n8 with the inverters i1 to i8 and leaves 33 nodes. The
drawn cell's own verdict is taken on the unfolded 37 nodes.

Results on the extracted latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These come from ``make upset-hqlat`` (the bench's command on
build/extracted/kapri_hqlat_1.spice, with charge decay) at commit 1defb35.
The run at fd9bbb9, before charge decay, gave the same table.

====  ======  =====  =========  ======  =========
size  stored  tried  tolerated  failed  recovered
====  ======  =====  =========  ======  =========
1     Q 0     37     37         0       37
1     Q 1     37     37         0       37
2     Q 0     666    666        0       636
2     Q 1     666    666        0       636
3     Q 0     7770   7770       0       6804
3     Q 1     7770   7770       0       6804
4     Q 0     66045  66045      0       51234
4     Q 1     66045  66045      0       51228
====  ======  =====  =========  ======  =========

No set of one to four of the 37 nodes changes Q, for either stored value, in
node order or in reverse node order, and no verdict changes with the order.
A strike on a local clock node opens one gate and turns off one driver's
NMOS, so it acts as an upset of the one written node behind it. A strike on
clkb7 lets Q follow dn until qn's driver takes over again in recovery, the
output transient that the architecture lists, which the checker does not
count because it judges Q after recovery. The strike benches measure that
transient, and set the checker's verdicts beside struck sets (strike note).

``make upset-compare`` runs the folded cell against tests/cases/upset/hqnut.txt
on every set of one to five of the paper's sixteen nodes, with qn standing for
the paper's Q. The other nodes stay in the circuit and are never flipped, and
the sixteen come first, in the model's order. Both sides keep their charge, as
the paper's model does, so that the comparison is of circuits and not of
rules. The command exits 1 when any set differs (review row Y5). At commits
fd9bbb9 and 1defb35 no set of one to five nodes differs in verdict for either
stored value. Both fail the same
216 five-node sets for each stored value, and no smaller set.

The feedback_cut fault
~~~~~~~~~~~~~~~~~~~~~~

tests/faults/feedback_cut.patch ties the In1 input of n1's modified C-element
to VSS in the schematic and in the layout generator, so the layout still
passes LVS. n1's pull-down is then never on, and with Q = 1 the node (at 0)
is undriven in the stored state, holds by its charge alone and can't return to
0 once it is flipped. With charge decay n1 goes to X in every run of that
state. The triplicated module masks it on its own, so the stored state still
holds, but the checker on the patched schematic (commit 1defb35) loses 568
sets of four nodes with Q = 1, 336 of them with Q changed and 232 with Q at
X, and none with Q = 0. Among them is the worked set <n1, n8, n11, n12>, which
ends with Q at X. 45 of the 568 sets lie within the paper's sixteen nodes.
In signoff, with node order and reverse order counted, the bench prints 1136
and the fault is caught by row hqlat_extracted. Before charge decay the
checker lost 468 sets, among them the worked set with Q changed.

Sign-off
--------

``python3 -m kapri.upset models`` prints shlr_snu_failures (single-node sets
in the paper's SHLR state), shlr_dnu_failures (double-node sets, same state),
hqnut_failures (one to four nodes, both stored values) and
hqnut_five_node_example_fails. It then judges them against the four rows of
the locked table tests/fixtures/hqnut_paper_results.toml and exits 1 when a
row is not met. It also fails when the table is missing or garbled, when a row
names a figure that the command does not print or has a bound that is not a
finite number, and when a figure has no row. ``make upset-models``, part of
``make check``, runs it. In the clean-clone CI run of commit 45a4fd9 it
printed 0, 1, 0 and 1, and all four rows were met.

These rows are not in signoff's spec table. That table judges figures of
extracted cells, which a bench reads from ``$SIGNOFF_NETLIST``, and the paper
models are logic with no netlist. The rows were first placed in
signoff/kapri.limits.toml, where signoff dropped the bench's figures and the
rows stood open in signoff/pending. The locked limits now hold only rows of
drawn cells, and the bench is no longer in signoff/kapri.toml.

The bench upset_hqlat in signoff/kapri.toml runs ``python3 -m kapri.upset
netlist`` on ``$SIGNOFF_NETLIST``, the extracted kapri_hqlat_1, with CLK held
at 0 and the reverse order. It prints ``failures``, the sets of one to four
nodes that fail, counted over both stored values in node order and again in
reverse node order, with charge decay. A set fails when Q ends at its other
value, at X, or undecided, and a stored state that does not hold adds one. The
locked row hqlat_extracted allows none. Its wording, "sets that change Q",
is narrower than the figure, which changes no verdict at a bound of 0. Every other
line of its output has its equals signs turned into colons, so that signoff
reads no other figure. The logic model reads no device model, so the bench has
``no_corners`` and runs once. signoff asked for this, because a command that
prints the same at both corners without reading the corner's header is taken
as a mistake, and it then judges the row for both corners from the one run.
The [[fault]] feedback_cut must fail this row.

The check time is in the CI budget note.
