"""Pieces of the hardened latch: gated modified C-elements, C-elements with a keeper, bridges, Metal2 tracks."""

from kapri.cells import celement
from kapri.pcells import geometry, rules, template
from kapri.pcells.rules import ACTIV_TEXT

# HALF-LOCAL LEVELS
A, B = celement.LOWER_LEVELS        # gate contacts between the main NMOS and PMOS
# Metal2 tracks. T2 sits 0.05 um under B and T4 and T5 are at the least pitch above T3, so the CLK
# runs on T3 keep as far as they can from the runs on T2 and T4.
T0, T1, T2, T3, T4, T5 = 900, A, B - 50, 2390, 2820, 3230
M2_AREA = 144000                    # M2.d, 0.144 um2 in nm2
RUN = celement.RUN
PAD = 150                           # half side of a 0.3 um Metal1 or poly pad

# DEVICE ROWS (width, Activ bottom)
MAIN_N, MAIN_P = celement.MAIN_NMOS, celement.MAIN_PMOS
SMALL_N, SMALL_P = celement.KEEPER_NMOS, celement.KEEPER_PMOS
INV = "c g c"


def strip(row):
    """Half-local y range of the contact strips of a row."""
    width, bottom = row
    rows = geometry.contact_rows(width)
    return bottom + rows[0] - rules.M1_CNT_ENDCAP, bottom + rows[-1] + rules.CNT_SIZE + rules.M1_CNT_ENDCAP


def top(row):
    return row[1] + row[0]


MAIN_N_STRIP, MAIN_P_STRIP = strip(MAIN_N), strip(MAIN_P)
SMALL_N_STRIP, SMALL_P_STRIP = strip(SMALL_N), strip(SMALL_P)


class Frame:
    def __init__(self, cell, half, x0, width, mirror=False):
        self.cell = cell
        self.half = cell.lower if half == "L" else cell.upper
        self.x0, self.width, self.mirror = x0, width, mirror

    def X(self, x):
        return self.x0 + (self.width - x if self.mirror else x)

    def span(self, a, b):
        a, b = self.X(a), self.X(b)
        return min(a, b), max(a, b)

    def m1(self, a, y0, b, y1):
        a, b = self.span(a, b)
        self.half.m1(a, y0, b, y1)

    def poly(self, a, y0, b, y1):
        a, b = self.span(a, b)
        self.half.poly(a, y0, b, y1)

    def shape(self, spec, a, y0, b, y1):
        a, b = self.span(a, b)
        self.half.shape(spec, a, y0, b, y1)

    def stack(self, pattern, row, x):
        shape = geometry.stack(pattern, row[0])
        if self.mirror:
            pattern = " ".join(reversed(pattern.split()))
        left, _ = self.span(x, x + shape.length)
        self.half.stack(pattern, row[0], left, row[1])
        return shape

    def gate_contact(self, x, y, horizontal=True):
        self.half.gate_contact(self.X(x), y, horizontal)

    def label(self, text, x, y, spec=rules.METAL1_TEXT):
        self.half.label(text, self.X(x), y, spec)

    def supply(self, x, n_strip, p_strip):
        """VSS and VDD straps of a source column from its strips to the rails."""
        self.m1(x - 110, 0, x + 110, n_strip[0])
        self.m1(x - 110, p_strip[1], x + 110, template.MIDDLE)

    def column(self, x, y0=SMALL_N_STRIP[0], y1=SMALL_P_STRIP[1]):
        self.m1(x - 110, y0, x + 110, y1)


# METAL2 ROUTER

class Router:
    """Horizontal Metal2 runs on the tracks, one net each, with Via1 at every terminal."""

    def __init__(self, cell):
        self.cell = cell
        self.runs = {}        # (half, y) -> list of [x0, x1, net]

    def via(self, half, x, y, m1_vertical=True):
        target = self.cell.lower if half == "L" else self.cell.upper
        self.cell.place("via1", {"m1_vertical": m1_vertical, "m2_vertical": False}, target.trans(x, y))

    def net(self, half, y, terminals, net):
        """terminals: x or (x, m1_vertical); Via1 at each and one Metal2 run across them."""
        xs = []
        for item in terminals:
            x, vertical = (item, True) if isinstance(item, int) else item
            self.via(half, x, y, vertical)
            xs.append(x)
        half_via = rules.V1_SIZE // 2 + rules.V1_M2_ENDCAP
        x0, x1 = min(xs) - half_via, max(xs) + half_via
        shortfall = -(-M2_AREA // rules.M2_WIDTH) - (x1 - x0)
        if shortfall > 0:
            x0 -= shortfall // 2 + 5
            x1 += shortfall // 2 + 5
        self.runs.setdefault((half, y), []).append([x0, x1, net])
        return x0, x1

    def check(self):
        problems = []
        for (half, y), runs in self.runs.items():
            for index, first in enumerate(runs):
                for second in runs[index + 1:]:
                    gap = max(second[0] - first[1], first[0] - second[1])
                    if first[2] != second[2] and gap < rules.M2_SPACE:
                        problems.append(f"{half} track {y}: {first[2]} {first[0]}..{first[1]} against "
                                        f"{second[2]} {second[0]}..{second[1]}")
        if problems:
            raise ValueError("Metal2 runs too close:\n  " + "\n  ".join(problems))

    def draw(self):
        self.check()
        for (half, y), runs in self.runs.items():
            target = self.cell.lower if half == "L" else self.cell.upper
            for x0, x1, _ in runs:
                target.m2(x0, y - rules.M2_WIDTH // 2, x1, y + rules.M2_WIDTH // 2)


# BRIDGES

def bridge(cell, x, lower, upper, net=None):
    """A poly bridge with a 0.3 um Metal1 pad on each gate contact."""
    cell.bridge(x, lower, upper)
    for half, y in ((cell.lower, lower), (cell.upper, upper)):
        half.m1(x - PAD, y - PAD, x + PAD, y + PAD)
    if net:
        cell.lower.label(net, x, lower)


def merge_gaps(cell, least=450):
    """Join VDD tap openings that would leave a piece under the Activ area rule between them."""
    merged = []
    for start, end in sorted(cell.vdd_gaps):
        if merged and start - merged[-1][1] < least:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((start, end))
    cell.vdd_gaps = merged


# CLOCK-GATED MODIFIED C-ELEMENT

MC3_PATTERN = "c g u g u s170 g s260 c"   # VSS, IN1, series, inverted IN2, series, clock, output
MC2_PATTERN = celement.MAIN_PATTERN       # VSS, IN1, series, clock, output


class Gated:
    """Geometry of a clock-gated stage: input inverter (optional), main stack, transmission gate, clock inverter.

    The input inverter shares its source diffusion with the main stack's supply diffusion: its own
    Activ (0.30 and 0.42 um) steps up to the main widths 0.07 um past its gate.
    """

    def __init__(self, inverter=True):
        self.inverter = inverter
        self.m0 = INV_SHARED if inverter else 0
        self.pattern = MC3_PATTERN if inverter else MC2_PATTERN
        shape = geometry.stack(self.pattern, MAIN_N[0])
        self.gates = [(self.m0 + a, self.m0 + b) for a, b in shape.gates]
        self.out = self.m0 + shape.length - 150
        self.t0 = self.out + 360
        self.k0 = self.t0 + 1020
        self.width = self.k0 + 810
        # terminals in frame x
        self.g1 = self.m0 + 320                 # first input, pad on level A
        self.clk_stub = self.gates[-1][0] + 150  # CLK of the PMOS clock gate, Via1 on T3
        self.clk_riser = self.clk_stub + (-65 if inverter else 5)  # up to T3, clear of the output column
        self.clk_main = self.g1 + 485 if inverter else self.clk_riser  # down to a Via1 on T0
        self.clkb_pad = self.out + 440
        self.dn = self.t0 + 660
        self.clkb = self.k0 + 150
        self.clk_pad = self.k0 + 590


CLK_LEDGE = (1430, B - RUN - rules.M1_SPACE)   # CLK drop to T0 steps over here, away from the output column
INV_GATE = (340, 470)                       # gate of the input inverter, frame x
INV_SHARED = INV_GATE[1] + rules.GAT_ACT_SPACE  # main stack Activ starts here, under the shared contact


def gated(cell, router, half, x0, mirror, out, first, clkb, inverted=None, clkb_track=T1):
    """Draw a gated stage. out: output net; first: IN1 net (its pad on A); inverted: the inverse of IN2.

    With inverted set, the stage has an input inverter whose gate is left bare at the frame's x = 0
    end, for a poly run from a neighbour. Returns (geometry, frame). The caller routes first and out,
    and the global CLK (T0, and T3 from the clock gate to the clock inverter) and dn (T5).
    """
    g = Gated(inverter=inverted is not None)
    f = Frame(cell, half, x0, g.width, mirror)

    # INPUT INVERTER: inverted output on the left, source shared with the main stack
    if g.inverter:
        a, b = INV_GATE
        contact = geometry.contact_rows(SMALL_N[0])[0], geometry.contact_rows(SMALL_P[0])[0]
        for row, rows in ((SMALL_N, contact[0]), (SMALL_P, contact[1])):
            f.shape(rules.ACTIV, 0, row[1], g.m0 + 60, top(row))
            f.shape(rules.CONT, 70, row[1] + rows, 70 + rules.CNT_SIZE, row[1] + rows + rules.CNT_SIZE)
        f.poly(a, SMALL_N[1] - rules.GAT_ENDCAP, b, top(SMALL_P) + rules.GAT_ENDCAP)
        f.column(150)
        f.m1(40, B - RUN, g.m0 + 800 + 130, B + RUN)
        f.label(inverted, 150, 1200)
        f.gate_contact(g.m0 + 800, B)

    # MAIN STACK
    f.stack(g.pattern, MAIN_N, g.m0)
    f.stack(g.pattern, MAIN_P, g.m0)
    f.supply(g.m0 + 150, MAIN_N_STRIP, MAIN_P_STRIP)
    f.column(g.out, MAIN_N_STRIP[0], MAIN_P_STRIP[1])
    for a, b in g.gates[:-1]:
        f.poly(a, top(MAIN_N), b, MAIN_P[1])
    f.gate_contact(g.g1, A)
    f.m1(g.g1 - 200, A - 105, g.g1 + 200, 1600)
    c0, c1 = g.gates[-1]
    f.poly(c0, top(MAIN_N), c1, 1535)                 # clkb gate of the NMOS up to its run
    f.poly(c0, 1405, g.t0 + 470, 1535)                # clkb run under the output column
    f.gate_contact(g.clk_stub, B)                     # CLK gate of the PMOS
    f.m1(g.clk_riser - 105, CLK_LEDGE[0], g.clk_riser + 105, T3 + 145)
    f.m1(g.clk_main - 105, T0 - 145, g.clk_main + 105, CLK_LEDGE[1])
    f.m1(min(g.clk_main, g.clk_riser) - 105, CLK_LEDGE[0], max(g.clk_main, g.clk_riser) + 105, CLK_LEDGE[1])
    f.label(out, g.out, 1700)
    prefix = out + "_"
    if g.inverter:
        names = (("na", "pa"), ("nb", "pb"))
    else:
        names = (("n", "p"),)
    for (a, b), (n_name, p_name) in zip(zip(g.gates, g.gates[1:]), names):
        x = (a[1] + b[0]) // 2
        f.label(prefix + n_name, x, MAIN_N[1] + MAIN_N[0] // 2, ACTIV_TEXT)
        f.label(prefix + p_name, x, MAIN_P[1] + MAIN_P[0] // 2, ACTIV_TEXT)

    # TRANSMISSION GATE
    f.stack(INV, SMALL_N, g.t0)
    f.stack(INV, SMALL_P, g.t0)
    tg0, tg1 = g.t0 + 340, g.t0 + 470
    f.poly(tg0, top(SMALL_N), tg1, 1215)              # CLK gate of the NMOS
    f.poly(tg0, 1085, g.k0 + 470, 1215)               # ... to the clock inverter's gate
    f.poly(tg0, 1405, tg1, SMALL_P[1])                # clkb gate of the PMOS
    f.gate_contact(g.clkb_pad, 1555)
    f.poly(g.out + 290, 1405, tg1, 1705)
    f.m1(g.out + 290, 1320, g.out + 590, 1705)
    f.column(g.dn, SMALL_N_STRIP[0], T5 + 145)
    f.m1(g.out + 110, MAIN_N_STRIP[0], g.t0 + 40, SMALL_N_STRIP[1])
    f.m1(g.out + 110, SMALL_P_STRIP[0], g.t0 + 40, MAIN_P_STRIP[1])
    f.label("dn", g.dn, 1800)

    # CLOCK INVERTER
    f.stack(INV, SMALL_N, g.k0)
    f.stack(INV, SMALL_P, g.k0)
    f.poly(g.k0 + 340, top(SMALL_N), g.k0 + 470, SMALL_P[1])
    f.column(g.clkb)
    f.supply(g.k0 + 660, SMALL_N_STRIP, SMALL_P_STRIP)
    f.gate_contact(g.clk_pad, T3)
    f.poly(g.k0 + 340, T3 - PAD, g.k0 + 740, T3 + PAD)
    f.m1(g.k0 + 440, T3 - PAD, g.k0 + 740, T3 + PAD)
    f.label(clkb, g.clkb, 1800)

    # LOCAL AND GLOBAL METAL2
    router.net(half, clkb_track, [(f.X(g.clkb_pad), False), f.X(g.clkb)], clkb)
    return g, f


def gated_terminals(g, f):
    return {
        "dn": f.X(g.dn),
        "clk": [f.X(g.clk_riser), (f.X(g.clk_pad), False)],
        "clk_main": f.X(g.clk_main),
        "first": (f.X(g.g1), False),
        "out": f.X(g.out),
    }


# C-ELEMENTS

def c_mirrored(cell, half, x0, out, prefix):
    """A main stack of celement drawn mirrored: output column on the left, first input on the right.

    Returns the frame x of the output column, the second input pad (B) and the first input pad (A).
    """
    f = Frame(cell, half, x0, 1380, mirror=True)
    f.stack(celement.MAIN_PATTERN, MAIN_N, 0)
    f.stack(celement.MAIN_PATTERN, MAIN_P, 0)
    f.supply(150, MAIN_N_STRIP, MAIN_P_STRIP)
    f.column(1230, MAIN_N_STRIP[0], MAIN_P_STRIP[1])
    for a, b in ((340, 470), (650, 780)):
        f.poly(a, top(MAIN_N), b, MAIN_P[1])
    f.gate_contact(320, A)
    f.gate_contact(800, B)
    f.label(prefix + "n", 560, MAIN_N[1] + MAIN_N[0] // 2, ACTIV_TEXT)
    f.label(prefix + "p", 560, MAIN_P[1] + MAIN_P[0] // 2, ACTIV_TEXT)
    f.label(out, 1230, 1700)
    return f.X(1230), f.X(800), f.X(320)


class Keeper:
    """Frame x of a C-element with a keeper (celement main stack, then the keeper sharing its Y diffusion)."""
    main_end = 1380
    weak = ((1450, 1580), (1760, 1890))     # two weak devices on yk, next to the shared Y diffusion
    vss = 2080
    sense = (2270, 2400)                     # sense inverter on Y
    k = 2590                                 # yk column
    width = 2740
    y_main = 1230                            # Y column of the main stack, Via1 on any track
    y_t2 = 1740                              # Y landing for a Via1 on T2, over the weak devices
    g1 = 320
    g2 = 800


def c_keeper(cell, half, x0, out, k, prefix):
    """C-element with a weak keeper: the celement main stack, then the keeper devices on a 0.30 and 0.42 um
    Activ that continues the main stack's Y diffusion 0.07 um past its last contact.

    The keeper's yk column runs through the gap on the right, so no Metal2 jumper is needed. Y has the
    main stack's column and a landing for a Via1 on T2 (Keeper.y_t2).
    """
    h = cell.lower if half == "L" else cell.upper
    kp = Keeper
    celement.main_stack(h, x0, prefix=prefix, series=("n", "p"))
    f = Frame(cell, half, x0, kp.width)
    rows = {}
    for row in (SMALL_N, SMALL_P):
        f.shape(rules.ACTIV, kp.main_end - 60, row[1], kp.width, top(row))
        rows[row] = row[1] + geometry.contact_rows(row[0])[0]
        for x in (kp.vss, kp.k):
            f.shape(rules.CONT, x - 80, rows[row], x + 80, rows[row] + rules.CNT_SIZE)
    for a, b in kp.weak + (kp.sense,):
        f.poly(a, SMALL_N[1] - rules.GAT_ENDCAP, b, top(SMALL_P) + rules.GAT_ENDCAP)
    f.column(kp.k)
    f.m1(kp.vss - 110, SMALL_N_STRIP[0], kp.vss + 110, SMALL_N_STRIP[1])
    f.m1(kp.vss - 110, SMALL_P_STRIP[0], kp.vss + 110, SMALL_P_STRIP[1])
    f.supply(kp.vss, SMALL_N_STRIP, SMALL_P_STRIP)
    level_k, level_y = celement.UPPER_LEVELS[0], celement.UPPER_LEVELS[1]
    series = (kp.weak[0][1] + kp.weak[1][0]) // 2
    f.poly(kp.weak[0][0], level_k - 150, kp.weak[1][1], level_k + 150)
    f.gate_contact(series, level_k, horizontal=False)
    f.m1(series - 80, level_k - RUN, kp.k - 110, level_k + RUN)
    sense_contact = kp.k - 110 - 180 - 80
    f.poly(sense_contact - 150, level_y - 150, kp.sense[1], level_y + 150)
    f.gate_contact(sense_contact, level_y, horizontal=False)
    f.m1(kp.y_main - 110, level_y - RUN, sense_contact + 80, level_y + RUN)
    f.m1(kp.y_t2 - 105, level_y - RUN, kp.y_t2 + 105, B + 145)
    f.label(k, kp.k, 1800)
    f.label(prefix + "kn", series, SMALL_N[1] + SMALL_N[0] // 2, ACTIV_TEXT)
    f.label(prefix + "kp", series, SMALL_P[1] + SMALL_P[0] // 2, ACTIV_TEXT)
    h.label(out, x0 + kp.y_main, 2300)
    return kp


def g1_landing(cell, half, x):
    """Metal1 under a Via1 on T1 right over a main stack's first input pad, clear of a landing on the second."""
    h = cell.lower if half == "L" else cell.upper
    h.m1(x - 220, A - 105, x + 180, 1600)


def g1_up(cell, half, x):
    """Metal1 from a main stack's first input pad (A) up to a Via1 landing on T2 at x."""
    h = cell.lower if half == "L" else cell.upper
    h.m1(x - 105, A - 80, x + 105, B)


def g2_landing(cell, half, x):
    """Metal1 under a Via1 on T2 right over a main stack's second input pad."""
    h = cell.lower if half == "L" else cell.upper
    h.m1(x - 105, 1640, x + 105, B + 145)


def g2_up(cell, half, x, level=T4):
    """Metal1 from a main stack's second input pad (B) up to a Via1 landing on T3 or T4 at x."""
    h = cell.lower if half == "L" else cell.upper
    h.m1(x - 105, B - 80, x + 105, level + 145)
