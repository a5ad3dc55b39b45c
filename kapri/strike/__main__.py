"""Command line of the strike benches: critical charge and the fixed node sets."""

import argparse
import os
import shlex
import sys
from datetime import date
from pathlib import Path

from kapri import hqlat, spice
from kapri.spice import SpiceError

from . import bench, report, sets
from .deck import checked_vdd, own_header

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "strike"


def setting(arguments, name: str) -> bench.Setting:
    folder = (arguments.dir or BUILD / name / arguments.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = arguments.header
    if header is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SpiceError("PDK_ROOT is not set")
        header = own_header(arguments.corner, pdk_root, folder / "header.spice")
    vdd = checked_vdd(arguments.corner, header)
    spice.check_subckt(arguments.netlist, hqlat.CELL, hqlat.PORTS)
    jobs = arguments.jobs if arguments.jobs is not None else spice.jobs_from_environment(os.cpu_count() or 1)
    if jobs < 1:
        raise SpiceError(f"--jobs must be at least 1, not {jobs}")
    ngspice = spice.find_ngspice(arguments.ngspice, bench.TIMEOUT)
    return bench.Setting(arguments.corner, vdd, header.resolve(), arguments.netlist.resolve(), folder, jobs, ngspice)


def heading(arguments, argv) -> str:
    command = shlex.join(["python3", "-m", "kapri.strike", *(sys.argv[1:] if argv is None else argv)])
    return f"{command}, run on {date.today().isoformat()}\n\n"


def publish(arguments, argv, where, name: str, lines: list, done: str, figures: dict, problems: list) -> int:
    """The table to its file and to the output, then the figures; problems go to stderr and fail the run."""
    text = "\n".join(lines) + "\n"
    (where.folder / f"{name}_{arguments.corner}.txt").write_text(heading(arguments, argv) + text)
    print(text)
    print(f"{done}, table in {where.folder}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    for problem in problems:
        print(f"{name}: {problem}", file=sys.stderr)
    return 1 if problems else 0


def timing(where, start: float, cpu: float) -> str:
    return f"in {bench.clock() - start:.1f} s with {where.jobs} jobs, {bench.cpu_seconds() - cpu:.1f} CPU s in ngspice"


def command_qcrit(arguments, argv):
    where = setting(arguments, "qcrit")
    every, _, _ = bench.checker_states(where.netlist)
    start, cpu = bench.clock(), bench.cpu_seconds()
    kit = arguments.dfrbp.resolve() if arguments.dfrbp else None
    nodes = tuple(every) if arguments.every_node else bench.nodes_at(arguments.corner, every)
    results = bench.measure_qcrit(where, nodes, kit, not arguments.dfrbp_only)
    source = str(kit) if kit else "the kit's SPICE netlist"
    lines = report.qcrit_table(results, where) + ["", f"sg13g2_dfrbp_1 from {source}"]
    figures, problems = report.qcrit_figures(results)
    done = f"{sum(len(found) for found in results.values())} searches {timing(where, start, cpu)}"
    return publish(arguments, argv, where, "qcrit", lines, done, figures, problems)


def command_sets(arguments, argv):
    where = setting(arguments, "sets")
    start, cpu = bench.clock(), bench.cpu_seconds()
    outcome = sets.measure(where, arguments.charge)
    done = f"{len(outcome.runs)} strikes {timing(where, start, cpu)}"
    return publish(arguments, argv, where, "sets", report.sets_table(outcome, where), done,
                   report.sets_figures(outcome), outcome.problems)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kapri.strike")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("qcrit", "critical charge of every node, kapri_hqlat_1 and sg13g2_dfrbp_1"),
                       ("sets", "the fixed node sets of kapri_hqlat_1 struck at one charge")):
        one = commands.add_parser(name, help=text)
        one.add_argument("netlist", type=Path, help="the extracted kapri_hqlat_1")
        one.add_argument("--corner", required=True)
        one.add_argument("--header", type=Path, help="models, temperature and vdd (signoff's $SIGNOFF_HEADER)")
        one.add_argument("--dir", type=Path, help="folder of the runs")
        one.add_argument("--jobs", type=int, help="ngspice processes at once (default JOBS or the cores)")
        one.add_argument("--ngspice", default="ngspice")
        if name == "qcrit":
            one.add_argument("--dfrbp", type=Path, help="netlist of sg13g2_dfrbp_1 (default: the kit's SPICE netlist)")
            one.add_argument("--dfrbp-only", action="store_true", help="sg13g2_dfrbp_1 alone, without the latch")
            one.add_argument("--every-node", action="store_true",
                             help="every upset node of the latch at any corner (default: the paper's sixteen at slow)")
        if name == "sets":
            one.add_argument("--charge", type=float, default=sets.CHARGE, help="charge of each struck node, fC")
    arguments = parser.parse_args(argv)
    handler = {"qcrit": command_qcrit, "sets": command_sets}[arguments.command]
    try:
        return handler(arguments, argv)
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
