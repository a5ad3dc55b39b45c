import os

import klayout.db as db
import pytest

from kapri import railclear
from kapri.pcells import rules, template


def write_cell(path, shapes=(), height=template.HEIGHT, boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)
    if boundary:
        top.shapes(layout.layer(*rules.PR_BOUNDARY)).insert(db.Box(0, 0, 960, height))
    for spec, box in shapes:
        top.shapes(layout.layer(*spec)).insert(box)
    layout.write(str(path))
    return path


def jumper(bottom, top):
    return (rules.METAL2, db.Box(380, bottom, 580, top))


@pytest.mark.parametrize("bottom, clear", [
    (template.MIDDLE + railclear.CLEARANCE, True),
    (template.MIDDLE + railclear.CLEARANCE - 5, False),
])
def test_jumper_just_clear_and_just_inside_the_vdd_band(tmp_path, bottom, clear):
    path = write_cell(tmp_path / "cell_a.gds", [jumper(bottom, bottom + 1000)])
    assert (railclear.intrusions(path) == []) is clear


@pytest.mark.parametrize("top, clear", [
    (template.HEIGHT - railclear.CLEARANCE, True),
    (template.HEIGHT - railclear.CLEARANCE + 5, False),
])
def test_jumper_near_the_upper_vss_rail(tmp_path, top, clear):
    path = write_cell(tmp_path / "cell_b.gds", [jumper(top - 1000, top)])
    assert (railclear.intrusions(path) == []) is clear


def test_jumper_across_the_vdd_rail_and_a_via_on_the_lower_rail(tmp_path):
    via = (rules.VIA1, db.Box(385, 100, 575, 290))
    path = write_cell(tmp_path / "cell_c.gds", [jumper(3000, 4500), via])
    found = railclear.intrusions(path)
    assert sorted((spec, yc) for spec, yc, _ in found) == [(rules.METAL2, template.MIDDLE), (rules.VIA1, 0)]


def test_command_line_fails_on_an_intrusion_and_passes_a_clean_cell(tmp_path, capsys):
    clean = write_cell(tmp_path / "clean.gds", [jumper(4400, 6800)])
    dirty = write_cell(tmp_path / "dirty.gds", [jumper(3000, 4500)])
    assert railclear.main([str(clean)]) == 0
    assert railclear.main([str(clean), str(dirty)]) == 1
    assert "1 with Metal2 or Via1 in a rail band" in capsys.readouterr().out


def test_missing_gds(tmp_path):
    with pytest.raises(railclear.RailError, match="no such GDS"):
        railclear.intrusions(tmp_path / "missing.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03" + os.urandom(300))
    with pytest.raises(railclear.RailError, match="cannot be read"):
        railclear.intrusions(path)
    assert railclear.main([str(path)]) == 1


def test_missing_boundary_and_wrong_height(tmp_path):
    with pytest.raises(railclear.RailError, match="prBoundary"):
        railclear.intrusions(write_cell(tmp_path / "open.gds", boundary=False))
    with pytest.raises(railclear.RailError, match="high"):
        railclear.intrusions(write_cell(tmp_path / "short.gds", height=3780))


def test_wide_metal2_beside_the_grid_pad(tmp_path):
    wide = (rules.METAL2, db.Box(380, template.MIDDLE + 355, 780, template.MIDDLE + 2355))
    path = write_cell(tmp_path / "cell_wide.gds", [wide])
    assert railclear.CLEARANCE == 385
    assert railclear.intrusions(path) != []
