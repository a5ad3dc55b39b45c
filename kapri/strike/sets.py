"""Fixed node sets of kapri_hqlat_1 struck together at one charge, and their agreement with the checker."""

import dataclasses
import itertools
import random
from dataclasses import dataclass, field
from functools import partial

from kapri import spice
from kapri.spice import Measurements, SpiceError, measured
from kapri.upset.checker import TOLERATED, Checker
from kapri.upset.circuit import ModelError

from . import bench, cells
from .cells import RAIL_LIMIT, Cell, Hold, net_of, number
from .deck import STEP, Target, preamble, rest_lines, start_lines, strike_lines
from .pulse import Pulse, asked, charge_problems

# Our own stated charge for every struck node. The goal in signoff/kapri.toml
# holds it to at least three times the largest critical charge measured.
CHARGE = 150.0  # fC

STRIKE = 20e-12  # strike start after the saved state
JUDGED_AFTER = 2e-9  # after the strike start, Q must be correct from here
JUDGED_FOR = 1e-9  # and stay so this long
STOP = STRIKE + JUDGED_AFTER + JUDGED_FOR
MAX_STEP = 50e-12
EDGE_LEAD = 100e-12  # an edge strike starts this long before the middle of the closing edge
END_BEFORE = 1e-12  # the last level of Q is read this long before the end, where ngspice finds it
CHUNK = 12  # sets in one ngspice process
DONE = "sets done"

SEED = 1
SAMPLE = 24  # four-node sets drawn over every upset node

# PAPER SETS
# The paper's Q is the node qn here, which the output inverter turns into Q.
PAPER = {"Q": "qn"}

SECTION_3_3 = (
    ("Q1", ("n10", "n11", "n14", "Q")),
    ("Q2", ("n1", "n10", "n11", "n12")),
    ("Q3", ("n1", "n8", "n11", "n12")),
    ("Q3", ("n1", "n2", "n11", "n12")),
    ("Q4", ("n1", "n5", "n8", "n11")),
    ("Q4", ("n1", "n2", "n4", "Q")),
    ("Q4", ("n1", "n2", "n3", "n12")),
    ("Q5", ("n1", "n2", "n4", "n8")),
    ("Q5", ("n1", "n2", "n4", "n5")),
    ("Q5", ("n1", "n2", "n3", "n4")),
)
# The list of Case Q4 belongs to <n1, n7, n8, n11> (checker note, Section 3.3)
CASE_Q4_READING = ("n1", "n7", "n8", "n11")

FIGURE_9 = (
    ("SNU", ("n1",)), ("SNU", ("n6",)), ("SNU", ("n10",)), ("SNU", ("n13",)), ("SNU", ("n15",)), ("SNU", ("Q",)),
    ("DNU", ("n1", "n10")), ("DNU", ("n3", "n10")), ("DNU", ("n3", "n13")), ("DNU", ("n3", "n15")),
    ("DNU", ("n3", "Q")), ("DNU", ("n13", "n14")), ("DNU", ("n10", "n13")), ("DNU", ("n1", "n2")),
    ("TNU", ("n1", "n2", "n3")), ("TNU", ("n1", "n2", "n4")), ("TNU", ("n2", "n4", "n7")),
    ("TNU", ("n2", "n4", "n10")), ("TNU", ("n1", "n10", "n11")), ("TNU", ("n1", "n10", "n13")),
    ("TNU", ("n1", "n13", "n14")),
)
# Printed <n10, n11, n10>. The outputs of C1 to C3 struck together are the
# three-node set that reaches every C-element of the second rank.
MISPRINT = ("n10", "n11", "n12")
FIVE_NODE = ("n1", "n2", "n8", "n11", "n12")  # HQNUT paper Section 3.2

# RECOVERY PATHS
# Each written node with the C-elements that lead from it to n15. Every struck
# C-element of such a set sees inputs that disagree until the written node is
# restored, so Q rests on that one SF module recovering.
RECOVERY_PATHS = (
    ("n1", "n10", "n13", "n15"),
    ("n8", "n10", "n13", "n15"),
    ("n2", "n11", "n13", "n15"),
    ("n2", "n11", "n14", "n15"),
    ("n4", "n11", "n13", "n15"),
    ("n4", "n11", "n14", "n15"),
    ("n5", "n12", "n14", "n15"),
    ("n7", "n12", "n14", "n15"),
)
# A strike on the local clock of a written node's gate opens the gate and
# turns its driver off, so it stands in for the node on the same paths.
LOCAL_CLOCK = {"n1": "clkb1", "n2": "clkb2", "n4": "clkb3", "n5": "clkb4", "n7": "clkb5", "n8": "clkb6"}
CLOCK_PATHS = tuple((LOCAL_CLOCK[path[0]],) + path[1:] for path in RECOVERY_PATHS)
TG7_CLOCK = ("clkb7",)
EDGE_NODE = ("dn",)


@dataclass(frozen=True)
class NodeSet:
    nodes: tuple  # node names of the extracted latch
    groups: tuple  # where the list takes it from
    edge: bool = False  # struck EDGE_LEAD before CLK falls, from the open latch
    width: bool = False  # the width of the output transient is measured

    @property
    def label(self) -> str:
        return "<" + ", ".join(self.nodes) + ">"


def ours(nodes) -> tuple:
    return tuple(PAPER.get(node, node) for node in nodes)


def sample(every, count: int = SAMPLE, seed: int = SEED) -> list[tuple]:
    """A fixed draw of four-node sets over every upset node, in the checker's node order."""
    if count < 0:
        raise SpiceError(f"a sample of {count} sets")
    every = tuple(every)
    if len(every) < 4:
        raise SpiceError(f"{len(every)} nodes hold no four-node set")
    draw = random.Random(seed)
    combinations = list(itertools.combinations(every, 4))
    if count > len(combinations):
        raise SpiceError(f"a sample of {count} sets from {len(combinations)}")
    return sorted(draw.sample(combinations, count), key=lambda found: [every.index(node) for node in found])


def fixed_list(every) -> list[NodeSet]:
    """Every set of the list once, with each group it stands for; Q of the paper is qn."""
    entries = [(f"Section 3.3 {case}", ours(nodes)) for case, nodes in SECTION_3_3]
    entries.append(("Section 3.3 Q4 as read", CASE_Q4_READING))
    entries += [(f"Figure 9 {kind}", ours(nodes)) for kind, nodes in FIGURE_9]
    entries.append(("Figure 9 TNU, printed <n10, n11, n10>", MISPRINT))
    entries += [("recovery path", nodes) for nodes in RECOVERY_PATHS]
    entries += [("recovery path through the local clock", nodes) for nodes in CLOCK_PATHS]
    entries += [("sample", nodes) for nodes in sample(every)]
    entries.append(("five-node set of Section 3.2", FIVE_NODE))
    entries.append(("clock node of TG7", TG7_CLOCK))
    groups = {}
    for group, nodes in entries:
        unknown = [node for node in nodes if node not in every]
        if unknown:
            raise SpiceError(f"{group}: {', '.join(unknown)} are not upset nodes of the latch")
        groups.setdefault(frozenset(nodes), (nodes, []))[1].append(group)
    found = [NodeSet(nodes, tuple(names), width=nodes == TG7_CLOCK) for nodes, names in groups.values()]
    return found + [NodeSet(EDGE_NODE, ("closing edge, 100 ps before CLK falls",), edge=True)]


# DECKS
def control(cell: Cell, chosen: list, targets: tuple, charge: float, stop: float, vdd: float, stored: int) -> list[str]:
    index = {target.node: position for position, target in enumerate(targets)}
    judged = number(STRIKE + JUDGED_AFTER)
    lines = [".control", "save v(q) " + " ".join(f"i(v{k})" for k in range(len(targets)))]
    for number_, node_set in enumerate(chosen):
        struck = [index[net_of(node)] for node in node_set.nodes]
        lines.append(f"* {node_set.label}")
        lines += [f"alter @g{k}[gain] = {number(charge)}" for k in struck]
        lines.append(f"tran {number(STEP)} {number(stop)} 0 {number(MAX_STEP)}")
        lines.append(f"meas tran t{number_}_low min v(q) from={judged} to={number(stop)}")
        lines.append(f"meas tran t{number_}_high max v(q) from={judged} to={number(stop)}")
        lines += [f"meas tran t{number_}_c{k} integ i(v{k}) from=0 to={number(stop)}" for k in struck]
        lines += rest_lines(f"t{number_}_rest", [k for k in range(len(targets)) if k not in struck], number(stop))
        if node_set.width:
            lines += width_lines(f"t{number_}", STRIKE, stop, vdd, stored)
        lines += [f"alter @g{k}[gain] = 0" for k in struck]
    return lines + [f"echo {DONE}", ".endc", ".end"]


def width_lines(name: str, start: float, stop: float, vdd: float, stored: int) -> list[str]:
    """How far Q goes from its rail after the strike, when it passes RAIL_LIMIT of VDD and when it comes back.

    Every name is printed once, with 0 for a crossing that does not happen, so a strike that leaves Q at the
    other value is judged as a failing set and not as a failed measurement.
    """
    level = number((1 - RAIL_LIMIT) * vdd if stored else RAIL_LIMIT * vdd)
    window = f"from={number(start)} to={number(stop)}"
    extreme = "min" if stored else "max"
    away, back = ("lt", "ge") if stored else ("gt", "le")
    return [
        f"meas tran {name}_peak {extreme} v(q) {window}",
        f"meas tran {name}_end find v(q) at={number(stop - END_BEFORE)}",
        f"let past = {name}_peak {away} {level}",
        "if past",
        f"  meas tran {name}_away when v(q)={level} cross=1 td={number(start)}",
        "else",
        f"  echo \"{name}_away = 0\"",
        "end",
        f"let returned = past and ({name}_end {back} {level})",
        "if returned",
        f"  meas tran {name}_return when v(q)={level} cross=last td={number(start)}",
        "else",
        f"  echo \"{name}_return = 0\"",
        "end",
    ]


def width(values: dict, prefix: str, stored: int, vdd: float, stop: float) -> float:
    """Time that Q spends more than RAIL_LIMIT of VDD from its rail, to the end of the run where it stays."""
    level = (1 - RAIL_LIMIT) * vdd if stored else RAIL_LIMIT * vdd
    peak = measured(values, f"{prefix}_peak")
    end = measured(values, f"{prefix}_end")
    if not (peak < level if stored else peak > level):
        return 0.0
    away = measured(values, f"{prefix}_away")
    if end >= level if stored else end <= level:
        return measured(values, f"{prefix}_return") - away
    return stop - away


# RESULTS
@dataclass(frozen=True)
class Strike:
    node_set: NodeSet
    hold: Hold
    low: float  # Q in the judged window, V
    high: float
    tolerated: bool
    width: float | None  # s that Q spends more than RAIL_LIMIT of VDD from its rail
    peak: float | None  # the furthest Q goes from its rail after the strike, V
    problems: tuple
    checker: str = ""  # the checker's verdict on the same set, or "" for an edge strike


def judge(node_set: NodeSet, hold: Hold, values: dict, names: dict, charge: float, vdd: float) -> Strike:
    """names maps the deck's source number of each node to the node; values are the deck's measurements."""
    prefix = names["prefix"]
    low = measured(values, f"{prefix}_low")
    high = measured(values, f"{prefix}_high")
    if hold.stored:
        tolerated = low >= (1 - RAIL_LIMIT) * vdd
    else:
        tolerated = high <= RAIL_LIMIT * vdd
    delivered = {node: measured(values, f"{prefix}_c{names[node]}") / 1e-15 for node in node_set.nodes}
    problems = charge_problems(delivered, charge, measured(values, f"{prefix}_rest") / 1e-15)
    spent = width(values, prefix, hold.stored, vdd, STOP) if node_set.width else None
    peak = measured(values, f"{prefix}_peak") if node_set.width else None
    return Strike(node_set, hold, low, high, tolerated, spent, peak, tuple(problems))


@dataclass
class Outcome:
    charge: float
    runs: list = field(default_factory=list)  # Strike
    problems: list = field(default_factory=list)


def run_chunk(setting, cell: Cell, hold: Hold, chosen: list, levels: dict, voltages: dict, charge: float,
              pulse: Pulse, part: int, open_cell: bool):
    wanted = list(dict.fromkeys(net_of(node) for node_set in chosen for node in node_set.nodes))
    targets = tuple(Target(node, levels[node]) for node in wanted)
    if open_cell:
        edge = cell.stimulus(hold, setting.vdd, STRIKE + EDGE_LEAD - cells.RAMP / 2)
        clock, data = edge.clock, edge.data
    else:
        clock, data = cell.settled_sources(hold, setting.vdd)
    lines = preamble(f"Node sets of {cell.name} at {number(charge)} fC, {hold.name}, part {part}", cell,
                     setting.header, (setting.netlist,), clock, data)
    lines += start_lines(cell, voltages, setting.vdd)
    lines += strike_lines(cell, targets, pulse, STRIKE)
    numbered = [dict(prefix=f"t{k}") for k in range(len(chosen))]
    position = {target.node: k for k, target in enumerate(targets)}
    for found, node_set in zip(numbered, chosen):
        found.update({node: position[net_of(node)] for node in node_set.nodes})
    text = "\n".join(lines + control(cell, chosen, targets, charge, STOP, setting.vdd, hold.stored)) + "\n"
    names = []
    for k, (found, node_set) in enumerate(zip(numbered, chosen)):
        names += [f"t{k}_low", f"t{k}_high", f"t{k}_rest"] + [f"t{k}_c{found[node]}" for node in node_set.nodes]
        if node_set.width:
            names += [f"t{k}_{part}" for part in ("peak", "end", "away", "return")]
    tag = "edge" if open_cell else "hold"
    path = setting.folder / f"sets_{tag}_{hold.name}_{part}" / "sets.sp"
    values = setting.ngspice.measure(text, path, Measurements(tuple(names), DONE),
                                     f"sets {tag} {hold.name} part {part}")
    return [judge(node_set, hold, values, found, charge, setting.vdd) for found, node_set in zip(numbered, chosen)]


def verdicts(states, chosen: list) -> dict:
    """The checker's verdict on each hold-state set, by (stored Q, nodes)."""
    found = {}
    for state in states:
        stored = state.values[state.index("Q")]
        checker = Checker(state, decay=True)
        for node_set in chosen:
            try:
                found[(stored, node_set.nodes)] = checker.run_named(node_set.nodes).verdict
            except ModelError as error:
                raise SpiceError(str(error)) from None
    return found


def measure(setting, charge: float) -> Outcome:
    charge = asked(charge)
    pulse = Pulse()
    every, levels, states = bench.checker_states(setting.netlist)
    latch, _ = bench.latch_cell(setting.netlist, every)
    listed = fixed_list(every)
    held = [node_set for node_set in listed if not node_set.edge]
    edge = [node_set for node_set in listed if node_set.edge]

    starts = {Hold(stored, 0): bench.open_levels(levels[stored], stored) for stored in (0, 1)}
    prepared = bench.prepare(setting, latch, setting.netlist, starts)
    opened = bench.prepare(setting, latch, setting.netlist, starts, open_cell=True,
                           expected={hold: {"q": hold.stored, "dn": 1 - hold.stored} for hold in latch.holds})

    jobs = {}
    for hold in latch.holds:
        voltages, found = prepared[hold]
        for part, start in enumerate(range(0, len(held), CHUNK)):
            jobs[("hold", hold, part)] = partial(run_chunk, setting, latch, hold, held[start:start + CHUNK], found,
                                                 voltages, charge, pulse, part, False)
        voltages, found = opened[hold]
        jobs[("edge", hold, 0)] = partial(run_chunk, setting, latch, hold, edge, found, voltages, charge, pulse, 0,
                                          True)
    results, errors = spice.run_pool(jobs, setting.jobs)
    outcome = Outcome(charge)
    if errors:
        raise SpiceError(bench.short(errors))
    checked = verdicts(states, held)
    for key in jobs:
        for strike in results[key]:
            verdict = "" if strike.node_set.edge else checked[(strike.hold.stored, strike.node_set.nodes)]
            outcome.runs.append(dataclasses.replace(strike, checker=verdict))
            outcome.problems += [f"{strike.hold.name} {strike.node_set.label}: {problem}" for problem in strike.problems]
    return outcome


# FIGURES
def size_failures(outcome: Outcome, largest: int = 4) -> int:
    return sum(1 for strike in outcome.runs if len(strike.node_set.nodes) <= largest and not strike.tolerated)


def five_node_fails(outcome: Outcome) -> int:
    return int(any(not strike.tolerated for strike in outcome.runs if strike.node_set.nodes == FIVE_NODE))


def disagreements(outcome: Outcome) -> list[Strike]:
    return [strike for strike in outcome.runs
            if strike.checker and (strike.checker == TOLERATED) != strike.tolerated]
