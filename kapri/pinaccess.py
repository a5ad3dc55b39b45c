import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kapri import lef
from kapri.lef import um

# TRACKS
PITCH = 420  # vertical Metal2 tracks from die x = 0
OFFSETS = tuple(range(0, PITCH, math.gcd(PITCH, lef.SITE_WIDTH)))
GRID = 5  # y step of the search

# RULES IN NM
VIA_SIZE = 190  # V1.a
VIA_SPACE = 220  # V1.b
VIA_ENCLOSURE = 10  # V1.c
VIA_ENDCAP = 50  # V1.c1
WIRE_WIDTH = 200  # M2.a, the router's wire on the track
WIRE_SPACE = 210  # M2.b
WIRE_ENDCAP = 50  # M2.c1

POWER = {"VDD", "VSS"}

USAGE = "python3 -m kapri.pinaccess GDS... [--schematics DIR]"

EPILOG = f"""\
Every signal pin of every cell must offer a Via1 landing under a Metal2 track
at each of the offsets t = {' '.join(um(offset) for offset in OFFSETS)} um,
the tracks lying at x = t + k * {um(PITCH)} um in the cell's own frame. The top
cell is the GDS file's stem. With --schematics the ports of DIR/CELL.spice
(*.PININFO) must match the labelled pin shapes. The exit status is 0 only when
every cell was read and every (pin, offset) pair passes."""


class PinAccessError(Exception):
    pass


def where(box):
    return f"({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)})"


# Corner to corner the gap is Euclidean, as a DRC space check measures it.
def squared_gap(first, second):
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return dx * dx + dy * dy


# CELL

@dataclass
class Cell:
    name: str
    path: Path
    boundary: db.Box
    pins: dict  # signal pin name to its 8/2 shapes
    power: list
    metal2: list
    via1: list
    internal: list  # labels on no pin shape


def rectangles(drawing, layer):
    found = []
    for polygon in drawing.region(layer).each():
        if polygon.is_box():
            found.append(polygon.bbox())
            continue
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise PinAccessError(f"{drawing.path}: the {layer} shape at {where(polygon.bbox())} is not Manhattan, "
                                     "and the spacing is measured on rectangles only")
            found.append(piece.bbox())
    return found


def read_pins(drawing):
    shapes = drawing.region("Metal1.pin")
    if bare := list((shapes - drawing.region("Metal1")).each()):
        raise PinAccessError(f"{drawing.path}: the pin shape (8/2) at {where(bare[0].bbox())} has no Metal1 under it")

    pieces = list(shapes.merged().each())
    names = [set() for _ in pieces]
    internal = []
    for text, x, y in drawing.labels("Metal1.text"):
        hits = [number for number, piece in enumerate(pieces) if piece.inside(db.Point(x, y))]
        if not hits:
            internal.append((text, x, y))
        for number in hits:
            names[number].add(text)

    pins = {}
    for piece, found in zip(pieces, names):
        if not found:
            raise PinAccessError(f"{drawing.path}: the pin shape at {where(piece.bbox())} carries no label (8/25)")
        if len(found) > 1:
            raise PinAccessError(f"{drawing.path}: the pin shape at {where(piece.bbox())} carries the labels {' and '.join(sorted(found))}")
        pins.setdefault(found.pop(), db.Region()).insert(piece)

    for text, x, y in internal:
        if text in pins and text.upper() not in POWER:
            raise PinAccessError(f"{drawing.path}: the label {text} at ({um(x)}, {um(y)}) lies on no pin shape (8/2), "
                                 f"but {text} is a pin")
    return pins, sorted({text for text, _, _ in internal})


def match_schematic(drawing, pins, schematics):
    ports = lef.read_ports(Path(schematics) / f"{drawing.cell}.spice", drawing.cell)
    declared = {port.lower() for port, _ in ports}
    drawn = {name.lower() for name in pins}
    if missing := [port for port, _ in ports if port.lower() not in drawn and port.upper() not in POWER]:
        raise PinAccessError(f"{drawing.path}: no labelled pin shape (a label on 8/25 over 8/2) for the port {' '.join(missing)}")
    if extra := sorted(name for name in pins if name.lower() not in declared):
        raise PinAccessError(f"{drawing.path}: the pin {' '.join(extra)} is no port of {drawing.cell}.spice")


def read_cell(path, schematics=None):
    path = Path(path)
    try:
        drawing = lef.Drawing(path, path.stem)
        boundary = lef.outline(drawing)
        pins, internal = read_pins(drawing)
        if schematics is not None:
            match_schematic(drawing, pins, schematics)
    except lef.LefError as error:
        raise PinAccessError(str(error)) from None

    signal = {name: shape for name, shape in sorted(pins.items()) if name.upper() not in POWER}
    if not signal:
        off = f" (labels on no pin shape: {' '.join(internal)})" if internal else ""
        raise PinAccessError(f"{path}: {drawing.cell} has no signal pin, that is no label other than VDD or VSS "
                             f"over a pin shape (8/2){off}")
    return Cell(
        name=drawing.cell, path=path, boundary=boundary, pins=signal,
        power=sorted(name for name in pins if name.upper() in POWER),
        metal2=rectangles(drawing, "Metal2"), via1=rectangles(drawing, "Via1"), internal=internal,
    )


# LANDINGS

@dataclass
class Access:
    offset: int
    tracks: list = field(default_factory=list)  # x of the tracks that cross the pin
    sites: list = field(default_factory=list)  # via centres with the Metal1 enclosure
    landings: list = field(default_factory=list)
    blockers: set = field(default_factory=set)

    @property
    def passed(self):
        return bool(self.landings)

    @property
    def reason(self):
        if self.landings:
            return ""
        if not self.tracks:
            return "no track crosses the pin"
        if not self.sites:
            crossing = ", ".join(um(x) for x in self.tracks)
            return f"the Via1 enclosure (V1.c, V1.c1) fits nowhere on the tracks at x = {crossing}"
        fitting = ", ".join(um(x) for x in sorted({x for x, _ in self.sites}))
        return f"every landing on the tracks at x = {fitting} is blocked by {', '.join(sorted(self.blockers))}"


def enclosed(shape, x, y):
    half = VIA_SIZE // 2
    for dx, dy in ((half + VIA_ENDCAP, half + VIA_ENCLOSURE), (half + VIA_ENCLOSURE, half + VIA_ENDCAP)):
        if (db.Region(db.Box(x - dx, y - dy, x + dx, y + dy)) - shape).is_empty():
            return True
    return False


def blockers(cell, x, y):
    half = VIA_SIZE // 2
    via = db.Box(x - half, y - half, x + half, y + half)
    pad = db.Box(x - WIRE_WIDTH // 2, y - half - WIRE_ENDCAP, x + WIRE_WIDTH // 2, y + half + WIRE_ENDCAP)
    found = [f"Metal2 (M2.b) at {where(box)}" for box in cell.metal2 if squared_gap(pad, box) < WIRE_SPACE ** 2]
    found += [f"Via1 (V1.b) at {where(box)}" for box in cell.via1 if squared_gap(via, box) < VIA_SPACE ** 2]
    if not pad.inside(cell.boundary):
        found.append("the prBoundary")
    return found


def access(cell, shape, offset):
    box = shape.bbox()
    result = Access(offset)
    first = offset + (box.left - offset) // PITCH * PITCH
    for x in range(first, box.right + 1, PITCH):
        if (db.Region(db.Box(x - 1, box.bottom, x + 1, box.top)) & shape).is_empty():
            continue
        result.tracks.append(x)
        for y in range(-(-box.bottom // GRID) * GRID, box.top + 1, GRID):
            if not enclosed(shape, x, y):
                continue
            result.sites.append((x, y))
            if found := blockers(cell, x, y):
                result.blockers.update(found)
            else:
                result.landings.append((x, y))
    return result


def check(path, schematics=None):
    cell = read_cell(path, schematics)
    return cell, {name: [access(cell, shape, offset) for offset in OFFSETS] for name, shape in cell.pins.items()}


# REPORT

def report(cell, results):
    lines = [f"{cell.name}: {um(cell.boundary.width())} um wide, signal pins {' '.join(cell.pins)}, "
             f"not judged: {' '.join(cell.power) or 'no power pin'}"]
    if cell.internal:
        lines.append(f"  labels on no pin shape (internal nets): {' '.join(cell.internal)}")
    width = max(len(name) for name in results)
    for name, accesses in results.items():
        passed = [um(item.offset) for item in accesses if item.passed]
        lines.append(f"  {name:<{width}}  passes at {' '.join(passed) or 'no offset'}")
        for item in accesses:
            if not item.passed:
                lines.append(f"  {name:<{width}}  fails at {um(item.offset)}: {item.reason}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kapri.pinaccess", usage=USAGE, epilog=EPILOG,
                                     description="Check that every signal pin can be reached from Metal2 at every track offset.",
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", nargs="+", metavar="GDS", help="a cell's layout, build/gds/CELL.gds")
    parser.add_argument("--schematics", metavar="DIR", help="match the pins to the ports of DIR/CELL.spice")
    arguments = parser.parse_args(argv)

    cells = pins = failing = errors = 0
    for path in arguments.gds:
        try:
            cell, results = check(path, arguments.schematics)
        except (PinAccessError, OSError) as error:
            print(f"kapri.pinaccess: error: {error}", file=sys.stderr)
            errors += 1
            continue
        print("\n".join(report(cell, results)))
        cells += 1
        pins += len(results)
        failing += sum(not item.passed for accesses in results.values() for item in accesses)

    closing = f"pin access: {cells} cells, {pins} pins, {failing} failing (pin, offset) pairs"
    if errors:
        closing += f", {errors} of {len(arguments.gds)} GDS files not checked"
    print(closing)
    return 0 if not failing and not errors else 1


if __name__ == "__main__":
    sys.exit(main())
