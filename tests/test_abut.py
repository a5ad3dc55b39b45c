import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from kapri import abut

CELL = "kapri_abutcase"
WIDTH = 1440
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / abut.KIT_GDS
JOBS = os.environ.get("JOBS", "1")

# SYNTHETIC CELL
# Rails, taps and wells of the double-height template and nothing else. A Metal1
# finger can stick out past the right boundary at y 1.2 to 1.8, the height of the
# D pin of sg13g2_dfrbpq_1 (x 0.255 from its left edge) and of the Q stack at its
# right edge (0.25 from it). Reaching 0.07 leaves 0.185 and 0.18, which M1.b
# (0.18) allows, and reaching 0.08 leaves 0.175 and 0.17, which it does not.


def write_cell(path, name=CELL, width=WIDTH, height=7560, reach=None, boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    for yc in range(0, height + 1, 3780):
        box((8, 0), 0, yc - 220, width, yc + 220)
        box((1, 0), 0, yc - 150, width, yc + 150)
        for x in range(160, width - 159, 480):
            box((6, 0), x, yc - 80, x + 160, yc + 80)
    box((14, 0), -70, -180, width + 70, 180)
    box((14, 0), -70, height - 180, width + 70, height + 180)
    box((14, 0), -70, 1760, width + 70, 3600)
    box((14, 0), -70, 3960, width + 70, 5800)
    box((31, 0), -240, 1750, width + 240, 5810)
    if boundary:
        box((189, 4), 0, 0, width, height)
    if reach is not None:
        box((8, 0), width - 500, 1200, width + reach, 1800)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def run(tmp_path, *options, cells=CELL, kit="sg13g2_nand2_1"):
    return abut.main(["--gds", str(tmp_path / "gds"), "--cells", cells, "--kit-cells", kit,
                      "--kit-gds", str(KIT_GDS), "--run-dir", str(tmp_path / "run"), "--jobs", JOBS, *options])


def build(tmp_path, kit=("sg13g2_nand2_1", "sg13g2_fill_1")):
    write_cell(tmp_path / "gds" / f"{CELL}.gds")
    path = tmp_path / "array.gds"
    groups = abut.build_array(abut.load_cells(tmp_path / "gds", [CELL]), abut.load_kit(KIT_GDS, kit), path)
    layout = db.Layout()
    layout.read(str(path))
    return groups, layout, layout.cell(abut.TOP)


# ARRAY

def test_group_count(tmp_path):
    groups, layout, top = build(tmp_path)
    assert len(groups) == 1 * 4 * 2 * 4
    assert {(group.orientation, group.kit, group.lower, group.upper) for group in groups} == {
        (orientation, kit, lower, upper)
        for orientation in ("R0", "MY", "MX", "R180")
        for kit in ("sg13g2_nand2_1", "sg13g2_fill_1")
        for lower in ("R0", "MY") for upper in ("MX", "R180")}


def test_boundaries_touch(tmp_path):
    groups, layout, top = build(tmp_path)
    boxes = [shape.box for shape in top.shapes(layout.layer(189, 4)).each()]
    ours = [box for box in boxes if box.height() == 7560]
    kit = {(box.left, box.right, box.bottom) for box in boxes if box.height() == 3780}
    assert len(ours) == len(groups)
    for box in ours:
        assert box.width() == WIDTH
        for bottom in (box.bottom, box.bottom + 3780):
            assert any(right == box.left and low == bottom for left, right, low in kit)
            assert any(left == box.right and low == bottom for left, right, low in kit)


def test_upper_row_flipped(tmp_path):
    groups, layout, top = build(tmp_path, kit=("sg13g2_nand2_1",))
    first = groups[0]
    assert (first.cell, first.orientation, first.lower, first.upper) == (CELL, "R0", "R0", "MX")
    left_kit = db.Box(0, -1000, 1920, 8560)
    labels = {}
    for shape in top.shapes(layout.layer(8, 25)).each_touching(left_kit):
        labels.setdefault(shape.text_string, set()).add(shape.text_pos.y)
    assert labels["VSS"] == {0, 7560}
    assert labels["VDD"] == {3780}


# FAILING INPUTS

def test_missing_gds(tmp_path, capsys):
    assert run(tmp_path) == 2
    assert f"{CELL}.gds does not exist" in capsys.readouterr().err


def test_missing_top_cell(tmp_path, capsys):
    write_cell(tmp_path / "gds" / f"{CELL}.gds", name="kapri_other_1")
    assert run(tmp_path) == 2
    assert f"has no cell {CELL}" in capsys.readouterr().err


def test_missing_kit_cell(tmp_path, capsys):
    write_cell(tmp_path / "gds" / f"{CELL}.gds")
    assert run(tmp_path, kit="nokit_cell") == 2
    assert "has no cell nokit_cell" in capsys.readouterr().err


@pytest.mark.parametrize("options, message", [
    ({"boundary": False}, "has no prBoundary"),
    ({"height": 3780}, "is 3.78 um high, expected 7.56 um"),
])
def test_bad_cell(tmp_path, capsys, options, message):
    write_cell(tmp_path / "gds" / f"{CELL}.gds", **options)
    assert run(tmp_path) == 2
    assert message in capsys.readouterr().err


def test_bad_jobs(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path, "--jobs", "0")


# REPORTS FROM A FAKE DECK

def write_report(path, rules=abut.EXPECTED_RULES, marker=None):
    database = rdb.ReportDatabase("fake")
    database.top_cell_name = abut.TOP
    cell = database.create_cell(abut.TOP)
    for name in rules:
        category = database.create_category(name)
        if marker and name == "M1.b":
            item = database.create_item(cell.rdb_id(), category.rdb_id())
            item.add_value(marker)
    database.save(str(path))
    return path


def fake_deck(tmp_path, status, report=None, text=None, log=""):
    if text is not None:
        report = tmp_path / "garbled.lyrdb"
        report.write_text(text)
    script = tmp_path / "fake_run_drc.py"
    script.write_text(
        "import shutil, sys\n"
        "run_dir = [arg.split('=', 1)[1] for arg in sys.argv if arg.startswith('--run_dir=')][0]\n"
        + (f"shutil.copy({str(report)!r}, run_dir + '/fake_full.lyrdb')\n" if report else "")
        + f"print({log!r})\n"
        + f"sys.exit({status})\n")
    return script


def stale_report(tmp_path):
    folder = tmp_path / "run" / "drc"
    folder.mkdir(parents=True)
    write_report(folder / "old_full.lyrdb")
    return fake_deck(tmp_path, 1)


@pytest.mark.parametrize("case, message", [
    ("none", "exited 1 without a report"),
    ("stale", "exited 1 without a report"),
    ("crashed table", "the DRC run crashed"),
    ("garbled", "cannot be read"),
    ("no categories", "has no rule categories"),
    ("partial", "lacks rules M1.b"),
    ("clean but failed", "exited 1 but its report has no violations"),
])
def test_bad_report(tmp_path, capsys, case, message):
    write_cell(tmp_path / "gds" / f"{CELL}.gds")
    script = {
        "none": lambda: fake_deck(tmp_path, 1),
        "stale": lambda: stale_report(tmp_path),
        "crashed table": lambda: fake_deck(tmp_path, 0, write_report(tmp_path / "r.lyrdb"),
                                           log="ERROR | beol generated an exception: boom"),
        "garbled": lambda: fake_deck(tmp_path, 1, text="<report-database><categories>"),
        "no categories": lambda: fake_deck(tmp_path, 0, write_report(tmp_path / "r.lyrdb", rules=())),
        "partial": lambda: fake_deck(tmp_path, 0, write_report(tmp_path / "r.lyrdb", rules=("Act.b",))),
        "clean but failed": lambda: fake_deck(tmp_path, 1, write_report(tmp_path / "r.lyrdb")),
    }[case]()
    assert run(tmp_path, "--drc-script", str(script)) == 2
    assert message in capsys.readouterr().err


def test_marker_mapped_to_group(tmp_path, capsys):
    write_cell(tmp_path / "gds" / f"{CELL}.gds")
    report = write_report(tmp_path / "r.lyrdb", marker=db.DBox(1.85, 1.4, 2.0, 1.6))
    assert run(tmp_path, "--drc-script", str(fake_deck(tmp_path, 1, report))) == 1
    out = capsys.readouterr().out
    assert f"M1.b: 1 at (1.925, 1.500) {CELL} R0 | sg13g2_nand2_1 R0/MX | left" in out
    assert "abutment beside kit cells: 16 groups, 1 violations" in out


# REAL DRC RUNS

def test_drc_clean_at_limit(tmp_path, capsys):
    write_cell(tmp_path / "gds" / f"{CELL}.gds", reach=70)
    assert run(tmp_path, kit="sg13g2_dfrbpq_1,sg13g2_fill_1") == 0
    out = capsys.readouterr().out
    assert "density rules are left out" in out
    assert "abutment beside kit cells: 32 groups, 0 violations" in out


def test_drc_just_past_limit(tmp_path, capsys):
    write_cell(tmp_path / "gds" / f"{CELL}.gds", reach=80)
    assert run(tmp_path, kit="sg13g2_nand2_1,sg13g2_dfrbpq_1") == 1
    lines = capsys.readouterr().out.splitlines()
    m1 = [line for line in lines if line.startswith("M1.b: ")]
    assert len(m1) == 1 and m1[0].startswith("M1.b: 16 ")
    assert m1[0].count("sg13g2_dfrbpq_1") == abut.SHOWN_LOCATIONS and "nand2" not in m1[0]
    assert lines[-1] == "abutment beside kit cells: 32 groups, 16 violations"
