import re
from pathlib import Path

import klayout.db as db
import pytest

from kapri.cells import CELLS
from kapri.cells import __main__ as cells_main
from kapri.pcells import rules, template

ROOT = Path(__file__).resolve().parents[1]
TEXT_LAYERS = (rules.METAL1_TEXT, rules.ACTIV_TEXT)


def schematic_nets(cell):
    """Ports and internal nets of a hand-written schematic."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE).group(1).split()
    nets = set()
    for line in text.splitlines():
        if line[:1].upper() == "X":
            nets.update(line.split()[1:5])
    return ports, nets - set(ports)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    assert cells_main.main(["-o", str(folder)]) == 0
    layouts = {}
    for cell in CELLS:
        layout = db.Layout()
        layout.read(str(folder / f"{cell}.gds"))
        layouts[cell] = layout
    return layouts


def texts(layout):
    top = layout.top_cell()
    found = set()
    for spec in TEXT_LAYERS:
        index = layout.find_layer(*spec)
        if index is not None:
            found |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_one_flat_cell_on_the_site_grid(built, cell):
    layout = built[cell]
    assert [c.name for c in layout.each_cell()] == [cell]
    outline = layout.top_cell().bbox_per_layer(layout.find_layer(*rules.PR_BOUNDARY))
    assert outline.height() == template.HEIGHT
    template.check_width(outline.width())


@pytest.mark.parametrize("cell", CELLS)
def test_every_net_of_the_schematic_is_labelled(built, cell):
    ports, internal = schematic_nets(cell)
    labels = texts(built[cell])
    assert set(ports) <= labels
    assert internal <= labels, f"unlabelled internal nets: {sorted(internal - labels)}"


@pytest.mark.parametrize("cell", ["kapri_c2_1", "kapri_mc2_1"])
def test_bridges_open_the_vdd_tap(built, cell):
    layout = built[cell]
    top = layout.top_cell()
    band = db.Region(db.Box(0, template.MIDDLE - 200, 10**6, template.MIDDLE + 200))
    taps = db.Region(top.begin_shapes_rec(layout.find_layer(*rules.ACTIV))) & band
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(*rules.GATPOLY))) & band
    assert poly.count() >= 1
    assert taps.count() == poly.count() + 1
    assert (poly & taps).is_empty()
    assert taps.separation_check(poly, rules.GAT_ACT_SPACE).count() == 0


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        cells_main.main(["-o", str(tmp_path), "nokit_inv_1"])


def test_antenna_areas_against_the_device_sizes(tmp_path):
    from kapri import lef

    folder = tmp_path / "one"
    assert cells_main.main(["-o", str(folder), "kapri_isinv_1", "kapri_c2_1"]) == 0
    isinv = lef.cell_lef(folder / "kapri_isinv_1.gds", ROOT / "cells" / "kapri_isinv_1.spice")
    c2 = lef.cell_lef(folder / "kapri_c2_1.gds", ROOT / "cells" / "kapri_c2_1.spice")

    # gate of A in kapri_c2_1: one NMOS of 0.74 um and one PMOS of 1.12 um, L = 0.13 um
    gate = (0.74 + 1.12) * 0.13
    assert f"ANTENNAGATEAREA {gate:.3f} LAYER Metal1" in c2

    # drain of Y in kapri_isinv_1: 0.11 + 0.26 + 0.16 + 0.07 um of diffusion past the gate on both devices
    drain = (0.11 + 0.26 + 0.16 + 0.07) * (0.74 + 1.12)
    assert f"ANTENNADIFFAREA {drain:.3f} LAYER Metal1" in isinv
