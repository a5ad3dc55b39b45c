Strikes on the drawn latch
==========================

The strike benches hit the extracted kapri_hqlat_1 in ngspice with the
double-exponential current of the HQNUT paper's Equation (1), the way the
paper's Section 3.3 does, and set the results beside the node-upset checker
and beside the kit's sg13g2_dfrbp_1. Both benches are commands of the package
kapri.strike, which signoff runs at each locked corner on the netlist that
``signoff extract`` writes:

=============  ==================================================================
bench          figures
=============  ==================================================================
qcrit          ``kapri_hqlat_1_min_fc``, ``sg13g2_dfrbp_1_min_fc``,
               ``sg13g2_dfrbp_1_lost_fc``, ``largest_fc``
sets_hqlat     ``failures``, ``five_node_fails``, ``charge_fc``,
               ``disagreements``, ``tg7_transient_ps``
=============  ==================================================================

By hand, ``make strike-qcrit CORNER=...`` and ``make strike-sets CORNER=...``
run the same commands on build/extracted. Each writes its table
(``qcrit_CORNER.txt``, ``sets_CORNER.txt``) into its run folder, under
build/strike by hand and under build/signoff/kapri/spec in sign-off.

Strike source
-------------

A strike is the current of Equation (1) with a rise constant of 0.1 ps and a
fall constant of 3 ps, whose integral is the charge asked for. It is written
as a PWL source of 43 points: steps of 0.05 ps up to 0.5 ps, then steps that
grow by 15% up to 40 ps, and a last point back at zero 1 ps later. The
trapezoids of these points hold 0.27% more charge than Equation (1). Each
struck node has a voltage-controlled current source whose gain is the charge
in fC, driven by one PWL of a femtocoulomb, so a search changes the charge
with ``alter`` and needs no ``reset``. The charge is drawn out of a node that
holds 1 and driven into a node that holds 0.

Every source has a 0 V sense source in series, and every run integrates the
current of each. A run fails unless each struck source delivers within 1% of
the charge asked for and the sources it does not strike deliver less than
0.01 fC together. The EXP source is not used, because it lets ngspice step
over the pulse. The run checks the charge and not the shape, which the unit
tests hold to Equation (1).

Hold state
----------

A state run writes the stored value and closes the latch: CLK falls at 100 ps
with a 50 ps ramp, and D changes to the other value 50 ps after the middle of
that edge, as in the paper's Section 3.3. One nanosecond later the voltage of
every net of the extracted cell is saved. Every strike then starts from these
voltages with ``.ic``, with CLK low and D at the changed value, and the pulse
starts 20 ps into the run. The saved levels of the struck nodes must be within
10% of VDD of a rail and equal the levels that the checker gives for the same
netlist, or the bench stops. The mid-stack nets of the clock-gated drivers are
still settling when the voltages are saved and move by about 50 mV over a
strike run, which no judged level feels (design review table, row A7).

For sg13g2_dfrbp_1 the same is done for each of its latches in the clock
phase in which that latch stores. The slave (net5, net2) is struck with CLK
low after a rising and a falling edge, and the master (net6, net4) with CLK
high after a rising edge. RESET_B is tied high, and Q and Q_N carry 5 fF each,
as Q of the latch does.

Critical charge
---------------

The critical charge of a node is the least charge that takes it across
VDD/2. It is found by a geometric bisection in one ngspice process over eight
runs between 1 fC and 256 fC, so the last bracket is 2.2% wide, and the table
gives its upper end. No run is spent on the ends of the range: a node that
never crosses, or crosses on every run, is undecided and fails the bench. The
struck node is watched for 200 ps after the pulse starts. Every search is
made for both stored values. A bisection assumes that a node which crosses at
one charge crosses at every higher one. It can't see a node that does not,
and tests/test_strike.py keeps that case as a listed miss.

In sign-off the latch is searched on all 37 of its stage outputs at the
typical corner and on the paper's sixteen nodes (n1 to n15 and qn) at the
slow corner, so the row hqlat_qcrit covers only those sixteen there. The
other 21 nodes at the slow corner come from a run by hand with
``--every-node`` at the same commit, which gave the same figures for the
sixteen.

Critical charge in fC of every node of kapri_hqlat_1, from the clean-clone CI
run of commit 046181c (CI budget note):

======  =====  =====  =====  =====
node    typ    typ    slow   slow
        Q = 0  Q = 1  Q = 0  Q = 1
======  =====  =====  =====  =====
n1      7.83   8.00   6.58   6.87
n2      8.00   8.35   6.87   7.03
n3      6.58   6.17   5.42   5.19
n4      7.66   8.00   6.58   6.73
n5      8.72   9.11   7.50   7.66
n6      6.58   6.17   5.42   5.19
n7      7.50   7.83   6.44   6.58
n8      9.31   9.51   8.00   8.18
n9      6.44   6.04   5.30   5.08
n10     6.30   5.91   5.08   4.97
n11     7.50   7.18   6.17   5.91
n12     6.73   6.17   5.42   5.19
n13     6.30   6.73   5.19   5.42
n14     5.42   5.78   4.46   4.65
n15     5.78   5.42   4.65   4.46
qn      4.86   5.42   4.18   4.36
Q       6.73   6.30   5.42   5.19
dn      17.8   16.7   14.7   14.4
clkb1   2.43   2.71   2.00   2.23
clkb2   2.65   2.95   2.23   2.43
clkb3   2.43   2.71   2.00   2.23
clkb4   2.65   2.95   2.23   2.43
clkb5   2.65   2.89   2.23   2.43
clkb6   2.48   2.77   2.09   2.28
clkb7   2.54   2.77   2.09   2.33
i1      3.02   2.83   2.38   2.33
i2      2.95   2.83   2.38   2.33
i4      3.02   2.83   2.38   2.33
i5      2.95   2.83   2.38   2.33
i7      3.02   2.83   2.38   2.33
i8      2.95   2.77   2.38   2.28
k10     2.54   2.71   2.04   2.13
k11     2.54   2.71   2.04   2.13
k12     2.54   2.71   2.09   2.13
k13     2.71   2.54   2.13   2.09
k14     2.77   2.59   2.18   2.09
k15     2.59   2.77   2.09   2.18
======  =====  =====  =====  =====

For sg13g2_dfrbp_1 a second bisection on each node finds the least charge at
which Q is more than 10% of VDD from its value 2 ns to 3 ns after the strike,
the charge at which the flip-flop loses its state (design review M4). The
bench reads the kit's SPICE netlist, as the specification asks. That netlist
has no wiring capacitance, while the latch is extracted, so the flip-flop was
also searched once by hand on its own extracted layout (``signoff extract
signoff/kapri.toml sg13g2_dfrbp_1``, then ``qcrit ... --dfrbp
build/extracted/sg13g2_dfrbp_1.spice --dfrbp-only``). The table gives the
kit's netlist in the same CI run:

=====  ===  ======  ======  ======  ======  ======  ======  ======  ======
node   CLK  typ             slow            typ lost        slow lost
-----  ---  --------------  --------------  --------------  --------------
            Q = 0   Q = 1   Q = 0   Q = 1   Q = 0   Q = 1   Q = 0   Q = 1
=====  ===  ======  ======  ======  ======  ======  ======  ======  ======
net5   0    6.17    5.78    5.19    4.86    11.6    10.4    10.4    8.92
net2   0    2.09    2.18    1.68    1.72    >250    13.2    >250    23.1
net6   1    3.22    3.44    2.65    2.83    6.44    6.58    5.66    5.78
net4   1    5.91    4.97    4.36    3.91    >250    >250    >250    >250
=====  ===  ======  ======  ======  ======  ======  ======  ======  ======

">250" means that no charge up to the top of the search lost the state. On
the extracted flip-flop the least critical charge is 2.28 fC at the typical
corner and 1.83 fC at the slow corner, and the state is lost at 7.34 fC and
6.30 fC, about a tenth above the kit's netlist (hand runs at commit 046181c).

Compared node for node:

======================================  ==========  ==========
least critical charge, fC               typ         slow
======================================  ==========  ==========
kapri_hqlat_1, storage nodes n1 to qn   4.86        4.18
sg13g2_dfrbp_1, storage nodes, kit      2.09        1.68
sg13g2_dfrbp_1, storage nodes,          2.28        1.83
extracted
kapri_hqlat_1, every node               2.43        2.00
sg13g2_dfrbp_1, state lost, kit         6.44        5.66
sg13g2_dfrbp_1, state lost, extracted   7.34        6.30
======================================  ==========  ==========

We read these results as follows:

- A storage node of the latch needs about twice the charge of a storage node
  of the flip-flop to cross. We put this down to its wider drivers and
  fan-out gates (0.74 and 1.12 um against 0.42 um in the flip-flop's
  feedback), which was not measured apart.
- The least critical charge of the latch is on its local clock, inverter and
  keeper sense nodes, 2.43 fC and 2.00 fC, as low as the flip-flop's storage
  nodes. None of them holds the state. The checker tolerates each of them
  alone, and every set of the fixed list that holds them keeps Q at 150 fC a
  node (Node sets).
- The flip-flop loses its state from 6.44 fC at the typical corner and 5.66
  fC at the slow corner on one node, while the latch kept Q for every set of
  one to four nodes in the list at 150 fC a node.
- The strongest node is dn, driven by the two-finger D inverter, at 17.8 fC.
  It sets the largest critical charge, which the goal below compares with the
  set charge.

Check against the node capacitance
----------------------------------

tests/test_strike_extracted.py compares one critical charge with the node's
capacitance times VDD/2. The capacitance of n3 with Q = 1 at the typical
corner, from an AC analysis of the extracted netlist at the saved operating
point (1 A at 10 GHz into the node, C the imaginary part of the admittance
over omega), is 8.56 fF, of which 3.07 fF are the extracted wiring
capacitors. C times VDD/2 is 5.14 fC against a critical charge of 6.17 fC, a
ratio of 1.20. The ratio is above 1 because the node's driver removes part of
the charge while the pulse lasts. The test holds it between 1.0 and 1.6, so a
factor of 2 in the charge or a crossing judged on the wrong side fails.

Node sets
---------

The bench sets_hqlat strikes every node of a set at once with 150 fC each,
for both stored values at both corners, from the saved hold state. A set is
tolerated when Q is within 10% of VDD of its value from 2 ns to 3 ns after
the strike starts. The fixed list holds, once each:

- the ten sets of the paper's Section 3.3, which are also the sets of its
  Figure 10, with the paper's Q taken as qn, and the set
  <n1, n7, n8, n11> that the checker note reads for Case Q4;
- the 21 sets of Figure 9, with <n10, n11, n12> for the set printed as
  <n10, n11, n10>. The misprint repeats n10, and the outputs of C1 to C3
  together are the three-node set of that group that reaches every C-element
  of the second rank;
- eight recovery paths: each written node with the C-elements that lead from
  it to n15, for example <n1, n10, n13, n15>. Every struck C-element of such a
  set holds while its inputs disagree, so Q rests on that one SF module
  recovering;
- the same eight paths with the written node's local clock in place of the
  node, for example <clkb1, n10, n13, n15>, because a strike on the clock
  opens the gate and turns the driver off;
- 24 four-node sets drawn with seed 1 over all 37 nodes, clock and keeper
  sense nodes included;
- the five-node set <n1, n2, n8, n11, n12> of Section 3.2;
- the clock node of TG7 alone;
- dn struck 100 ps before the middle of the falling CLK edge, from the open
  latch with D at the stored value.

That is 76 sets and 152 strikes a corner. Results of the clean-clone CI run of
commit 046181c:

- No set of one to four nodes changes Q, at either corner or stored value
  (``failures = 0``), and neither does the edge strike on dn.
- The five-node set changes Q for both stored values at both corners
  (``five_node_fails = 1``).
- Every hold-state set gets the same verdict from the strike and from the
  checker on the same netlist (``disagreements = 0``). The edge strike has no
  checker verdict, because the checker's capture mode is not built yet.

Every set of the list, with "kept" where Q stayed correct and "lost" where it
did not, and the checker's verdict for both stored values:

==========================  =====================================  =====  =====  =====  =====  =====================
set                         list                                   typ    typ    slow   slow   checker
                                                                   Q = 0  Q = 1  Q = 0  Q = 1
==========================  =====================================  =====  =====  =====  =====  =====================
<n10, n11, n14, qn>         Section 3.3 Q1                         kept   kept   kept   kept   tolerated
<n1, n10, n11, n12>         Section 3.3 Q2                         kept   kept   kept   kept   tolerated
<n1, n8, n11, n12>          Section 3.3 Q3                         kept   kept   kept   kept   tolerated
<n1, n2, n11, n12>          Section 3.3 Q3                         kept   kept   kept   kept   tolerated
<n1, n5, n8, n11>           Section 3.3 Q4                         kept   kept   kept   kept   tolerated
<n1, n2, n4, qn>            Section 3.3 Q4                         kept   kept   kept   kept   tolerated
<n1, n2, n3, n12>           Section 3.3 Q4                         kept   kept   kept   kept   tolerated
<n1, n2, n4, n8>            Section 3.3 Q5                         kept   kept   kept   kept   tolerated
<n1, n2, n4, n5>            Section 3.3 Q5                         kept   kept   kept   kept   tolerated
<n1, n2, n3, n4>            Section 3.3 Q5                         kept   kept   kept   kept   tolerated
<n1, n7, n8, n11>           Section 3.3 Q4 as read                 kept   kept   kept   kept   tolerated
<n1>                        Figure 9 SNU                           kept   kept   kept   kept   tolerated
<n6>                        Figure 9 SNU                           kept   kept   kept   kept   tolerated
<n10>                       Figure 9 SNU                           kept   kept   kept   kept   tolerated
<n13>                       Figure 9 SNU                           kept   kept   kept   kept   tolerated
<n15>                       Figure 9 SNU                           kept   kept   kept   kept   tolerated
<qn>                        Figure 9 SNU                           kept   kept   kept   kept   tolerated
<n1, n10>                   Figure 9 DNU                           kept   kept   kept   kept   tolerated
<n3, n10>                   Figure 9 DNU                           kept   kept   kept   kept   tolerated
<n3, n13>                   Figure 9 DNU                           kept   kept   kept   kept   tolerated
<n3, n15>                   Figure 9 DNU                           kept   kept   kept   kept   tolerated
<n3, qn>                    Figure 9 DNU                           kept   kept   kept   kept   tolerated
<n13, n14>                  Figure 9 DNU                           kept   kept   kept   kept   tolerated
<n10, n13>                  Figure 9 DNU                           kept   kept   kept   kept   tolerated
<n1, n2>                    Figure 9 DNU                           kept   kept   kept   kept   tolerated
<n1, n2, n3>                Figure 9 TNU                           kept   kept   kept   kept   tolerated
<n1, n2, n4>                Figure 9 TNU                           kept   kept   kept   kept   tolerated
<n2, n4, n7>                Figure 9 TNU                           kept   kept   kept   kept   tolerated
<n2, n4, n10>               Figure 9 TNU                           kept   kept   kept   kept   tolerated
<n1, n10, n11>              Figure 9 TNU                           kept   kept   kept   kept   tolerated
<n1, n10, n13>              Figure 9 TNU                           kept   kept   kept   kept   tolerated
<n1, n13, n14>              Figure 9 TNU                           kept   kept   kept   kept   tolerated
<n10, n11, n12>             Figure 9 TNU, printed <n10, n11, n10>  kept   kept   kept   kept   tolerated
<n1, n10, n13, n15>         recovery path                          kept   kept   kept   kept   tolerated
<n8, n10, n13, n15>         recovery path                          kept   kept   kept   kept   tolerated
<n2, n11, n13, n15>         recovery path                          kept   kept   kept   kept   tolerated
<n2, n11, n14, n15>         recovery path                          kept   kept   kept   kept   tolerated
<n4, n11, n13, n15>         recovery path                          kept   kept   kept   kept   tolerated
<n4, n11, n14, n15>         recovery path                          kept   kept   kept   kept   tolerated
<n5, n12, n14, n15>         recovery path                          kept   kept   kept   kept   tolerated
<n7, n12, n14, n15>         recovery path                          kept   kept   kept   kept   tolerated
<clkb1, n10, n13, n15>      recovery path through the local clock  kept   kept   kept   kept   tolerated
<clkb6, n10, n13, n15>      recovery path through the local clock  kept   kept   kept   kept   tolerated
<clkb2, n11, n13, n15>      recovery path through the local clock  kept   kept   kept   kept   tolerated
<clkb2, n11, n14, n15>      recovery path through the local clock  kept   kept   kept   kept   tolerated
<clkb3, n11, n13, n15>      recovery path through the local clock  kept   kept   kept   kept   tolerated
<clkb3, n11, n14, n15>      recovery path through the local clock  kept   kept   kept   kept   tolerated
<clkb4, n12, n14, n15>      recovery path through the local clock  kept   kept   kept   kept   tolerated
<clkb5, n12, n14, n15>      recovery path through the local clock  kept   kept   kept   kept   tolerated
<clkb1, clkb2, i5, k14>     sample                                 kept   kept   kept   kept   tolerated
<clkb1, clkb4, clkb6, n5>   sample                                 kept   kept   kept   kept   tolerated
<clkb1, clkb7, k14, Q>      sample                                 kept   kept   kept   kept   tolerated
<clkb1, dn, k15, n3>        sample                                 kept   kept   kept   kept   tolerated
<clkb1, i1, k15, n5>        sample                                 kept   kept   kept   kept   tolerated
<clkb1, i2, k12, n2>        sample                                 kept   kept   kept   kept   tolerated
<clkb2, clkb5, clkb7, k14>  sample                                 kept   kept   kept   kept   tolerated
<clkb2, k11, n7, n10>       sample                                 kept   kept   kept   kept   tolerated
<clkb2, n5, n6, n7>         sample                                 kept   kept   kept   kept   tolerated
<clkb3, clkb7, k14, qn>     sample                                 kept   kept   kept   kept   tolerated
<clkb3, i7, n9, n12>        sample                                 kept   kept   kept   kept   tolerated
<clkb5, i5, i8, n5>         sample                                 kept   kept   kept   kept   tolerated
<clkb5, n8, n11, Q>         sample                                 kept   kept   kept   kept   tolerated
<clkb6, k12, n13, Q>        sample                                 kept   kept   kept   kept   tolerated
<clkb7, dn, n5, n6>         sample                                 kept   kept   kept   kept   tolerated
<dn, k15, n13, Q>           sample                                 kept   kept   kept   kept   tolerated
<i4, k11, n13, n15>         sample                                 kept   kept   kept   kept   tolerated
<i4, n14, Q, qn>            sample                                 kept   kept   kept   kept   tolerated
<i8, n2, n12, Q>            sample                                 kept   kept   kept   kept   tolerated
<k10, n4, n5, qn>           sample                                 kept   kept   kept   kept   tolerated
<k11, k12, n14, Q>          sample                                 kept   kept   kept   kept   tolerated
<k13, n5, n7, n12>          sample                                 kept   kept   kept   kept   tolerated
<n1, n5, n6, n12>           sample                                 kept   kept   kept   kept   tolerated
<n3, n8, n10, Q>            sample                                 kept   kept   kept   kept   tolerated
<n1, n2, n8, n11, n12>      five-node set of Section 3.2           lost   lost   lost   lost   changed
<clkb7>                     clock node of TG7                      kept   kept   kept   kept   tolerated
<dn>                        closing edge, 100 ps before CLK falls  kept   kept   kept   kept   -
==========================  =====================================  =====  =====  =====  =====  =====================

The set charge is ours. A [[goal]] in signoff/kapri.toml holds it to at least
three times the largest critical charge measured: 150 fC against 17.8 fC, a
ratio of 8.4. The goal reads the stretch rows set_charge and qcrit_largest,
which the project's configuration adds because no locked row gives either
figure. In the CI run of ce61107 the list was struck at 60 fC, 3.4 times the
largest critical charge. The drawn latch passed, but the faulty latch of the
next section kept Q for the paper's own sets.

Output transient of TG7's clock node
------------------------------------

A strike on clkb7 turns the qn driver's NMOS off and opens TG7's PMOS while it
lasts. At 150 fC, in the same CI run:

======  =====  ==================  =========================
corner  Q      lowest or highest   time more than 10% of
               Q, V                VDD from the rail, ps
======  =====  ==================  =========================
typ     1      0.433               141
typ     0      0.017               0
slow    1      0.687               176
slow    0      0.012               0
======  =====  ==================  =========================

With Q = 1 the PMOS of TG7 passes the 1 of dn into qn, which holds 0, so Q
dips below VDD/2 at the typical corner. With Q = 0 the PMOS passes the 0 of
dn only down to a threshold, and Q hardly moves. At 60 fC (``sets ...
--charge 60`` by hand at 046181c) the dip with Q = 1 reaches 0.624 V at the
typical corner for 123 ps. These figures go into the
datasheet (signoff/pending).

Faults
------

The [[fault]] feedback_cut_sets plants the patch of feedback_cut, which ties
the input of n1's modified C-element that n3 fed to VSS, and must fail
spec:hqlat_sets. With Q = 1, n1 holds 0 with nothing to pull it down, so a
strike that lifts it leaves it high for good. In the fault run of the CI run of
046181c, five sets of the list change Q on the patched latch at the typical
corner and four at the slow one, all with Q = 1: the recovery paths
<n1, n10, n13, n15>, <n2, n11, n13, n15> and <n2, n11, n14, n15>, the clock
path <clkb1, n10, n13, n15>, and at the typical corner the paper's Case Q2 set
<n1, n10, n11, n12>. Each struck C-element keeps its wrong value while n1
stays wrong.

At 60 fC (``sets ... --charge 60`` by hand on the patched latch at 046181c,
typical corner) only the three recovery paths and the clock path caught the
fault. The paper's sets kept Q, because the struck C-elements recover from their own correct inputs
within tens of picoseconds, sooner than the error passes two ranks of
C-elements. A larger charge keeps them wrong longer.

Disagreements
-------------

On the drawn latch no set disagrees. On the patched latch three do at the
typical corner and four at the slow one, all with Q = 1, and in each the
checker is the more pessimistic:

- <n1, n8, n11, n12>, and at the slow corner <n1, n10, n11, n12>: the strike
  keeps Q and the checker gives X. The checker
  lets an error propagate in full before any node recovers, and decays the
  floating n1 to X, while in ngspice n1 keeps its charge for the few
  nanoseconds judged.
- <clkb2, n11, n13, n15> and <clkb2, n11, n14, n15>: the strike keeps Q and
  the checker gives a changed Q. The checker opens TG2 and turns the driver of
  n2 off for as long as it propagates, while the strike opens TG2 only for the
  few picoseconds that clkb2 is low, and n2 does not flip.

No disagreement fails CI.

Limits
------

- A node that is held only by its keeper or by its charge does not move in the
  3 ns that a set is judged. A set that leaves such a node wrong is tolerated
  here, even where a later strike or leakage would lose Q. The checker, which
  decays such a node to X, and the retention testbench judge that case.
- The set charge is the same on every node of a set, while a particle shares
  its charge unevenly between nodes.
- The edge strike is made at one time, 100 ps before the closing edge. The
  fresh review of the strike benches also struck dn at 40, 20, 10 and 0 ps
  before and 10 ps after the edge, at 60 fC and the typical corner, and Q
  stayed correct each time (design review table, row A8).
