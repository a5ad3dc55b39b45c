#!/usr/bin/env python3
import argparse
import math
import resource
import shlex
import sys
import time
from dataclasses import dataclass
from datetime import date
from functools import partial
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))  # the bench runs as a script, outside the package path

from kapri import hqlat, spice
from kapri.spice import SpiceError as BenchError
from kapri.spice import deviation, measured

TEMPLATE = Path(__file__).with_suffix(".sp")
BUILD = REPO / "build" / "benches" / "write"
DONE = "write done"

LEAD = 100e-12  # start of the run to the start of the CLK rise
RAMP = 50e-12  # CLK edges, 0 to VDD
HOLD = 2e-9  # CLK fall to the second check
LOAD = 5e-15  # on Q
RAIL_LIMIT = 0.1  # fraction of VDD

# Our own bound, not one of the kit. A 250 MHz clock at half duty is high for
# 2 ns, and every case must write within that CLK high time.
BOUND = 2e-9

# The search brackets the least CLK high time (VDD/2 to VDD/2) between LOW and
# HIGH, then halves the ratio of the bracket STEPS times.
LOW = 150e-12
HIGH = 3e-9
STEPS = 6

# With these steps the least time came out at most one search step short of a
# run with --finer 4 on the schematic.
STEP = 10e-12
MAX_STEP = 50e-12
TOLERANCE = 1e-4  # relative, between a printed CLK high time and its replay
TIMEOUT = 600  # seconds, a hang guard only

CHECKED = hqlat.STORAGE + ("q",)
INSTANTS = ("start", "fall", "held")



# CASES
@dataclass(frozen=True)
class Case:
    process: str
    vdd: float
    temp: float
    value: int  # written over a held !value

    @property
    def corner(self) -> str:
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{self.vdd:.2f}".replace(".", "p") + f"_{temp}"

    @property
    def name(self) -> str:
        return f"{self.corner}_write{self.value}"

    @property
    def section(self) -> str:
        return f"mos_{self.process}"


# The skewed corners of review row R1, and ss at 1.08 V, where the slow
# Liberty of the locked corner will be characterised.
SKEWED = [
    Case(process, vdd, temp, value)
    for process in ("fs", "sf")
    for temp in (-40, 125)
    for vdd in (1.08, 1.32)
    for value in (0, 1)
]
SLOW = [Case("ss", 1.08, temp, value) for temp in (-40, 125) for value in (0, 1)]
CASES = {case.name: case for case in SKEWED + SLOW}


@dataclass(frozen=True)
class Search:
    low: float = LOW
    high: float = HIGH
    steps: int = STEPS
    step: float = STEP
    max_step: float = MAX_STEP

    @property
    def runs(self) -> int:
        return self.steps + 2


def expected(node: str, value: int) -> int:
    """Level a checked net must hold once value is written."""
    return 1 - value if node in hqlat.AGAINST_Q else value


def measurement_names(search: Search) -> list[str]:
    names = []
    for run in range(search.runs):
        names += [f"thigh{run}", f"clkfall{run}", f"failed{run}"]
        names += [f"{node}_{instant}{run}" for node in CHECKED for instant in INSTANTS]
    return names


# DECK
def number(value: float) -> str:
    return f"{value:.6g}"


def probe(node: str) -> str:
    return "v(q)" if node == "q" else f"v(xdut.{node})"


def checks(case: Case) -> str:
    """Control lines of one run: the levels at the three instants and the count of failed checks."""
    limit = number(RAIL_LIMIT * case.vdd)
    lines = []
    for node in CHECKED:
        lines.append(f"  meas tran {node}_start$&run find {probe(node)} at={number(LEAD)}")
        lines.append(f"  meas tran {node}_fall$&run find {probe(node)} at=$&fall")
        lines.append(f"  meas tran {node}_held$&run find {probe(node)} at=$&later")
        if expected(node, case.value):
            terms = [f"(({number(case.vdd)} - {node}_{instant}$&run) gt {limit})" for instant in INSTANTS[1:]]
        else:
            terms = [f"({node}_{instant}$&run gt {limit})" for instant in INSTANTS[1:]]
        lines.append(f"  let failed = failed + {' + '.join(terms)}")
    return "\n".join(lines)


def deck(template: str, case: Case, netlist: Path, search: Search) -> str:
    if not 0 < RAMP < search.low < search.high or search.steps < 1:
        raise BenchError(f"search from {search.low} to {search.high} s in {search.steps} steps is not usable")
    held = hqlat.held_state(1 - case.value, case.value)
    fields = {
        "section": case.section,
        "temp": f"{case.temp:g}",
        "vdd": f"{case.vdd:g}",
        "netlist": str(netlist),
        "cell": hqlat.CELL,
        "load": number(LOAD),
        "data": number(case.value * case.vdd),
        "lead": number(LEAD),
        "ramp": number(RAMP),
        "width": number(search.high - RAMP),
        "held": hqlat.initial_conditions(held, "xdut", case.vdd),
        "low": number(search.low),
        "high": number(search.high),
        "runs": str(search.runs),
        "tail": number(LEAD + RAMP / 2 + HOLD + RAMP),
        "step": number(search.step),
        "max_step": number(search.max_step),
        "half": number(case.vdd / 2),
        "hold": number(HOLD),
        "checks": checks(case),
    }
    return spice.fill(template, fields)


# OUTPUT PARSING
def parse_output(text: str, search: Search) -> dict[str, float]:
    return spice.Measurements(tuple(measurement_names(search)), DONE).parse(text)


# JUDGEMENT
def run_failures(case: Case, values: dict[str, float], run: int) -> list[str]:
    """Checks of one run that fail, as node and instant. An empty list means the run wrote."""
    limit = RAIL_LIMIT * case.vdd
    failed = []
    for node in CHECKED:
        for instant in INSTANTS[1:]:
            level = measured(values, f"{node}_{instant}{run}")
            if deviation(level, expected(node, case.value), case.vdd) > limit:
                failed.append(f"{node} {instant} {level:.3f} V")
    return failed


def start_failures(case: Case, values: dict[str, float], run: int) -> list[str]:
    limit = RAIL_LIMIT * case.vdd
    failed = []
    for node in CHECKED:
        level = measured(values, f"{node}_start{run}")
        if deviation(level, expected(node, 1 - case.value), case.vdd) > limit:
            failed.append(f"{node} {level:.3f} V")
    return failed


def bracket(times) -> tuple[float | None, float | None]:
    """Least CLK high time that wrote and greatest that did not, from (time, wrote) pairs in any order."""
    written = [thigh for thigh, wrote in times if wrote]
    unwritten = [thigh for thigh, wrote in times if not wrote]
    return (min(written) if written else None, max(unwritten) if unwritten else None)


@dataclass(frozen=True)
class Result:
    least: float | None  # least CLK high time that wrote, s
    greatest_failing: float | None  # greatest that did not
    times: tuple  # (CLK high time, wrote) of each run, in run order
    problems: tuple  # reasons the case fails the bench
    failed: tuple = ()  # failed checks of each run


def evaluate(case: Case, values: dict[str, float], search: Search = Search()) -> Result:
    """Replay the search of the deck from the levels it printed and judge the case."""
    low, high = search.low, search.high
    times = []
    failed_checks = []
    problems = []
    for run in range(search.runs):
        if run == 0:
            planned = high
        elif run == 1:
            planned = low
        else:
            planned = math.sqrt(low * high)
        thigh = measured(values, f"thigh{run}")
        if abs(thigh - planned) > TOLERANCE * planned:
            raise BenchError(
                f"{case.name}: run {run} had CLK high for {thigh * 1e12:.1f} ps where the search"
                f" gives {planned * 1e12:.1f} ps"
            )
        failed = run_failures(case, values, run)
        counted = measured(values, f"failed{run}")
        if counted != len(failed):
            raise BenchError(
                f"{case.name}: run {run} counted {counted:g} failed checks in the deck, {len(failed)} here"
            )
        wrote = not failed
        times.append((thigh, wrote))
        failed_checks.append(tuple(failed))
        if run > 1:
            if wrote:
                high = planned
            else:
                low = planned

        start = start_failures(case, values, run)
        if start:
            problems.append(f"run {run}: the old value was not held before CLK rose ({', '.join(start)})")

    if not times[0][1]:
        problems.append(f"no write with CLK high for {search.high * 1e12:.0f} ps, the search cannot bracket it")
    if times[1][1]:
        problems.append(f"a write with CLK high for only {search.low * 1e12:.0f} ps, the search cannot bracket it")
    least, greatest_failing = bracket(times)
    if least is not None and least > BOUND:
        problems.append(f"least CLK high time {least * 1e12:.1f} ps is over the {BOUND * 1e12:.0f} ps bound")
    return Result(least, greatest_failing, tuple(times), tuple(problems), tuple(failed_checks))


def slowest(results: dict[str, Result]) -> tuple[float, str] | None:
    """Greatest least CLK high time over the cases that have one."""
    found = None
    for name, result in results.items():
        if result.least is not None and (found is None or result.least > found[0]):
            found = (result.least, name)
    return found


# RUN
def run_case(case: Case, template: str, netlist: Path, build_dir: Path, ngspice: spice.Ngspice, search: Search):
    path = build_dir / case.name / "write.sp"
    output = spice.Measurements(tuple(measurement_names(search)), DONE)
    return ngspice.measure(deck(template, case, netlist, search), path, output, case.name)


# TABLES
def picoseconds(seconds: float | None) -> str:
    return "-" if seconds is None else f"{seconds * 1e12:.1f}"


def format_table(results: dict[str, Result], search: Search) -> str:
    lines = [
        "least: least CLK high time (VDD/2 to VDD/2) in ps after which n1 to n15 and Q are within",
        f"  {RAIL_LIMIT:.0%} of VDD of the written value as CLK falls and {HOLD * 1e9:.0f} ns later",
        "no write: greatest CLK high time in ps that did not write",
        f"bound {BOUND * 1e12:.0f} ps, search from {search.low * 1e12:.0f} to {search.high * 1e12:.0f} ps"
        f" in {search.steps} geometric steps, time step {search.step * 1e12:g} ps,"
        f" largest step {search.max_step * 1e12:g} ps",
        "",
        f"{'case':20} {'process':7} {'VDD':>5} {'T':>5} {'write':>5} {'least':>8} {'no write':>8}  result",
    ]
    for name, result in results.items():
        case = CASES[name]
        verdict = "pass" if not result.problems else "FAIL"
        lines.append(
            f"{name:20} {case.process:7} {case.vdd:5.2f} {case.temp:5.0f} {case.value:5d}"
            f" {picoseconds(result.least):>8} {picoseconds(result.greatest_failing):>8}  {verdict}"
        )
    found = slowest(results)
    lines.append("")
    if found is None:
        lines.append("no case wrote")
    else:
        lines.append(f"greatest least CLK high time: {found[0] * 1e12:.1f} ps ({found[1]})")
    return "\n".join(line.rstrip() for line in lines) + "\n"


def format_details(results: dict[str, Result]) -> str:
    lines = []
    for name, result in results.items():
        lines.append(name)
        for run, ((thigh, wrote), failed) in enumerate(zip(result.times, result.failed)):
            verdict = "wrote" if wrote else "no write: " + ", ".join(failed)
            lines.append(f"  run {run}  {thigh * 1e12:8.1f} ps  {verdict}")
        lines += [f"  {problem}" for problem in result.problems]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Least CLK high time that writes kapri_hqlat_1.")
    parser.add_argument("--netlist", choices=sorted(hqlat.NETLISTS), default="schematic")
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="repeat for several")
    parser.add_argument("--finer", type=int, default=1, help="divide the time step and the largest step by this")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default JOBS or 1)")
    parser.add_argument("--build-dir", type=Path, default=BUILD, help="folder of the runs")
    parser.add_argument("--output", type=Path, help="table file (default write_NETLIST.txt in the build folder)")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    cases = [CASES[name] for name in dict.fromkeys(args.case or CASES)]
    output = args.output or args.build_dir / f"write_{args.netlist}.txt"

    # SETUP
    try:
        jobs = args.jobs if args.jobs is not None else spice.jobs_from_environment(1)
        if jobs < 1:
            raise BenchError(f"--jobs must be at least 1, not {jobs}")
        if args.finer < 1:
            raise BenchError(f"--finer must be at least 1, not {args.finer}")
        netlist = hqlat.netlist(args.netlist).resolve()
        hqlat.check_netlist(netlist)
        ngspice = spice.find_ngspice(args.ngspice, TIMEOUT)
    except BenchError as error:
        print(f"write: {error}", file=sys.stderr)
        return 1
    template = TEMPLATE.read_text()
    search = Search(step=STEP / args.finer, max_step=MAX_STEP / args.finer)
    build_dir = args.build_dir / args.netlist

    # SIMULATION
    start = time.monotonic()
    runs = {
        case.name: partial(run_case, case, template, netlist, build_dir, ngspice, search) for case in cases
    }
    outputs, errors = spice.run_pool(runs, jobs)
    elapsed = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = {}
    for name, values in outputs.items():
        try:
            results[name] = evaluate(CASES[name], values, search)
        except BenchError as error:
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"write: {error}", file=sys.stderr)
        return 1

    # REPORT
    table = format_table(results, search)
    output.parent.mkdir(parents=True, exist_ok=True)
    command = shlex.join(["python3", "benches/write.py", *(sys.argv[1:] if argv is None else argv)])
    heading = f"{command}, run on {date.today().isoformat()}\n\n"
    output.write_text(heading + table)
    output.with_name(output.stem + "_details.txt").write_text(heading + format_details(results))
    print(table, end="")
    print(
        f"\n{len(results)} cases in {elapsed:.1f} s with {jobs} jobs,"
        f" {usage.ru_utime + usage.ru_stime:.1f} CPU s in ngspice, table in {output}"
    )

    failures = [f"{name}: {problem}" for name, result in results.items() for problem in result.problems]
    if failures:
        for failure in failures:
            print(f"write: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
