"""Upset-hardened latch (HQNUT): three storage modules, a tree of C-elements with keepers, a gated output.

Floorplan, left to right (L = lower half, U = upper half):
  head     L: D inverter, pins D and CLK; bridges for CLK and dn
  module 1 L: gated stage of n1 (mirrored), bridges, C-element n3; U: gated stage of n2
  tree     L: C11, C13, QN, output inverter, pin Q;  U: C10, C14, C15, C12
  module 2 as module 1 for n4, n5, n6, with bridges that bring dn and CLK up again
  module 3 as module 1 for n7, n8, n9
The two nodes of each written pair sit in different halves, a whole stage apart along x.
"""

from kapri.cells import latch
from kapri.cells.builder import CellBuilder
from kapri.cells.latch import A, B, PAD, RUN, T0, T1, T2, T3, T4
from kapri.pcells import template

NAME = "kapri_hqlat_1"
DIN_X = 530
PAIR_PITCH = 500        # bridges in one channel
MARGIN = 290            # bridge line to the Activ beside it


class Globals:
    def __init__(self):
        self.dn = {"L": [], "U": []}
        self.clk = {"L": [], "U": []}

    def add(self, half, terminals):
        self.dn[half].append(terminals["dn"])
        self.clk[half].extend(terminals["clk"])


def module(cell, router, glob, s, names, power=False):
    """One storage module at x = s. names: a, b (the written pair), c, ia, ib, ka, kb."""
    a, b, c = names["a"], names["b"], names["c"]
    ga, fa = latch.gated(cell, router, "L", s, True, out=a, first=c, clkb=names["ka"], other=b, inverted=names["ia"])
    ta = latch.gated_terminals(ga, fa)
    glob.add("L", ta)

    # CHANNEL LEFT OF THE C-ELEMENT: c, then a spare slot
    left = s + ga.width + MARGIN
    spare = left + PAIR_PITCH
    c0 = spare + MARGIN
    y_c, g2_c, g1_c = latch.c_mirrored(cell, "L", c0, c, c + "_")

    # CHANNEL RIGHT OF THE C-ELEMENT: b, [dn, CLK], a
    x_b = c0 + 1380 + MARGIN
    power_x = [x_b + PAIR_PITCH, x_b + 2 * PAIR_PITCH] if power else []
    x_a = (power_x[-1] if power else x_b) + PAIR_PITCH
    x_upper = x_a + 430
    gb, fb = latch.gated(cell, router, "U", x_upper, False, out=b, first=c, clkb=names["kb"], other=a,
                         inverted=names["ib"])
    tb = latch.gated_terminals(gb, fb)

    # C: LOWER PAD ON A WITH A RISER TO B, RUN ON B TO THE C-ELEMENT'S OUTPUT
    latch.bridge(cell, left, A, A)
    cell.lower.m1(left - PAD, A - PAD, left + PAD, B + RUN)
    cell.lower.m1(left, B - RUN, y_c, B + RUN)
    cell.lower.label(c, left, B)
    router.net("L", T1, [ta["first"], (left, False)], c)
    router.net("U", T1, [(left, False), tb["first"]], c)

    # B: LOWER PAD ON B, RUN TO THE SECOND INPUT; UPPER PAD ON T4
    latch.bridge(cell, x_b, B, T4)
    cell.lower.m1(g2_c, B - 80, x_b, B + 80)
    cell.lower.label(b, x_b, B)

    # A: LOWER PAD ON A, RUN TO THE FIRST INPUT, RISER TO T4; UPPER PAD ON B, RUN TO THE INVERTER
    latch.bridge(cell, x_a, A, B)
    cell.lower.m1(g1_c, A - 80, x_a, A + 80)
    cell.lower.m1(x_a - 105, A, x_a + 105, T4 + 145)
    cell.upper.m1(x_a, B - PAD, tb["other"], B + PAD)
    cell.lower.label(a, x_a, A)

    # DN AND CLK BROUGHT UP AGAIN
    if power:
        latch.bridge(cell, power_x[0], T0, T0)
        latch.bridge(cell, power_x[1], T3, T3)
        glob.dn["L"].append(power_x[0])
        glob.clk["L"].append(power_x[1])
    glob.add("U", tb)
    return {
        "a_lower": (ta["out"], x_a), "b_lower": (ta["other"], x_b), "b_upper": (x_b, tb["out"]),
        "x_a": x_a, "x_b": x_b, "spare": spare, "power": power_x, "end_lower": x_a + MARGIN,
        "end_upper": x_upper + gb.width, "ga": (ga, fa), "gb": (gb, fb),
    }


def inverter(cell, x, out, gate_level, gate_x):
    """A kit-sized inverter in the lower half, output column at x + 920."""
    half = cell.lower
    nmos = half.stack("c g s260 c", 740, x, 480)
    pmos = half.stack("c g s260 c", 1120, x, 2180)
    source, drain = nmos.contacts[0], nmos.contacts[-1]
    gate = nmos.gates[0]
    half.m1(source - 110, 0, source + 110, nmos.strip[0])
    half.m1(source - 110, pmos.strip[1], source + 110, template.MIDDLE)
    half.m1(drain - 110, nmos.strip[0], drain + 110, pmos.strip[1])
    half.poly(gate[0], 1220, gate[1], 2180)
    half.gate_contact(gate_x, gate_level)
    if out:
        half.label(out, drain, 2300)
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

    # HEAD: D INVERTER, PINS, BRIDGES FOR CLK AND DN
    dn_col = inverter(cell, DIN_X, "dn", A, 850)
    cell.lower.poly(DIN_X + 340, 1220, DIN_X + 470, 1620)
    cell.lower.pin("D", 90, A - RUN, 980, A + RUN)
    cell.lower.pin("CLK", 90, B - RUN, 980, B + RUN)
    cell.lower.m1(145, B, 355, T3 + 145)
    glob.clk["L"].append(250)
    glob.dn["L"].append(dn_col)
    clk_bridge = DIN_X + 1070 + MARGIN
    dn_bridge = clk_bridge + PAIR_PITCH
    latch.bridge(cell, clk_bridge, T3, T3)
    latch.bridge(cell, dn_bridge, T0, T0)
    glob.clk["L"].append(clk_bridge)
    glob.clk["U"].append(clk_bridge)
    glob.dn["L"].append(dn_bridge)
    glob.dn["U"].append(dn_bridge)

    # MODULE 1
    s1 = dn_bridge + MARGIN
    m1 = module(cell, router, glob, s1, dict(a="n1", b="n2", c="n3", ia="i1", ib="i2", ka="clkb1", kb="clkb2"))

    # TREE, LOWER: C11 UNDER THE SECOND GATED STAGE
    c11 = m1["end_lower"]
    k = latch.Keeper
    latch.c_keeper(cell, "L", c11, "n11", "k11", "n11_")
    latch.g1_up(cell, "L", c11 + k.g1)
    latch.g2_up(cell, "L", c11 + k.g2, T4)

    # TREE, UPPER: C10 AFTER THE SECOND GATED STAGE, n1 DROPPED FROM T2 ONTO ITS FIRST INPUT
    c10 = m1["end_upper"] + 210
    drop = c10 - 250
    cell.upper.m1(drop - PAD, A - 80, drop + PAD, B + PAD)
    cell.upper.m1(drop, A - 80, c10 + 190, A + 80)
    latch.c_keeper(cell, "U", c10, "n10", "k10", "n10_")
    latch.g2_landing(cell, "U", c10 + k.g2)
    c10_end = c10 + k.width

    # CHANNEL K1: n10 down, n11 up
    k1_n10 = c10_end + MARGIN
    k1_n11 = k1_n10 + PAIR_PITCH
    c13 = k1_n11 + MARGIN
    latch.bridge(cell, k1_n10, A, A, "n10")
    latch.bridge(cell, k1_n11, B, A, "n11")
    cell.lower.m1(k1_n10, A - 80, c13 + 190, A + 80)
    cell.upper.m1(k1_n11, A - 80, c13 + 190, A + 80)
    latch.c_keeper(cell, "L", c13, "n13", "k13", "n13_")
    latch.g2_landing(cell, "L", c13 + k.g2)
    latch.c_keeper(cell, "U", c13, "n14", "k14", "n14_")
    c14 = c13
    latch.g2_up(cell, "U", c14 + k.g2, T3)

    # CHANNEL K2: n15 down, n13 up
    k2_n15 = c13 + k.width + MARGIN
    k2_n13 = k2_n15 + PAIR_PITCH
    c15 = k2_n13 + MARGIN
    latch.bridge(cell, k2_n15, A, T0, "n15")
    latch.bridge(cell, k2_n13, B, A, "n13")
    cell.lower.m1(k2_n15, A - 80, c15 + 170, A + 80)
    cell.upper.m1(k2_n13, A - 80, c15 + 190, A + 80)
    latch.c_keeper(cell, "U", c15, "n15", "k15", "n15_")
    latch.g2_up(cell, "U", c15 + k.g2, T4)

    # QN UNDER C15, THEN THE OUTPUT INVERTER AND PIN Q
    qn_x = c15
    gq, fq = latch.gated(cell, router, "L", qn_x, False, out="qn", first="n15", clkb="clkb7")
    tq = latch.gated_terminals(gq, fq)
    glob.add("L", tq)
    out_x = qn_x + gq.width + 210
    q_col = inverter(cell, out_x, None, B, out_x + 320)
    cell.lower.m1(out_x + 175, 1700, out_x + 465, B + 105)
    cell.lower.poly(out_x + 340, 1800, out_x + 470, 2180)
    q_end = q_col - 110 + 800
    cell.lower.pin("Q", q_col - 110, A - RUN, q_end, A + RUN)

    # CHANNEL K3: n5 up to C12
    k3_n5 = q_end + 300
    c12 = k3_n5 + MARGIN
    latch.bridge(cell, k3_n5, B, A, "n5")
    cell.upper.m1(k3_n5, A - 80, c12 + 190, A + 80)
    latch.c_keeper(cell, "U", c12, "n12", "k12", "n12_")
    latch.g2_up(cell, "U", c12 + k.g2, T4)

    # MODULE 2, WITH dn AND CLK BROUGHT UP AGAIN
    s2 = c12
    m2 = module(cell, router, glob, s2, dict(a="n4", b="n5", c="n6", ia="i4", ib="i5", ka="clkb3", kb="clkb4"),
                power=True)

    # n7 TOWER IN MODULE 2'S LOWER SPACE, THEN MODULE 3
    tower = m2["x_a"] + PAIR_PITCH
    cell.lower.m1(tower - 105, T1 - 145, tower + 105, T4 + 145)
    s3 = max(tower + 105 + 180 - 40, m2["end_upper"] - 5210 + MARGIN + 200)
    m3 = module(cell, router, glob, s3, dict(a="n7", b="n8", c="n9", ia="i7", ib="i8", ka="clkb5", kb="clkb6"))
    n8_tower = m3["spare"] + 1000
    cell.upper.m1(n8_tower - 105, T2 - 145, n8_tower + 105, T4 + 145)

    width = max(m3["end_upper"], m3["end_lower"]) + 210
    if dry:
        return width

    # METAL2: MODULE NETS
    # n1: lower T4 from its column to the bridge; upper T2 from the bridge to C10's drop
    router.net("L", T4, [m1["a_lower"][0], m1["a_lower"][1]], "n1")
    router.net("U", T2, [(m1["x_a"], False), (drop, False)], "n1")
    # n2: lower T2 from n1's inverter to C11's first input; upper T4 to its column
    router.net("L", T2, [m1["b_lower"][0], (m1["x_b"], False), (c11 + k.g1, False)], "n2")
    router.net("U", T4, [m1["b_upper"][0], m1["b_upper"][1]], "n2")
    # n4: lower T4 from C11's second input over the tree to module 2's bridge
    router.net("L", T4, [c11 + k.g2, m2["a_lower"][0], m2["a_lower"][1]], "n4")
    # n5: lower T2 from K3 to module 2's bridge; upper T4 to its column
    router.net("L", T2, [(k3_n5, False), m2["b_lower"][0], (m2["x_b"], False)], "n5")
    router.net("U", T4, [m2["b_upper"][0], m2["b_upper"][1]], "n5")
    # n7: lower T4 from module 3 to the tower, T1 to module 2's spare bridge, upper T4 to C12
    router.net("L", T4, [tower, m3["a_lower"][0], m3["a_lower"][1]], "n7")
    router.net("L", T1, [(m2["spare"], False), (tower, False)], "n7")
    latch.bridge(cell, m2["spare"], A, T4, "n7")
    router.net("U", T4, [c12 + k.g2, m2["spare"]], "n7")
    # n8: lower T2 in module 3; upper T4 to a tower, T2 over module 2 to C10's second input
    router.net("L", T2, [m3["b_lower"][0], (m3["x_b"], False)], "n8")
    router.net("U", T4, [n8_tower, m3["b_upper"][0], m3["b_upper"][1]], "n8")
    router.net("U", T2, [c10 + k.g2, (n8_tower, False)], "n8")

    # TREE NETS
    router.net("U", T1, [c10 + k.y_keeper, (k1_n10, False)], "n10")
    router.net("L", T2, [c11 + k.y_keeper, (k1_n11, False), c13 + k.g2], "n11")
    router.net("U", T3, [c14 + k.g2, c12 + k.y_keeper], "n12")
    router.net("L", T2, [c13 + k.y_keeper, (k2_n13, False)], "n13")
    router.net("U", T4, [c14 + k.y_keeper, c15 + k.g2], "n14")
    router.net("U", T0, [(k2_n15, False), c15 + k.y_main], "n15")
    router.net("L", T2, [tq["out"], (out_x + 320, False)], "qn")

    # GLOBAL dn AND CLK
    router.net("L", T0, glob.dn["L"], "dn")
    router.net("L", T3, glob.clk["L"], "CLK")
    split = m2["power"][0]
    upper_dn = sorted(glob.dn["U"], key=lambda t: t if isinstance(t, int) else t[0])
    upper_clk = sorted(glob.clk["U"], key=lambda t: t if isinstance(t, int) else t[0])

    def key(t):
        return t if isinstance(t, int) else t[0]

    router.net("U", T0, [t for t in upper_dn if key(t) < split], "dn")
    router.net("U", T0, [t for t in upper_dn if key(t) > split] + [m2["power"][0]], "dn")
    router.net("U", T3, [t for t in upper_clk if key(t) < split], "CLK")
    router.net("U", T3, [t for t in upper_clk if key(t) > split] + [m2["power"][1]], "CLK")

    router.draw()
    return width
