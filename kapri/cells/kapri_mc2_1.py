"""Modified C-element with a weak keeper: a C-element of A and the inverse of B."""

from kapri.cells import celement
from kapri.cells.builder import CellBuilder

SITES = 8
INVERTER_X = 250
INVERTER_PATTERN = "c g c"           # bn, B gate, VSS
BN_BRIDGE_X = 1195                   # poly bridge between the inverter and the keeper
MAIN_X = 1580


def build(path):
    cell = CellBuilder("kapri_mc2_1", SITES)
    lower, upper = cell.lower, cell.upper
    main = celement.main_stack(lower, MAIN_X)
    keeper = celement.keeper(upper, MAIN_X - celement.KEEPER_SHIFT)
    y_pin = celement.join_outputs(cell, main, keeper)
    run = celement.RUN

    # INPUT INVERTER ON B
    nmos = upper.stack(INVERTER_PATTERN, celement.KEEPER_NMOS[0], INVERTER_X, celement.KEEPER_NMOS[1])
    pmos = upper.stack(INVERTER_PATTERN, celement.KEEPER_PMOS[0], INVERTER_X, celement.KEEPER_PMOS[1])
    inverted, vss = nmos.contacts
    gate = nmos.gates[0]
    upper.m1(vss - 110, 0, vss + 110, nmos.strip[0])
    upper.m1(vss - 110, pmos.strip[1], vss + 110, 3780)
    upper.m1(inverted - 110, nmos.strip[0], inverted + 110, pmos.strip[1])
    upper.poly(gate[0], celement.KEEPER_NMOS[1] + celement.KEEPER_NMOS[0], gate[1], celement.KEEPER_PMOS[1])

    # B PIN, ABOVE THE KEEPER'S Y RUN
    level_b = celement.UPPER_LEVELS[2]
    contact_b = inverted + 110 + 180 + 80
    upper.gate_contact(contact_b, level_b, horizontal=False)
    upper.poly(gate[0], level_b - 150, contact_b + 150, level_b + 150)
    upper.pin("B", contact_b - 80, level_b - run, main.y - 110 - 180, level_b + run)

    # BN DOWN TO THE SECOND MAIN GATE
    level_bn = celement.UPPER_LEVELS[1]
    second_x, second_level = main.second
    cell.bridge(BN_BRIDGE_X, second_level, level_bn)
    upper.m1(inverted - 110, level_bn - run, BN_BRIDGE_X + 80, level_bn + run)
    upper.label("bn", (inverted + BN_BRIDGE_X) // 2, level_bn)
    lower.m1(BN_BRIDGE_X - 80, second_level - run, second_x + 130, second_level + run)

    # PINS
    first_x, first_level = main.first
    lower.pin("A", 90, first_level - run, first_x, first_level + run)
    lower.pin("Y", *y_pin)

    return cell.write(path)
