#!/usr/bin/env python3
import argparse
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
from kapri.spice import measured

TEMPLATE = Path(__file__).with_suffix(".sp")
BUILD = REPO / "build" / "benches" / "retention"
DONE = "retention done"

TEMP = 125
STOP = 10e-3
SETTLE = 10e-9  # start of the judged window, after the flipped nets have settled
STEP = 1e-9
MAX_STEP = 1e-3  # reached only once every latch is quiet
LOAD = 5e-15  # on each Q
RAIL_LIMIT = 0.1  # fraction of VDD
TIMEOUT = 900  # seconds, a hang guard only

WATCHED = ("q",) + hqlat.KEPT
EXTREMES = ("max", "min")


# START SETS
# Each set is flipped from the held state, the rest of the named nets keep
# their held levels.
START_SETS = {
    "sf1": ("n1", "n2", "n3"),
    "sf2": ("n4", "n5", "n6"),
    "sf3": ("n7", "n8", "n9"),
    "n1n2n10": ("n1", "n2", "n10"),
    "n1n2n11": ("n1", "n2", "n11"),
    "n1n2n10n11": ("n1", "n2", "n10", "n11"),
}


# CORNERS
@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float

    @property
    def name(self) -> str:
        return f"{self.process}_{self.vdd:.2f}".replace(".", "p") + f"_{TEMP}"

    @property
    def section(self) -> str:
        return f"mos_{self.process}"


CORNERS = {
    corner.name: corner for corner in (Corner(process, vdd) for process in ("ff", "fs", "sf") for vdd in (1.08, 1.32))
}


@dataclass(frozen=True)
class Latch:
    start_set: str
    stored: int

    @property
    def name(self) -> str:
        return f"{self.start_set}_{self.stored}"


LATCHES = tuple(Latch(start_set, stored) for stored in (0, 1) for start_set in START_SETS)


def measurement_names() -> list[str]:
    return [f"{latch.name}_{node}_{extreme}" for latch in LATCHES for node in WATCHED for extreme in EXTREMES]


# DECK
def number(value: float) -> str:
    return f"{value:.6g}"


def probe(latch: Latch, node: str) -> str:
    return f"v(q{latch.name})" if node == "q" else f"v(x{latch.name}.{node})"


def latches(vdd: float) -> str:
    blocks = []
    for latch in LATCHES:
        held = hqlat.held_state(latch.stored, 1 - latch.stored)
        start = hqlat.flipped(held, START_SETS[latch.start_set])
        nets = " ".join(START_SETS[latch.start_set])
        blocks.append(
            f"* {nets} flipped, Q = {latch.stored}\n"
            f"x{latch.name} data{1 - latch.stored} clk q{latch.name} vdd vss {hqlat.CELL}\n"
            f"c{latch.name} q{latch.name} 0 {number(LOAD)}\n"
            + hqlat.initial_conditions(start, f"x{latch.name}", vdd)
        )
    return "\n\n".join(blocks)


def measurements() -> str:
    window = f"from={number(SETTLE)} to={number(STOP)}"
    return "\n".join(
        f"meas tran {latch.name}_{node}_{extreme} {extreme} {probe(latch, node)} {window}"
        for latch in LATCHES
        for node in WATCHED
        for extreme in EXTREMES
    )


def deck(template: str, corner: Corner, netlist: Path) -> str:
    fields = {
        "section": corner.section,
        "temp": f"{TEMP}",
        "vdd": f"{corner.vdd:g}",
        "netlist": str(netlist),
        "latches": latches(corner.vdd),
        "step": number(STEP),
        "stop": number(STOP),
        "max_step": number(MAX_STEP),
        "measurements": measurements(),
    }
    return spice.fill(template, fields)


# OUTPUT PARSING
def parse_output(text: str) -> dict[str, float]:
    return spice.Measurements(tuple(measurement_names()), DONE).parse(text)


# JUDGEMENT
@dataclass(frozen=True)
class Level:
    node: str
    level: float  # the extreme furthest from the rail it is judged against, V
    deviation: float  # distance of that extreme from the rail, V


def worst_level(values: dict[str, float], latch: Latch, node: str, vdd: float) -> Level:
    """Q is judged against its stored rail, a kept net against whichever rail it stays nearer."""
    highest = measured(values, f"{latch.name}_{node}_max")
    lowest = measured(values, f"{latch.name}_{node}_min")
    if node == "q":
        low = not latch.stored
    else:
        low = highest <= vdd - lowest
    if low:
        return Level(node, highest, highest)
    return Level(node, lowest, vdd - lowest)


def latch_levels(values: dict[str, float], latch: Latch, vdd: float) -> list[Level]:
    return [worst_level(values, latch, node, vdd) for node in WATCHED]


def judge(corner: Corner, values: dict[str, float]) -> list[str]:
    limit = RAIL_LIMIT * corner.vdd
    failures = []
    for latch in LATCHES:
        for level in latch_levels(values, latch, corner.vdd):
            if level.deviation <= limit:
                continue
            where = f"{corner.name} {latch.name} {level.node}"
            if level.node == "q":
                failures.append(f"{where}: Q reached {level.level:.3f} V, more than 10% of VDD from {latch.stored}")
            else:
                failures.append(f"{where}: reached {level.level:.3f} V, more than 10% of VDD from either rail")
    return failures


@dataclass(frozen=True)
class Margin:
    volts: float  # least distance to the rail limit, negative past it
    where: str


def least_margin(corner: Corner, values: dict[str, float]) -> Margin:
    limit = RAIL_LIMIT * corner.vdd
    found = None
    for latch in LATCHES:
        for level in latch_levels(values, latch, corner.vdd):
            margin = limit - level.deviation
            if found is None or margin < found.volts:
                found = Margin(margin, f"{latch.name} {level.node}")
    return found


def least_over_corners(results: dict[str, dict[str, float]]) -> tuple[Margin, str]:
    found = None
    for name, values in results.items():
        margin = least_margin(CORNERS[name], values)
        if found is None or margin.volts < found[0].volts:
            found = (margin, name)
    return found


# RUN
def run_corner(corner: Corner, template: str, netlist: Path, build_dir: Path, ngspice: spice.Ngspice):
    path = build_dir / corner.name / "retention.sp"
    output = spice.Measurements(tuple(measurement_names()), DONE)
    return ngspice.measure(deck(template, corner, netlist), path, output, corner.name)


# TABLES
def format_table(results: dict[str, dict[str, float]]) -> str:
    lines = [
        f"Worst level in V of each net from {SETTLE * 1e9:g} ns to {STOP * 1e3:g} ms at {TEMP} C, CLK low, D = !Q:",
        "  Q against the held value, n10 to n15 against the rail each stays nearer",
        f"margin: least distance in mV to the {RAIL_LIMIT:.0%} of VDD limit",
    ]
    headings = " ".join(f"{'Q' if node == 'q' else node:>7}" for node in WATCHED)
    header = f"{'flipped':11} {'held':>4} {headings} {'margin':>7}  at"
    for name, values in results.items():
        corner = CORNERS[name]
        limit = RAIL_LIMIT * corner.vdd
        lines += ["", f"{name}, {corner.process}, {corner.vdd:.2f} V", header]
        for latch in LATCHES:
            levels = latch_levels(values, latch, corner.vdd)
            worst = min(levels, key=lambda level: limit - level.deviation)
            lines.append(
                f"{latch.start_set:11} {latch.stored:4d} "
                + " ".join(f"{level.level:7.4f}" for level in levels)
                + f" {(limit - worst.deviation) * 1e3:7.1f}  {worst.node}"
            )
        margin = least_margin(corner, values)
        lines.append(f"least margin {margin.volts * 1e3:.1f} mV ({margin.where})")
    if results:
        margin, name = least_over_corners(results)
        lines += ["", f"least margin over all corners: {margin.volts * 1e3:.1f} mV ({name} {margin.where})"]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Retention of kapri_hqlat_1 at 125 C from upset start states.")
    parser.add_argument("--netlist", choices=sorted(hqlat.NETLISTS), default="schematic")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="repeat for several")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default JOBS or 1)")
    parser.add_argument("--build-dir", type=Path, default=BUILD, help="folder of the runs")
    parser.add_argument("--output", type=Path, help="table file (default retention_NETLIST.txt in the build folder)")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    corners = [CORNERS[name] for name in dict.fromkeys(args.corner or CORNERS)]
    output = args.output or args.build_dir / f"retention_{args.netlist}.txt"

    # SETUP
    try:
        jobs = args.jobs if args.jobs is not None else spice.jobs_from_environment(1)
        if jobs < 1:
            raise BenchError(f"--jobs must be at least 1, not {jobs}")
        netlist = hqlat.netlist(args.netlist).resolve()
        hqlat.check_netlist(netlist)
        ngspice = spice.find_ngspice(args.ngspice, TIMEOUT)
    except BenchError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    template = TEMPLATE.read_text()
    build_dir = args.build_dir / args.netlist

    # SIMULATION
    start = time.monotonic()
    runs = {corner.name: partial(run_corner, corner, template, netlist, build_dir, ngspice) for corner in corners}
    results, errors = spice.run_pool(runs, jobs)
    elapsed = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if errors:
        for error in errors:
            print(f"retention: {error}", file=sys.stderr)
        return 1

    # REPORT
    try:
        table = format_table(results)
        failures = [failure for name, values in results.items() for failure in judge(CORNERS[name], values)]
    except BenchError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    command = shlex.join(["python3", "benches/retention.py", *(sys.argv[1:] if argv is None else argv)])
    output.write_text(f"{command}, run on {date.today().isoformat()}\n\n" + table)
    print(table, end="")
    print(
        f"\n{len(results)} corners in {elapsed:.1f} s with {jobs} jobs,"
        f" {usage.ru_utime + usage.ru_stime:.1f} CPU s in ngspice, table in {output}"
    )

    if failures:
        for failure in failures:
            print(f"retention: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
