import argparse
import re
from pathlib import Path

from kapri.characterise import constraint, search
from kapri.characterise.cells import CELLS, CORNERS

CELL = CELLS["kapri_hqlat_1"]
VDD = CORNERS["typ_1p20V_25C"].vdd
# largest error in V of the straight line between two kept samples
COARSE = 0.1  # a whole table, for the replay
FINE = 0.005  # single runs, for the settling tests
NODE_LINE = re.compile(r"^\S+\s+-?[\d.e+-]+$")


def simplified(times, vectors, first, last, keep, tolerance):
    """Douglas-Peucker over every vector at once."""
    worst, where = 0.0, None
    for index in range(first + 1, last):
        share = (times[index] - times[first]) / (times[last] - times[first])
        for values in vectors:
            error = abs(values[first] + share * (values[last] - values[first]) - values[index])
            if error > worst:
                worst, where = error, index
    if where is not None and worst > tolerance:
        keep.add(where)
        simplified(times, vectors, first, where, keep, tolerance)
        simplified(times, vectors, where, last, keep, tolerance)


def crossings(times, vectors):
    """The two samples either side of the first 50% crossing, each way, of D and CLK."""
    keep = set()
    for values in vectors[:2]:
        for rising in (True, False):
            for index in range(1, len(times)):
                before, now = values[index - 1], values[index]
                if (before < VDD / 2 <= now) if rising else (before > VDD / 2 >= now):
                    keep.update((index - 1, index))
                    break
    return keep


def deciding(times, values, old, new):
    """The samples that decide constraint.settle: the arrival, the one before it and the worst after it."""
    progress = [(value - old * VDD) / ((new - old) * VDD) for value in values]
    arrived = next((index for index, share in enumerate(progress) if share >= 1 - constraint.LIMIT), None)
    if arrived is None:
        return {max(range(len(times)), key=lambda index: progress[index])}
    worst = min(range(arrived, len(times)), key=lambda index: progress[index])
    return {max(arrived - 1, 0), arrived, worst}


def verdict(times, values, old, new, fallback):
    result = constraint.settle(times, values, old * VDD, new * VDD, fallback=fallback)
    return result.passed, result.excursion > constraint.LIMIT


def shorten(table, source, target, tolerance, exact):
    """Keep the samples of a run that a straight line between them cannot stand for.

    Each net also keeps the samples that decide its verdict, always where exact is set and
    otherwise only where its verdict would change without them.
    """
    nets = search.judged(CELL, table.captured)
    times, vectors = constraint.read_vectors(source, 2 + len(nets))
    keep = {0, len(times) - 1} | crossings(times, vectors)
    simplified(times, vectors, 0, len(times) - 1, keep, tolerance)
    for (_, old, new, fallback), values in zip(nets, vectors[2:]):
        kept = sorted(keep)
        if exact or verdict(times, values, old, new, fallback) != verdict(
                [times[index] for index in kept], [values[index] for index in kept], old, new, fallback):
            keep |= deciding(times, values, old, new)

    names = ["v(d)", "v(clk)"] + [net[0] for net in nets]
    lines = ["# time_ps " + " ".join(names) + " in mV"]
    for index in sorted(keep):
        fields = [f"{times[index] * 1e12:.4f}"] + [f"{values[index] * 1e3:.1f}" for values in vectors]
        lines.append(" ".join(field.rstrip("0").rstrip(".") for field in fields))
    target.write_text("\n".join(lines) + "\n")


def short_output(text):
    """ngspice's output without the operating point that every run lists."""
    lines, listing = [], False
    for line in text.splitlines():
        if line.startswith("Initial Transient Solution"):
            listing = True
            continue
        if listing and (NODE_LINE.match(line) or line.startswith(("----", "Node")) or not line.strip()):
            continue
        listing = False
        if not line.startswith((" Reference value", "No. of Data Rows")):
            lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shorten the recorded runs of one latch search table.")
    parser.add_argument("source", type=Path, help="the table's folder under build/characterise")
    parser.add_argument("target", type=Path)
    parser.add_argument("runs", nargs="*", help="runs to keep finely (default: the whole table, coarsely)")
    args = parser.parse_args(argv)
    table = next(table for table in search.TABLES if table.name == args.source.name)
    args.target.mkdir(parents=True, exist_ok=True)
    if args.runs:
        for run in args.runs:
            shorten(table, args.source / run, args.target / f"{table.name}_{run}.txt", FINE, exact=True)
        return
    (args.target / "ngspice.out").write_text(short_output((args.source / "ngspice.out").read_text()))
    for path in sorted(args.source.glob("run_*")):
        shorten(table, path, args.target / f"{path.name}.txt", COARSE, exact=False)


if __name__ == "__main__":
    main()
