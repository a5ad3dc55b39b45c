"""Placement report of the routed block: rows, orientations, Metal2 track offsets and neighbours of the row cells."""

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


@dataclass(frozen=True)
class Stack:
    net: str
    x: int
    y: int
    half_width: int  # of its Metal2 pad
    half_height: int


@dataclass
class Design:
    units: int
    rows: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)  # (direction, layer) -> (start, count, step)
    components: list = field(default_factory=list)
    stacks: list = field(default_factory=list)  # power-grid vias from Metal1 to Metal2


ORIENT = r"(N|S|E|W|FN|FS|FE|FW)"
COMPONENT = re.compile(
    r"^-\s+(\S+)\s+(\S+)(?:\s+\+\s+SOURCE\s+\S+)?\s+\+\s+(PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+" + ORIENT + r"\s*;$"
)
ROW = re.compile(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+" + ORIENT + r"\b.*;$")
TRACKS = re.compile(r"^TRACKS\s+([XY])\s+(-?\d+)\s+DO\s+(\d+)\s+STEP\s+(\d+)\s+LAYER\s+(\S+)\s*;$")
UNITS = re.compile(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;$")
SECTION = re.compile(r"^(COMPONENTS|VIAS|SPECIALNETS)\s+(\d+)\s*;$")
VIA_RULE = re.compile(
    r"^-\s+(\S+)\s+\+\s+VIARULE\s+\S+\s+\+\s+CUTSIZE\s+(\d+)\s+(\d+)\s+\+\s+LAYERS\s+(\S+)\s+(\S+)\s+(\S+)"
    r"\s+\+\s+CUTSPACING\s+(\d+)\s+(\d+)\s+\+\s+ENCLOSURE\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+)"
    r"(?:\s+\+\s+ROWCOL\s+(\d+)\s+(\d+))?\s*;$"
)
VIA_PLACED = re.compile(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+([A-Za-z_]\S*?)\s*;?$")
STACK_CUT = "Via1"


def via_pads(entries, where):
    """Half the Metal2 pad of every Via1 via that the VIAS section defines, by name."""
    pads, others = {}, set()
    for number, text in entries:
        name = text.split()[1] if len(text.split()) > 1 else text
        if f" {STACK_CUT} " not in f" {text} ":
            others.add(name)
            continue
        match = VIA_RULE.match(text)
        if not match:
            raise PlaceError(f"{where}:{number}: a {STACK_CUT} via that is not read: {text!r}")
        name, cut_x, cut_y, _, cut, top, space_x, space_y, _, _, enclose_x, enclose_y, rows, columns = match.groups()
        if cut != STACK_CUT or top != "Metal2":
            raise PlaceError(f"{where}:{number}: {name} is no Metal1 to Metal2 via")
        rows, columns = int(rows or 1), int(columns or 1)
        width = columns * int(cut_x) + (columns - 1) * int(space_x) + 2 * int(enclose_x)
        height = rows * int(cut_y) + (rows - 1) * int(space_y) + 2 * int(enclose_y)
        pads[name] = (width // 2, height // 2)
    return pads, others


def entries_of(lines):
    """Section entries, each from its '-' to its ';', with the line it starts on."""
    entries, text, start = [], None, None
    for number, line in lines:
        if line.startswith("-"):
            if text is not None:
                raise PlaceError(f"line {start}: an entry with no ';' before line {number}")
            text, start = line, number
        elif text is None:
            if line:
                raise PlaceError(f"line {number}: a line outside any entry: {line!r}")
            continue
        else:
            text += " " + line
        if text is not None and text.rstrip().endswith(";"):
            entries.append((start, text))
            text = None
    if text is not None:
        raise PlaceError(f"line {start}: an entry with no ';'")
    return entries


def read_def(path):
    """The units, rows, tracks, placed components and power-grid via stacks of a DEF file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlaceError(f"{path}: {error.strerror}") from None
    design = None
    sections = {}
    section, expected, body = None, None, []
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if section:
            if line.startswith(f"END {section}"):
                sections[section] = (expected, body)
                section = None
            else:
                body.append((number, line))
            continue
        if line.startswith("UNITS"):
            match = UNITS.match(line)
            if not match:
                raise PlaceError(f"{where}: a UNITS line that is not read: {line!r}")
            design = Design(int(match.group(1)))
        elif line.startswith(("ROW ", "TRACKS ", "COMPONENTS ", "VIAS ", "SPECIALNETS ")) and design is None:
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
            if (direction, layer) in design.tracks:
                raise PlaceError(f"{where}: a second TRACKS {direction} line for {layer}")
            design.tracks[(direction, layer)] = (int(start), int(count), int(step))
        elif line.startswith(("COMPONENTS ", "VIAS ", "SPECIALNETS ")):
            match = SECTION.match(line)
            if not match:
                raise PlaceError(f"{where}: a section line that is not read: {line!r}")
            section, expected, body = match.group(1), int(match.group(2)), []
            if section in sections:
                raise PlaceError(f"{where}: a second {section} section")
    if design is None:
        raise PlaceError(f"{path}: no UNITS line, so this is no DEF file")
    if section:
        raise PlaceError(f"{path}: {section} has no END")
    for name in ("COMPONENTS", "VIAS", "SPECIALNETS"):
        if name not in sections:
            raise PlaceError(f"{path}: no {name} section")
    if not design.rows:
        raise PlaceError(f"{path}: no ROW")

    parsed = {}
    for name, (expected, body) in sections.items():
        try:
            parsed[name] = entries_of(body)
        except PlaceError as error:
            raise PlaceError(f"{path}: {name}: {error}") from None
        if len(parsed[name]) != expected:
            raise PlaceError(f"{path}: {name} gives {expected} entries but {len(parsed[name])} were read")

    # components
    for number, text in parsed["COMPONENTS"]:
        match = COMPONENT.match(text)
        if not match:
            raise PlaceError(f"{path}:{number}: a component that is not read: {text!r}")
        name, master, _, x, y, orient = match.groups()
        design.components.append(Component(name, master, int(x), int(y), orient))

    # via stacks of the power grid
    pads, others = via_pads(parsed["VIAS"], path)
    for number, text in parsed["SPECIALNETS"]:
        net = text.split()[1]
        for piece in re.split(r"\s(?=\+ ROUTED|\+ FIXED|\+ COVER|\+ SHIELD|NEW\s)", text):
            piece = piece.rstrip(" ;")
            if not re.match(r"^(\+ (ROUTED|FIXED|COVER|SHIELD)|NEW)\s", piece):
                continue
            match = VIA_PLACED.search(piece)
            if not match:
                # a stack placed at the end of a wire path, as ( * y ) via, is not read
                if piece.split()[-1] in pads:
                    raise PlaceError(f"{path}:{number}: a {STACK_CUT} via placement that is not read: {piece!r}")
                continue
            x, y, via = match.groups()
            if via in pads:
                half_width, half_height = pads[via]
                design.stacks.append(Stack(net, int(x), int(y), half_width, half_height))
            elif via not in others:
                raise PlaceError(f"{path}:{number}: {net} places {via}, which the VIAS section does not define")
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
    offset: int  # from the left edge to the next line of the Metal2 track grid, in DEF units
    lower_row: Row
    left: tuple  # masters that abut the left side, bottom to top
    right: tuple
    stacks: tuple  # nets of the power-grid via stacks on its rails


SUPPLIES = ("VDD", "VSS")


def stacks_on(component, width, height, stacks):
    """Nets of the via stacks whose Metal2 pad lies on one of the cell's rails, over its width."""
    rails = (component.y, component.y + height // 2, component.y + height)
    return tuple(
        sorted(
            stack.net
            for stack in stacks
            if stack.y in rails and stack.x - stack.half_width < component.x + width and component.x < stack.x + stack.half_width
        )
    )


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
    """The placement of every row cell, by master; `cells` lists the masters that must be there.

    A double-height cell must stand on an upright kit row, or its outer rails would meet VDD. The
    offset is taken modulo the Metal2 pitch, so the seven offsets of the 0.48 um site grid against
    the 0.42 um tracks come out as 0 to 0.36 um (design review M1).
    """
    units = design.units
    try:
        start, _, step = design.tracks[("X", TRACK_LAYER)]
    except KeyError:
        raise PlaceError(f"no TRACKS X ... LAYER {TRACK_LAYER} in the DEF") from None
    kit_rows = {}
    for row in design.rows:
        if row.site != KIT_ROW_SITE:
            continue
        other = kit_rows.setdefault(row.y, row)
        if other.orient != row.orient:
            raise PlaceError(f"{KIT_ROW_SITE} rows {other.name} and {row.name} at y = {row.y} differ in orientation")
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
        stacks = stacks_on(component, width, height, design.stacks)
        result.setdefault(component.master, []).append(Placement(component, offset, row, left, right, stacks))
    for cell in cells or ():
        if cell not in result:
            raise PlaceError(f"{cell} has no instance in the block")
        met = {net for p in result[cell] for net in p.stacks}
        for net in SUPPLIES:
            if net not in met:
                raise PlaceError(f"no instance of {cell} meets a {net} via stack of the power grid on a rail")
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
        f"offset = left edge to the next line of that grid at or right of it",
        "",
        f"{'cell':<16} {'instances':>9}  {'orientations':<14} {'offsets (um)':<36} {'stacks VDD VSS':<15} "
        "neighbours (left and right sides)",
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
            f"{'':<6} {sum('VDD' in p.stacks for p in placements):>3} {sum('VSS' in p.stacks for p in placements):>3}  "
            f"{', '.join(f'{k} {n}' for k, n in sorted(sides.items()))}"
        )
    lines += [
        "",
        "stacks: instances with a power-grid via stack on a VDD or a VSS rail",
        "",
        f"{'instance':<14} {'cell':<16} {'x (um)':>8} {'y (um)':>8} {'orient':<6} {'lower row':<10} {'offset':>6}  "
        f"{'stacks':<8} left | right",
    ]
    for master in sorted(result):
        for p in sorted(result[master], key=lambda p: p.component.name):
            c = p.component
            lines.append(
                f"{c.name:<14} {master:<16} {um(c.x, units):>8} {um(c.y, units):>8} {c.orient:<6} "
                f"{p.lower_row.name:<10} {um(p.offset, units):>6}  "
                f"{' '.join(sorted(set(p.stacks))) or '-':<8} "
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
