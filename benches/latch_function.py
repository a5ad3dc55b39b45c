#!/usr/bin/env python3
import argparse
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))  # the bench runs as a script, outside the package path

from kapri import hqlat, spice
from kapri.characterise import cells as characterised
from kapri.spice import SpiceError as BenchError
from kapri.spice import deviation

CELL = hqlat.CELL
TEMPLATE = Path(__file__).with_suffix(".sp")
BUILD = REPO / "build" / "benches" / "latch_function"
DONE = "latch function done"

PHASE = 2e-9
RAMP = 50e-12
SETTLE = 300e-12  # Q may move this long after a write edge before it is judged
STEP = 10e-12
MAX_STEP = 50e-12
RAIL_LIMIT = 0.1  # fraction of VDD
TIMEOUT = 900  # seconds, a hang guard only


# the two locked corners
CORNERS = {name: characterised.CORNERS[name] for name in ("typ_1p20V_25C", "slow_1p08V_125C")}


# SEQUENCE
# The latch starts transparent with D = 1. Each phase sets CLK and D, and Q is
# judged at its end; a phase with CLK low is judged over its whole length,
# because D must never reach Q through a shut latch.
@dataclass(frozen=True)
class Phase:
    name: str
    clk: int
    d: int
    q: int


PHASES = (
    Phase("start", 1, 1, 1),
    Phase("hold1", 0, 1, 1),
    Phase("write0", 1, 0, 0),
    Phase("hold0", 0, 0, 0),
    Phase("hold0_d1", 0, 1, 0),
    Phase("hold0_d0", 0, 0, 0),
    Phase("hold0_d1_again", 0, 1, 0),
    Phase("write1", 1, 1, 1),
    Phase("hold1_clk", 0, 1, 1),
    Phase("hold1_d0", 0, 0, 1),
    Phase("hold1_d1", 0, 1, 1),
    Phase("hold1_d0_again", 0, 0, 1),
    Phase("write0_again", 1, 0, 0),
)


def check_sequence(phases=PHASES):
    names = [phase.name for phase in phases]
    if len(set(names)) != len(names):
        raise BenchError("a phase name repeats")
    for before, after in zip(phases, phases[1:]):
        if (before.clk, before.d) == (after.clk, after.d):
            raise BenchError(f"phase {after.name} changes no input")
        if after.clk and after.q != after.d:
            raise BenchError(f"phase {after.name}: a transparent latch must pass D")
        if not after.clk and after.q != before.q:
            raise BenchError(f"phase {after.name}: a shut latch must keep Q")


def measurement_names(phases=PHASES):
    names = []
    for phase in phases:
        names.append(f"end_{phase.name}")
        if not phase.clk:
            names.append(f"worst_{phase.name}")
    return names


# DECK
def number(value):
    return f"{value:.6g}"


def waves(vdd, phases=PHASES):
    points = {"d": [(0.0, phases[0].d)], "clk": [(0.0, phases[0].clk)]}
    for index, (before, after) in enumerate(zip(phases, phases[1:]), 1):
        start = index * PHASE
        for pin in points:
            old, new = getattr(before, pin), getattr(after, pin)
            if old != new:
                points[pin] += [(start, old), (start + RAMP, new)]
    return {pin: " ".join(f"{number(t)} {number(level * vdd)}" for t, level in wave) for pin, wave in points.items()}


def measurements(phases=PHASES):
    lines = []
    for index, phase in enumerate(phases):
        start, end = index * PHASE, (index + 1) * PHASE
        lines.append(f"meas tran end_{phase.name} find v(q) at={number(end)}")
        if not phase.clk:
            # a hold entered from a write is judged once the write edge has passed
            first = start + SETTLE if phases[index - 1].clk else start
            extreme = "min" if phase.q else "max"
            lines.append(f"meas tran worst_{phase.name} {extreme} v(q) from={number(first)} to={number(end)}")
    return "\n".join(lines)


def deck(template, corner, netlist):
    wave = waves(corner.vdd)
    fields = {
        "section": f"mos_{corner.process}",
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:g}",
        "netlist": str(netlist),
        "d_wave": wave["d"],
        "clk_wave": wave["clk"],
        "step": number(STEP),
        "stop": number(len(PHASES) * PHASE),
        "max_step": number(MAX_STEP),
        "measurements": measurements(),
    }
    return spice.fill(template, fields)


# JUDGEMENT
def judge(corner, values, phases=PHASES):
    """Failures, and the least margin in V with the measurement that sets it."""
    limit = RAIL_LIMIT * corner.vdd
    failures, margin = [], None
    for phase in phases:
        for name in measurement_names([phase]):
            if name not in values:
                raise BenchError(f"measurement {name} is missing")
            distance = deviation(values[name], phase.q, corner.vdd)
            if distance > limit:
                failures.append(f"{corner.name} {phase.name}: Q at {values[name]:.3f} V ({name}), "
                                f"expected {phase.q}")
            if margin is None or limit - distance < margin[0]:
                margin = (limit - distance, name)
    return failures, margin


# RUN
def run_corner(corner, template, netlist, build_dir, ngspice):
    path = build_dir / corner.name / "latch_function.sp"
    output = spice.Measurements(tuple(measurement_names()), DONE)
    return ngspice.measure(deck(template, corner, netlist), path, output, f"{CELL} {corner.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Functional testbench of kapri_hqlat_1 at the locked corners.")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="repeat for several")
    parser.add_argument("--netlist", default="extracted",
                        help=f"schematic, extracted (the default) or the path of a netlist of {CELL}")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default JOBS or 1)")
    parser.add_argument("--build-dir", type=Path, default=BUILD, help="folder of the runs")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    corners = [CORNERS[name] for name in dict.fromkeys(args.corner or CORNERS)]

    # SETUP
    try:
        check_sequence()
        jobs = args.jobs if args.jobs is not None else spice.jobs_from_environment(1)
        if jobs < 1:
            raise BenchError(f"--jobs must be at least 1, not {jobs}")
        netlist = Path(hqlat.NETLISTS.get(args.netlist, args.netlist)).resolve()
        hqlat.check_netlist(netlist)
        ngspice = spice.find_ngspice(args.ngspice, TIMEOUT)
    except BenchError as error:
        print(f"latch_function: {error}", file=sys.stderr)
        return 1
    template = TEMPLATE.read_text()

    # SIMULATION
    start = time.monotonic()
    runs = {corner.name: partial(run_corner, corner, template, netlist, args.build_dir, ngspice) for corner in corners}
    results, errors = spice.run_pool(runs, jobs)
    for error in errors:
        print(f"latch_function: {error}", file=sys.stderr)

    # VERDICT
    failures = []
    print(f"{CELL} from {netlist}: Q judged in {len(PHASES)} phases of {PHASE * 1e9:g} ns")
    for corner in corners:
        if corner.name not in results:
            continue
        try:
            found, margin = judge(corner, results[corner.name])
        except BenchError as error:
            failures.append(f"{corner.name}: {error}")
            continue
        failures += found
        print(f"  {corner.name:16} least margin {margin[0] * 1e3:6.1f} mV at {margin[1]}")
    print(f"{len(runs)} runs in {time.monotonic() - start:.1f} s")
    for failure in failures:
        print(f"latch_function: {failure}", file=sys.stderr)
    return 1 if failures or errors else 0


if __name__ == "__main__":
    sys.exit(main())
