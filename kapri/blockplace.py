"""How the routed block placed the row cells: rows, orientations, Metal2 track offsets and neighbours.

Reads the block's final DEF and the LEF files that give each master's size, and reports for every
row cell of the library (a master whose name starts with kapri_) its instances, the orientations
they took, the kit rows under them, the offsets at which the Metal2 tracks cross them and the
masters that abut them. It fails where it cannot read its input, and where a double-height cell
sits on a pair of kit rows whose lower row is not upright, which would put VDD on its outer rails.

The Metal2 track offset of an instance is the distance from its left edge to the first Metal2 track
(the DEF's TRACKS X ... LAYER Metal2) at or right of it. Cells on the 0.48 um site grid meet the
0.42 um tracks at seven offsets, 0 to 0.36 um in steps of 0.06 um (design review M1).

    python3 -m kapri.blockplace build/block/6_final.def --lef lef/*.lef PLATFORM_LEF ... [--cells a,b]
"""

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

PREFIX = "kapri_"
KIT_ROW_SITE = "CoreSite"
TRACK_LAYER = "Metal2"


class PlaceError(Exception):
    pass


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    x: int
    y: int
    orient: str


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str


@dataclass
class Design:
    units: int
    rows: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)  # (direction, layer) -> (start, count, step)
    components: list = field(default_factory=list)


COMPONENT = re.compile(
    r"^-\s+(\S+)\s+(\S+)(?:\s+\+\s+SOURCE\s+\S+)?\s+\+\s+(PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(N|S|E|W|FN|FS|FE|FW)\s*;$"
)
ROW = re.compile(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(N|S|E|W|FN|FS|FE|FW)\b.*;$")
TRACKS = re.compile(r"^TRACKS\s+([XY])\s+(-?\d+)\s+DO\s+(\d+)\s+STEP\s+(\d+)\s+LAYER\s+(\S+)\s*;$")
UNITS = re.compile(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;$")


def read_def(path):
    """The units, rows, tracks and placed components of a DEF file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlaceError(f"{path}: {error.strerror}") from None
    design = None
    in_components = False
    expected = None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if in_components:
            if line.startswith("END COMPONENTS"):
                in_components = False
                if len(design.components) != expected:
                    raise PlaceError(f"{where}: COMPONENTS gives {expected} but {len(design.components)} were read")
                continue
            if not line:
                continue
            match = COMPONENT.match(line)
            if not match:
                raise PlaceError(f"{where}: a component line that is not read: {line!r}")
            name, master, _, x, y, orient = match.groups()
            design.components.append(Component(name, master, int(x), int(y), orient))
            continue
        if line.startswith("UNITS"):
            match = UNITS.match(line)
            if not match:
                raise PlaceError(f"{where}: a UNITS line that is not read: {line!r}")
            design = Design(int(match.group(1)))
        elif line.startswith(("ROW ", "TRACKS ", "COMPONENTS ")) and design is None:
            raise PlaceError(f"{where}: {line.split()[0]} before UNITS")
        elif line.startswith("ROW "):
            match = ROW.match(line)
            if not match:
                raise PlaceError(f"{where}: a ROW line that is not read: {line!r}")
            name, site, x, y, orient = match.groups()
            design.rows.append(Row(name, site, int(x), int(y), orient))
        elif line.startswith("TRACKS "):
            match = TRACKS.match(line)
            if not match:
                raise PlaceError(f"{where}: a TRACKS line that is not read: {line!r}")
            direction, start, count, step, layer = match.groups()
            design.tracks[(direction, layer)] = (int(start), int(count), int(step))
        elif line.startswith("COMPONENTS "):
            match = re.match(r"^COMPONENTS\s+(\d+)\s*;$", line)
            if not match:
                raise PlaceError(f"{where}: a COMPONENTS line that is not read: {line!r}")
            expected = int(match.group(1))
            in_components = True
    if design is None:
        raise PlaceError(f"{path}: no UNITS line, so this is no DEF file")
    if in_components:
        raise PlaceError(f"{path}: COMPONENTS has no END")
    if expected is None:
        raise PlaceError(f"{path}: no COMPONENTS section")
    if not design.rows:
        raise PlaceError(f"{path}: no ROW")
    return design


MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$")
SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;")


def read_sizes(paths):
    """Each macro's width and height in um, from LEF files."""
    sizes = {}
    for path in map(Path, paths):
        try:
            text = path.read_text()
        except OSError as error:
            raise PlaceError(f"{path}: {error.strerror}") from None
        macro = None
        for line in text.splitlines():
            match = MACRO.match(line)
            if match:
                macro = match.group(1)
                continue
            match = SIZE.match(line)
            if match and macro is not None:
                sizes[macro] = (float(match.group(1)), float(match.group(2)))
                macro = None
    if not sizes:
        raise PlaceError("no MACRO with a SIZE in the LEF files given")
    return sizes


def to_units(value_um, units):
    return round(value_um * units)


@dataclass
class Placement:
    component: Component
    offset: int  # distance from the left edge to the first Metal2 track, in DEF units
    lower_row: Row
    left: tuple  # masters that abut the left side, bottom to top
    right: tuple


def neighbours(component, width, height, placed, side):
    """Masters whose edge meets the given side of the component over some height."""
    edge = component.x if side == "left" else component.x + width
    found = []
    for other, (other_width, other_height) in placed:
        if other is component:
            continue
        other_edge = other.x + other_width if side == "left" else other.x
        if other_edge != edge:
            continue
        if other.y < component.y + height and component.y < other.y + other_height:
            found.append(other)
    return tuple(other.master for other in sorted(found, key=lambda other: other.y))


def place(design, sizes, cells=None):
    """The placement of every row cell, by master; `cells` lists the masters that must be there."""
    units = design.units
    try:
        start, _, step = design.tracks[("X", TRACK_LAYER)]
    except KeyError:
        raise PlaceError(f"no TRACKS X ... LAYER {TRACK_LAYER} in the DEF") from None
    kit_rows = {row.y: row for row in design.rows if row.site == KIT_ROW_SITE}
    if not kit_rows:
        raise PlaceError(f"no row of site {KIT_ROW_SITE} in the DEF")
    placed = []
    for component in design.components:
        if component.master not in sizes:
            raise PlaceError(f"no LEF size for {component.master} (instance {component.name})")
        width, height = sizes[component.master]
        placed.append((component, (to_units(width, units), to_units(height, units))))
    result = {}
    for component, (width, height) in placed:
        if not component.master.startswith(PREFIX):
            continue
        row = kit_rows.get(component.y)
        if row is None:
            raise PlaceError(f"{component.name} ({component.master}) at y = {component.y} is on no {KIT_ROW_SITE} row")
        if row.orient != "N":
            raise PlaceError(
                f"{component.name} ({component.master}) sits on {row.name}, whose orientation is {row.orient}: "
                "the lower kit row of a double-height cell must be upright (N)"
            )
        if component.orient not in ("N", "FS"):
            raise PlaceError(f"{component.name} ({component.master}) has orientation {component.orient}, not N or FS")
        offset = (start - component.x) % step
        left = neighbours(component, width, height, placed, "left")
        right = neighbours(component, width, height, placed, "right")
        result.setdefault(component.master, []).append(Placement(component, offset, row, left, right))
    for cell in cells or ():
        if cell not in result:
            raise PlaceError(f"{cell} has no instance in the block")
    return result


def kind(master):
    if master.startswith(PREFIX):
        return "kapri"
    if master.startswith("sg13g2_fill") or master.startswith("sg13g2_decap"):
        return "kit fill"
    if master.startswith("sg13g2_"):
        return "kit logic"
    return "other"


def um(value, units):
    return f"{value / units:.2f}"


def report(design, result):
    """The summary table and the instance list, as text."""
    units = design.units
    start, _, step = design.tracks[("X", TRACK_LAYER)]
    lines = [
        f"Metal2 tracks: from x = {um(start, units)} um every {um(step, units)} um; "
        f"offset = left edge to the first track at or right of it",
        "",
        f"{'cell':<16} {'instances':>9}  {'orientations':<14} {'offsets (um)':<36} neighbours (left and right sides)",
    ]
    for master in sorted(result):
        placements = result[master]
        orientations = Counter(p.component.orient for p in placements)
        offsets = sorted({p.offset for p in placements})
        sides = Counter()
        for p in placements:
            for masters in (p.left, p.right):
                if not masters:
                    sides["none"] += 1
                for neighbour in masters:
                    sides[kind(neighbour)] += 1
        lines.append(
            f"{master:<16} {len(placements):>9}  "
            f"{', '.join(f'{o} {n}' for o, n in sorted(orientations.items())):<14} "
            f"{' '.join(um(o, units) for o in offsets):<36} "
            f"{', '.join(f'{k} {n}' for k, n in sorted(sides.items()))}"
        )
    lines += ["", f"{'instance':<14} {'cell':<16} {'x (um)':>8} {'y (um)':>8} {'orient':<6} {'lower row':<10} {'offset':>6}  left | right"]
    for master in sorted(result):
        for p in sorted(result[master], key=lambda p: p.component.name):
            c = p.component
            lines.append(
                f"{c.name:<14} {master:<16} {um(c.x, units):>8} {um(c.y, units):>8} {c.orient:<6} "
                f"{p.lower_row.name:<10} {um(p.offset, units):>6}  "
                f"{' '.join(p.left) or '-'} | {' '.join(p.right) or '-'}"
            )
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kapri.blockplace")
    parser.add_argument("def_file", type=Path)
    parser.add_argument("--lef", nargs="+", required=True, help="LEF files with every master's SIZE")
    parser.add_argument("--cells", default="", help="comma-separated row cells that must be placed")
    parser.add_argument("-o", "--output", type=Path, help="also write the report here")
    args = parser.parse_args(argv)
    cells = [cell for cell in args.cells.split(",") if cell]
    try:
        design = read_def(args.def_file)
        result = place(design, read_sizes(args.lef), cells)
    except PlaceError as error:
        print(f"blockplace: {error}", file=sys.stderr)
        return 1
    text = report(design, result)
    print(text, end="")
    if args.output:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
