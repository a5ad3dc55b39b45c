import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kapri import lef, pinaccess

ROOT = Path(__file__).resolve().parents[1]
CELL = "kapri_pincase_1"
WIDTH = 960
ALL = list(pinaccess.OFFSETS)

# TEST CELL
# Two sites wide, with the three rails of the double-height cell. The pin under
# test is a Metal1 bar whose centres of via lie at y 1.445 to 1.495 um.

RAILS = [("VSS", -220, 220, 0), ("VDD", 3560, 4000, 3780), ("VSS", 7340, 7780, 7560)]
BAR_BOTTOM, BAR_TOP = 1340, 1600


def bar(left, right, name="A"):
    return (name, (left, BAR_BOTTOM, right, BAR_TOP))


def write_cell(path, pins=(), metal1=(), metal2=(), via1=(), labels=(), pin_shapes=(), boundary=True, name=CELL, width=WIDTH):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def put(layer, box):
        top.shapes(layout.layer(*lef.LAYERS[layer])).insert(db.Box(*box))

    for text, bottom, top_edge, y in RAILS:
        put("Metal1", (0, bottom, width, top_edge))
        put("Metal1.pin", (0, bottom, width, top_edge))
        top.shapes(layout.layer(*lef.LAYERS["Metal1.text"])).insert(db.Text(text, width // 2, y))
    for text, box in pins:
        put("Metal1", box)
        put("Metal1.pin", box)
        top.shapes(layout.layer(*lef.LAYERS["Metal1.text"])).insert(db.Text(text, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2))
    for layer, boxes in (("Metal1", metal1), ("Metal2", metal2), ("Via1", via1), ("Metal1.pin", pin_shapes)):
        for box in boxes:
            put(layer, box)
    for text, x, y in labels:
        top.shapes(layout.layer(*lef.LAYERS["Metal1.text"])).insert(db.Text(text, x, y))
    if boundary:
        put("prBoundary", (0, 0, width, lef.CELL_HEIGHT))

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def mirrored(path, directory, width):
    layout = db.Layout()
    layout.read(str(path))
    layout.cell(path.stem).transform(db.Trans(db.Trans.M90, db.Vector(width, 0)))
    copy = directory / "mirrored" / path.name
    copy.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(copy))
    return copy


def results(path, pin="A"):
    return pinaccess.check(path)[1][pin]


def failing(path, pin="A"):
    return [item.offset for item in results(path, pin) if not item.passed]


@pytest.fixture
def gds(tmp_path):
    return tmp_path / f"{CELL}.gds"


# BAR LENGTH
# The via needs 0.145 um of bar on each side in x, so a bar holds a 0.42 um
# window of centres, one full pitch, only when it is 0.71 um long.

@pytest.mark.parametrize("left", [100, 160, 135])
def test_bar_of_071_passes_everywhere(gds, left):
    assert failing(write_cell(gds, pins=[bar(left, left + 710)])) == []


@pytest.mark.parametrize("left, offset", [(100, 240), (160, 300)])
def test_bar_of_070_misses_one_offset(gds, left, offset):
    # The centres span left + 0.145 to left + 0.555, and the two tracks of the
    # offset fall just outside on either side.
    accesses = results(write_cell(gds, pins=[bar(left, left + 700)]))
    assert [item.offset for item in accesses if not item.passed] == [offset]
    miss = next(item for item in accesses if item.offset == offset)
    assert miss.sites == []
    assert "Via1 enclosure" in miss.reason


def test_landings_keep_the_enclosure(gds):
    accesses = results(write_cell(gds, pins=[bar(100, 810)]))
    landings = [landing for item in accesses for landing in item.landings]
    assert {x for x, _ in landings} == {300, 360, 420, 480, 540, 600, 660}
    assert {y for _, y in landings} == set(range(1445, 1496, 5))


def test_vertical_pin_fails_at_some_offsets(gds):
    # 0.26 um wide: only the 0.01 um sides fit across it, so the centre must lie
    # within x = 0.205 to 0.255 um.
    accesses = results(write_cell(gds, pins=[("A", (100, 1000, 360, 2000))]))
    assert [item.offset for item in accesses if item.passed] == [240]
    reasons = {item.offset: item.reason for item in accesses}
    assert reasons[0] == "no track crosses the pin"
    assert "Via1 enclosure" in reasons[180] and "x = 0.18" in reasons[180]


def test_landing_stays_in_the_boundary(gds):
    # The bar runs past the right edge at 0.96 um, so the tracks at 0.9, 0.96
    # and 1.02 um would put the wire outside the cell.
    accesses = results(write_cell(gds, pins=[bar(500, 1210)]))
    assert [item.offset for item in accesses if not item.passed] == [60, 120, 180]
    assert accesses[ALL.index(60)].reason == "every landing on the tracks at x = 0.9 is blocked by the prBoundary"


def test_power_rails_are_not_judged(gds):
    cell, found = pinaccess.check(write_cell(gds, pins=[bar(100, 810)]))
    assert list(found) == ["A"]
    assert cell.power == ["VDD", "VSS"]


# METAL2 BLOCKAGE

WIRE_BOTTOM, WIRE_TOP = 1000, 2000


def test_wire_over_the_middle_blocks_a_short_bar(gds):
    # Each half of a 0.9 um bar keeps 0.35 um, less than 0.145 + 0.31 um.
    accesses = results(write_cell(gds, pins=[bar(100, 1000)], metal2=[(450, WIRE_BOTTOM, 650, WIRE_TOP)]))
    assert not any(item.passed for item in accesses)
    assert all(item.sites and "Metal2 (M2.b) at (0.45, 1) to (0.65, 2)" in item.reason for item in accesses)


@pytest.mark.parametrize("wire_left, passes", [(975, True), (970, True), (965, False)])
def test_window_beside_the_wire(gds, wire_left, passes):
    # A 1.2 um bar in a three-site cell, so that the wire crosses it clear of
    # the right end.
    # The centres left of the wire span 0.245 um to wire_left - 0.31 um. At
    # 0.975 that is one pitch. At 0.97 the track at 0.66 lies exactly 0.31 um from
    # the wire, and at 0.965 it is 5 nm too close, so the offset 0.24 is lost.
    path = write_cell(gds, pins=[bar(100, 1300)], metal2=[(wire_left, WIRE_BOTTOM, wire_left + 200, WIRE_TOP)], width=1440)
    accesses = results(path)
    assert [item.offset for item in accesses if not item.passed] == ([] if passes else [240])
    landings = [x for item in accesses for x, _ in item.landings]
    assert max(landings) == (660 if passes else 600)
    assert all(x + 100 + 210 <= wire_left for x in landings)
    if not passes:
        assert "tracks at x = 0.66, 1.08 is blocked by Metal2 (M2.b) at (0.965, 1) to (1.165, 2)" in accesses[ALL.index(240)].reason


@pytest.mark.parametrize("top, passes", [(1140, True), (1145, False)])
def test_wire_below_the_bar(gds, top, passes):
    # The pad of the highest via (1.495 um) reaches down to 1.35 um, and every
    # track lies over the wire.
    accesses = results(write_cell(gds, pins=[bar(100, 810)], metal2=[(300, 500, 700, top)]))
    assert [item.offset for item in accesses if not item.passed] == ([] if passes else ALL)
    assert all(y == 1495 for item in accesses for _, y in item.landings)


# VIA1 BLOCKAGE

@pytest.mark.parametrize("bottom, passes", [(1760, True), (1755, False)])
def test_via_above_the_bar(gds, bottom, passes):
    # The lowest via reaches y = 1.54 um, and every track of the 0.71 um bar
    # comes within 0.22 um of this via in x.
    path = write_cell(gds, pins=[bar(100, 810)], via1=[(335, bottom, 525, bottom + 190)])
    accesses = results(path)
    assert [item.offset for item in accesses if not item.passed] == ([] if passes else ALL)
    if passes:
        assert all(y == 1445 for item in accesses for x, y in item.landings if 240 < x < 620)
    else:
        assert all("blocked by Via1 (V1.b) at (0.335, 1.755)" in item.reason for item in accesses)


@pytest.mark.parametrize("left, passes", [(975, True), (970, False)])
def test_via_beside_the_bar(gds, left, passes):
    # The track at 0.66 um is the only one of the offset 0.24, and its via ends
    # at x = 0.755 um.
    path = write_cell(gds, pins=[bar(100, 810)], via1=[(left, 1375, left + 190, 1565)])
    assert failing(path) == ([] if passes else [240])


@pytest.mark.parametrize("bottom, kept", [(1766, True), (1765, False)])
def test_via_spacing_is_euclidean(gds, bottom, kept):
    # Diagonal gap of 0.132 by 0.176 um from the highest via on the track at
    # 0.66 um, which is exactly 0.22 um.
    path = write_cell(gds, pins=[bar(100, 810)], via1=[(887, bottom, 1077, bottom + 190)])
    landings = results(path)[ALL.index(240)].landings
    assert ((660, 1495) in landings) == kept
    assert (660, 1490) in landings


# MIRRORED PLACEMENT
# The offset t of a track becomes (W - t) mod 0.42 um in the mirrored frame.

@pytest.mark.parametrize("width, pins, metal2, via1", [
    (960, [bar(100, 810)], [], []),
    (960, [bar(100, 800)], [], []),
    (1440, [bar(160, 860)], [], []),
    (960, [("A", (100, 1000, 360, 2000))], [], []),
    (1440, [bar(100, 1300)], [(965, WIRE_BOTTOM, 1165, WIRE_TOP)], []),
    (1440, [bar(100, 810)], [], [(970, 1375, 1160, 1565)]),
])
def test_mirrored_copy_has_the_same_verdict(tmp_path, gds, width, pins, metal2, via1):
    path = write_cell(gds, pins=pins, metal2=metal2, via1=via1, width=width)
    copy = mirrored(path, tmp_path, width)
    assert pinaccess.check(copy)[0].boundary == db.Box(0, 0, width, lef.CELL_HEIGHT)
    assert sorted(failing(copy)) == sorted((width - offset) % pinaccess.PITCH for offset in failing(path))
    assert pinaccess.main([str(copy)]) == pinaccess.main([str(path)])


# ERRORS

def fails(path, message, schematics=None):
    with pytest.raises(pinaccess.PinAccessError, match=message):
        pinaccess.check(path, schematics)


def test_missing_gds(gds):
    fails(gds, "no such GDS")


def test_garbled_gds(gds):
    gds.write_bytes(bytes(random.Random(3).getrandbits(8) for _ in range(2048)))
    fails(gds, "is not GDS")


def test_truncated_gds(gds):
    data = write_cell(gds, pins=[bar(100, 810)]).read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    fails(gds, "cannot be read")


def test_missing_boundary(gds):
    fails(write_cell(gds, pins=[bar(100, 810)], boundary=False), "no prBoundary")


def test_width_off_the_site_grid(gds):
    fails(write_cell(gds, pins=[bar(100, 810)], width=900), "no whole number of kapri_double sites")


def test_pin_shape_without_label(gds):
    fails(write_cell(gds, pins=[bar(100, 810)], metal1=[(100, 2000, 810, 2260)], pin_shapes=[(100, 2000, 810, 2260)]),
          r"pin shape at \(0.1, 2\) to \(0.81, 2.26\) carries no label")


def test_pin_shape_without_metal1(gds):
    fails(write_cell(gds, pins=[bar(100, 810)], pin_shapes=[(100, 2000, 810, 2260)]), "has no Metal1 under it")


def test_label_of_a_pin_off_the_pin_shape(gds):
    path = write_cell(gds, pins=[bar(100, 810)], metal1=[(100, 2000, 810, 2260)], labels=[("A", 400, 2100)])
    fails(path, r"label A at \(0.4, 2.1\) lies on no pin shape")


def test_lone_label_without_pin_shape(gds):
    path = write_cell(gds, metal1=[(100, 2000, 810, 2260)], labels=[("A", 400, 2100)])
    fails(path, r"no signal pin.*labels on no pin shape: A")


def test_port_without_pin_shape(tmp_path, gds):
    # Only the schematic tells a port label from an internal net label.
    path = write_cell(gds, pins=[bar(100, 810)], metal1=[(100, 2000, 810, 2260)], labels=[("B", 400, 2100)])
    assert pinaccess.check(path)[0].internal == ["B"]
    (tmp_path / f"{CELL}.spice").write_text(f".subckt {CELL} A B VDD VSS\n*.PININFO A:I B:I VDD:B VSS:B\n.ends\n")
    fails(path, "no labelled pin shape .* for the port B", tmp_path)


def test_pin_missing_from_schematic(tmp_path, gds):
    path = write_cell(gds, pins=[bar(100, 810), ("B", (100, 2000, 810, 2260))])
    (tmp_path / f"{CELL}.spice").write_text(f".subckt {CELL} A VDD VSS\n*.PININFO A:I VDD:B VSS:B\n.ends\n")
    fails(path, "the pin B is no port", tmp_path)
    fails(path, "no such schematic", tmp_path / "nowhere")


def test_two_labels_on_one_pin_shape(gds):
    fails(write_cell(gds, pins=[bar(100, 810)], labels=[("B", 700, 1470)]), "carries the labels A and B")


def test_only_power_pins(gds):
    fails(write_cell(gds), "has no signal pin")


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "kapri.pinaccess", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line_pass(gds):
    result = run(write_cell(gds, pins=[bar(100, 810), ("B", (100, 2000, 810, 2260))], metal1=[(100, 3000, 300, 3200)],
                            labels=[("n1", 200, 3100)]))
    assert result.returncode == 0, result.stderr
    assert "  A  passes at 0 0.06 0.12 0.18 0.24 0.3 0.36\n" in result.stdout
    assert "internal nets): n1" in result.stdout
    assert result.stdout.splitlines()[-1] == "pin access: 1 cells, 2 pins, 0 failing (pin, offset) pairs"


def test_command_line_fail(tmp_path, gds):
    short = write_cell(gds, pins=[bar(100, 800)])
    good = write_cell(tmp_path / "other" / "kapri_good_1.gds", pins=[bar(100, 810)], name="kapri_good_1")
    result = run(short, good)
    assert result.returncode == 1
    assert "  A  passes at 0 0.06 0.12 0.18 0.3 0.36\n" in result.stdout
    assert "  A  fails at 0.24: the Via1 enclosure" in result.stdout
    assert result.stdout.splitlines()[-1] == "pin access: 2 cells, 2 pins, 1 failing (pin, offset) pairs"


def test_command_line_error_is_not_a_pass(tmp_path, gds):
    good = write_cell(gds, pins=[bar(100, 810)])
    result = run(good, tmp_path / "kapri_gone_1.gds")
    assert result.returncode == 1
    assert "kapri_gone_1.gds: no such GDS file" in result.stderr
    assert result.stdout.splitlines()[-1] == ("pin access: 1 cells, 1 pins, 0 failing (pin, offset) pairs, "
                                              "1 of 2 GDS files not checked")
    assert run().returncode == 2
