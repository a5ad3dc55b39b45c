import argparse
import json
import os
import sys
from dataclasses import replace
from functools import partial
from pathlib import Path

from .. import spice
from . import run, search
from .cells import CELLS, CORNERS

CELL = "kapri_hqlat_1"
SETUP = [table for table in search.TABLES if table.kind.name == "setup_falling"]


def slews_text(slews) -> str:
    return "/".join("-" if slew is None else f"{slew:g}" for slew in slews)


def settled_at(point) -> list:
    """Nets that did not settle in the run at the point's own separation."""
    runs = [item for item in point.runs if abs(item.separation - point.value) <= search.SEPARATION_TOLERANCE
            and not item.failed]
    if not runs:
        raise search.ConstraintError(f"no passing run at {point.value} s")
    return list(runs[-1].late)


def compare(every, q_only):
    """Lines of the study for one corner: {table name: [Point]} by both criteria."""
    lines = [f"{'table':20} {'slews (ns)':>14} {'every node':>11} {'Q alone':>9} {'more':>7}  not settled at the Q-alone setup"]
    for table in SETUP:
        for whole, alone in zip(every[table.name], q_only[table.name]):
            late = settled_at(alone)
            lines.append(f"{table.name:20} {slews_text(whole.slews):>14} {whole.value * 1e12:9.1f}ps {alone.value * 1e12:7.1f}ps "
                         f"{(whole.value - alone.value) * 1e12:5.1f}ps  {' '.join(late) or 'none'}")
    return lines


def q_settled_nodes_not(points):
    """Runs in which Q settled and some storage node did not, as (separation, nets)."""
    return [(item.separation, item.late) for point in points for item in point.runs if item.late and "q" not in item.late]


def recorded(results: dict, corner_name: str) -> list:
    """Lines for the runs of every table of the characterisation in which Q settled and a storage node did not."""
    try:
        searches = results[corner_name][CELL]["searches"]
    except (KeyError, TypeError):
        raise search.ConstraintError(f"the characterisation results hold no searches of {CELL} at {corner_name}") from None
    lines = []
    for table in search.TABLES:
        if table.name not in searches:
            raise search.ConstraintError(f"the characterisation results hold no {table.name} at {corner_name}")
        for point in searches[table.name]:
            for item in point["runs"]:
                if item["late"] and "q" not in item["late"]:
                    lines.append(f"  {table.name} at {slews_text(point['slews'])} ns: Q settled, a storage node did not, "
                                 f"at {item['separation_ns'] * 1e3:.1f} ps ({' '.join(item['late'])})")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m kapri.characterise.study",
                                     description="setup of the latch by every storage node and by Q alone")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), required=True)
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--build", type=Path, default=Path("build/study"))
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--results", type=Path, default=Path("build/characterise/results.json"),
                        help="the characterisation's record, whose other tables are read for the same question")
    args = parser.parse_args(argv)

    cell = CELLS[CELL]
    netlist = (args.netlists / f"{CELL}.spice").resolve()
    try:
        if not netlist.is_file():
            raise run.CharacteriseError(f"{netlist} not found; run signoff extract first")
        jobs = args.jobs or spice.jobs_from_environment(os.cpu_count() or 1)
        ngspice = spice.find_ngspice("ngspice", run.TIMEOUT)
        runs = {}
        for corner_name in args.corner:
            corner = CORNERS[corner_name]
            for table in SETUP:
                for criterion, used in (("every", table), ("q", replace(table, q_only=True))):
                    folder = args.build / corner_name / f"{table.name}_{criterion}"
                    runs[(corner_name, table.name, criterion)] = partial(run.run_table, ngspice, cell, corner, netlist, folder, used)
        results, errors = spice.run_pool(runs, jobs)
        if errors:
            raise run.CharacteriseError("\n".join(errors))
        try:
            characterised = json.loads(args.results.read_text())
        except (OSError, ValueError) as error:
            raise search.ConstraintError(f"{args.results}: cannot be read ({error})") from None
        lines = []
        for corner_name in args.corner:
            every = {table.name: results[(corner_name, table.name, "every")] for table in SETUP}
            alone = {table.name: results[(corner_name, table.name, "q")] for table in SETUP}
            lines += [corner_name] + compare(every, alone)
            for table in SETUP:
                found = q_settled_nodes_not(every[table.name])
                lines += [f"  {table.name}: Q settled, a storage node did not, at {separation * 1e12:.1f} ps ({' '.join(nets)})"
                          for separation, nets in found]
            lines.append(f"{corner_name}, the characterisation's own runs")
            lines += recorded(characterised, corner_name) or ["  none in which Q settled and a storage node did not"]
            lines.append("")
    except (spice.SpiceError, search.ConstraintError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines)
    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "setup.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
