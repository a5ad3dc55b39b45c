"""HQNUT latch, transparent while CLK = 1."""

from kapri.cells import latch
from kapri.cells.builder import CellBuilder
from kapri.cells.latch import A, B, PAD, RUN, T0, T1, T2, T3, T4, T5
from kapri.pcells import template

# CLK stays on T0 and rises to T3 only between a stage's clock gate and its
# clock inverter. A long CLK run beside a written node pulled that node 0.27 V
# off its rail on the falling clock edge.

NAME = "kapri_hqlat_1"
HEAD_BRIDGE = 560       # first bridge: leaves a tap piece of 0.425 um at the left edge
EDGE = 105              # last Activ to the right side; kit cells keep 0.11 um or more on their side
PAIR_PITCH = 500        # bridges in one channel
MARGIN = 290            # bridge line to the Activ beside it
GAP = 210               # Activ to Activ

# MODULE, FRAME X FROM ITS LEFT EDGE
STAGE = latch.Gated(inverter=True).width
C_X = STAGE + GAP       # mirrored C-element after the mirrored gated stage
B_X = C_X + 1380 + GAP  # second gated stage
MODULE = B_X + STAGE


class Globals:
    def __init__(self):
        self.dn = {"L": [], "U": []}
        self.clk = {"L": [], "U": []}
        self.clk_local = {"L": [], "U": []}

    def add(self, half, terminals):
        self.dn[half].append(terminals["dn"])
        self.clk[half].append(terminals["clk_main"])
        self.clk_local[half].append(terminals["clk"])


def module(cell, router, glob, half, m, names):
    """One storage module in one half at x = m. Returns the terminals of its two outputs for the caller."""
    a, b, c = names["a"], names["b"], names["c"]
    h = cell.lower if half == "L" else cell.upper
    ga, fa = latch.gated(cell, router, half, m, True, out=a, first=c, clkb=names["ka"], inverted=names["ia"])
    ta = latch.gated_terminals(ga, fa)
    c0 = m + C_X
    y_c, g2_c, g1_c = latch.c_mirrored(cell, half, c0, c, c + "_")
    gb, fb = latch.gated(cell, router, half, m + B_X, False, out=b, first=c, clkb=names["kb"], inverted=names["ib"])
    tb = latch.gated_terminals(gb, fb)
    glob.add(half, ta)
    glob.add(half, tb)

    # b TO THE FIRST INVERTER ON POLY (B), a TO THE SECOND ON POLY (A)
    h.poly(m + STAGE - latch.INV_GATE[1], B - 65, c0 + 730, B + 65)
    h.poly(c0 + 910, A - 65, m + B_X + latch.INV_GATE[1], A + 65)
    # RISERS FOR Via1: b's second input pad up to T4, a's first input pad up to T2
    latch.g2_up(cell, half, g2_c, T4)
    latch.g1_up(cell, half, g1_c)
    router.net(half, T1, [ta["first"], y_c, tb["first"]], c)
    return {"a": [ta["out"], (g1_c, False)], "b": [g2_c, tb["out"]]}


def inverter(cell, half, x, gate_level, gate_x, fingers=1, horizontal=True):
    """An inverter of kit widths a finger, output column at x + 920 (one finger) or x + 660 (two)."""
    h = cell.lower if half == "L" else cell.upper
    pattern = "c g s260 c" if fingers == 1 else "c g c g c"
    nmos = h.stack(pattern, 740, x, 480)
    pmos = h.stack(pattern, 1120, x, 2180)
    sources = nmos.contacts[0::2]
    drain = nmos.contacts[1 if fingers == 2 else -1]
    for source in sources:
        h.m1(source - 110, 0, source + 110, nmos.strip[0])
        h.m1(source - 110, pmos.strip[1], source + 110, template.MIDDLE)
    h.m1(drain - 110, nmos.strip[0], drain + 110, pmos.strip[1])
    for gate in nmos.gates:
        h.poly(gate[0], 1220, gate[1], 2180)
    if fingers == 2:
        # the second gate joins the first on poly under the output column
        other = B if gate_level == A else A
        h.poly(nmos.gates[0][0], other - 65, nmos.gates[1][1], other + 65)
    h.gate_contact(gate_x, gate_level, horizontal)
    return drain


def build(path):
    probe = CellBuilder(NAME, 200)
    width = layout(probe, dry=True)
    sites = -(-width // template.SITE_WIDTH)
    cell = CellBuilder(NAME, sites)
    layout(cell)
    latch.merge_gaps(cell)
    return cell.write(path)


def layout(cell, dry=False):
    router = latch.Router(cell)
    glob = Globals()
    k = latch.Keeper
    L, U = cell.lower, cell.upper

    # HEAD: BRIDGES THAT TAKE dn AND CLK TO THE UPPER HALF; THE CLK PADS JOIN THE FIRST CLOCK INVERTERS' PADS
    dn_bridge = HEAD_BRIDGE
    clk_bridge = dn_bridge + PAIR_PITCH
    latch.bridge(cell, dn_bridge, T5, T5)
    latch.bridge(cell, clk_bridge, T3, T3)
    for half in "LU":
        glob.dn[half].append(dn_bridge)

    # STACK: MODULE n1 BELOW, MODULE n4 ABOVE
    s = clk_bridge + 140            # the bridge's poly keeps Gat.d (0.07 um) to the first Activ
    m1 = module(cell, router, glob, "L", s, dict(a="n1", b="n2", c="n3", ia="i1", ib="i2", ka="clkb1", kb="clkb2"))
    m2 = module(cell, router, glob, "U", s, dict(a="n4", b="n5", c="n6", ia="i4", ib="i5", ka="clkb3", kb="clkb4"))
    for h in (L, U):
        h.poly(clk_bridge - PAD, T3 - PAD, s + 470, T3 + PAD)
        h.m1(clk_bridge, T3 - PAD, s + 370, T3 + PAD)

    # CHANNEL 1: n2 UP TO C11
    ch1 = s + MODULE + MARGIN
    t0 = ch1 + MARGIN
    latch.bridge(cell, ch1, T4, A, "n2")
    U.m1(ch1, A - 80, t0 + 190, A + 80)
    c10, c11 = t0, t0
    latch.c_keeper(cell, "L", c10, "n10", "k10", "n10_")
    latch.g1_up(cell, "L", c10 + k.g1)
    latch.g2_up(cell, "L", c10 + k.g2, T4)
    latch.c_keeper(cell, "U", c11, "n11", "k11", "n11_")
    latch.g2_landing(cell, "U", c11 + k.g2)

    # CHANNEL 2: n10 UP TO C13, n5 DOWN TO C12
    ch2_n10 = t0 + k.width + MARGIN
    ch2_n5 = ch2_n10 + PAIR_PITCH
    t1 = ch2_n5 + MARGIN
    latch.bridge(cell, ch2_n10, A, A, "n10")
    latch.bridge(cell, ch2_n5, A, T4, "n5")
    U.m1(ch2_n10, A - 80, t1 + 190, A + 80)
    L.m1(ch2_n5, A - 80, t1 + 190, A + 80)
    c12, c13 = t1, t1
    latch.c_keeper(cell, "L", c12, "n12", "k12", "n12_")
    latch.g2_landing(cell, "L", c12 + k.g2)
    latch.c_keeper(cell, "U", c13, "n13", "k13", "n13_")
    latch.g2_landing(cell, "U", c13 + k.g2)

    # CHANNEL 3: n12 UP TO C14
    ch3 = t1 + k.width + MARGIN
    t2 = ch3 + MARGIN
    latch.bridge(cell, ch3, A, T4, "n12")

    # TAIL: MODULE n7 BELOW; C14, C15, QN, OUTPUT INVERTER ABOVE
    m3 = module(cell, router, glob, "L", t2, dict(a="n7", b="n8", c="n9", ia="i7", ib="i8", ka="clkb5", kb="clkb6"))
    c14 = t2
    latch.c_keeper(cell, "U", c14, "n14", "k14", "n14_")
    latch.g1_up(cell, "U", c14 + k.g1)
    latch.g2_up(cell, "U", c14 + k.g2, T4)
    c15 = c14 + k.width + GAP
    latch.c_keeper(cell, "U", c15, "n15", "k15", "n15_")
    latch.g1_landing(cell, "U", c15 + k.g1)
    latch.g2_landing(cell, "U", c15 + k.g2)
    qn_x = c15 + k.width + GAP
    gq, fq = latch.gated(cell, router, "U", qn_x, False, out="qn", first="n15", clkb="clkb7")
    tq = latch.gated_terminals(gq, fq)
    glob.add("U", tq)
    out_x = qn_x + gq.width + GAP
    q_col = inverter(cell, "U", out_x, B, out_x + 320)
    U.m1(out_x + 120, 1780, out_x + 520, B + 105)
    q_end = q_col + 110
    U.pin("Q", q_end - 800, A - RUN, q_end, A + RUN)     # over the inverter, under its gate pad

    # D INVERTER AFTER MODULE n7; PIN D OVER ITS SOURCE, PIN CLK ON THE CLOCK INVERTER'S PAD OF n8
    m3_end = t2 + MODULE
    d = m3_end + GAP
    # two fingers, because dn charges the seven written nodes and set the write time with one
    dn_col = inverter(cell, "L", d, A, d + 280, fingers=2, horizontal=False)
    L.m1(dn_col - 110, latch.MAIN_P_STRIP[0], dn_col + 110, T5 + 145)
    L.label("dn", dn_col, 2300)
    glob.dn["L"].append(dn_col)
    L.pin("D", d - 350, A - RUN, d + 370, A + RUN)
    clk_pad = m3_end - (latch.Gated(inverter=True).width - latch.Gated(inverter=True).clk_pad)
    L.pin("CLK", clk_pad - 105, B - RUN, clk_pad - 105 + 800, B + RUN)
    L.m1(clk_pad - PAD, B, clk_pad + PAD, T3)

    width = max(q_end + 200, d + 1320 + EDGE)
    if dry:
        return width

    # MODULE OUTPUTS
    router.net("L", T2, m1["a"] + [(c10 + k.g1, False)], "n1")
    router.net("L", T4, m1["b"] + [ch1], "n2")
    router.net("U", T2, m2["a"] + [c11 + k.g2], "n4")
    router.net("U", T4, m2["b"] + [ch2_n5], "n5")
    router.net("L", T2, [c12 + k.g2] + m3["a"], "n7")
    router.net("L", T4, [c10 + k.g2] + m3["b"], "n8")

    # TREE
    router.net("L", T1, [c10 + k.y_main, (ch2_n10, False)], "n10")
    router.net("U", T2, [c11 + k.y_t2, c13 + k.g2, (c14 + k.g1, False)], "n11")
    router.net("L", T1, [c12 + k.y_main, (ch3, False)], "n12")
    router.net("U", T4, [ch3, c14 + k.g2], "n12")
    router.net("U", T1, [c13 + k.y_main, (c15 + k.g1, False)], "n13")
    router.net("U", T2, [c14 + k.y_t2, c15 + k.g2], "n14")
    router.net("U", T1, [c15 + k.y_main, tq["first"]], "n15")
    router.net("U", T2, [tq["out"], (out_x + 320, False)], "qn")

    # GLOBAL dn AND CLK
    # CLK is kept on T0 and comes up to T3 only between each stage's clock gate and clock inverter.
    # A CLK run beside the written nodes' tracks pulled them down by up to 0.27 V as CLK fell.
    for half in "LU":
        router.net(half, T5, glob.dn[half], "dn")
        router.net(half, T0, glob.clk[half], "CLK")
        for terminals in glob.clk_local[half]:
            router.net(half, T3, terminals, "CLK")

    router.draw()
    return width


def pair_distance():
    """Least distance between the drain diffusions of the two nodes of a written pair, in nm.

    The first node's drains are the output diffusion of its main stack and the transmission gate's
    diffusion on that node, mirrored at the left of the module; the second node's are the same
    diffusions of the second stage, drawn upright from B_X. Both lie on the same rows.
    """
    g = latch.Gated(inverter=True)
    output = (g.gates[-1][1], g.out + 150)          # main stack output diffusion, frame x
    transfer = (g.t0, g.t0 + 340)                    # transmission gate diffusion on the node
    first = max(g.width - a for a, _ in (output, transfer))
    second = min(B_X + a for a, _ in (output, transfer))
    return second - first
