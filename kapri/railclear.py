"""Metal2 and Via1 of a row cell keep clear of the power grid's via stacks on the rails."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from kapri import lef
from kapri.pcells import rules, template

# The platform's power grid joins the Metal1 rails to the TopMetal1 straps with a via stack at every
# crossing, whose Metal2 pad is 0.29 um high on the rail centre and 1.84 um wide at any x. The pad
# runs over 1 um, so a wide Metal2 beside it needs M2.e rather than M2.b; the band takes M2.e for all.
GRID_PAD_HALF = 145
CLEARANCE = GRID_PAD_HALF + rules.M2_WIDE_SPACE


class RailError(Exception):
    pass


def read(path):
    path = Path(path)
    try:
        drawing = lef.Drawing(path, path.stem)
    except lef.LefError as error:
        raise RailError(str(error)) from None
    layout, top = drawing.layout, drawing.top
    boundary = layout.find_layer(*rules.PR_BOUNDARY)
    if boundary is None or top.bbox_per_layer(boundary).empty():
        raise RailError(f"{path}: {path.stem} has no prBoundary")
    if top.bbox_per_layer(boundary).height() != template.HEIGHT:
        raise RailError(f"{path}: {path.stem} is not {template.HEIGHT / 1000} um high")
    return layout, top


def intrusions(path):
    """Metal2 and Via1 boxes (nm) that come within the clearance of a rail centre."""
    layout, top = read(path)
    scale = db.ICplxTrans(layout.dbu / 0.001)
    found = []
    for spec in (rules.METAL2, rules.VIA1):
        index = layout.find_layer(*spec)
        if index is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(index)).transformed(scale).merged()
        for yc in template.rail_centres():
            band = db.Region(db.Box(-10**7, yc - CLEARANCE, 10**7, yc + CLEARANCE))
            for polygon in (shapes & band).each():
                found.append((spec, yc, polygon.bbox()))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kapri.railclear",
                                     description="Check that no Metal2 or Via1 of a cell lies where the power grid "
                                                 f"puts its via stacks ({CLEARANCE / 1000} um from a rail centre).")
    parser.add_argument("gds", nargs="+", help="cell layouts, one top cell named as the file")
    args = parser.parse_args(argv)
    failed = errors = 0
    for path in args.gds:
        try:
            found = intrusions(path)
        except RailError as error:
            print(f"error: {error}")
            errors += 1
            continue
        for spec, yc, box in found:
            print(f"{Path(path).stem}: layer {spec[0]}/{spec[1]} at {box.left / 1000},{box.bottom / 1000} to "
                  f"{box.right / 1000},{box.top / 1000} is within {CLEARANCE / 1000} um of the rail at {yc / 1000}")
        failed += bool(found)
    print(f"rail clearance: {len(args.gds)} cells, {failed} with Metal2 or Via1 in a rail band, {errors} not read")
    return 1 if failed or errors else 0


if __name__ == "__main__":
    sys.exit(main())
