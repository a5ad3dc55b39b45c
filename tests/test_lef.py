import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kapri import lef

ROOT = Path(__file__).resolve().parents[1]
CELL = "kapri_lefcase_1"

SCHEMATIC = f""".subckt {CELL} A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ends
"""

# LAYOUT OF THE TEST CELL
# Two sites wide. A drives one gate, whose diffusion on the right belongs to Y and
# on the left to a VSS strap. The inner net n1 joins two Metal1 pieces through Metal2.

RAILS = {"VSS": [(0, -220, 960, 220), (0, 7340, 960, 7780)], "VDD": [(0, 3560, 960, 4000)]}
VSS_STRAP = (150, 220, 330, 600)
A_METAL = [(100, 1000, 380, 1800), (100, 1800, 200, 2500)]
A_PIN = (100, 1000, 380, 1800)
Y_METAL = (600, 400, 860, 3000)
N1_METAL = [(200, 4500, 400, 5000), (200, 6000, 400, 6800)]
N1_VIAS = [(250, 4600, 350, 4700), (250, 6600, 350, 6700)]
N1_JUMPER = (230, 4550, 370, 6750)

SHAPES = [
    ("Activ", (150, 300, 850, 800)),
    ("GatPoly", (400, 200, 530, 1300)),
    ("GatPoly", (250, 1100, 530, 1300)),
    ("Cont", (280, 1150, 370, 1240)),  # A to the poly
    ("Cont", (650, 500, 740, 590)),  # Y to the right diffusion
    ("Cont", (200, 400, 290, 490)),  # VSS to the left diffusion
    *[("Metal1", box) for boxes in RAILS.values() for box in boxes],
    *[("Metal1.pin", box) for boxes in RAILS.values() for box in boxes],
    ("Metal1", VSS_STRAP),
    *[("Metal1", box) for box in A_METAL],
    ("Metal1.pin", A_PIN),
    ("Metal1", Y_METAL),
    ("Metal1.pin", (600, 1500, 860, 2600)),
    *[("Metal1", box) for box in N1_METAL],
    *[("Via1", box) for box in N1_VIAS],
    ("Metal2", N1_JUMPER),
]

LABELS = [("VSS", 480, 0), ("VSS", 480, 7560), ("VDD", 480, 3780), ("A", 240, 1400), ("Y", 730, 2000), ("n1", 300, 4800)]

def write_gds(path, shapes=SHAPES, labels=LABELS, width=960, height=7560, boundary=True, name=CELL, dbu=0.001, origin=(0, 0)):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    for layer, (left, bottom, right, top_edge) in shapes:
        box = db.DBox(left, bottom, right, top_edge) * 0.001
        top.shapes(layout.layer(*lef.LAYERS[layer])).insert(box)
    for text, x, y in labels:
        top.shapes(layout.layer(*lef.LAYERS["Metal1.text"])).insert(db.DText(text, x * 0.001, y * 0.001))
    if boundary:
        x, y = origin
        top.shapes(layout.layer(*lef.LAYERS["prBoundary"])).insert(db.DBox(x, y, x + width, y + height) * 0.001)
    layout.write(str(path))
    return path


def write_schematic(path, text=SCHEMATIC):
    path.write_text(text)
    return path


@pytest.fixture
def case(tmp_path):
    return write_gds(tmp_path / f"{CELL}.gds"), write_schematic(tmp_path / f"{CELL}.spice")


# LEF READING

def parse(text):
    """{pin: {layer: [rect]}}, {layer: [rect]} for OBS, and the macro's statements."""
    pins, obstructions, statements = {}, {}, {}
    target, layer, pin = None, None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            pin = words[1]
            pins[pin] = {"shapes": {}}
        elif words[0] == "PORT":
            target = pins[pin]["shapes"]
        elif words[0] == "OBS":
            target = obstructions
        elif words[0] == "END" and len(words) == 1:
            target = None
        elif words[0] == "END" and pin and words[1] == pin:
            pin = None
        elif words[0] == "LAYER" and target is not None:
            layer = words[1]
            target.setdefault(layer, [])
        elif words[0] == "RECT":
            target[layer].append(tuple(round(float(number) * 1000) for number in words[1:5]))
        elif pin:
            pins[pin][words[0]] = " ".join(words[1:])
        else:
            statements[words[0]] = " ".join(words[1:])
    return pins, obstructions, statements


def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(*box))
    return found


def drawn(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    found = db.Region()
    found.insert(layout.cell(CELL).begin_shapes_rec(layout.layer(*lef.LAYERS[layer])))
    return found


# NORMAL CELL

def test_macro_statements(case):
    pins, obstructions, statements = parse(lef.cell_lef(*case))
    assert statements["MACRO"] == CELL
    assert statements["CLASS"] == "CORE"
    assert statements["ORIGIN"] == "0 0"
    assert statements["FOREIGN"] == f"{CELL} 0 0"
    assert statements["SIZE"] == "0.96 BY 7.56"
    assert statements["SYMMETRY"] == "X Y"
    assert statements["SITE"] == "kapri_double"
    assert list(pins) == ["A", "Y", "VDD", "VSS"]


def test_pin_directions_and_antennas(case):
    pins, _, _ = parse(lef.cell_lef(*case))
    # The gate is 0.13 by 0.5 um, and the drain on the right 0.32 by 0.5 um.
    assert pins["A"]["DIRECTION"] == "INPUT"
    assert pins["A"]["ANTENNAGATEAREA"] == "0.065 LAYER Metal1"
    assert "ANTENNADIFFAREA" not in pins["A"]
    assert pins["Y"]["DIRECTION"] == "OUTPUT"
    assert pins["Y"]["ANTENNADIFFAREA"] == "0.16 LAYER Metal1"
    assert "ANTENNAGATEAREA" not in pins["Y"]
    for name, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        assert pins[name]["DIRECTION"] == "INOUT"
        assert pins[name]["USE"] == use
        assert pins[name]["SHAPE"] == "ABUTMENT"


def test_pin_rectangles(case):
    pins, _, _ = parse(lef.cell_lef(*case))
    expected = {
        "A": A_METAL,
        "Y": [Y_METAL],
        "VDD": RAILS["VDD"],
        "VSS": RAILS["VSS"] + [VSS_STRAP],
    }
    for name, boxes in expected.items():
        assert list(pins[name]["shapes"]) == ["Metal1"]
        rectangles = pins[name]["shapes"]["Metal1"]
        assert (region(rectangles) ^ region(boxes)).is_empty(), name
        assert sum(db.Box(*box).area() for box in rectangles) == region(boxes).area(), f"{name} overlaps itself"
    assert pins["VSS"]["shapes"]["Metal1"][0] == (0, -220, 960, 220)


def test_inner_metal_is_obstruction(case):
    pins, obstructions, _ = parse(lef.cell_lef(*case))
    assert (region(obstructions["Metal1"]) ^ region(N1_METAL)).is_empty()
    assert (region(obstructions["Metal2"]) ^ region([N1_JUMPER])).is_empty()
    assert (region(obstructions["Via1"]) ^ region(N1_VIAS)).is_empty()
    for pin in pins.values():
        assert (region(pin["shapes"]["Metal1"]) & region(N1_METAL)).is_empty()
        assert "Metal2" not in pin["shapes"]


def test_every_metal_is_covered(case):
    gds, _ = case
    pins, obstructions, _ = parse(lef.cell_lef(*case))
    for layer in ("Metal1", "Metal2"):
        cover = region(obstructions.get(layer, []))
        for pin in pins.values():
            cover += region(pin["shapes"].get(layer, []))
        metal = drawn(gds, layer)
        assert not metal.is_empty()
        assert (metal - cover).is_empty(), layer
        assert (cover - metal).is_empty(), layer


def test_output_is_deterministic(tmp_path, case):
    first = lef.cell_lef(*case)
    (tmp_path / "reordered").mkdir()
    reordered = write_gds(tmp_path / "reordered" / f"{CELL}.gds", shapes=SHAPES[::-1], labels=LABELS[::-1])
    assert lef.cell_lef(reordered, case[1]) == first
    numbers = [number for rectangle in re.findall(r"RECT (.*) ;", first) for number in rectangle.split()]
    assert numbers and all(re.fullmatch(r"-?\d+(\.\d{0,2}[1-9])?", number) for number in numbers)


@pytest.mark.parametrize("dbu", [0.005, 0.0001])
def test_other_database_unit(tmp_path, case, dbu):
    (tmp_path / "other").mkdir()
    gds = write_gds(tmp_path / "other" / f"{CELL}.gds", dbu=dbu)
    assert lef.cell_lef(gds, case[1]) == lef.cell_lef(*case)


def test_sub_cells_are_flattened(tmp_path, case):
    layout = db.Layout()
    layout.read(str(case[0]))
    top, child = layout.cell(CELL), layout.create_cell("kapri_stack")
    offset = db.Vector(100, 200)
    for layer in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin"):
        index = layout.layer(*lef.LAYERS[layer])
        for shape in top.shapes(index).each():
            child.shapes(index).insert(shape.polygon.moved(-offset))
        top.shapes(index).clear()
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(offset)))
    (tmp_path / "nested").mkdir()
    nested = tmp_path / "nested" / f"{CELL}.gds"
    layout.write(str(nested))
    assert lef.cell_lef(nested, case[1]) == lef.cell_lef(*case)


def test_one_site_is_enough(tmp_path):
    rails = [(layer, box) for layer, box in SHAPES if layer.startswith("Metal1") and box in RAILS["VDD"] + RAILS["VSS"]]
    shapes = [(layer, (left, bottom, 480, top)) for layer, (left, bottom, right, top) in rails]
    gds = write_gds(tmp_path / f"{CELL}.gds", shapes=shapes, labels=LABELS[:3], width=480)
    schematic = write_schematic(tmp_path / f"{CELL}.spice", f".subckt {CELL} VDD VSS\n*.PININFO VDD:B VSS:B\n.ends\n")
    pins, obstructions, statements = parse(lef.cell_lef(gds, schematic))
    assert statements["SIZE"] == "0.48 BY 7.56"
    assert not obstructions
    assert sorted(pins["VSS"]["shapes"]["Metal1"]) == [(0, -220, 480, 220), (0, 7340, 480, 7780)]


def test_site():
    text = lef.site_lef()
    assert "SITE kapri_double\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 7.56 ;\nEND kapri_double" in text
    assert (ROOT / "lef" / "kapri_double.lef").read_text() == text


def test_number_format():
    assert [lef.um(value) for value in (0, 480, -220, 7560, 1, -1, 1000)] == ["0", "0.48", "-0.22", "7.56", "0.001", "-0.001", "1"]
    assert [lef.square_um(value) for value in (65499, 65500, 499, 0)] == ["0.065", "0.066", "0", "0"]


# ERRORS

def fails(gds, schematic, message):
    with pytest.raises(lef.LefError, match=message):
        lef.cell_lef(gds, schematic)


def test_missing_gds(tmp_path, case):
    case[0].unlink()
    fails(*case, "no such GDS")


def test_garbled_gds(tmp_path, case):
    gds = tmp_path / f"{CELL}.gds"
    gds.write_bytes(bytes(random.Random(7).getrandbits(8) for _ in range(4096)))
    fails(gds, case[1], "is not GDS")


def test_garbled_after_header(tmp_path, case):
    gds = tmp_path / f"{CELL}.gds"
    gds.write_bytes(lef.GDS_HEADER + bytes(random.Random(7).getrandbits(8) for _ in range(4096)))
    fails(gds, case[1], "cannot be read")


@pytest.mark.parametrize("kept", [0.5, 0.99])
def test_truncated_gds(case, kept):
    gds, schematic = case
    data = gds.read_bytes()
    gds.write_bytes(data[:int(len(data) * kept)])
    fails(gds, schematic, "cannot be read")


def test_wrong_top_cell(tmp_path, case):
    gds = write_gds(tmp_path / "other.gds", name="kapri_other_1")
    with pytest.raises(lef.LefError, match=f"no cell named {CELL}"):
        lef.cell_lef(gds, case[1], cell=CELL)


def test_missing_boundary(tmp_path, case):
    fails(write_gds(tmp_path / f"{CELL}.gds", boundary=False), case[1], "no prBoundary")


@pytest.mark.parametrize("width", [965, 955, 485])
def test_width_off_grid(tmp_path, case, width):
    fails(write_gds(tmp_path / f"{CELL}.gds", width=width), case[1], "no whole number of kapri_double sites")


def test_boundary_off_origin(tmp_path, case):
    fails(write_gds(tmp_path / f"{CELL}.gds", origin=(0, 5)), case[1], "not at the origin")


def test_height_off(tmp_path, case):
    fails(write_gds(tmp_path / f"{CELL}.gds", height=7565), case[1], "not 7.56 um")


def test_port_without_label(tmp_path, case):
    labels = [label for label in LABELS if label[0] != "Y"]
    fails(write_gds(tmp_path / f"{CELL}.gds", labels=labels), case[1], "pin shape .* for Y")


def test_port_without_pin_shape(tmp_path, case):
    shapes = [shape for shape in SHAPES if shape != ("Metal1.pin", A_PIN)]
    fails(write_gds(tmp_path / f"{CELL}.gds", shapes=shapes), case[1], "pin shape .* for A$")


def test_label_off_metal(tmp_path, case):
    labels = LABELS + [("n2", 900, 5000)]
    fails(write_gds(tmp_path / f"{CELL}.gds", labels=labels), case[1], "label n2 .* lies on no Metal1")


def test_pin_label_not_in_schematic(tmp_path, case):
    schematic = write_schematic(tmp_path / "short.spice", f".subckt {CELL} Y VDD VSS\n*.PININFO Y:O VDD:B VSS:B\n.ends\n")
    fails(case[0], schematic, "pin label A .* is no port")


def test_ports_shorted_on_metal1(tmp_path, case):
    shapes = SHAPES + [("Metal1", (380, 1500, 600, 1600))]
    fails(write_gds(tmp_path / f"{CELL}.gds", shapes=shapes), case[1], "A and Y are shorted")


def test_metal3_is_refused(tmp_path, case):
    layout = db.Layout()
    layout.read(str(case[0]))
    layout.cell(CELL).shapes(layout.layer(30, 0)).insert(db.Box(0, 1000, 960, 1200))
    layout.write(str(case[0]))
    fails(*case, "Metal3")


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "has no .subckt"),
    (f".subckt {CELL} A Y VDD VSS\nM1 a b c d nmos\n.ends\n", "not followed by a \\*.PININFO"),
    (f".subckt {CELL} A Y VDD VSS\n*.PININFO A:I Y:O VDD:B\n.ends\n", "no direction for VSS"),
    (f".subckt {CELL} A Y VDD VSS\n*.PININFO A:I Y:X VDD:B VSS:B\n.ends\n", "cannot read 'Y:X'"),
])
def test_bad_schematic(tmp_path, case, text, message):
    fails(case[0], write_schematic(tmp_path / "bad.spice", text), message)


def test_continued_subckt_line(tmp_path, case):
    schematic = write_schematic(tmp_path / "long.spice", f".SUBCKT {CELL} A Y\n+ VDD VSS\n*.PININFO A:I Y:O\n*.PININFO VDD:B VSS:B\n.ENDS\n")
    assert lef.cell_lef(case[0], schematic) == lef.cell_lef(*case)


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "kapri.lef", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path, case):
    out = tmp_path / "out" / f"{CELL}.lef"
    result = run(*case, "-o", out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == lef.cell_lef(*case)


def test_command_line_failure_writes_nothing(tmp_path, case):
    out = tmp_path / f"{CELL}.lef"
    case[0].unlink()
    result = run(*case, "-o", out)
    assert result.returncode == 1
    assert "no such GDS" in result.stderr
    assert list(tmp_path.iterdir()) == [case[1]]


def test_command_line_site(tmp_path):
    out = tmp_path / "site.lef"
    assert run("--site", "-o", out).returncode == 0
    assert out.read_text() == lef.site_lef()
    assert run("--site", "a.gds", "b.spice").returncode == 2


# THREE-STATE OUTPUTS

def test_tristate_output(tmp_path, case):
    text = SCHEMATIC.replace("*.PININFO A:I Y:O VDD:B VSS:B", "*.PININFO A:I Y:O VDD:B VSS:B\n*.TRISTATE Y")
    pins, _, _ = parse(lef.cell_lef(case[0], write_schematic(tmp_path / "tristate.spice", text)))
    plain, _, _ = parse(lef.cell_lef(*case))
    assert pins["Y"]["DIRECTION"] == "OUTPUT TRISTATE"
    assert pins["Y"]["ANTENNADIFFAREA"] == plain["Y"]["ANTENNADIFFAREA"]
    assert pins["A"]["DIRECTION"] == "INPUT"


def test_tristate_input_is_refused(tmp_path, case):
    text = SCHEMATIC.replace("*.PININFO A:I Y:O VDD:B VSS:B", "*.PININFO A:I Y:O VDD:B VSS:B\n*.TRISTATE A")
    fails(case[0], write_schematic(tmp_path / "bad_tristate.spice", text), "not an output")
