"""Shared pieces of the C-element cells: the main stacks and the weak keeper."""

from dataclasses import dataclass

from kapri.pcells.rules import ACTIV_TEXT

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
KEEPER_SHIFT = 250                   # keeper origin left of the main origin, so the Y columns align
JUMPER_Y = (3060, 3090)              # via heights of the Y jumper in the lower and upper half


@dataclass
class Main:
    y: int          # x of the Y column
    first: tuple    # (x0, x1) of the first input bar's right end and level
    second: tuple   # contact centre of the second input gate


def main_stack(half, x0):
    """Series NMOS and PMOS of an inverting C-element, gates joined through the gap."""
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
    half.label("n1", series_x, MAIN_NMOS[1] + MAIN_NMOS[0] // 2, ACTIV_TEXT)
    half.label("p1", series_x, MAIN_PMOS[1] + MAIN_PMOS[0] // 2, ACTIV_TEXT)
    return Main(y=drain, first=(first[1] - 20, LOWER_LEVELS[0]), second=(second[0] + 150, LOWER_LEVELS[1]))


def keeper(half, x0):
    """Sense inverter on Y and a weak two-high inverter back onto Y; returns the Y run."""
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
    half.jumper(yk, 900, half, JUMPER_Y[1])
    half.label("yk", (yk + bridge_x) // 2, level_yk)

    # Y: OWN COLUMN AND THE RUN FROM THE SENSE GATE
    half.m1(y - 110, nmos.strip[0], y + 110, pmos.strip[1])
    sense_contact = sense[0] + 150
    half.gate_contact(sense_contact, level_y, horizontal=False)

    # SERIES NODES
    series_x = (weak_a[1] + weak_b[0]) // 2
    half.label("k2", series_x, KEEPER_NMOS[1] + KEEPER_NMOS[0] // 2, ACTIV_TEXT)
    half.label("k1", series_x, KEEPER_PMOS[1] + KEEPER_PMOS[0] // 2, ACTIV_TEXT)
    return (sense_contact - 80, level_y - RUN, y + 110, level_y + RUN)


def join_outputs(lower, upper, x):
    """Y of the main stack in the lower half to the keeper's Y column in the upper half."""
    lower.jumper(x, JUMPER_Y[0], upper, JUMPER_Y[1])

