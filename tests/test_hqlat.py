import re
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "kapri_hqlat_1.spice"
RAILS = {"VDD", "VSS"}

# DRIVERS FROM THE ARCHITECTURE'S NODE TABLE
# node: (stage, data inputs, local clock); a modified C-element lists In1 and In2
MODIFIED = "modified C-element, clock-gated"
C_ELEMENT = "C-element"
KEPT = "C-element with keeper"
CLOCKED_INVERTER = "inverter, clock-gated"
DRIVERS = {
    "n1": (MODIFIED, ("n3", "n2"), "clkb1"),
    "n2": (MODIFIED, ("n3", "n1"), "clkb2"),
    "n3": (C_ELEMENT, ("n1", "n2"), None),
    "n4": (MODIFIED, ("n6", "n5"), "clkb3"),
    "n5": (MODIFIED, ("n6", "n4"), "clkb4"),
    "n6": (C_ELEMENT, ("n4", "n5"), None),
    "n7": (MODIFIED, ("n9", "n8"), "clkb5"),
    "n8": (MODIFIED, ("n9", "n7"), "clkb6"),
    "n9": (C_ELEMENT, ("n7", "n8"), None),
    "n10": (KEPT, ("n1", "n8"), None),
    "n11": (KEPT, ("n2", "n4"), None),
    "n12": (KEPT, ("n5", "n7"), None),
    "n13": (KEPT, ("n10", "n11"), None),
    "n14": (KEPT, ("n11", "n12"), None),
    "n15": (KEPT, ("n13", "n14"), None),
    "qn": (CLOCKED_INVERTER, ("n15",), "clkb7"),
}
WRITTEN = ("n1", "n2", "n4", "n5", "n7", "n8", "qn")


class SchematicError(Exception):
    pass


def devices(text, cell="kapri_hqlat_1"):
    """(name, kind, drain, gate, source) of every transistor in the cell."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise SchematicError(f"no subcircuit {cell}")
    found = []
    for line in body.group(0).splitlines()[1:-1]:
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) < 6 or fields[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise SchematicError(f"unparsed line: {line}")
        found.append((fields[0], fields[5][-4:], fields[1], fields[2], fields[3]))
    return found


def stages(found):
    """Transmission gates and channel-connected stages, keyed by output node.

    A net that drives no gate and is no port is a series net inside a stack.
    """
    gates = {device[3] for device in found}
    pairs = defaultdict(list)
    for device in found:
        pairs[frozenset((device[2], device[4]))].append(device)
    transmission = {}
    rest = []
    for ends, group in pairs.items():
        kinds = sorted(device[1] for device in group)
        if kinds == ["nmos", "pmos"] and "dn" in ends and len(ends) == 2 and not ends & RAILS:
            node = next(iter(ends - {"dn"}))
            transmission[node] = {device[1]: device[3] for device in group}
        else:
            rest.extend(group)

    nodes = gates | {"Q"} | {end for ends in pairs for end in ends if "dn" in ends}
    driven = defaultdict(list)
    for device in rest:
        for end in (device[2], device[4]):
            if end in nodes and end not in RAILS:
                driven[end].append(device)
    stage = {}
    for node, first in driven.items():
        members, queue = set(), list(first)
        while queue:
            device = queue.pop()
            if device in members:
                continue
            members.add(device)
            for end in (device[2], device[4]):
                if end not in nodes and end not in RAILS:
                    queue.extend(other for other in rest if end in (other[2], other[4]))
        stage[node] = members
    return transmission, stage


def inverted(stage, node):
    """The input of the inverter, of one finger or more, that drives node, or None."""
    members = stage.get(node, set())
    inputs = {device[3] for device in members}
    rails = {"nmos": "VSS", "pmos": "VDD"}
    if len(inputs) != 1 or {device[1] for device in members} != {"nmos", "pmos"}:
        return None
    if any({device[2], device[4]} != {node, rails[device[1]]} for device in members):
        return None
    return next(iter(inputs))


def chains(members, kind, rail, node):
    """Gate nets of each series chain of one network, from the rail to the node."""
    devices = [device for device in members if device[1] == kind]
    found, used = [], set()
    for start in [device for device in devices if rail in (device[2], device[4])]:
        chain, net = [start], start[2] if start[4] == rail else start[4]
        used.add(start)
        while net != node:
            following = [device for device in devices if device not in used and net in (device[2], device[4])]
            if len(following) != 1:
                raise SchematicError(f"{node}: the {kind} network is not made of series chains")
            device = following[0]
            used.add(device)
            chain.append(device)
            net = device[2] if device[4] == net else device[4]
        found.append(tuple(device[3] for device in chain))
    if used != set(devices):
        raise SchematicError(f"{node}: the {kind} network is not made of series chains")
    return sorted(found)


def inverter_input(stage, node):
    found = inverted(stage, node)
    if found is None:
        raise SchematicError(f"{node} is not driven by an inverter")
    return found


def check_driver(transmission, stage, node):
    kind, inputs, clock = DRIVERS[node]
    if node not in stage:
        raise SchematicError(f"{node} has no driver")
    members = stage[node]
    gate_nets = {device[3] for device in members}

    # expected chains from the rail to the node, PMOS then NMOS
    if kind == MODIFIED:
        in1, in2 = inputs
        second = [net for net in gate_nets if inverted(stage, net) == in2]
        if len(second) != 1:
            raise SchematicError(f"{node}: no inverter of {in2} at the second input")
        expected = ([(in1, second[0], "CLK")], [(in1, second[0], clock)])
    elif kind == CLOCKED_INVERTER:
        expected = ([(inputs[0], "CLK")], [(inputs[0], clock)])
    elif kind == C_ELEMENT:
        expected = ([tuple(inputs)], [tuple(inputs)])
    else:
        sense = [net for net in gate_nets if inverted(stage, net) == node]
        if len(sense) != 1:
            raise SchematicError(f"{node}: no keeper sensing the node")
        kept = sorted([tuple(inputs), (sense[0], sense[0])])
        expected = (kept, kept)
    found = (chains(members, "pmos", "VDD", node), chains(members, "nmos", "VSS", node))
    if found != tuple(sorted(networks) for networks in expected):
        raise SchematicError(f"{node}: driven by PMOS {found[0]} and NMOS {found[1]}, "
                             f"expected {kind} with PMOS {expected[0]} and NMOS {expected[1]}")
    if clock and node in WRITTEN and transmission.get(node) != {"nmos": "CLK", "pmos": clock}:
        raise SchematicError(f"{node}: no transmission gate from dn opened by CLK and {clock}")


def check_schematic(text):
    transmission, stage = stages(devices(text))
    for node in DRIVERS:
        check_driver(transmission, stage, node)
    for clock_number in range(1, 8):
        if inverter_input(stage, f"clkb{clock_number}") != "CLK":
            raise SchematicError(f"clkb{clock_number} is not a local inverter of CLK")
    if inverter_input(stage, "dn") != "D" or inverter_input(stage, "Q") != "qn":
        raise SchematicError("D does not reach dn through an inverter, or Q is not an inverter of qn")
    if set(transmission) != set(WRITTEN):
        raise SchematicError(f"transmission gates on {sorted(transmission)}")
    return len(devices(text))


# TESTS
def test_schematic_follows_the_node_table():
    assert check_schematic(SCHEMATIC.read_text()) == 158


@pytest.mark.parametrize("node", sorted(DRIVERS, key=lambda name: (len(name), name)))
def test_each_node_is_a_net(node):
    assert re.search(rf"\s{node}\s", SCHEMATIC.read_text())


@pytest.mark.parametrize("change, message", [
    (("XC10P2 n10 n8", "XC10P2 n10 n7"), "n10: driven by"),            # C1 reads n7
    (("XI1P i1 n2", "XI1P i1 n5"), "n1: no inverter of n2"),            # wrong In2
    (("XM4P1 n4_pa n6", "XM4P1 n4_pa n4"), "n4: driven by"),            # wrong In1
    (("XW13P2 n13 k13", "XW13P2 n13 k14"), "n13"),                      # keeper of the wrong node
    (("XQN2 qn clkb7", "XQN2 qn clkb6"), "qn"),                         # another TG's clock
    (("XT5N n7 CLK dn", "XT5N n7 clkb5 dn"), "n7"),                     # TG5 never opens
    (("XM2P3 n2 CLK", "XM2P3 n2 clkb2"), "n2"),                         # driver on while writing
    (("XC3P1 n3_p n1 VDD", "XC3P1 n3 n1 VDD"), "n3: the pmos network"),  # a NAND, not a C-element
    (("XC15N1 n15_n n13 VSS", "XC15N1 n15 n13 VSS"), "n15: the nmos"),  # a NOR into the keeper stage
    (("XM7N1 n7_na n9 VSS", "XM7N1 n7_na i7 VSS"), "n7: driven by"),     # In2 at the rail as well
])
def test_a_wrong_connection_fails(change, message):
    text = SCHEMATIC.read_text()
    assert change[0] in text
    with pytest.raises(SchematicError, match=message):
        check_schematic(text.replace(change[0], change[1]))


def test_a_missing_node_fails():
    text = SCHEMATIC.read_text().replace(" n12 ", " n12x ")
    with pytest.raises(SchematicError, match="n12"):
        check_schematic(text)


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (".subckt kapri_hqlat_1 D CLK Q VDD VSS\nXA a b c\n.ends\n", "unparsed"),
    (".subckt kapri_hqlat_1 D CLK Q VDD VSS\nXA a b c d sg13_hv_nmos w=1u l=1u\n.ends\n", "unparsed"),
])
def test_a_garbled_schematic_fails(text, message):
    with pytest.raises(SchematicError, match=message):
        check_schematic(text)


def test_written_pairs_stay_apart():
    from kapri.cells import kapri_hqlat_1

    assert kapri_hqlat_1.pair_distance() == 5400    # nm between the drain diffusions of n1 and n2
