"""The cells that the strike benches hit: how each is placed, written into its hold state and read back."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from kapri import hqlat
from kapri.spice import Measurements, SpiceError
from kapri.upset.circuit import ModelError
from kapri.upset.netlist import read_netlist

LOAD = 5e-15  # on each output
RAMP = 50e-12  # input edges, 0 to VDD
EDGE = 100e-12  # start of the clock edge that closes the cell
DATA_DELAY = 50e-12  # the data changes this long after the closing edge, HQNUT paper Section 3.3
SETTLE = 1e-9  # after the data change, before the voltages are saved
SAVED_BEFORE_END = 1e-12  # ngspice finds nothing at the last time point itself
OPEN = 500e-12  # CLK high time of a flip-flop written for its CLK = 0 hold
RAIL_LIMIT = 0.1  # fraction of VDD that a held node may be from its rail
STATE_DONE = "state done"

KIT_NETLIST = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
PAPER_NODES = tuple(f"n{index}" for index in range(1, 16)) + ("qn",)  # qn is the paper's Q


def number(value: float) -> str:
    return f"{value:.6g}"


def kit_netlist() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / KIT_NETLIST
    if not path.is_file():
        raise SpiceError(f"{path} not found")
    return path


def subcircuit(path: Path, cell: str) -> str:
    """The text of one .subckt from a netlist that may hold many."""
    text = path.read_text()
    found = re.findall(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text)
    if len(found) != 1:
        raise SpiceError(f"{path}: expected one .subckt {cell}, found {len(found)}")
    return found[0] + "\n"


def internal_nets(path: Path, cell: str) -> tuple:
    """Every net of the cell's transistors but its ports, as the netlist names them."""
    try:
        netlist = read_netlist(path, cell)
    except ModelError as error:
        raise SpiceError(str(error)) from None
    nets = {net for device in netlist.devices for net in (device.drain, device.gate, device.source)}
    nets |= set(netlist.pieces)
    ports = {port.upper() for port in netlist.ports}
    return tuple(sorted(net for net in nets if net.upper() not in ports))


def net_of(node: str) -> str:
    """The net of a checker node, whose output Q is the top-level net q."""
    return "q" if node == "Q" else node


# HOLD STATES
@dataclass(frozen=True)
class Hold:
    """One held state of a cell: the value it stores and the clock level it holds at."""

    stored: int
    clock: int

    @property
    def name(self) -> str:
        return f"q{self.stored}_clk{self.clock}"


@dataclass(frozen=True)
class Stimulus:
    clock: str  # PWL or DC value text of CLK
    data: str  # of D
    closing: float  # middle of the closing clock edge, s


@dataclass(frozen=True)
class Cell:
    name: str
    instance: str  # the instance line, xdut on nets d clk q and the supplies
    loads: tuple  # top-level output nets with LOAD each
    extras: tuple  # more top-level lines, such as a tied reset
    output: str  # the top-level net that is judged
    holds: tuple  # Hold states that the benches strike
    nodes: dict  # Hold to the struck node names
    expected: dict  # Hold to {node: logic level} known by construction

    def lines(self) -> list[str]:
        lines = [self.instance] + [f"cload_{net} {net} 0 {number(LOAD)}" for net in self.loads]
        return lines + list(self.extras)

    def clock_edges(self, hold: Hold, start: float = EDGE) -> list[tuple[float, int, int]]:
        """(start, level before, level after) of each CLK edge of the state run; the last one closes the cell."""
        if self.name == hqlat.CELL:
            return [(start, 1, 0)]
        if hold.clock:
            return [(start, 0, 1)]
        return [(start, 0, 1), (start + RAMP + OPEN, 1, 0)]

    def stimulus(self, hold: Hold, vdd: float, start: float = EDGE) -> Stimulus:
        """Sources that write the stored value, close the cell at hold.clock and then change the data."""
        edges = self.clock_edges(hold, start)
        points = [f"0 {number(vdd * edges[0][1])}"]
        for start, before, after in edges:
            points.append(f"{number(start)} {number(vdd * before)} {number(start + RAMP)} {number(vdd * after)}")
        closing = edges[-1][0] + RAMP / 2
        change = closing + DATA_DELAY - RAMP / 2
        value, other = number(vdd * hold.stored), number(vdd * (1 - hold.stored))
        data = f"pwl(0 {value} {number(change)} {value} {number(change + RAMP)} {other})"
        return Stimulus("pwl(" + " ".join(points) + ")", data, closing)

    def open_sources(self, hold: Hold, vdd: float) -> tuple[str, str]:
        """CLK and D of a cell left open with the data at the stored value."""
        if self.name != hqlat.CELL:
            raise SpiceError(f"{self.name}: no open state is defined")
        return number(vdd), number(vdd * hold.stored)

    def settled_sources(self, hold: Hold, vdd: float) -> tuple[str, str]:
        """CLK and D after the state run: the hold level and the changed data."""
        return number(vdd * hold.clock), number(vdd * (1 - hold.stored))


def latch(nodes: tuple, expected: dict) -> Cell:
    holds = tuple(Hold(stored, 0) for stored in (0, 1))
    return Cell(
        hqlat.CELL,
        f"xdut d clk q vdd vss {hqlat.CELL}",
        ("q",),
        (),
        "q",
        holds,
        {hold: tuple(nodes) for hold in holds},
        expected,
    )


DFRBP = "sg13g2_dfrbp_1"
SLAVE = ("net5", "net2")  # hold while CLK = 0
MASTER = ("net6", "net4")  # hold while CLK = 1


def dfrbp() -> Cell:
    """The kit flip-flop: each latch struck in the clock phase in which it stores."""
    holds = tuple(Hold(stored, clock) for clock in (0, 1) for stored in (0, 1))
    nodes = {hold: SLAVE if hold.clock == 0 else MASTER for hold in holds}
    expected = {}
    for hold in holds:
        value = hold.stored
        levels = {"q": value, "net5": value, "net2": 1 - value}
        if hold.clock:
            levels.update({"net6": 1 - value, "net4": value})
        expected[hold] = levels
    return Cell(
        DFRBP,
        f"xdut q qn clk d rb vdd vss {DFRBP}",
        ("q", "qn"),
        ("vrb rb 0 {vdd}",),
        "q",
        holds,
        nodes,
        expected,
    )


# STATE RUN
def probe(cell: Cell, net: str) -> str:
    return f"v({net})" if net == cell.output or net in cell.loads else f"v(xdut.{net})"


def state_deck(cell: Cell, hold: Hold, header: Path, netlist: Path, nets: tuple, vdd: float,
               start: dict | None = None, open_cell: bool = False) -> str:
    """Write the stored value, close the cell and print the voltage of every net at the end.

    open_cell: the cell stays open with the data at the stored value, for a strike before the closing edge.
    """
    if open_cell:
        clock, data = cell.open_sources(hold, vdd)
        stimulus = Stimulus(clock, data, 0.0)
    else:
        stimulus = cell.stimulus(hold, vdd)
    stop = stimulus.closing + DATA_DELAY + RAMP + SETTLE
    lines = [
        f"State run of {cell.name}, {hold.name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".option klu method=gear",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vclk clk 0 {stimulus.clock}",
        f"vd d 0 {stimulus.data}",
        *cell.lines(),
    ]
    if start:
        lines.append(initial_conditions(cell, start, vdd))
    watched = tuple(cell.loads) + nets
    lines += [".control", f"tran 5p {number(stop)} 0 20p"]
    saved = number(stop - SAVED_BEFORE_END)
    lines += [f"meas tran v{index} find {probe(cell, net)} at={saved}" for index, net in enumerate(watched)]
    lines += [f"echo {STATE_DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_state(cell: Cell, text: str, nets: tuple) -> dict[str, float]:
    watched = tuple(cell.loads) + nets
    values = Measurements(tuple(f"v{index}" for index in range(len(watched))), STATE_DONE).parse(text)
    return {net: values[f"v{index}"] for index, net in enumerate(watched)}


def check_state(cell: Cell, hold: Hold, voltages: dict, vdd: float, expected: dict | None = None) -> dict[str, int]:
    """Logic level of every struck node and the output; each must sit within RAIL_LIMIT of a rail."""
    expected = cell.expected[hold] if expected is None else expected
    levels = {}
    for net in (cell.output,) + tuple(cell.nodes[hold]):
        if net not in voltages:
            raise SpiceError(f"{cell.name} {hold.name}: the state run gave no voltage for {net}")
        volts = voltages[net]
        if volts <= RAIL_LIMIT * vdd:
            levels[net] = 0
        elif volts >= (1 - RAIL_LIMIT) * vdd:
            levels[net] = 1
        else:
            raise SpiceError(f"{cell.name} {hold.name}: {net} is at {volts:.3f} V after the state run, off both rails")
        if net in expected and expected[net] != levels[net]:
            raise SpiceError(f"{cell.name} {hold.name}: {net} holds {levels[net]} after the state run, "
                             f"not {expected[net]}")
    if levels[cell.output] != hold.stored:
        raise SpiceError(f"{cell.name} {hold.name}: the output holds {levels[cell.output]}, not {hold.stored}")
    return levels


def voltage_card(keyword: str, cell: Cell, voltages: dict) -> str:
    """A .ic or .nodeset card of node voltages, six to a line."""
    terms = [f"{probe(cell, net)}={number(volts)}" for net, volts in voltages.items()]
    return f"{keyword} " + "\n+ ".join(" ".join(terms[start:start + 6]) for start in range(0, len(terms), 6))


def initial_conditions(cell: Cell, voltages: dict, vdd: float) -> str:
    return voltage_card(".ic", cell, {net: max(0.0, min(vdd, volts)) for net, volts in voltages.items()})
