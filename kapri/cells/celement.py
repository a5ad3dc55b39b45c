"""Shared pieces of the C-element cells: the main stacks, the weak keeper and the Y bridge."""

from dataclasses import dataclass

from kapri.pcells.rules import ACTIV_TEXT, GAT_ACT_SPACE, GAT_LENGTH

# WIRING LEVELS, HALF-LOCAL Y CENTRES
LOWER_LEVELS = (1470, 1950)          # between the main NMOS and PMOS
UPPER_LEVELS = (1150, 1630, 2110)    # between the keeper NMOS and PMOS
RUN = 130                            # half height of a Metal1 run

MAIN_NMOS = (740, 480)               # width, Activ bottom
MAIN_PMOS = (1120, 2180)
KEEPER_NMOS = (300, 480)
KEEPER_PMOS = (420, 2880)

MAIN_PATTERN = "c g u g s260 c"      # VSS, first input, series node, second input, Y
KEEPER_PATTERN = "c g c g u g c"     # yk, Y gate, VSS, yk gate, series node, yk gate, Y
KEEPER_SHIFT = 250                   # keeper origin left of the main origin, so both Activ strips end together
YK_JUMPER = (900, 3090)              # via heights of the yk jumper, inside the upper half
BRIDGE_OFFSET = GAT_ACT_SPACE + GAT_LENGTH // 2


@dataclass
class Main:
    y: int          # x of the Y column
    end: int        # right end of the Activ strips
    first: tuple    # right end and level of the first input's contact
    second: tuple   # contact centre and level of the second input


@dataclass
class Keeper:
    y_run: tuple    # Metal1 box of the Y run from the sense gate to the Y column
    end: int


def main_stack(half, x0, prefix="", series=("n1", "p1")):
    """Series NMOS and PMOS of an inverting C-element, gates joined through the gap.

    series names the NMOS and PMOS series nodes after the prefix.
    """
    nmos = half.stack(MAIN_PATTERN, MAIN_NMOS[0], x0, MAIN_NMOS[1])
    pmos = half.stack(MAIN_PATTERN, MAIN_PMOS[0], x0, MAIN_PMOS[1])
    nmos_top = MAIN_NMOS[1] + MAIN_NMOS[0]

    # SUPPLY STRAPS
    source = nmos.contacts[0]
    half.m1(source - 110, 0, source + 110, nmos.strip[0])
    half.m1(source - 110, pmos.strip[1], source + 110, 3780)

    # OUTPUT COLUMN
    drain = nmos.contacts[-1]
    half.m1(drain - 110, nmos.strip[0], drain + 110, pmos.strip[1])

    # GATES THROUGH THE GAP
    for x_left, x_right in nmos.gates:
        half.poly(x_left, nmos_top, x_right, MAIN_PMOS[1])
    first, second = nmos.gates
    half.gate_contact(first[1] - 150, LOWER_LEVELS[0])
    half.gate_contact(second[0] + 150, LOWER_LEVELS[1])

    # SERIES NODES
    series_x = (first[1] + second[0]) // 2
    half.label(prefix + series[0], series_x, MAIN_NMOS[1] + MAIN_NMOS[0] // 2, ACTIV_TEXT)
    half.label(prefix + series[1], series_x, MAIN_PMOS[1] + MAIN_PMOS[0] // 2, ACTIV_TEXT)
    return Main(y=drain, end=nmos.activ[2], first=(first[1] - 20, LOWER_LEVELS[0]),
                second=(second[0] + 150, LOWER_LEVELS[1]))


def keeper(half, x0, prefix=""):
    """Sense inverter on Y and a weak two-high inverter back onto Y."""
    nmos = half.stack(KEEPER_PATTERN, KEEPER_NMOS[0], x0, KEEPER_NMOS[1])
    pmos = half.stack(KEEPER_PATTERN, KEEPER_PMOS[0], x0, KEEPER_PMOS[1])
    nmos_top = KEEPER_NMOS[1] + KEEPER_NMOS[0]
    level_yk, level_y, _ = UPPER_LEVELS
    yk, vss, _, y = nmos.contacts
    sense, weak_a, weak_b = nmos.gates

    # SUPPLY STRAPS
    half.m1(vss - 110, 0, vss + 110, nmos.strip[0])
    half.m1(vss - 110, pmos.strip[1], vss + 110, 3780)

    # GATES THROUGH THE GAP
    for x_left, x_right in nmos.gates:
        half.poly(x_left, nmos_top, x_right, KEEPER_PMOS[1])

    # YK: NMOS DRAIN UP TO ITS RUN, PMOS DRAIN BY METAL2
    bridge_x = (weak_a[1] + weak_b[0]) // 2
    half.poly(weak_a[0], level_yk - 150, weak_b[1], level_yk + 150)
    half.gate_contact(bridge_x, level_yk, horizontal=False)
    half.m1(yk - 110, nmos.strip[0], yk + 110, level_yk + RUN)
    half.m1(yk - 110, level_yk - RUN, bridge_x + 80, level_yk + RUN)
    half.m1(yk - 110, 2560, yk + 110, pmos.strip[1])
    half.jumper(yk, *YK_JUMPER)
    half.label(prefix + "yk", (yk + bridge_x) // 2, level_yk)

    # Y: OWN COLUMN AND THE RUN FROM THE SENSE GATE
    half.m1(y - 110, nmos.strip[0], y + 110, pmos.strip[1])
    sense_contact = sense[0] + 150
    half.gate_contact(sense_contact, level_y, horizontal=False)

    # SERIES NODES
    series_x = (weak_a[1] + weak_b[0]) // 2
    half.label(prefix + "k2", series_x, KEEPER_NMOS[1] + KEEPER_NMOS[0] // 2, ACTIV_TEXT)
    half.label(prefix + "k1", series_x, KEEPER_PMOS[1] + KEEPER_PMOS[0] // 2, ACTIV_TEXT)
    return Keeper(y_run=(sense_contact - 80, level_y - RUN, y + 110, level_y + RUN), end=nmos.activ[2])


def join_outputs(cell, main, keeper_run):
    """Y of the main stacks to the keeper's Y by a poly bridge right of both Activ strips.

    The bridge carries only the keeper's current, so the Y pin stays in the lower half beside the
    main drains, where the output current does not pass the poly. Returns the Y pin box.
    """
    x = main.end + BRIDGE_OFFSET
    level = LOWER_LEVELS[1]
    cell.bridge(x, level, UPPER_LEVELS[1])
    cell.lower.m1(main.y + 110, level - RUN, x + 80, level + RUN)
    x0, y0, _, y1 = keeper_run.y_run
    cell.upper.m1(x0, y0, x + 80, y1)
    pin_level = LOWER_LEVELS[0]
    return (main.y - 110, pin_level - RUN, cell.width - 90, pin_level + RUN)
