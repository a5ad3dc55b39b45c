import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

SITE = "kapri_double"
SITE_WIDTH = 480  # nm
CELL_HEIGHT = 7560  # nm

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "prBoundary": (189, 4),
}

# Nothing in the abstract would cover these, so the writer refuses them.
UPPER_LAYERS = {
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
GDS_HEADER = b"\x00\x06\x00\x02"

USAGE = """\
python3 -m kapri.lef GDS SCHEMATIC -o OUT.lef [--cell NAME]
       python3 -m kapri.lef --site -o lef/kapri_double.lef"""

EPILOG = f"""\
The first form writes the abstract of one cell from build/gds/CELL.gds and
cells/CELL.spice (the .subckt line and its *.PININFO comment). The cell name
is the GDS file's stem unless --cell gives it. The second form writes the
{SITE} site. Without -o the LEF goes to standard output. On any error
nothing is written and the exit status is 1."""


class LefError(Exception):
    pass


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# SCHEMATIC

def read_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such schematic")
    lines = path.read_text(errors="replace").splitlines()

    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)), None)
    if start is None:
        raise LefError(f"{path} has no .subckt {cell}")
    words = lines[start].split()[2:]
    index = start + 1
    while index < len(lines) and lines[index].startswith("+"):
        words += lines[index][1:].split()
        index += 1
    ports = [word for word in words if "=" not in word and word.lower() != "params:"]

    directions, tristate = {}, []
    while index < len(lines) and lines[index].lstrip().startswith("*"):
        line = lines[index].strip()
        if line.upper().startswith("*.TRISTATE"):
            tristate += [name.lower() for name in line.split()[1:]]
        elif line.upper().startswith("*.PININFO"):
            for entry in line.split()[1:]:
                name, _, kind = entry.rpartition(":")
                if not name or kind.upper() not in DIRECTIONS:
                    raise LefError(f"{path}: cannot read '{entry}' in the *.PININFO line of {cell}")
                directions[name.lower()] = DIRECTIONS[kind.upper()]
        index += 1
    if not directions:
        raise LefError(f"{path}: .subckt {cell} is not followed by a *.PININFO line")

    if missing := [port for port in ports if port.lower() not in directions]:
        raise LefError(f"{path}: *.PININFO of {cell} gives no direction for {' '.join(missing)}")
    if extra := sorted(set(directions) - {port.lower() for port in ports}):
        raise LefError(f"{path}: *.PININFO of {cell} names {' '.join(extra)}, which are not ports")
    for name in tristate:
        if directions.get(name) != "OUTPUT":
            raise LefError(f"{path}: *.TRISTATE of {cell} names {name}, which is not an output")
        directions[name] = "OUTPUT TRISTATE"
    return [(port, directions[port.lower()]) for port in ports]


# LAYOUT

class Drawing:
    def __init__(self, path, cell):
        path = Path(path)
        if not path.is_file():
            raise LefError(f"{path}: no such GDS file")
        with path.open("rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise LefError(f"{path} is not GDS (it does not begin with a HEADER record)")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise LefError(f"{path} cannot be read: {str(error).split(' in Layout.read')[0]}") from None

        top = layout.cell(cell)
        if top is None:
            raise LefError(f"{path} holds no cell named {cell}")
        if ghosts := sorted(layout.cell(index).name for index in top.called_cells() if layout.cell(index).is_ghost_cell()):
            raise LefError(f"{path}: {cell} places cells that the file does not hold: {' '.join(ghosts)}")
        self.path, self.cell, self.layout, self.top = path, cell, layout, top
        self.scale = db.ICplxTrans(layout.dbu / 0.001)  # work in nm whatever the file's unit

    def region(self, name):
        index = self.layout.find_layer(*LAYERS.get(name) or UPPER_LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).transformed(self.scale)

    def labels(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        found = []
        if index is None:
            return found
        shapes = self.top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = (self.scale * shapes.trans()).trans(shapes.shape().text)
                found.append((text.string.strip(), text.x, text.y))
            shapes.next()
        return sorted(found)


def outline(drawing):
    boundary = drawing.region("prBoundary")
    if boundary.is_empty():
        raise LefError(f"{drawing.path}: {drawing.cell} has no prBoundary (189/4)")
    box = boundary.bbox()
    if not (db.Region(box) - boundary).is_empty():
        raise LefError(f"{drawing.path}: the prBoundary of {drawing.cell} is not one rectangle")
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{drawing.path}: the prBoundary of {drawing.cell} starts at ({um(box.left)}, {um(box.bottom)}), not at the origin")
    if box.height() != CELL_HEIGHT:
        raise LefError(f"{drawing.path}: {drawing.cell} is {um(box.height())} um high, not {um(CELL_HEIGHT)} um")
    if box.width() % SITE_WIDTH:
        raise LefError(f"{drawing.path}: {drawing.cell} is {um(box.width())} um wide, "
                       f"which is no whole number of {SITE} sites ({um(SITE_WIDTH)} um)")
    return box


def inside(region, x, y):
    point = db.Point(x, y)
    return any(polygon.inside(point) for polygon in region.each())


# PINS AND OBSTRUCTIONS

def pin_metal(drawing, ports):
    """{port: Metal1 joined on Metal1 to its labelled pin shapes}, and where each port's first label is."""
    metal1, pin_shapes = drawing.region("Metal1"), drawing.region("Metal1.pin")
    metal2 = drawing.region("Metal2")
    pieces = list(metal1.merged().each())
    names = {port.lower(): port for port, _ in ports}

    for layer, metal in (("Metal1", metal1), ("Metal2", metal2)):
        for text, x, y in drawing.labels(f"{layer}.text"):
            if not inside(metal, x, y):
                raise LefError(f"{drawing.path}: the label {text} at ({um(x)}, {um(y)}) lies on no {layer}")

    owners, points = {}, {}
    for text, x, y in drawing.labels("Metal1.text"):
        if not inside(pin_shapes, x, y):
            continue
        port = names.get(text.lower())
        if port is None:
            raise LefError(f"{drawing.path}: the pin label {text} at ({um(x)}, {um(y)}) is no port of the schematic")
        points.setdefault(port, (x, y))
        for number, piece in enumerate(pieces):
            if piece.inside(db.Point(x, y)):
                if owners.setdefault(number, port) != port:
                    raise LefError(f"{drawing.path}: {owners[number]} and {port} are shorted on Metal1 at ({um(x)}, {um(y)})")

    if missing := [port for port, _ in ports if port not in points]:
        raise LefError(f"{drawing.path}: no labelled Metal1 pin shape (a label on 8/25 over 8/2) for {' '.join(missing)}")
    found = {port: db.Region() for port, _ in ports}
    for number, port in owners.items():
        found[port].insert(pieces[number])
    return found, points


def antenna_areas(drawing, points):
    """{port: (gate area, diffusion area)} in nm2, from a flat extraction."""
    tracer = db.LayoutToNetlist(drawing.cell, 0.001)
    activ, poly = drawing.region("Activ"), drawing.region("GatPoly")
    layers = {
        "poly": poly,
        "diffusion": activ - poly,
        "contact": drawing.region("Cont"),
        "metal1": drawing.region("Metal1"),
        "via1": drawing.region("Via1"),
        "metal2": drawing.region("Metal2"),
    }
    for name, region in layers.items():
        tracer.register(region, name)
        tracer.connect(region)
    for cut, lower, upper in (("contact", "poly", "metal1"), ("contact", "diffusion", "metal1"), ("via1", "metal1", "metal2")):
        tracer.connect(layers[cut], layers[lower])
        tracer.connect(layers[cut], layers[upper])
    tracer.extract_netlist()

    found = {}
    for port, (x, y) in points.items():
        net = tracer.probe_net(layers["metal1"], db.Point(x, y))
        if net is None:
            raise LefError(f"{drawing.path}: the extraction finds no net under the label {port}")
        gates = tracer.shapes_of_net(net, layers["poly"], True) & activ
        found[port] = (gates.area(), tracer.shapes_of_net(net, layers["diffusion"], True).area())
    return found


def pieces_of(region):
    """Non-overlapping rectangles (or trapezoids where an edge is not Manhattan), sorted."""
    found = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        points = [] if polygon.is_box() else [(point.x, point.y) for point in polygon.each_point_hull()]
        found.append(((box.bottom, box.left, box.top, box.right), points))
    return sorted(found)


def shape_lines(region, indent):
    lines = []
    for (bottom, left, top, right), points in pieces_of(region):
        if points:
            lines.append(f"{indent}POLYGON {' '.join(f'{um(x)} {um(y)}' for x, y in points)} ;")
        else:
            lines.append(f"{indent}RECT {um(left)} {um(bottom)} {um(right)} {um(top)} ;")
    return lines


def square_um(value):
    return um((value + 500) // 1000)  # nm2 to thousandths of um2


# LEF TEXT

HEADER = ['# Generated by kapri.lef (make lef); do not edit.',
          'VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '']


def site_lef():
    return "\n".join(HEADER + [
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {um(SITE_WIDTH)} BY {um(CELL_HEIGHT)} ;",
        f"END {SITE}",
        "",
        "END LIBRARY",
        "",
    ])


def cell_lef(gds, schematic, cell=None):
    cell = cell or Path(gds).stem
    drawing = Drawing(gds, cell)
    ports = read_ports(schematic, cell)
    box = outline(drawing)
    if used := [name for name in UPPER_LAYERS if not drawing.region(name).is_empty()]:
        raise LefError(f"{drawing.path}: {cell} has shapes on {' '.join(used)}, and a cell may use only Metal1 and Metal2")

    pins, points = pin_metal(drawing, ports)
    antennas = antenna_areas(drawing, points)

    lines = HEADER + [
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    for port, direction in ports:
        use = SUPPLIES.get(port.lower())
        lines += [f"  PIN {port}", f"    DIRECTION {'INOUT' if use else direction} ;", f"    USE {use or 'SIGNAL'} ;"]
        gate, diffusion = antennas[port]
        if use:
            lines += ["    SHAPE ABUTMENT ;", f'    NETEXPR "{port} {port}!" ;']
        elif direction == "INPUT" and gate:
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {square_um(gate)} LAYER Metal1 ;"]
        elif direction.startswith("OUTPUT") and diffusion:
            lines.append(f"    ANTENNADIFFAREA {square_um(diffusion)} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;", *shape_lines(pins[port], "        "), "    END", f"  END {port}"]

    # Metal1 of the ports joined only through Metal2 is obstruction too.
    obstructions = {
        "Metal1": drawing.region("Metal1") - sum(pins.values(), db.Region()),
        "Via1": drawing.region("Via1"),
        "Metal2": drawing.region("Metal2"),
    }
    if any(not region.is_empty() for region in obstructions.values()):
        lines.append("  OBS")
        for name, region in obstructions.items():
            if not region.is_empty():
                lines += [f"    LAYER {name} ;", *shape_lines(region, "      ")]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# COMMAND LINE

def write(text, out):
    if out is None or out == "-":
        sys.stdout.write(text)
        return
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, out)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kapri.lef", usage=USAGE, epilog=EPILOG,
                                     description="Write the LEF abstract of a KAPRI cell, or the site.",
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", nargs="?", metavar="GDS", help="the cell's layout")
    parser.add_argument("schematic", nargs="?", metavar="SCHEMATIC", help="the cell's schematic, with *.PININFO")
    parser.add_argument("-o", "--output", metavar="OUT", help="the LEF file (default: standard output)")
    parser.add_argument("--cell", help="the top cell and .subckt name (default: the GDS file's stem)")
    parser.add_argument("--site", action="store_true", help=f"write the {SITE} site instead of a cell")
    arguments = parser.parse_args(argv)

    if arguments.site and (arguments.gds or arguments.cell):
        parser.error("--site takes no GDS, SCHEMATIC or --cell")
    if not arguments.site and not arguments.schematic:
        parser.error("a cell needs GDS and SCHEMATIC")
    try:
        text = site_lef() if arguments.site else cell_lef(arguments.gds, arguments.schematic, arguments.cell)
        write(text, arguments.output)
    except (LefError, OSError) as error:
        print(f"kapri.lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
