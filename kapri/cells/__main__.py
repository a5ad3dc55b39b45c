import argparse
import importlib
import sys
from pathlib import Path

from kapri.cells import CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kapri.cells", description="Write the GDS of each cell.")
    parser.add_argument("-o", "--outdir", default="build/gds", help="output folder (default: build/gds)")
    parser.add_argument("cells", nargs="*", help=f"cells to build (default: all of {', '.join(CELLS)})")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}")
    for name in args.cells or CELLS:
        generator = importlib.import_module(f"kapri.cells.{name}")
        path = generator.build(Path(args.outdir) / f"{name}.gds")
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
