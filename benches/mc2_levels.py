#!/usr/bin/env python3
import argparse
import re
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

TEMPLATE = Path(__file__).with_suffix(".sp")
BUILD = REPO / "build" / "benches" / "mc2_levels"
DONE = "mc2_levels done"
HIGH_LIMIT = 0.9  # fraction of VDD
LOW_LIMIT = 0.1
TIMEOUT = 300  # seconds per corner


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("ss_m40", "mos_ss", 1.08, -40),
        Corner("ss_125", "mos_ss", 1.08, 125),
        Corner("tt_25", "mos_tt", 1.2, 25),
    )
}

# MEASUREMENT NAMES
FORMS = {"4T": "y4", "4T swap": "y4s", "6T": "y6"}
LEVELS = ("drive1", "hold1", "drive0", "hold0")
THRESHOLDS = ("vtn0", "vtn5", "vtp0", "vtp5")
OPERATING_POINT = ("y4_dc1", "y4_dc0")
LEVEL_NAMES = tuple(f"{prefix}_{level}" for prefix in FORMS.values() for level in LEVELS)
MEASUREMENTS = THRESHOLDS + OPERATING_POINT + LEVEL_NAMES

# Names are taken as printed, and the whole rest of the line must be the number.
OUTPUT = spice.Measurements(
    MEASUREMENTS,
    DONE,
    line=spice.PLAIN_LINE,
    fold_case=False,
    failures=re.compile(r"^\s*error\b|failed!|aborted|timestep too small", re.IGNORECASE),
)


# DECK
def corner_deck(template: str, corner: Corner) -> str:
    replacements = (
        (r"^\.lib cornerMOSlv\.lib mos_\w+$", f".lib cornerMOSlv.lib {corner.section}"),
        (r"^\.temp \S+$", f".temp {corner.temp:g}"),
        (r"^\.param vdd=\S+$", f".param vdd={corner.vdd:g}"),
    )
    for pattern, line in replacements:
        template, count = re.subn(pattern, line, template, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"deck template: expected one line matching {pattern}, found {count}")
    return template


# OUTPUT PARSING
def parse_output(text: str) -> dict[str, float]:
    return OUTPUT.parse(text)


# JUDGEMENT
def degraded(level: str, volts: float, vdd: float) -> bool:
    if level.endswith("1"):
        return volts < HIGH_LIMIT * vdd
    if level.endswith("0"):
        return volts > LOW_LIMIT * vdd
    raise BenchError(f"no stored value in level name {level}")


def degraded_levels(results: dict[str, dict[str, float]], form: str) -> list[str]:
    found = []
    for name, values in results.items():
        vdd = CORNERS[name].vdd
        for level in LEVELS:
            if degraded(level, values[f"{FORMS[form]}_{level}"], vdd):
                found.append(f"{name} {form} {level}")
    return found


# RUN
def run_corner(corner: Corner, template: str, build_dir: Path, ngspice: spice.Ngspice) -> dict[str, float]:
    deck = corner_deck(template, corner)
    return ngspice.measure(deck, build_dir / corner.name / "mc2_levels.sp", OUTPUT, corner.name)


# TABLE
def level_cell(level: str, volts: float, vdd: float) -> str:
    mark = " *" if degraded(level, volts, vdd) else "  "
    return f"{volts:6.3f} ({volts / vdd:5.3f}){mark}"


def format_table(results: dict[str, dict[str, float]]) -> str:
    lines = [
        "Stored levels in V, fraction of VDD in parentheses",
        "driven: 5 ns after the input edge, held: 100 ns in hold",
        "hold state: In1 = In2 = 0 after a 1, In1 = In2 = 1 after a 0",
        f"* degraded: a 1 below {HIGH_LIMIT} VDD or a 0 above {LOW_LIMIT} VDD",
        "",
        f"{'corner':8} {'VDD':>5} {'T':>5}  {'form':7}  "
        + "  ".join(f"{heading:18}" for heading in ("1 driven", "1 held", "0 driven", "0 held")),
    ]
    for name, values in results.items():
        corner = CORNERS[name]
        for form, prefix in FORMS.items():
            cells = "  ".join(level_cell(level, values[f"{prefix}_{level}"], corner.vdd) for level in LEVELS)
            lines.append(f"{name:8} {corner.vdd:5.2f} {corner.temp:5.0f}  {form:7}  {cells}")

    lines += [
        "",
        "Thresholds at 100 nA x W/L in V (NMOS 0.74/0.13, PMOS 1.12/0.13, |Vsb| 0 and 0.5 V)",
        "and 4T levels at the operating point, a drive without time limit",
        f"{'corner':8} {'Vtn0':>6} {'Vtn5':>6} {'|Vtp0|':>6} {'|Vtp5|':>6}  {'4T 1':18}  {'4T 0':18}",
    ]
    for name, values in results.items():
        vdd = CORNERS[name].vdd
        thresholds = " ".join(f"{values[key]:6.3f}" for key in THRESHOLDS)
        levels = "  ".join(level_cell(key, values[key], vdd) for key in OPERATING_POINT)
        lines.append(f"{name:8} {thresholds}  {levels}")
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Stored levels of the 4T and 6T modified C-element.")
    parser.add_argument("--output", type=Path, default=BUILD / "mc2_levels.txt", help="table file")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="repeat for several")
    parser.add_argument("--jobs", type=int, default=3, help="corners run at once")
    parser.add_argument("--build-dir", type=Path, default=BUILD, help="folder of the corner runs")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    corners = [CORNERS[name] for name in dict.fromkeys(args.corner or CORNERS)]

    # TOOLS AND KIT
    try:
        ngspice = spice.find_ngspice(args.ngspice, TIMEOUT)
    except BenchError as error:
        print(f"mc2_levels: {error}", file=sys.stderr)
        return 1
    template = TEMPLATE.read_text()

    # SIMULATION
    start = time.monotonic()
    runs = {corner.name: partial(run_corner, corner, template, args.build_dir, ngspice) for corner in corners}
    results, errors = spice.run_pool(runs, args.jobs)
    elapsed = time.monotonic() - start
    if errors:
        for error in errors:
            print(f"mc2_levels: {error}", file=sys.stderr)
        return 1

    # REPORT
    table = format_table(results)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"python3 benches/mc2_levels.py, run on {date.today().isoformat()}\n\n" + table)
    print(table, end="")
    print(f"\n{len(corners)} corners in {elapsed:.1f} s, table in {args.output}")

    # The 6T form is the one we build, so a degraded level there fails the bench.
    failing = degraded_levels(results, "6T")
    if failing:
        print("mc2_levels: degraded 6T levels: " + ", ".join(failing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
