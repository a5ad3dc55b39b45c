#!/usr/bin/env python3
import argparse
import itertools
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))  # the bench runs as a script, outside the package path

from kapri import hqlat, spice
from kapri.characterise import constraint, decks
from kapri.characterise.cells import CELLS, CONSTRAINT_SLEWS, CORNERS, LOADS, SLEWS
from kapri.characterise.constraint import ConstraintError
from kapri.characterise.liberty import when_state
from kapri.verilog import VerilogError, parse

RESULTS = REPO / "build" / "characterise" / "results.json"
NETLISTS = REPO / "build" / "extracted"
BUILD = REPO / "build" / "benches" / "characterise_check"
KIT_CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
KIT_INVERTER = ("sg13g2_inv_1", "A")

# Gate-drain overlap a metre of width, epsroxo * eps0 / toxovo * lov of the
# kit's post-layout sg13_lv models. The kit inverter's pin capacitance counts
# its drain overlaps twice (its output swings against the input), while the
# devices on a C-element input have no drain on Y.
EPS_OXIDE = 3.9 * 8.854e-12
OVERLAP = {
    "sg13_lv_nmos": EPS_OXIDE / 2.2404e-9 * 2.9423e-8,
    "sg13_lv_pmos": EPS_OXIDE / 1.9704e-9 * 2.5254e-8,
}
PORTS = ("A", "B", "Y", "VDD", "VSS")
DONE = "characterise_check done"
TIMEOUT = 600  # seconds, a hang guard only

# CHECKED POINTS
C2, MC2, ISINV = (CELLS[name] for name in ("kapri_c2_1", "kapri_mc2_1", "kapri_isinv_1"))
PIN = "A"
HELD = {"A": 0, "B": 1, "Y": 1}  # state of the leakage check, with yk at 0
TIMING_ARC = "A_fall_y_rise"  # of kapri_mc2_1
TIMING_POINT = (2, 2)  # slew and load index
RISE_ARC, FALL_ARC = "A_fall_y_rise", "A_rise_y_fall"  # of kapri_c2_1
ENERGY_SLEW = 1
DISABLE_ARC = "A_rise_y_fall_disable"  # of kapri_isinv_1
DISABLE_POINT = (2, 2)
ENABLE_ARC = "A_fall_y_rise_enable"  # of kapri_isinv_1, whose energy signoff does not simulate
LATCH = CELLS["kapri_hqlat_1"]
LATCH_CORNER = "typ_1p20V_25C"
CLOCK_ARC = "CLK_rise_y_rise"
CLOCK_POINT = (2, 2)
SETUP_TABLE = "setup_falling_rise"
SETUP_POINT = 0
SETUP_SLEW = CONSTRAINT_SLEWS[0]  # ns, of D and CLK at that point
CHECKED = (C2.name, MC2.name, ISINV.name, LATCH.name)

# OWN DECKS
RAMP_PER_SLEW = 1 / 0.6  # the slew is the 20% to 80% time of a straight ramp
MOVE = 0.2e-9  # the non-switching input moves into the arc's start state
MOVE_RAMP = 50e-12
EDGE = 3e-9  # the arc's edge starts, after the keeper has settled
TAIL = 2e-9  # after the edge, plus 100 kohm times the load
TAIL_RESISTANCE = 100e3
OWN_OPTIONS = ".option method=gear reltol=1e-4"
FORCE_CURRENT = 1e-6  # into the disabled output
FORCE_START = 0.5e-9
FORCE_TIME = 1e-9
FORCE_RAMP = 10e-12
FORCE_FROM = 0.3  # fraction of VDD where Y is held before the current starts
INSIDE = 0.1  # the forced Y must stay this fraction of VDD inside the rails
SETTLED = 0.01  # fraction of VDD from the rail at the end of an energy run
STARTED = 0.1  # fraction of VDD from the rail before an edge
REFINE = 10  # time step division of the disable deck
LAST = 20e-12  # before the stop time, where the last level is read

# OWN LATCH DECKS
# Both start from the operating point of a transparent latch with D = 0, which
# sets Q and every storage node without any .ic.
STORED = hqlat.STORAGE + ("qn",)
CLOSE = 0.2e-9  # CLK falls, holding Q = 0
DATA = 0.6e-9  # then D rises behind the closed latch
LATCH_EDGE = 1.5e-9  # the CLK edge of the delay check
SETUP_DATA = 0.2e-9  # 50% point of D's edge in a setup run
SETUP_PASSING, SETUP_FAILING = 3e-9, 0.0  # s, bounds of the setup search
SETUP_HALVINGS = 9
SEPARATION_TOLERANCE = 0.5e-12  # between the asked separation and the one measured
SAME = 1e-6  # ns, between two records of one separation in results.json
WAVES = "waves.txt"

UNITS = {"fF": 1e15, "pW": 1e12, "ps": 1e12, "fJ": 1e15}


class CheckError(spice.SpiceError):
    pass


# LIMITS
@dataclass(frozen=True)
class Limit:
    low: float  # on the ratio of characterised to check value
    high: float
    floor: float = 0.0  # a difference this small passes whatever the ratio

    def passes(self, characterised: float, check: float) -> bool:
        if abs(characterised - check) <= self.floor:
            return True
        if check == 0:
            return False
        return self.low <= characterised / check <= self.high

    def text(self, unit: str) -> str:
        text = f"{self.low:g}..{self.high:g}"
        if self.floor:
            text += f" or {self.floor * UNITS[unit]:g} {unit}"
        return text


@dataclass(frozen=True)
class Window:
    low: float  # on the check value itself
    high: float

    @classmethod
    def around(cls, passing: float, failing: float) -> "Window":
        """The final bracket of a search, widened by its width on both sides."""
        step = abs(passing - failing)
        return cls(min(passing, failing) - step, max(passing, failing) + step)

    def passes(self, characterised: float, check: float) -> bool:
        return self.low <= check <= self.high

    def text(self, unit: str) -> str:
        return f"{self.low * UNITS[unit]:.4g}..{self.high * UNITS[unit]:.4g} {unit}"


PIN_LIMIT = Limit(0.75, 1.33)
LEAKAGE_LIMIT = Limit(0.95, 1.05)
TIMING_LIMIT = Limit(0.97, 1.03)
LOAD_ENERGY_LIMIT = Limit(0.9, 1.1)
# A falling output draws little from the supply, and a swapped edge would
# leave about -1 here, so the limit is on the magnitude.
FALL_ENERGY_LIMIT = Limit(-0.25, 0.25)
OUTPUT_LIMIT = Limit(0.85, 1.15)
DISABLE_LIMIT = Limit(0.95, 1.05, floor=2e-12)


@dataclass(frozen=True)
class Comparison:
    figure: str
    cell: str
    corner: str
    point: str
    characterised: float  # SI units
    check: float
    limit: Limit
    unit: str

    @property
    def ratio(self) -> float:
        return self.characterised / self.check if self.check else math.inf

    @property
    def passed(self) -> bool:
        return self.limit.passes(self.characterised, self.check)


def largest_index(values) -> int:
    return max(range(len(values)), key=lambda index: values[index])


# RESULTS FILE
def load_results(path: Path) -> dict:
    if not path.is_file():
        raise CheckError(f"{path} not found, run python3 -m kapri.characterise first")
    try:
        results = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} is not valid JSON ({error})") from None
    if not isinstance(results, dict):
        raise CheckError(f"{path} does not hold an object of corners")
    return results


def lookup(results, *keys):
    value = results
    for depth, key in enumerate(keys):
        found = isinstance(value, dict) and key in value
        if isinstance(key, int):
            found = isinstance(value, list) and 0 <= key < len(value)
        if not found:
            raise CheckError(f"results.json has no {path_text(keys[: depth + 1])}")
        value = value[key]
    return value


def path_text(keys) -> str:
    return "/".join(str(key) for key in keys)


def figure(results, *keys) -> float:
    value = lookup(results, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"results.json {path_text(keys)} is not a number ({value!r})")
    return float(value)


def table_point(results, corner, cell, arc, kind, slew, load) -> float:
    keys = (corner, cell, "arcs", arc, kind)
    table = lookup(results, *keys)
    shaped = isinstance(table, list) and len(table) == len(SLEWS)
    if not shaped or not all(isinstance(row, list) and len(row) == len(LOADS) for row in table):
        raise CheckError(f"results.json {path_text(keys)} is not a {len(SLEWS)} by {len(LOADS)} table")
    return figure(results, *keys, slew, load)


def setup_bracket(results, corner_name):
    """Passing and failing end of the characterised final bracket of the setup point, in seconds."""
    keys = (corner_name, LATCH.name, "searches", SETUP_TABLE, SETUP_POINT)
    slews = lookup(results, *keys, "slews")
    if slews != [SETUP_SLEW, SETUP_SLEW]:
        raise CheckError(f"results.json {path_text(keys)} is at slews {slews!r}, not both {SETUP_SLEW} ns")
    value = figure(results, *keys, "value_ns")
    runs = lookup(results, *keys, "runs")
    if not isinstance(runs, list) or not runs:
        raise CheckError(f"results.json {path_text(keys)} has no runs")
    passed, failed = [], []
    for index in range(len(runs)):
        separation = figure(results, *keys, "runs", index, "separation_ns")
        verdict = lookup(results, *keys, "runs", index, "failed")
        if not isinstance(verdict, bool):
            raise CheckError(f"results.json {path_text(keys)}/runs/{index}/failed is not true or false ({verdict!r})")
        (failed if verdict else passed).append(separation)
    if not passed or abs(min(passed) - value) > SAME:
        raise CheckError(f"results.json {path_text(keys)}: value {value} ns is not its least passing separation")
    below = [separation for separation in failed if separation < value]
    if not below:
        raise CheckError(f"results.json {path_text(keys)}: no run below {value} ns failed")
    return value * 1e-9, max(below) * 1e-9


# NETLISTS
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3}
SCALES.update({"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18})


def spice_number(text: str) -> float:
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise CheckError(f"{text!r} is not a SPICE number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def subckt(text: str, name: str, source: str):
    """The ports and the element lines of one .subckt, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    found, ports, elements, inside = 0, [], [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            found += 1
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif inside:
            elements.append(words)
    if found != 1:
        raise CheckError(f"{source}: expected one .subckt {name}, found {found}")
    return ports, elements


def read_netlist(path: Path, cell: str, expected=PORTS):
    if not path.is_file():
        raise CheckError(f"{path} not found, run signoff extract signoff/kapri.toml")
    ports, elements = subckt(path.read_text(), cell, str(path))
    if tuple(port.upper() for port in ports) != expected:
        raise CheckError(f"{path}: ports of {cell} are {' '.join(ports)}, expected {' '.join(expected)}")
    return elements


def gate_width(elements, net=None) -> float:
    """Total gate width in metres of the transistors, or of those whose gate is net."""
    total = 0.0
    for words in elements:
        if words[0][0].lower() not in "xm" or len(words) < 6 or "mos" not in words[5].lower():
            continue
        if net is not None and words[2].lower() != net.lower():
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in parameters:
            raise CheckError(f"transistor {words[0]} has no width")
        total += spice_number(parameters["w"]) * spice_number(parameters.get("m", "1"))
    return total


def wiring_capacitance(elements, net) -> float:
    total = 0.0
    for words in elements:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise CheckError(f"capacitor {words[0]} has no value")
        ends = {words[1].lower(), words[2].lower()}
        if net.lower() in ends and len(ends) == 2:
            total += spice_number(words[3])
    return total


# LIBERTY
def liberty_pin_capacitance(text: str, cell: str, pin: str, source: str) -> float:
    """Pin capacitance in farads."""
    try:
        library = parse(text)
        if [value.lower() for value in library.attributes.get("capacitive_load_unit", [])] != ["1", "pf"]:
            raise CheckError(f"{source}: capacitive_load_unit is not (1,pf)")
        group = library
        for kind, name in (("cell", cell), ("pin", pin)):
            found = [child for child in group.find(kind) if child.args[:1] == [name]]
            if not found:
                raise CheckError(f"{source}: no {kind} ({name})")
            group = found[0]
        value = group.text("capacitance")
    except VerilogError as error:
        raise CheckError(f"{source}: {error}") from None
    try:
        return float(value) * 1e-12
    except ValueError:
        raise CheckError(f"{source}: {cell} pin {pin} capacitance {value!r} is not a number") from None


def overlap_capacitance(elements) -> float:
    """Gate-drain overlap capacitance of every transistor, in farads."""
    total = 0.0
    for words in elements:
        if words[0][0].lower() not in "xm" or len(words) < 6 or "mos" not in words[5].lower():
            continue
        model = words[5].lower()
        if model not in OVERLAP:
            raise CheckError(f"transistor {words[0]} is a {words[5]}, which has no overlap figure")
        parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in parameters:
            raise CheckError(f"transistor {words[0]} has no width")
        total += OVERLAP[model] * spice_number(parameters["w"]) * spice_number(parameters.get("m", "1"))
    return total


def hand_pin_capacitance(elements, pin, kit_capacitance, kit_width) -> float:
    if kit_width <= 0:
        raise CheckError("the kit inverter has no gate width")
    width = gate_width(elements, pin)
    if width <= 0:
        raise CheckError(f"no transistor has its gate on {pin}")
    return kit_capacitance / kit_width * width + wiring_capacitance(elements, pin)


def kit_gate_capacitance(kit: Path, corner: str):
    """The capacitance of the kit's own inverter without its Miller share, and its total gate width."""
    cell, pin = KIT_INVERTER
    library = kit / "lib" / f"sg13g2_stdcell_{corner}.lib"
    netlist = kit / "spice" / "sg13g2_stdcell.spice"
    for path in (library, netlist):
        if not path.is_file():
            raise CheckError(f"{path} not found, is the kit installed under PDK_ROOT?")
    capacitance = liberty_pin_capacitance(library.read_text(), cell, pin, str(library))
    _, elements = subckt(netlist.read_text(), cell, str(netlist))
    return capacitance - overlap_capacitance(elements), gate_width(elements)


# DECKS
def number(value: float) -> str:
    return f"{value:.6g}"


def ramp(slew_ns: float) -> float:
    return slew_ns * 1e-9 * RAMP_PER_SLEW


def header(title, corner, netlist, options=OWN_OPTIONS):
    return [
        f"* {title} at {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {number(corner.temp)}",
        f".include {netlist}",
        options,
        f"vvdd vdd 0 {number(corner.vdd)}",
        "vvss vss 0 0",
    ]


def ending(control=()):
    return [".control", *control, f"echo {DONE}", "quit", ".endc", ".end"]


def pwl(points, vdd) -> str:
    return "pwl(" + " ".join(f"{number(time)} {number(level * vdd)}" for time, level in points) + ")"


def approach(cell, arc):
    """A driven input state one input away from the arc's start state, and that input."""
    before = {pin: arc.before[pin] for pin in cell.inputs}
    for pin in cell.inputs:
        if pin == arc.pin:
            continue
        start = dict(before, **{pin: 1 - before[pin]})
        if cell.is_legal(start) and cell.stored(start) == [arc.before["Y"]]:
            return start, pin
    raise CheckError(f"{cell.name} {arc.name}: no driven state leads into the start state")


def sequence_lines(cell, arc, corner, slew_ns, load_pf):
    """The cell driven into the arc's start state, held, then the arc's edge."""
    start, moved = approach(cell, arc)
    lines = []
    for pin in cell.inputs:
        points = [(0, start[pin])]
        if pin == moved:
            points += [(MOVE, start[pin]), (MOVE + MOVE_RAMP, 1 - start[pin])]
        elif pin == arc.pin:
            points += [(EDGE, start[pin]), (EDGE + ramp(slew_ns), 1 - start[pin])]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {pwl(points, corner.vdd)}")
    lines += [f"xcell a b y vdd vss {cell.name}", f"cload y 0 {number(load_pf * 1e-12)}"]
    return lines


def sequence_stop(slew_ns, load_pf) -> float:
    return EDGE + ramp(slew_ns) + TAIL + TAIL_RESISTANCE * load_pf * 1e-12


def timing_deck(cell, arc, corner, netlist, slew_ns, load_pf) -> str:
    stop = sequence_stop(slew_ns, load_pf)
    half = number(corner.vdd / 2)
    first, second = (0.2, 0.8) if arc.output == "rise" else (0.8, 0.2)
    edge = f"td={number(EDGE)}"
    trig = f"trig v({arc.pin.lower()}) val={half} {arc.edge}=1 {edge}"
    lines = header(f"delay and slew check: {cell.name} {arc.name}", corner, netlist)
    lines += sequence_lines(cell, arc, corner, slew_ns, load_pf)
    lines += [
        f".tran 1p {number(stop)} 0 5p",
        f".meas tran level find v(y) at={number(EDGE)}",
        f".meas tran delay {trig} targ v(y) val={half} {arc.output}=1 {edge}",
        f".meas tran slew trig v(y) val={number(first * corner.vdd)} {arc.output}=1 {edge}"
        f" targ v(y) val={number(second * corner.vdd)} {arc.output}=1 {edge}",
        f".meas tran final find v(y) at={number(stop - LAST)}",
    ]
    return "\n".join(lines + ending(["run"])) + "\n"


def energy_deck(cell, arc, corner, netlist, slew_ns, load_pf) -> str:
    # Leakage over the window is below 0.01% of the load's CV2 and is left in.
    stop = sequence_stop(slew_ns, load_pf)
    lines = header(f"supply energy check: {cell.name} {arc.name}", corner, netlist)
    lines += sequence_lines(cell, arc, corner, slew_ns, load_pf)
    lines += [
        f".tran 2p {number(stop)} 0 10p",
        f".meas tran level find v(y) at={number(EDGE)}",
        f".meas tran charge integ i(vvdd) from={number(EDGE)} to={number(stop)}",
        f".meas tran final find v(y) at={number(stop - LAST)}",
    ]
    return "\n".join(lines + ending(["run"])) + "\n"


def leakage_deck(cell, corner, netlist, state) -> str:
    lines = header(f"leakage check: {cell.name} {when_state(cell, state, state['Y'])}", corner, netlist)
    lines += [f"v{pin.lower()} {pin.lower()} 0 {number(state[pin] * corner.vdd)}" for pin in cell.inputs]
    lines += [f"xcell a b y vdd vss {cell.name}"]
    levels = {"y": state["Y"]} | {f"xcell.{net}": value for net, value in cell.inner(state).items()}
    lines.append(".nodeset " + " ".join(f"v({net})={number(value * corner.vdd)}" for net, value in levels.items()))
    sources = ["vvdd", "vvss"] + [f"v{pin.lower()}" for pin in cell.inputs]
    node = {"vvdd": "vdd", "vvss": "vss"}
    power = " + ".join(f"v({node.get(source, source[1:])}) * i({source})" for source in sources)
    control = ["op", f"let power = -({power})", "let level = v(y)", "print power", "print level"]
    return "\n".join(lines + ending(control)) + "\n"


def output_deck(cell, corner, netlist) -> str:
    state = cell.off_state()
    stop = FORCE_START + FORCE_TIME + FORCE_RAMP + 100e-12
    points = [
        (0, 0),
        (FORCE_START, 0),
        (FORCE_START + FORCE_RAMP, FORCE_CURRENT),
        (FORCE_START + FORCE_TIME, FORCE_CURRENT),
        (FORCE_START + FORCE_TIME + FORCE_RAMP, 0),
    ]
    lines = header(f"output capacitance check: {cell.name} off", corner, netlist)
    lines += [f"v{pin.lower()} {pin.lower()} 0 {number(state[pin] * corner.vdd)}" for pin in cell.inputs]
    lines += [
        f"xcell a b y vdd vss {cell.name}",
        "iforce 0 y pwl(" + " ".join(f"{number(time)} {number(current)}" for time, current in points) + ")",
        f".ic v(y)={number(FORCE_FROM * corner.vdd)}",
        f".tran 1p {number(stop)} 0 5p",
        f".meas tran low find v(y) at={number(FORCE_START)}",
        f".meas tran high find v(y) at={number(stop - LAST)}",
    ]
    return "\n".join(lines + ending(["run"])) + "\n"


def characterised_step(slew_ns, load_pf, stop):
    """The time step and largest step of the characterised run of one point."""
    words = decks.run_lines(slew_ns, load_pf, stop)[-1].split()
    if len(words) != 5 or words[0] != "tran":
        raise CheckError(f"unexpected characterise run line {' '.join(words)!r}")
    return float(words[1]), float(words[4])


def disable_deck(cell, arc, corner, netlist, slew_ns, load_pf) -> str:
    """The characterised disable run of one point, with a finer time step."""
    stop = decks.stop_time(corner, slew_ns, load_pf)
    step, largest = characterised_step(slew_ns, load_pf, stop)
    before = arc.before
    rail, far = ("vvdd", "vss") if before["Y"] else ("vvss", "vdd")
    points = [(0, before[arc.pin]), (decks.START, before[arc.pin]), (decks.START + ramp(slew_ns), 1 - before[arc.pin])]
    lines = header(f"disable delay check: {cell.name} {arc.name}", corner, netlist, decks.OPTIONS)
    for pin in cell.inputs:
        wave = pwl(points, corner.vdd) if pin == arc.pin else number(before[pin] * corner.vdd)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {wave}")
    lines += [
        f"xcell a b y vdd vss {cell.name}",
        f"cload y 0 {number(load_pf * 1e-12)}",
        f"rpull y {far} {number(decks.PULL)}",
    ]
    trig = f"trig v({arc.pin.lower()}) val={number(corner.vdd / 2)} {arc.edge}=1"
    control = [
        f"tran {number(step / REFINE)} {number(stop)} 0 {number(largest / REFINE)}",
        f"meas tran on find i({rail}) at={number(decks.START)}",
        "let off = 0.1 * on",
        f"meas tran delay {trig} targ i({rail}) val=$&off cross=1",
    ]
    return "\n".join(lines + ending(control)) + "\n"


def clock_deck(corner, netlist, slew_ns, load_pf) -> str:
    """CLK opens a latch that holds Q = 0 with D = 1."""
    rise = ramp(slew_ns)
    stop = LATCH_EDGE + rise + TAIL
    half = number(corner.vdd / 2)
    edge = f"rise=1 td={number(LATCH_EDGE)}"
    data = [(0, 0), (DATA, 0), (DATA + MOVE_RAMP, 1)]
    clock = [(0, 1), (CLOSE, 1), (CLOSE + MOVE_RAMP, 0), (LATCH_EDGE, 0), (LATCH_EDGE + rise, 1)]
    lines = header(f"CLK to Q check: {LATCH.name} {CLOCK_ARC}", corner, netlist)
    lines += [
        f"vd d 0 {pwl(data, corner.vdd)}",
        f"vclk clk 0 {pwl(clock, corner.vdd)}",
        f"xcell d clk q vdd vss {LATCH.name}",
        f"cload q 0 {number(load_pf * 1e-12)}",
        f".tran 1p {number(stop)} 0 5p",
        f".meas tran level find v(q) at={number(LATCH_EDGE)}",
        *(f".meas tran {net} find v(xcell.{net}) at={number(LATCH_EDGE)}" for net in STORED),
        f".meas tran delay trig v(clk) val={half} {edge} targ v(q) val={half} {edge}",
        f".meas tran slew trig v(q) val={number(0.2 * corner.vdd)} {edge} targ v(q) val={number(0.8 * corner.vdd)} {edge}",
        f".meas tran final find v(q) at={number(stop - LAST)}",
    ]
    return "\n".join(lines + ending(["run"])) + "\n"


CLOCK_NAMES = ("level", *STORED, "delay", "slew", "final")


def setup_deck(corner, netlist, separation) -> str:
    """D rises, and CLK falls separation later, 50% to 50%."""
    edge = ramp(SETUP_SLEW)
    fall = SETUP_DATA + separation
    stop = fall + edge / 2 + TAIL
    data = [(0, 0), (SETUP_DATA - edge / 2, 0), (SETUP_DATA + edge / 2, 1)]
    clock = [(0, 1), (fall - edge / 2, 1), (fall + edge / 2, 0)]
    half = number(corner.vdd / 2)
    vectors = " ".join(["v(q)"] + [f"v(xcell.{net})" for net in STORED])
    lines = header(f"setup check: {LATCH.name} {SETUP_TABLE}, CLK {separation * 1e12:.4f} ps after D", corner, netlist)
    lines += [
        f"vd d 0 {pwl(data, corner.vdd)}",
        f"vclk clk 0 {pwl(clock, corner.vdd)}",
        f"xcell d clk q vdd vss {LATCH.name}",
        f"cload q 0 {number(LOADS[0] * 1e-12)}",
        f".tran 1p {number(stop)} 0 5p",
        f".meas tran separation trig v(d) val={half} rise=1 targ v(clk) val={half} fall=1",
    ]
    return "\n".join(lines + ending(["run", f"wrdata {WAVES} {vectors}"])) + "\n"


# RUNS
def run_deck(ngspice, deck, folder, names, label):
    return ngspice.measure(deck, folder / "deck.sp", spice.Measurements(tuple(names), DONE), label)


def arc_of(cell, name):
    for arc in cell.arcs:
        if arc.name == name:
            return arc
    raise CheckError(f"{cell.name} has no arc {name}")


def late_nets(times, vectors, vdd):
    """Q and the storage nodes that did not settle where a captured 1 puts them."""
    before, after = hqlat.held_state(0, 0), hqlat.held_state(1, 1)
    nets = [("q", 0, 1, constraint.LIMIT)]
    nets += [(net, before[net], after[net], constraint.NODE_FALLBACK) for net in STORED]
    if len(vectors) != len(nets):
        raise CheckError(f"{len(vectors)} waveforms, not {len(nets)}")
    late = []
    for (net, old, new, fallback), values in zip(nets, vectors):
        if not near_rail(values[0], old, vdd, STARTED):
            raise CheckError(f"{net} started at {values[0]:.3f} V, not where a transparent latch with D = 0 holds it")
        if not constraint.settle(times, values, old * vdd, new * vdd, fallback=fallback).passed:
            late.append(net)
    return late


def setup_run(ngspice, corner, netlist, folder, separation):
    """The nets that did not settle in one run of the setup search."""
    label = f"{corner.name} setup at {separation * 1e12:.4f} ps"
    (folder / WAVES).unlink(missing_ok=True)
    shown = run_deck(ngspice, setup_deck(corner, netlist, separation), folder, ("separation",), label)["separation"]
    if abs(shown - separation) > SEPARATION_TOLERANCE:
        raise CheckError(f"{label}: D and CLK cross 50% {shown * 1e12:.4f} ps apart")
    try:
        times, vectors = constraint.read_vectors(folder / WAVES, 1 + len(STORED))
        return late_nets(times, vectors, corner.vdd)
    except (ConstraintError, CheckError) as error:
        raise CheckError(f"{label}: {error}") from None


def bisect_setup(passes, passing, failing, halvings, label="setup"):
    """The passing and failing end of the final bracket."""
    if not passes(passing):
        raise CheckError(f"{label}: the passing bound {passing * 1e12:g} ps fails")
    if passes(failing):
        raise CheckError(f"{label}: the failing bound {failing * 1e12:g} ps passes")
    for _ in range(halvings):
        middle = (passing + failing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing, failing


def setup_search(ngspice, corner, netlist, folder):
    numbers = itertools.count()

    def passes(separation):
        return not setup_run(ngspice, corner, netlist, folder / f"run_{next(numbers)}", separation)

    passing, failing = bisect_setup(passes, SETUP_PASSING, SETUP_FAILING, SETUP_HALVINGS, f"{corner.name} setup")
    return {"passing": passing, "failing": failing}


def simulations(corner, netlists, build, ngspice, cells=CHECKED):
    slew, load = TIMING_POINT
    disable_slew, disable_load = DISABLE_POINT
    clock_slew, clock_load = CLOCK_POINT
    energy_load = LOADS[largest_index(LOADS)]
    folder = build / corner.name
    latch = LATCH.name in cells and corner.name == LATCH_CORNER
    runs = {}

    # the search runs its simulations one after another, so it starts first
    if latch:
        runs[(corner.name, "setup")] = partial(setup_search, ngspice, corner, netlists[LATCH.name], folder / "setup")

    decks_by_name = {}
    if latch:
        decks_by_name["clock"] = (
            clock_deck(corner, netlists[LATCH.name], SLEWS[clock_slew], LOADS[clock_load]),
            CLOCK_NAMES,
        )
    if C2.name in cells:
        decks_by_name["leakage"] = (leakage_deck(C2, corner, netlists[C2.name], HELD), ("power", "level"))
        decks_by_name["energy"] = (
            energy_deck(C2, arc_of(C2, RISE_ARC), corner, netlists[C2.name], SLEWS[ENERGY_SLEW], energy_load),
            ("level", "charge", "final"),
        )
    if MC2.name in cells:
        decks_by_name["timing"] = (
            timing_deck(MC2, arc_of(MC2, TIMING_ARC), corner, netlists[MC2.name], SLEWS[slew], LOADS[load]),
            ("level", "delay", "slew", "final"),
        )
    if ISINV.name in cells:
        disable = arc_of(ISINV, DISABLE_ARC)
        decks_by_name["enable_energy"] = (
            energy_deck(ISINV, arc_of(ISINV, ENABLE_ARC), corner, netlists[ISINV.name], SLEWS[ENERGY_SLEW], energy_load),
            ("level", "charge", "final"),
        )
        decks_by_name["output"] = (output_deck(ISINV, corner, netlists[ISINV.name]), ("low", "high"))
        decks_by_name["disable"] = (
            disable_deck(ISINV, disable, corner, netlists[ISINV.name], SLEWS[disable_slew], LOADS[disable_load]),
            ("on", "delay"),
        )
    for name, (deck, names) in decks_by_name.items():
        label = f"{corner.name} {name}"
        runs[(corner.name, name)] = partial(run_deck, ngspice, deck, folder / name, names, label)
    return runs


# COMPARISONS
def near_rail(level, value, vdd, fraction) -> bool:
    return abs(level - value * vdd) <= fraction * vdd


def pin_rows(results, corner, elements, kit):
    kit_capacitance, kit_width = kit_gate_capacitance(kit, corner.name)
    hand = hand_pin_capacitance(elements, PIN, kit_capacitance, kit_width)
    return [
        Comparison("pin capacitance", C2.name, corner.name, f"{PIN} {edge}",
                   figure(results, corner.name, C2.name, "pins", PIN, edge) * 1e-12, hand, PIN_LIMIT, "fF")
        for edge in ("rise", "fall")
    ]


def leakage_rows(results, corner, values):
    if not near_rail(values["level"], HELD["Y"], corner.vdd, STARTED):
        raise CheckError(f"the operating point left Y at {values['level']:.3f} V")
    when = when_state(C2, HELD, HELD["Y"])
    characterised = figure(results, corner.name, C2.name, "leakage", when) * 1e-12
    return [Comparison("leakage", C2.name, corner.name, when, characterised, values["power"], LEAKAGE_LIMIT, "pW")]


def timing_rows(results, corner, values):
    arc = arc_of(MC2, TIMING_ARC)
    if not near_rail(values["level"], arc.before["Y"], corner.vdd, STARTED):
        raise CheckError(f"Y was at {values['level']:.3f} V before the edge")
    if not near_rail(values["final"], 1 if arc.output == "rise" else 0, corner.vdd, STARTED):
        raise CheckError(f"Y ended at {values['final']:.3f} V")
    point = f"{arc.name} [{TIMING_POINT[0]}][{TIMING_POINT[1]}]"
    rows = []
    for kind in ("delay", "slew"):
        characterised = table_point(results, corner.name, MC2.name, arc.name, kind, *TIMING_POINT) * 1e-9
        rows.append(Comparison(kind, MC2.name, corner.name, point, characterised, values[kind], TIMING_LIMIT, "ps"))
    return rows


def load_energy_row(results, corner, values, cell, arc):
    """The supply energy of a rising output less its internal energy, against the load's CV2."""
    load_index = largest_index(LOADS)
    load = LOADS[load_index] * 1e-12
    if not near_rail(values["level"], 0, corner.vdd, STARTED):
        raise CheckError(f"Y was at {values['level']:.3f} V before the edge")
    if not near_rail(values["final"], 1, corner.vdd, SETTLED):
        raise CheckError(f"Y only reached {values['final']:.3f} V by the end of the run")
    internal = table_point(results, corner.name, cell.name, arc, "energy", ENERGY_SLEW, load_index) * 1e-12
    total = -corner.vdd * values["charge"]
    return Comparison("load energy", cell.name, corner.name, f"{arc} [{ENERGY_SLEW}][{load_index}]",
                      total - internal, load * corner.vdd**2, LOAD_ENERGY_LIMIT, "fJ")


def energy_rows(results, corner, values):
    row = load_energy_row(results, corner, values, C2, RISE_ARC)
    load_index = largest_index(LOADS)
    fall = table_point(results, corner.name, C2.name, FALL_ARC, "energy", ENERGY_SLEW, load_index) * 1e-12
    point = f"{FALL_ARC} [{ENERGY_SLEW}][{load_index}]"
    return [row, Comparison("fall energy", C2.name, corner.name, point, fall, row.check, FALL_ENERGY_LIMIT, "fJ")]


def enable_energy_rows(results, corner, values):
    return [load_energy_row(results, corner, values, ISINV, ENABLE_ARC)]


def forced_capacitance(low, high, vdd) -> float:
    swing = high - low
    if not (INSIDE * vdd <= low < high <= (1 - INSIDE) * vdd):
        raise CheckError(f"the forced output went from {low:.3f} V to {high:.3f} V, not well inside the rails")
    return FORCE_CURRENT * FORCE_TIME / swing


def output_rows(results, corner, values):
    check = forced_capacitance(values["low"], values["high"], corner.vdd)
    state = ISINV.off_state()
    characterised = figure(results, corner.name, ISINV.name, "output_capacitance") * 1e-12
    point = " ".join(f"{pin}={state[pin]}" for pin in ISINV.inputs)
    return [Comparison("output capacitance", ISINV.name, corner.name, point, characterised, check, OUTPUT_LIMIT, "fF")]


def disable_rows(results, corner, values):
    characterised = table_point(results, corner.name, ISINV.name, DISABLE_ARC, "delay", *DISABLE_POINT) * 1e-9
    point = f"{DISABLE_ARC} [{DISABLE_POINT[0]}][{DISABLE_POINT[1]}]"
    delay = values["delay"]
    return [Comparison("disable delay", ISINV.name, corner.name, point, characterised, delay, DISABLE_LIMIT, "ps")]


def clock_rows(results, corner, values):
    held = hqlat.held_state(0, 1)
    if not near_rail(values["level"], 0, corner.vdd, STARTED):
        raise CheckError(f"Q was at {values['level']:.3f} V before the edge")
    for net in STORED:
        if not near_rail(values[net], held[net], corner.vdd, STARTED):
            raise CheckError(f"{net} was at {values[net]:.3f} V before the edge, not held at {held[net]}")
    if not near_rail(values["final"], 1, corner.vdd, STARTED):
        raise CheckError(f"Q ended at {values['final']:.3f} V")
    point = f"{CLOCK_ARC} [{CLOCK_POINT[0]}][{CLOCK_POINT[1]}]"
    rows = []
    for kind in ("delay", "slew"):
        characterised = table_point(results, corner.name, LATCH.name, CLOCK_ARC, kind, *CLOCK_POINT) * 1e-9
        rows.append(Comparison(kind, LATCH.name, corner.name, point, characterised, values[kind], TIMING_LIMIT, "ps"))
    return rows


def setup_rows(results, corner, values):
    passing, failing = setup_bracket(results, corner.name)
    # results.json holds ns, so a step read back from it may differ in the last bits
    if 4 * abs(values["passing"] - values["failing"]) > abs(passing - failing) * (1 + 1e-6):
        raise CheckError("the check's final step is coarser than a quarter of the characterised one")
    point = f"{SETUP_TABLE} point {SETUP_POINT}"
    window = Window.around(passing, failing)
    return [Comparison("setup", LATCH.name, corner.name, point, passing, values["passing"], window, "ps")]


BUILDERS = {  # check: cell and comparison
    "leakage": (C2, leakage_rows),
    "timing": (MC2, timing_rows),
    "energy": (C2, energy_rows),
    "enable_energy": (ISINV, enable_energy_rows),
    "output": (ISINV, output_rows),
    "disable": (ISINV, disable_rows),
    "clock": (LATCH, clock_rows),
    "setup": (LATCH, setup_rows),
}


def compare(results, corner, values, elements, kit, cells=CHECKED):
    """Rows of one corner, and the reason of every comparison that could not be made."""
    rows, problems = [], []
    if C2.name in cells:
        try:
            rows += pin_rows(results, corner, elements, kit)
        except CheckError as error:
            problems.append(f"{corner.name} pin capacitance: {error}")

    for name, (cell, build) in BUILDERS.items():
        if cell.name not in cells or (cell is LATCH and corner.name != LATCH_CORNER):
            continue
        if name not in values:
            problems.append(f"{corner.name} {name}: its run failed")
            continue
        try:
            rows += build(results, corner, values[name])
        except CheckError as error:
            problems.append(f"{corner.name} {name}: {error}")
    return rows, problems


# TABLE
def format_table(rows) -> str:
    heading = ("figure", "cell", "corner", "point", "characterised", "check", "ratio", "limit", "verdict")
    lines = []
    for row in rows:
        scale = UNITS[row.unit]
        lines.append((
            row.figure, row.cell, row.corner, row.point,
            f"{row.characterised * scale:.4g} {row.unit}", f"{row.check * scale:.4g} {row.unit}",
            f"{row.ratio:.3f}", row.limit.text(row.unit), "pass" if row.passed else "FAIL",
        ))
    widths = [max(len(line[column]) for line in [heading, *lines]) for column in range(len(heading))]
    text = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in [heading, *lines]]
    notes = [
        "",
        "load energy: own supply energy of the rising edge less the characterised internal energy, against C*VDD^2",
        "fall energy: characterised internal energy of the falling edge, against C*VDD^2 of the same load",
        "setup: own bisection to a quarter of the characterised step, whose result must lie in the limit,"
        " the characterised final bracket widened by its width on both sides",
    ]
    return "\n".join(text + notes) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Spot checks of the characterised figures.")
    parser.add_argument("--results", type=Path, default=RESULTS)
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of the extracted CELL.spice")
    parser.add_argument("--build-dir", type=Path, default=BUILD)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: every corner")
    parser.add_argument("--cell", action="append", choices=CHECKED, help="default: every cell")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default JOBS or one a core)")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    corners = [CORNERS[name] for name in dict.fromkeys(args.corner or CORNERS)]
    cells = tuple(dict.fromkeys(args.cell or CHECKED))

    # SETUP
    try:
        if args.jobs is None:
            args.jobs = spice.jobs_from_environment(os.cpu_count() or 1)
        results = load_results(args.results)
        netlists = {name: (args.netlists / f"{name}.spice").resolve() for name in cells}
        elements = {
            name: read_netlist(path, name, hqlat.PORTS if name == LATCH.name else PORTS)
            for name, path in netlists.items()
        }
        ngspice = spice.find_ngspice(args.ngspice, TIMEOUT)
        runs = {}
        for corner in corners:
            runs.update(simulations(corner, netlists, args.build_dir, ngspice, cells))
    except spice.SpiceError as error:
        print(f"characterise_check: {error}", file=sys.stderr)
        return 1
    kit = Path(os.environ["PDK_ROOT"]) / KIT_CELLS

    # SIMULATION
    started = time.monotonic()
    values, errors = spice.run_pool(runs, args.jobs)
    elapsed = time.monotonic() - started

    # COMPARISON
    rows, problems = [], []
    for corner in corners:
        corner_values = {name: found for (corner_name, name), found in values.items() if corner_name == corner.name}
        found, reasons = compare(results, corner, corner_values, elements.get(C2.name, []), kit, cells)
        rows += found
        problems += reasons

    # REPORT
    table = format_table(rows)
    args.build_dir.mkdir(parents=True, exist_ok=True)
    table_path = args.build_dir / "characterise_check.txt"
    table_path.write_text(table)
    print(table, end="")
    usage = os.times()
    cpu = usage.user + usage.system + usage.children_user + usage.children_system
    print(f"\n{len(runs)} checks run in {elapsed:.1f} s, {cpu:.1f} s of CPU, table in {table_path}")

    failed = [row for row in rows if not row.passed]
    for row in failed:
        print(f"characterise_check: {row.figure} of {row.cell} at {row.corner} {row.point} is out of its limit",
              file=sys.stderr)
    for error in errors:
        print(f"characterise_check: {error}", file=sys.stderr)
    for problem in problems:
        print(f"characterise_check: cannot check {problem}", file=sys.stderr)
    if not rows and not problems:
        print("characterise_check: no comparison was made", file=sys.stderr)
    return 1 if failed or errors or problems or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
