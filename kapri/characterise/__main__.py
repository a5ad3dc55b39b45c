import argparse
import os
import sys
import time
from pathlib import Path

from .. import spice
from . import liberty, run
from .cells import CELLS, CORNERS


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m kapri.characterise")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: every corner")
    parser.add_argument("--cell", action="append", choices=sorted(CELLS), help="default: every cell")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("lef"))
    parser.add_argument("--build", type=Path, default=Path("build/characterise"))
    parser.add_argument("-o", "--output", type=Path, default=Path("build/lib"))
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default JOBS or one a core)")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    corners = args.corner or list(CORNERS)
    cells = args.cell or list(CELLS)
    started = time.monotonic()
    seconds = {}
    try:
        if args.jobs is None:
            args.jobs = spice.jobs_from_environment(os.cpu_count() or 1)
        ngspice = spice.find_ngspice(args.ngspice, run.TIMEOUT)
        libraries = run.characterise(cells, corners, args.netlists, args.lef, args.build, ngspice, args.jobs, seconds)
    except spice.SpiceError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    run.save(libraries, args.build / "results.json")
    args.output.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = args.output / f"kapri_{corner}.lib"
        path.write_text(liberty.write_library(CORNERS[corner], libraries[corner], cells))
        print(f"wrote {path}")
    table = run.time_table(seconds)
    (args.build / "times.txt").write_text(table)
    print("ngspice seconds, one thread a process:")
    print(table, end="")
    print(f"characterised {len(cells)} cells at {len(corners)} corners in {time.monotonic() - started:.0f} s with {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
