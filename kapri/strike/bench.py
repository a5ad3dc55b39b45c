"""Running the strike benches: state runs, strike decks on a pool of workers, and the replay of each."""

import resource
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from kapri import hqlat, spice
from kapri.spice import Measurements, SpiceError
from kapri.upset.circuit import ModelError
from kapri.upset.netlist import read_netlist, value
from kapri.upset.recognise import recognise, stored_states

from . import cells, qcrit
from .cells import DFRBP, PAPER_NODES, Cell, Hold, net_of
from .deck import preamble, start_lines
from .pulse import Pulse

TIMEOUT = 1800  # seconds, a hang guard only
CHUNK = 10  # searches in one ngspice process


@dataclass(frozen=True)
class Setting:
    corner: str
    vdd: float
    header: Path
    netlist: Path  # the extracted latch
    folder: Path
    jobs: int
    ngspice: spice.Ngspice


def short(errors, length: int = 400) -> str:
    """The first errors of a run, cut to a readable length; each names its log folder at the end."""
    text = "; ".join(error if len(error) <= length else error[:length] + " ... " + error[-120:] for error in errors[:3])
    return text + (f"; and {len(errors) - 3} more" if len(errors) > 3 else "")


# LATCH LEVELS FROM THE CHECKER
def checker_states(netlist: Path, cell: str = hqlat.CELL, hold: dict | None = None):
    """Upset nodes and {stored Q: {node: level}} of the drawn cell, as the node-upset checker reads it."""
    try:
        drawn = recognise(read_netlist(netlist, cell))
        states = stored_states(drawn, hold or {"CLK": 0})
    except ModelError as error:
        raise SpiceError(f"{netlist}: {error}") from None
    nodes = tuple(states[0].upset_nodes())
    levels = {}
    for state in states:
        values = {node: state.values[state.index(node)] for node in state.nodes}
        levels[values["Q"]] = values
    return nodes, levels, states


def latch_cell(netlist: Path, nodes) -> tuple[Cell, dict]:
    every, levels, _ = checker_states(netlist)
    unknown = [node for node in nodes if node not in every]
    if unknown:
        raise SpiceError(f"{netlist}: {', '.join(unknown)} are not upset nodes of {hqlat.CELL}")
    expected = {}
    for stored in (0, 1):
        expected[Hold(stored, 0)] = {net_of(node): level for node, level in levels[stored].items()}
    cell = cells.latch(tuple(net_of(node) for node in nodes), expected)
    return cell, levels


def open_levels(levels: dict, stored: int) -> dict:
    """The latch open with D at the stored value: local clocks low, dn at !stored."""
    found = {net_of(node): level for node, level in levels.items()}
    found.update({net: 0 for net in hqlat.CLOCKS})
    found["dn"] = 1 - stored
    return found


def dfrbp_netlist(folder: Path) -> Path:
    path = folder / f"{DFRBP}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(cells.subcircuit(cells.kit_netlist(), DFRBP))
    return path


# STATE RUNS
def state_run(setting: Setting, cell: Cell, hold: Hold, netlist: Path, nets: tuple, start: dict | None,
              open_cell: bool = False, tag: str = "state") -> dict:
    deck = cells.state_deck(cell, hold, setting.header, netlist, nets, setting.vdd, start, open_cell)
    path = setting.folder / cell.name / f"{tag}_{hold.name}" / "state.sp"
    text = setting.ngspice.run(deck, path, f"{cell.name} {tag} {hold.name}")
    try:
        return cells.parse_state(cell, text, nets)
    except SpiceError as error:
        raise SpiceError(f"{cell.name} {tag} {hold.name}: {error} (log in {path.parent})") from None


# CRITICAL CHARGE
@dataclass(frozen=True)
class Job:
    cell: Cell
    hold: Hold
    netlist: Path
    searches: tuple
    part: int


def qcrit_jobs(cell: Cell, hold: Hold, netlist: Path, levels: dict, criteria) -> list[Job]:
    searches = [qcrit.Search(node, levels[node], criterion) for criterion in criteria for node in cell.nodes[hold]]
    return [Job(cell, hold, netlist, tuple(searches[start:start + CHUNK]), part)
            for part, start in enumerate(range(0, len(searches), CHUNK))]


def run_qcrit_job(setting: Setting, job: Job, voltages: dict, pulse: Pulse):
    clock, data = job.cell.settled_sources(job.hold, setting.vdd)
    lines = preamble(f"Critical charge of {job.cell.name}, {job.hold.name}, part {job.part}", job.cell,
                     setting.header, (job.netlist,), clock, data)
    lines += start_lines(job.cell, voltages, setting.vdd)
    text = qcrit.deck(job.cell, job.hold, job.searches, lines, pulse, setting.vdd)
    path = setting.folder / job.cell.name / f"qcrit_{job.hold.name}_{job.part}" / "qcrit.sp"
    output = Measurements(qcrit.measurement_names(job.searches), qcrit.DONE)
    values = setting.ngspice.measure(text, path, output, f"{job.cell.name} {job.hold.name} part {job.part}")
    return [qcrit.replay(search, values, index, setting.vdd, job.hold.stored)
            for index, search in enumerate(job.searches)]


def prepare(setting: Setting, cell: Cell, netlist: Path, starts: dict, open_cell: bool = False,
            expected: dict | None = None):
    """State runs of every hold of a cell on the pool: {hold: (voltages, levels)}.

    starts: logic levels to start each hold's run from, where the cell needs them. open_cell and expected are
    for the open latch, whose levels are checked against expected[hold] in place of the held ones.
    """
    nets = cells.internal_nets(netlist, cell.name)
    known = set(nets) | set(cell.loads)
    tag = "open" if open_cell else "state"
    runs = {}
    for hold in cell.holds:
        start = {net: level * setting.vdd for net, level in starts[hold].items() if net in known} if hold in starts else None
        runs[hold] = partial(state_run, setting, cell, hold, netlist, nets, start, open_cell, tag)
    voltages, errors = spice.run_pool(runs, setting.jobs)
    if errors:
        raise SpiceError(short(errors))
    return {hold: (voltages[hold], cells.check_state(cell, hold, voltages[hold], setting.vdd,
                                                     expected[hold] if expected else None))
            for hold in cell.holds}


def measure_qcrit(setting: Setting, nodes, kit_netlist: Path | None = None, latch_too: bool = True) -> dict:
    """Results by cell; the latch at the given nodes, sg13g2_dfrbp_1 on its storage nodes.

    kit_netlist: a netlist of sg13g2_dfrbp_1 in place of the kit's SPICE netlist, such as its extraction.
    """
    pulse = Pulse()
    kit = cells.dfrbp()
    if kit_netlist is None:
        kit_netlist = dfrbp_netlist(setting.folder)
    spice.check_subckt(kit_netlist, DFRBP, ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"))
    states = {kit.name: prepare(setting, kit, kit_netlist, {})}
    jobs = []
    if latch_too:
        latch, levels = latch_cell(setting.netlist, nodes)
        latch_starts = {Hold(stored, 0): open_levels(levels[stored], stored) for stored in (0, 1)}
        states[latch.name] = prepare(setting, latch, setting.netlist, latch_starts)
        for hold in latch.holds:
            jobs += qcrit_jobs(latch, hold, setting.netlist, states[latch.name][hold][1], (qcrit.CROSS,))
    for hold in kit.holds:
        jobs += qcrit_jobs(kit, hold, kit_netlist, states[kit.name][hold][1], (qcrit.CROSS, qcrit.LOST))
    runs = {index: partial(run_qcrit_job, setting, job, states[job.cell.name][job.hold][0], pulse)
            for index, job in enumerate(jobs)}
    results, errors = spice.run_pool(runs, setting.jobs)
    if errors:
        raise SpiceError(short(errors))
    found = {name: [] for name in ((hqlat.CELL,) if latch_too else ()) + (kit.name,)}
    for index, job in enumerate(jobs):
        found[job.cell.name] += [(job.hold, result) for result in results[index]]
    return found


def nodes_at(corner: str, every) -> tuple:
    """Every upset node at the typical corner, the paper's sixteen at the slow one."""
    if corner.startswith("typ"):
        return tuple(every)
    if corner.startswith("slow"):
        return PAPER_NODES
    raise SpiceError(f"no node list for corner {corner}")


def cpu_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def clock() -> float:
    return time.monotonic()


# NODE CAPACITANCE
CAPACITANCE_FREQUENCY = 10e9  # Hz, where the node's drivers conduct far less than its capacitance
CAPACITANCE_DONE = "capacitance done"


def capacitance_deck(setting: Setting, cell: Cell, hold: Hold, netlist: Path, voltages: dict, node: str) -> str:
    """An AC current into one node at the held operating point; C is the imaginary part of 1/V over omega."""
    clock, data = cell.settled_sources(hold, setting.vdd)
    lines = preamble(f"Capacitance of {node} in {cell.name}, {hold.name}", cell, setting.header, (netlist,), clock,
                     data)
    lines.append(cells.voltage_card(".nodeset", cell, voltages))
    probe = cells.probe(cell, node)
    lines += [
        f"iac 0 {probe[2:-1]} dc 0 ac 1",
        ".control",
        f"ac lin 1 {cells.number(CAPACITANCE_FREQUENCY)} {cells.number(CAPACITANCE_FREQUENCY)}",
        f"let admittance = 1 / {probe}",
        f"let cnode = imag(admittance) / (2 * pi * {cells.number(CAPACITANCE_FREQUENCY)})",
        "let gnode = real(admittance)",
        "print cnode gnode",
        f"echo {CAPACITANCE_DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def node_capacitance(setting: Setting, cell: Cell, hold: Hold, netlist: Path, voltages: dict, node: str) -> float:
    """Total capacitance of a node at the held operating point, wiring and devices, in F."""
    path = setting.folder / cell.name / f"capacitance_{hold.name}_{node}" / "capacitance.sp"
    deck = capacitance_deck(setting, cell, hold, netlist, voltages, node)
    values = setting.ngspice.measure(deck, path, Measurements(("cnode", "gnode"), CAPACITANCE_DONE),
                                     f"capacitance of {node}")
    if values["cnode"] <= 0:
        raise SpiceError(f"capacitance of {node} came out at {values['cnode']:g} F")
    return values["cnode"]


def wiring_capacitance(netlist: Path, node: str) -> float:
    """Sum of the extracted capacitors on one net, in F."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and node in words[1:3]:
            found = value(words[3])
            if found is None:
                raise SpiceError(f"{netlist}: capacitor {words[0]} has no usable value ({words[3]!r})")
            total += found
    return total
