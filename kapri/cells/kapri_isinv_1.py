"""Input-split inverter: A drives the PMOS gate, B the NMOS gate, Y is three-state."""

from kapri.cells.builder import CellBuilder

SITES = 5


def build(path):
    cell = CellBuilder("kapri_isinv_1", SITES)
    half = cell.lower

    # DEVICES
    nmos = half.stack("c g s260 c", 740, 530, 480)
    pmos = half.stack("c g s260 c", 1120, 530, 2180)
    gate_x0, gate_x1 = nmos.gates[0]

    # SUPPLY STRAPS
    source, drain = nmos.contacts[0], nmos.contacts[-1]
    half.m1(source - 110, 0, source + 110, nmos.strip[0])
    half.m1(source - 110, pmos.strip[1], source + 110, 3780)

    # OUTPUT
    half.m1(drain - 110, nmos.strip[0], drain + 110, pmos.strip[1])
    half.pin("Y", drain - 110, 1340, 2310, 1600)

    # INPUTS
    half.poly(gate_x0, 1220, gate_x1, 1620)
    half.gate_contact(850, 1470)
    half.pin("B", 90, 1340, 980, 1600)
    half.poly(gate_x0, 1800, gate_x1, 2180)
    half.gate_contact(850, 1950)
    half.pin("A", 90, 1820, 980, 2080)

    return cell.write(path)
