Strikes on the drawn latch
==========================

The strike benches hit the extracted kapri_hqlat_1 in ngspice with the
double-exponential current of the HQNUT paper's Equation (1), the way the
paper's Section 3.3 does, and set the results beside the node-upset checker
and beside the kit's sg13g2_dfrbp_1. Both benches are commands of the package
kapri.strike, run by signoff at each locked corner on the netlist that
``signoff extract`` writes:

=============  ==================================================================
bench          figures
=============  ==================================================================
qcrit          ``kapri_hqlat_1_min_fc``, ``sg13g2_dfrbp_1_min_fc``,
               ``sg13g2_dfrbp_1_lost_fc``, ``largest_fc``
sets_hqlat     ``failures``, ``five_node_fails``, ``charge_fc``,
               ``disagreements``, ``tg7_transient_ps``
=============  ==================================================================

The same commands run by hand::

    python3 -m kapri.strike qcrit build/extracted/kapri_hqlat_1.spice --corner typ_1p20V_25C
    python3 -m kapri.strike sets build/extracted/kapri_hqlat_1.spice --corner slow_1p08V_125C

Each writes its table (``qcrit_CORNER.txt``, ``sets_CORNER.txt``) into its
run folder, build/strike by hand and the bench's folder under
build/signoff/kapri/spec in sign-off.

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

Every source has a 0 V sense source in series, and every run measures the
integral of its current. A run fails unless that integral is within 1% of the
charge asked for. The EXP source is not used, because it lets ngspice step
over the pulse.

Hold state
----------

A state run writes the stored value and closes the latch: CLK falls at 100 ps
with a 50 ps ramp, and D changes to the other value 50 ps after the middle of
that edge, as in the paper's Section 3.3. One nanosecond later the voltage of
every net of the extracted cell is saved. Every strike then starts from these
voltages with ``.ic``, with CLK low and D at the changed value, and the pulse
starts 20 ps into the run. The saved levels of the struck nodes must be within
10% of VDD of a rail and equal the levels that the checker gives for the same
netlist, or the bench stops.

For sg13g2_dfrbp_1 the same is done for each of its latches in the clock
phase in which that latch stores. The slave (net5, net2) is struck with CLK
low after a rising and a falling edge, and the master (net6, net4) with CLK
high after a rising edge. RESET_B is tied high, Q and Q_N carry 5 fF each as Q
of the latch does, and the netlist is the kit's SPICE netlist, which has no
wiring capacitance.

Critical charge
---------------

The critical charge of a node is the least charge that takes it across
VDD/2. It is found by a geometric bisection in one ngspice process over eight
runs between 1 fC and 256 fC, so the last bracket is 2.2% wide and the table
gives its upper end. No run is spent on the ends of the range: a node that
never crosses, or crosses on every run, is undecided and fails the bench. The
struck node is watched for 200 ps after the pulse starts. For sg13g2_dfrbp_1 a
second bisection on each node finds the least charge at which Q is more than
10% of VDD from its value 2 ns to 3 ns after the strike, the charge at which
the flip-flop loses its state (design review M4). Every search is made for
both stored values. The latch is searched on all 37 of its stage outputs at
the typical corner and on the paper's sixteen nodes (n1 to n15 and qn) at the
slow corner.

Critical charge in fC, from the runs of the CI step described in the CI
budget note (Strike benches):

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
Q       6.73   6.30
dn      17.8   16.7
clkb1   2.43   2.71
clkb2   2.65   2.95
clkb3   2.43   2.71
clkb4   2.65   2.95
clkb5   2.65   2.89
clkb6   2.48   2.77
clkb7   2.54   2.77
i1      3.02   2.83
i2      2.95   2.83
i4      3.02   2.83
i5      2.95   2.83
i7      3.02   2.83
i8      2.95   2.77
k10     2.54   2.71
k11     2.54   2.71
k12     2.54   2.71
k13     2.71   2.54
k14     2.77   2.59
k15     2.59   2.77
======  =====  =====  =====  =====

sg13g2_dfrbp_1 at the same corners, crossing and lost state:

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

">250" means that no charge up to the top of the search lost the state.

The kit's netlist has no wiring capacitance, while the latch is extracted. The
flip-flop's own layout, extracted with ``signoff extract signoff/kapri.toml
sg13g2_dfrbp_1`` and searched with ``python3 -m kapri.strike qcrit ... --dfrbp
build/extracted/sg13g2_dfrbp_1.spice --dfrbp-only``, gives a least critical
charge of 2.28 fC at the typical corner and 1.83 fC at the slow corner, and
loses its state at 7.34 fC and 6.30 fC. The extraction raises the figures by
about a tenth, so the comparison below holds for either netlist.

We read these results as follows:

- The least critical charge of the latch is 2.43 fC at the typical corner, on
  the local clock nodes and the inverters of the modified C-elements, which are
  the smallest nodes. Every one of them is covered by a storage node that
  recovers, so a strike on it alone never reaches Q (sets below). The storage
  nodes n1 to n15 need 5.4 fC to 9.5 fC at the typical corner and 4.5 fC to
  8.2 fC at the slow corner.
- sg13g2_dfrbp_1 crosses at 2.09 fC (net2, typical) and 1.68 fC (slow), and
  loses its state at 6.44 fC (net6, typical) and 5.66 fC (slow). The least
  critical charges of the two cells are of one order, as the node sizes are,
  while the latch keeps Q after any single strike of the bench's 60 fC.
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

The bench sets_hqlat strikes every node of a set at once with 60 fC each, for
both stored values at both corners, from the saved hold state. A set is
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
  set holds while its inputs disagree, so Q rests on one SF module recovering.
  The paper's representative set of Case Q2, <n1, n10, n11, n12>, has no such
  path, and neither the paper's list nor the sample caught the feedback_cut
  fault without them (Faults, below);
- 24 four-node sets drawn with seed 1 over all 37 nodes, clock and keeper
  sense nodes included;
- the five-node set <n1, n2, n8, n11, n12> of Section 3.2;
- the clock node of TG7 alone;
- dn struck 100 ps before the middle of the falling CLK edge, from the open
  latch with D at the stored value.

That is 68 sets and 136 strikes a corner. Results of the same CI step:

- No set of one to four nodes changes Q, at either corner or stored value
  (``failures = 0``), and neither does the edge strike on dn.
- The five-node set changes Q for both stored values at both corners
  (``five_node_fails = 1``).
- Every hold-state set gets the same verdict from the strike and from the
  checker on the same netlist (``disagreements = 0``). The edge strike has no
  checker verdict, because the checker's capture mode is not built yet.

A [[goal]] in signoff/kapri.toml holds the set charge to at least three times
the largest critical charge measured: 60 fC against 17.8 fC, a ratio of 3.37.
It reads the stretch rows set_charge and qcrit_largest, which the project's
configuration adds because the locked rows give no largest critical charge.

Output transient of TG7's clock node
------------------------------------

A strike on clkb7 turns the qn driver's NMOS off and opens TG7's PMOS while it
lasts. At 60 fC:

======  =====  ==================  =========================
corner  Q      lowest or highest   time more than 10% of
               Q, V                VDD from the rail, ps
======  =====  ==================  =========================
typ     1      0.624               123
typ     0      0.015               0
slow    1      0.823               142
slow    0      0.011               0
======  =====  ==================  =========================

With Q = 1 the PMOS of TG7 passes the 1 of dn into qn, which holds 0, so Q
dips, to just above VDD/2 at the typical corner. With Q = 0 the PMOS passes
the 0 of dn only down to a threshold, and Q hardly moves. These figures go
into the datasheet (signoff/pending).

Faults
------

The [[fault]] feedback_cut_sets plants the patch of feedback_cut, which ties
the input of n1's modified C-element that n3 fed to VSS, and must fail
spec:hqlat_sets. With Q = 1, n1 holds 0 with nothing to pull it down, so a
strike that lifts it leaves it high for good. In the strike bench this alone
does not reach Q. The paper's sets and the sample all kept Q in a run of the
faulty latch at the typical corner, because the struck C-elements recover
from their own correct inputs within tens of picoseconds, sooner than the
error can pass through two ranks of C-elements. The checker, which lets an
error propagate in full before any node recovers, reports those sets as lost
(its verdict is X on the worked set <n1, n8, n11, n12>). The recovery paths
close the gap: with the fault, <n1, n10, n13, n15>, <n2, n11, n13, n15> and
<n2, n11, n14, n15> change Q with Q = 1, because each struck C-element keeps
its wrong value while n1 stays wrong.

Disagreements
-------------

On the drawn latch no set disagrees. On the faulty latch of the run above,
two sets did: <n1, n8, n11, n12> and <n1, n10, n11, n12> with Q = 1 were
tolerated by the strike and reported at X by the checker. The checker is the
more pessimistic of the two here for the reason given under Faults, and the
checker's charge decay turns the floating n1 into X, while in ngspice n1
keeps its charge for the few nanoseconds judged. Neither is a failing case of
the drawn latch, and no disagreement fails CI.
