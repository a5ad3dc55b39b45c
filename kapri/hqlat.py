from pathlib import Path

from kapri import spice
from kapri.spice import SpiceError

CELL = "kapri_hqlat_1"
PORTS = ("D", "CLK", "Q", "VDD", "VSS")
REPO = Path(__file__).resolve().parents[1]
NETLISTS = {
    "schematic": REPO / "cells" / f"{CELL}.spice",
    "extracted": REPO / "build" / "extracted" / f"{CELL}.spice",
}

# HELD STATE
# With Q = v, these nets hold v and the rest of n1 to n15 and qn hold !v.
WITH_Q = ("n3", "n6", "n9", "n10", "n11", "n12", "n15")
AGAINST_Q = ("n1", "n2", "n4", "n5", "n7", "n8", "n13", "n14", "qn")
STORAGE = tuple(f"n{index}" for index in range(1, 16))
KEPT = ("n10", "n11", "n12", "n13", "n14", "n15")
INVERTERS = {  # inverter output: its input
    "i1": "n2",
    "i2": "n1",
    "i4": "n5",
    "i5": "n4",
    "i7": "n8",
    "i8": "n7",
    **{f"k{index}": f"n{index}" for index in range(10, 16)},
}
CLOCKS = tuple(f"clkb{index}" for index in range(1, 8))
NAMED = STORAGE + ("qn", "dn") + tuple(INVERTERS) + CLOCKS


def held_state(stored: int, data: int) -> dict[str, int]:
    """Logic level of every named net with Q = stored, D = data and CLK low."""
    if stored not in (0, 1) or data not in (0, 1):
        raise ValueError(f"stored value and data must be 0 or 1, not {stored} and {data}")
    levels = {net: stored for net in WITH_Q}
    levels.update({net: 1 - stored for net in AGAINST_Q})
    levels.update({net: 1 - levels[source] for net, source in INVERTERS.items()})
    levels["dn"] = 1 - data
    levels.update({net: 1 for net in CLOCKS})
    return {net: levels[net] for net in NAMED}


def flipped(levels: dict[str, int], nets) -> dict[str, int]:
    unknown = [net for net in nets if net not in levels]
    if unknown:
        raise ValueError(f"no named net {', '.join(unknown)}")
    return {net: 1 - level if net in nets else level for net, level in levels.items()}


def initial_conditions(levels: dict[str, int], instance: str, vdd: float) -> str:
    """A .ic card that sets every named net of one instance to its rail."""
    terms = [f"v({instance}.{net})={level * vdd:g}" for net, level in levels.items()]
    return ".ic " + "\n+ ".join(" ".join(terms[start : start + 6]) for start in range(0, len(terms), 6))


# NETLIST
def netlist(kind: str) -> Path:
    if kind not in NETLISTS:
        raise SpiceError(f"netlist must be one of {', '.join(NETLISTS)}, not {kind}")
    return NETLISTS[kind]


def check_netlist(path: Path) -> None:
    spice.check_subckt(path, CELL, PORTS)