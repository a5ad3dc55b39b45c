#!/usr/bin/env python3
import argparse
import shlex
import sys
import time
from dataclasses import dataclass
from datetime import date
from functools import partial
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))  # the bench runs as a script, outside the package path

from kapri import spice
from kapri.spice import SpiceError as BenchError
from kapri.spice import deviation, measured

TEMPLATE = Path(__file__).with_suffix(".sp")
BUILD = REPO / "build" / "benches" / "keeper"
NETLISTS = REPO / "build" / "extracted"
DONE = "keeper done"
PORTS = ("A", "B", "Y", "VDD", "VSS")

RAMP = 50e-12
SETTLE = 5e-9  # start, switching steps, off-state check
HOLD = 200e-9
STEP = 10e-12
MAX_STEP = 50e-12
DELAY_LIMIT = 1e-9  # input 50% to Y 50%
RAIL_LIMIT = 0.1  # fraction of VDD
TIMEOUT = 900  # seconds, a hang guard only

HOLDS = "hold"
OFF = "off"
PREFIXES = {"switch": ("delay", "level"), HOLDS: ("worst", "end"), OFF: ("early", "end")}


# CORNERS
@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self) -> str:
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{self.vdd:.2f}".replace(".", "p") + f"_{temp}"

    @property
    def section(self) -> str:
        return f"mos_{self.process}"


def all_corners() -> dict[str, Corner]:
    corners = [Corner("tt", 1.2, 25)]
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for vdd in (1.08, 1.32):
            for temp in (-40, 125):
                corners.append(Corner(process, vdd, temp))
    return {corner.name: corner for corner in corners}


CORNERS = all_corners()


# CELLS
@dataclass(frozen=True)
class Cell:
    name: str
    truth: dict  # (A, B) to Y, HOLDS or OFF; a missing pair is not allowed
    sequence: tuple  # (A, B) pairs, the first one is the start


# Every single-input edge once, each hold state entered from both sides, then
# both inputs together. Hold to hold with both inputs moving is a race and is
# left out.
C2_SEQUENCE = ((0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 1), (0, 0))

CELLS = {
    cell.name: cell
    for cell in (
        Cell("kapri_c2_1", {(0, 0): 1, (1, 1): 0, (0, 1): HOLDS, (1, 0): HOLDS}, C2_SEQUENCE),
        # the same edges as the C-element with B inverted, as in the cell
        Cell(
            "kapri_mc2_1",
            {(1, 0): 0, (0, 1): 1, (0, 0): HOLDS, (1, 1): HOLDS},
            tuple((a, 1 - b) for a, b in C2_SEQUENCE),
        ),
        Cell(
            "kapri_isinv_1",
            {(0, 0): 1, (1, 1): 0, (1, 0): OFF},
            ((0, 0), (1, 0), (1, 1), (1, 0), (0, 0), (1, 1), (0, 0)),
        ),
    )
}


# SEQUENCE
@dataclass(frozen=True)
class Step:
    kind: str  # switch, HOLDS or OFF
    name: str
    start: float
    end: float
    inputs: str  # the inputs that change at start
    before: tuple
    after: tuple
    value: int  # Y at the end of the step


def steps(cell: Cell) -> list[Step]:
    state = cell.sequence[0]
    value = cell.truth.get(state)
    if value not in (0, 1):
        raise BenchError(f"{cell.name}: the sequence must start in a driven state, not {state}")

    found = []
    time_now = SETTLE
    for after in cell.sequence[1:]:
        if after not in cell.truth:
            raise BenchError(f"{cell.name}: input state {after} is not allowed")
        changed = "".join(pin for pin, old, new in zip("ab", state, after) if old != new)
        if not changed:
            raise BenchError(f"{cell.name}: input state {after} repeats")
        target = cell.truth[after]
        if target in (HOLDS, OFF):
            kind, length = target, HOLD
            name = f"{target}{value}_{after[0]}{after[1]}"
        elif target != value:
            kind, length = "switch", SETTLE
            name = f"{'rise' if target else 'fall'}_{changed}"
            value = target
        else:
            raise BenchError(f"{cell.name}: {state} to {after} neither switches Y nor holds it")
        if any(step.name == name for step in found):
            raise BenchError(f"{cell.name}: {name} occurs twice in the sequence")
        found.append(Step(kind, name, time_now, time_now + length, changed, state, after, value))
        state = after
        time_now += length
    return found


def measurement_names(cell: Cell) -> list[str]:
    names = []
    for step in steps(cell):
        names += [f"{prefix}_{step.name}" for prefix in PREFIXES[step.kind]]
    return names


# DECK
def number(value: float) -> str:
    return f"{value:.6g}"


def waves(cell: Cell, vdd: float) -> tuple[str, str]:
    start = cell.sequence[0]
    points = {pin: [(0.0, start[index])] for index, pin in enumerate("ab")}
    for step in steps(cell):
        for index, pin in enumerate("ab"):
            if pin in step.inputs:
                points[pin] += [(step.start, step.before[index]), (step.start + RAMP, step.after[index])]
    return tuple(" ".join(f"{number(time)} {number(level * vdd)}" for time, level in points[pin]) for pin in "ab")


def measurements(cell: Cell, vdd: float) -> str:
    half = number(vdd / 2)
    lines = []
    for step in steps(cell):
        start, end = number(step.start), number(step.end)
        if step.kind == "switch":
            pin = step.inputs[0]
            edge = "rise" if step.after["ab".index(pin)] else "fall"
            output = "rise" if step.value else "fall"
            lines.append(
                f"meas tran delay_{step.name} trig v({pin}) val={half} {edge}=1 td={start}"
                f" targ v(y) val={half} {output}=1 td={start}"
            )
            lines.append(f"meas tran level_{step.name} find v(y) at={end}")
        elif step.kind == HOLDS:
            extreme = "min" if step.value else "max"
            lines.append(f"meas tran worst_{step.name} {extreme} v(y) from={start} to={end}")
            lines.append(f"meas tran end_{step.name} find v(y) at={end}")
        else:
            lines.append(f"meas tran early_{step.name} find v(y) at={number(step.start + SETTLE)}")
            lines.append(f"meas tran end_{step.name} find v(y) at={end}")
    return "\n".join(lines)


def check_netlist(path: Path, cell: str) -> None:
    spice.check_subckt(path, cell, PORTS)


def deck(template: str, cell: Cell, corner: Corner, netlist: Path) -> str:
    a_wave, b_wave = waves(cell, corner.vdd)
    stop = steps(cell)[-1].end
    fields = {
        "section": corner.section,
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:g}",
        "netlist": str(netlist),
        "cell": cell.name,
        "a_wave": a_wave,
        "b_wave": b_wave,
        "step": number(STEP),
        "stop": number(stop),
        "max_step": number(MAX_STEP),
        "measurements": measurements(cell, corner.vdd),
    }
    return spice.fill(template, fields)


# OUTPUT PARSING
def parse_output(text: str, names: list[str]) -> dict[str, float]:
    return spice.Measurements(tuple(names), DONE).parse(text)


# JUDGEMENT
def judge(cell: Cell, corner: Corner, values: dict[str, float]) -> list[str]:
    vdd = corner.vdd
    limit = RAIL_LIMIT * vdd
    failures = []
    for step in steps(cell):
        where = f"{cell.name} {corner.name} {step.name}"
        if step.kind == "switch":
            delay = measured(values, f"delay_{step.name}")
            level = measured(values, f"level_{step.name}")
            if delay <= 0:
                failures.append(f"{where}: Y crossed VDD/2 before the input did ({delay * 1e12:.1f} ps)")
            elif delay > DELAY_LIMIT:
                failures.append(f"{where}: delay {delay * 1e12:.1f} ps is over {DELAY_LIMIT * 1e12:.0f} ps")
            if deviation(level, step.value, vdd) > limit:
                failures.append(f"{where}: Y settled at {level:.3f} V, more than 10% of VDD from its rail")
        elif step.kind == HOLDS:
            worst = measured(values, f"worst_{step.name}")
            if deviation(worst, step.value, vdd) > limit:
                failures.append(f"{where}: held Y reached {worst:.3f} V, more than 10% of VDD from its rail")
        else:
            early = measured(values, f"early_{step.name}")
            if deviation(early, step.value, vdd) > limit:
                failures.append(f"{where}: Y was driven to {early:.3f} V while the output is off")
    return failures


def greatest(pairs) -> tuple[float, str] | None:
    best = None
    for value, name in pairs:
        if best is None or value > best[0]:
            best = (value, name)
    return best


@dataclass(frozen=True)
class Summary:
    rise: float  # greatest rise delay, s
    fall: float
    one: float  # lowest held 1, V, or for an off state the lowest level from 1 at its end
    zero: float  # highest held 0, V, or as above
    margin: float  # least distance of a judged level to the rail limit, V
    margin_name: str


def summarise(cell: Cell, corner: Corner, values: dict[str, float]) -> Summary:
    vdd = corner.vdd
    switching = [step for step in steps(cell) if step.kind == "switch"]
    holds = [step for step in steps(cell) if step.kind == HOLDS]
    offs = [step for step in steps(cell) if step.kind == OFF]

    delays = [(measured(values, f"delay_{step.name}"), step) for step in switching]
    rise = greatest((delay, step.name) for delay, step in delays if step.value)
    fall = greatest((delay, step.name) for delay, step in delays if not step.value)
    if rise is None or fall is None:
        raise BenchError(f"{cell.name}: the sequence lacks a rise or a fall of Y")

    # Held levels are judged over the whole hold, off levels are a figure at its end.
    if holds:
        levels = [(f"worst_{step.name}", step.value) for step in holds]
    else:
        levels = [(f"end_{step.name}", step.value) for step in offs]
    ones = [measured(values, name) for name, value in levels if value]
    zeros = [measured(values, name) for name, value in levels if not value]
    if not ones or not zeros:
        raise BenchError(f"{cell.name}: the sequence lacks a hold or off state of each value")

    judged = [(f"level_{step.name}", step) for step in switching] + [(f"worst_{step.name}", step) for step in holds]
    judged += [(f"early_{step.name}", step) for step in offs]
    worst = greatest((deviation(measured(values, name), step.value, vdd), name) for name, step in judged)
    return Summary(
        rise=rise[0],
        fall=fall[0],
        one=min(ones),
        zero=max(zeros),
        margin=RAIL_LIMIT * vdd - worst[0],
        margin_name=worst[1],
    )


# RUN
def run_case(cell: Cell, corner: Corner, template: str, netlist: Path, build_dir: Path, ngspice: spice.Ngspice):
    path = build_dir / cell.name / corner.name / "keeper.sp"
    output = spice.Measurements(tuple(measurement_names(cell)), DONE)
    return ngspice.measure(deck(template, cell, corner, netlist), path, output, f"{cell.name} {corner.name}")


# TABLES
def picoseconds(seconds: float) -> str:
    return f"{seconds * 1e12:7.1f}"


def format_table(results: dict[tuple[str, str], dict[str, float]]) -> str:
    lines = [
        f"rise, fall: greatest delay in ps from input 50% to Y 50%, limit {DELAY_LIMIT * 1e12:.0f} ps",
        f"held 1, held 0: the level in V furthest from its rail over the {HOLD * 1e9:.0f} ns holds;",
        f"  for kapri_isinv_1 the level after {HOLD * 1e9:.0f} ns off, not judged",
        f"margin: least distance in mV of a judged level to the {RAIL_LIMIT:.0%} of VDD limit",
        "",
        f"{'cell':14} {'corner':12} {'VDD':>5} {'T':>5} {'rise':>7} {'fall':>7}"
        f" {'held 1':>7} {'held 0':>7} {'margin':>7}  at",
    ]
    for (cell_name, corner_name), values in results.items():
        cell, corner = CELLS[cell_name], CORNERS[corner_name]
        summary = summarise(cell, corner, values)
        lines.append(
            f"{cell.name:14} {corner.name:12} {corner.vdd:5.2f} {corner.temp:5.0f} {picoseconds(summary.rise)}"
            f" {picoseconds(summary.fall)} {summary.one:7.3f} {summary.zero:7.3f}"
            f" {summary.margin * 1e3:7.1f}  {summary.margin_name}"
        )
    return "\n".join(line.rstrip() for line in lines) + "\n"


def format_details(results: dict[tuple[str, str], dict[str, float]]) -> str:
    lines = []
    for (cell_name, corner_name), values in results.items():
        lines.append(f"{cell_name} {corner_name}")
        for name in measurement_names(CELLS[cell_name]):
            unit = values[name] * 1e12 if name.startswith("delay_") else values[name]
            lines.append(f"  {name:16} {unit:10.4g} {'ps' if name.startswith('delay_') else 'V'}")
    return "\n".join(lines) + "\n"


def default_jobs() -> int:
    return spice.jobs_from_environment(1)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Keeper testbench of the standalone C-elements.")
    parser.add_argument("--cell", action="append", choices=sorted(CELLS), help="repeat for several")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="repeat for several")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default JOBS or 1)")
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of the extracted CELL.spice")
    parser.add_argument("--build-dir", type=Path, default=BUILD, help="folder of the runs")
    parser.add_argument("--output", type=Path, default=BUILD / "keeper.txt", help="table file")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    cells = [CELLS[name] for name in dict.fromkeys(args.cell or CELLS)]
    corners = [CORNERS[name] for name in dict.fromkeys(args.corner or CORNERS)]

    # SETUP
    try:
        jobs = args.jobs if args.jobs is not None else default_jobs()
        if jobs < 1:
            raise BenchError(f"--jobs must be at least 1, not {jobs}")
        netlists = {cell.name: (args.netlists / f"{cell.name}.spice").resolve() for cell in cells}
        for cell in cells:
            check_netlist(netlists[cell.name], cell.name)
        ngspice = spice.find_ngspice(args.ngspice, TIMEOUT)
    except BenchError as error:
        print(f"keeper: {error}", file=sys.stderr)
        return 1
    template = TEMPLATE.read_text()

    # SIMULATION
    start = time.monotonic()
    runs = {
        (cell.name, corner.name): partial(run_case, cell, corner, template, netlists[cell.name], args.build_dir, ngspice)
        for cell in cells
        for corner in corners
    }
    results, errors = spice.run_pool(runs, jobs)
    elapsed = time.monotonic() - start
    if errors:
        for error in errors:
            print(f"keeper: {error}", file=sys.stderr)
        return 1

    # REPORT
    table = format_table(results)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    command = shlex.join(["python3", "benches/keeper.py", *(sys.argv[1:] if argv is None else argv)])
    heading = f"{command}, run on {date.today().isoformat()}\n\n"
    args.output.write_text(heading + table)
    args.output.with_name(args.output.stem + "_details.txt").write_text(heading + format_details(results))
    print(table, end="")
    print(f"\n{len(results)} runs in {elapsed:.1f} s with {jobs} jobs, table in {args.output}")

    failures = [
        failure
        for (cell_name, corner_name), values in results.items()
        for failure in judge(CELLS[cell_name], CORNERS[corner_name], values)
    ]
    if failures:
        for failure in failures:
            print(f"keeper: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
