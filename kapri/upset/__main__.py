"""Command line of the node-upset checker: one model, the paper models against the paper's results, or the benchmark."""

import argparse
import resource
import sys
import time
from math import comb
from pathlib import Path

from . import benchmark, report
from .checker import CHANGED, Checker, check, check_state, order_changes
from .circuit import ModelError
from .judge import judge, read_rows
from .modelfile import read
from .netlist import read_netlist
from .recognise import compare, fold, recognise, stored_states

ROOT = Path(__file__).resolve().parents[2]
MODELS = ROOT / "tests" / "cases" / "upset"
PAPER_RESULTS = ROOT / "tests" / "fixtures" / "hqnut_paper_results.toml"
FIVE_NODE_EXAMPLE = ("n1", "n2", "n8", "n11", "n12")   # HQNUT paper Section 3.2
FIGURES = ("shlr_snu_failures", "shlr_dnu_failures", "hqnut_failures", "hqnut_five_node_example_fails")


def load(path, sizes):
    circuit = read(path)
    results = check(circuit, sizes)
    for result in results:
        if not (result.settled and result.holds):
            raise ModelError(f"{path}: the stored state {result.stored} does not hold without an upset")
    return circuit, results


def reverse_lines(circuit, sizes):
    return report.order_lines(order_changes(circuit, circuit.nodes[::-1], sizes), "reverse node order")


def failures(result, sizes):
    return sum(tally.failed for tally in result.tallies if tally.size in sizes)


def model_figures(shlr_results, hqnut_results, example):
    """SHLR in the paper's stored state (as written), HQNUT over both stored values, the five-node set as written."""
    sizes = (1, 2, 3, 4)
    return dict(zip(FIGURES, (
        failures(shlr_results[0], (1,)),
        failures(shlr_results[0], (2,)),
        sum(failures(result, sizes) for result in hqnut_results),
        1 if example.verdict == CHANGED else 0,
    ), strict=True))


def command_models(arguments):
    sizes = (1, 2, 3, 4)
    rows = read_rows(arguments.limits, "upset_models", FIGURES)
    shlr_path = arguments.models / "shlr.txt"
    hqnut_path = arguments.models / "hqnut.txt"
    shlr, shlr_results = load(shlr_path, sizes)
    hqnut, hqnut_results = load(hqnut_path, sizes)
    example = Checker(hqnut).run_named(FIVE_NODE_EXAMPLE)
    other = Checker(hqnut.complement()).run_named(FIVE_NODE_EXAMPLE)

    lines = report.summary(shlr, shlr_results, shlr_path) + [""] + reverse_lines(shlr, sizes) + [""]
    lines += report.summary(hqnut, hqnut_results, hqnut_path) + [""] + reverse_lines(hqnut, sizes) + [""]
    lines.append(f"five-node set {report.brackets(FIVE_NODE_EXAMPLE)}: {example.verdict} with stored "
                 f"{hqnut_results[0].stored}, {other.verdict} with stored {hqnut_results[1].stored}")
    # the figures are the only "name = number" lines, so scripts can pick them out
    print("\n".join(line.replace("=", ":") for line in lines))
    print()

    figures = model_figures(shlr_results, hqnut_results, example)
    for name, value in figures.items():
        print(f"{name} = {value}")
    lines, met = judge(figures, rows)
    print()
    print(f"locked rows of {arguments.limits}")
    print("\n".join(f"  {line}" for line in lines))
    return 0 if met else 1


def command_check(arguments):
    sizes = tuple(range(1, arguments.largest + 1))
    circuit = read(arguments.model)
    results = check(circuit, sizes)
    lines = report.summary(circuit, results, arguments.model)
    if arguments.reverse:
        lines += [""] + reverse_lines(circuit, sizes)
    print("\n".join(lines))
    return 0 if all(result.settled and result.holds for result in results) else 1


def levels(pairs, option):
    """PIN=LEVEL arguments as a dictionary."""
    result = {}
    for pair in pairs or []:
        pin, _, level = pair.partition("=")
        if not pin or level not in ("0", "1") or pin in result:
            raise ModelError(f"{option} {pair}: give PIN=0 or PIN=1, each pin once")
        result[pin] = int(level)
    return result


def drawn_states(arguments):
    drawn = recognise(read_netlist(arguments.netlist, arguments.cell), arguments.supply, arguments.ground)
    held = levels(arguments.hold, "--hold")
    states = stored_states(drawn, held, levels(arguments.write, "--write") or None)
    return drawn, states


def failing_sets(results, nodes):
    """Failing sets by stored value and node names in the order of nodes."""
    position = {node: i for i, node in enumerate(nodes)}
    return {(tally.stored, tuple(sorted(outcome.flipped, key=position.get))): outcome.verdict
            for result in results for tally in result.tallies for outcome in tally.failing}


def failed_runs(results, sizes):
    """Failing sets, and one more for each stored state that does not hold without an upset."""
    return sum(failures(result, sizes) + (not (result.settled and result.holds)) for result in results)


def command_netlist(arguments):
    sizes = tuple(range(1, arguments.largest + 1))
    drawn, states = drawn_states(arguments)
    lines = report.drawn_lines(drawn, arguments.netlist) + [""]

    results = [check_state(state, sizes, decay=True) for state in states]
    lines += report.summary(states[0], results, arguments.netlist)
    count = failed_runs(results, sizes)
    if arguments.reverse:
        order = states[0].nodes[::-1]
        behind = [check_state(state.reordered(order), sizes, decay=True) for state in states]
        lines += [""] + report.summary(states[0].reordered(order), behind, arguments.netlist, "reverse node order")
        count += failed_runs(behind, sizes)
        ahead, reverse = failing_sets(results, states[0].nodes), failing_sets(behind, states[0].nodes)
        changes = [(stored, names, ahead.get((stored, names), "tolerated"), reverse.get((stored, names), "tolerated"))
                   for stored, names in sorted(set(ahead) | set(reverse))
                   if ahead.get((stored, names)) != reverse.get((stored, names))]
        lines += [""] + report.order_lines(changes, "reverse node order")
    print("\n".join(line.replace("=", ":") for line in lines))
    print()
    print(f"failures = {count}")
    return 0


def command_compare(arguments):
    sizes = tuple(range(1, arguments.largest + 1))
    drawn, states = drawn_states(arguments)
    folded = [fold(state) for state in states]
    names = folded[0][1]
    model = read(arguments.model)
    rename = renames(arguments.rename)
    rows, differing = compare([circuit for circuit, _ in folded], model, rename, sizes)
    lines = [
        f"{drawn.cell} ({arguments.netlist}) folded: {', '.join(names) or 'no node'} taken as modified C-elements, "
        f"{len(folded[0][0].nodes)} nodes",
        f"against model {model.name} ({arguments.model}), sets of its {len(model.upset_nodes())} upset nodes, "
        "stored values named by the model's outputs",
        "",
    ]
    lines += report.comparison_lines(rows, differing)
    print("\n".join(line.replace("=", ":") for line in lines))
    return 1 if differing else 0


def renames(pairs):
    """DRAWN=MODEL node names."""
    result = {}
    for pair in pairs or []:
        drawn, _, model = pair.partition("=")
        if not drawn or not model or drawn in result:
            raise ModelError(f"--rename {pair}: give DRAWN=MODEL, each drawn node once")
        result[drawn] = model
    return result


def command_benchmark(arguments):
    circuit = benchmark.synthetic(arguments.modules)
    nodes = len(circuit.upset_nodes())
    print(f"synthetic circuit: {nodes} nodes, one core")
    if arguments.all:
        start = time.process_time()
        results = check(circuit)
        seconds = time.process_time() - start
        sets = sum(tally.tried for result in results for tally in result.tallies)
        print(f"every set of one to four nodes, both stored values: {sets} sets in {seconds:.1f} s CPU")
        print(f"peak memory: {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.0f} MB")
        return 0
    projected = 0.0
    for size in (1, 2, 3, 4):
        sets, seconds, rate = benchmark.sets_per_second(circuit, size, arguments.sets)
        projected += 2 * comb(nodes, size) / rate
        print(f"size {size}: {sets} of {comb(nodes, size)} sets in {seconds:.2f} s CPU, {rate:.0f} sets/s")
    print(f"every set of one to four nodes, both stored values: {projected:.0f} s CPU projected")
    print(f"peak memory: {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.0f} MB")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kapri.upset")
    commands = parser.add_subparsers(dest="command", required=True)
    models = commands.add_parser("models", help="SHLR and HQNUT models judged on the paper's results")
    models.add_argument("--models", type=Path, default=MODELS)
    models.add_argument("--limits", type=Path, default=PAPER_RESULTS,
                        help="spec rows that judge the figures (default: the locked table of paper results)")
    one = commands.add_parser("check", help="every set of one model")
    one.add_argument("model", type=Path)
    one.add_argument("--largest", type=int, default=4, choices=(1, 2, 3, 4, 5), help="largest set size")
    one.add_argument("--reverse", action="store_true", help="also report verdicts that change in reverse node order")
    for name, text in (("netlist", "every set of a drawn cell, read from a flat SPICE netlist"),
                       ("compare", "a drawn cell, folded, against a hand model, set by set")):
        drawn = commands.add_parser(name, help=text)
        drawn.add_argument("netlist", type=Path)
        drawn.add_argument("--cell", required=True)
        drawn.add_argument("--hold", action="append", metavar="PIN=LEVEL", help="a held input; the rest are data")
        drawn.add_argument("--write", action="append", metavar="PIN=LEVEL",
                           help="a held input while writing (default: the level opposite to its hold)")
        drawn.add_argument("--supply", default="VDD")
        drawn.add_argument("--ground", default="VSS")
        if name == "netlist":
            drawn.add_argument("--largest", type=int, default=4, choices=(1, 2, 3, 4, 5), help="largest set size")
            drawn.add_argument("--reverse", action="store_true", help="also check in reverse node order")
        else:
            drawn.add_argument("--model", type=Path, required=True)
            drawn.add_argument("--rename", action="append", metavar="DRAWN=MODEL", help="a node named otherwise")
            drawn.add_argument("--largest", type=int, default=5, choices=(1, 2, 3, 4, 5), help="largest set size")
    timing = commands.add_parser("benchmark", help="sets per second on the synthetic circuit")
    timing.add_argument("--modules", type=int, default=15)
    timing.add_argument("--sets", type=int, default=20000, help="sets of each size")
    timing.add_argument("--all", action="store_true", help="check every set of one to four nodes instead")
    arguments = parser.parse_args(argv)
    handler = {"models": command_models, "check": command_check, "netlist": command_netlist,
               "compare": command_compare, "benchmark": command_benchmark}[arguments.command]
    try:
        return handler(arguments)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
