import os

import klayout.db as db
import pytest

from kapri.pcells import geometry, library, rules, template

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def region(cell, spec):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*spec)))


LAYOUTS = []


def variant(name, params):
    library.library()
    layout = db.Layout()
    layout.dbu = rules.DBU
    LAYOUTS.append(layout)
    cell = layout.create_cell(name, library.LIBRARY_NAME, params)
    assert cell is not None
    return cell


# STACK ARITHMETIC

def test_series_stack_positions():
    shape = geometry.stack("c g u g c", 740)
    assert shape.gates == [(340, 470), (650, 780)]
    assert shape.length == 1120
    assert [d.contact for d in shape.diffusions] == [70, None, 890]


def test_extra_length_moves_contact_away_from_gate():
    plain = geometry.stack("c g c", 740)
    spaced = geometry.stack("c g s260 c", 740)
    assert spaced.diffusions[-1].contact - plain.diffusions[-1].contact == 260
    assert spaced.length - plain.length == 260


def test_shared_contact_between_gates():
    shape = geometry.stack("c g c g c", 300)
    middle = shape.diffusions[1]
    assert middle.contact - shape.gates[0][1] == rules.CNT_GATE_SPACE
    assert shape.gates[1][0] - (middle.contact + rules.CNT_SIZE) == rules.CNT_GATE_SPACE


@pytest.mark.parametrize("width, count", [(299, None), (300, 1), (639, 1), (640, 2), (979, 2), (980, 3)])
def test_contact_rows_at_each_limit(width, count):
    if count is None:
        with pytest.raises(ValueError, match="too narrow"):
            geometry.contact_rows(width)
    else:
        rows = geometry.contact_rows(width)
        assert len(rows) == count
        assert rows[0] >= rules.CNT_ACT_ENC
        assert rows[-1] + rules.CNT_SIZE <= width - rules.CNT_ACT_ENC


@pytest.mark.parametrize("pattern, message", [
    ("", "empty"),
    ("c", "no gate"),
    ("c g x", "unknown"),
    ("u g c", "contacted"),
    ("c g c u g c", "exactly one"),
    ("c g g c", "exactly one"),
])
def test_bad_patterns(pattern, message):
    with pytest.raises(ValueError, match=message):
        geometry.stack(pattern, 740)


def test_width_below_activ_minimum():
    with pytest.raises(ValueError, match="Act.a"):
        geometry.stack("c g c", 149)


# PCELLS

def test_library_registers_every_pcell():
    lib = library.library()
    assert db.Library.library_by_name(library.LIBRARY_NAME) is not None
    names = set(lib.layout().pcell_names())
    assert {"rails_taps", "wells", "mos_stack", "gate_contact", "via1"} <= names


def test_mos_stack_draws_gates_contacts_and_strips():
    cell = variant("mos_stack", {"pattern": "c g u g c", "w": 0.74})
    activ = region(cell, rules.ACTIV)
    assert activ.bbox() == db.Box(0, 0, 1120, 740)
    gates = region(cell, rules.GATPOLY) & activ
    assert gates.count() == 2
    assert gates.area() == 2 * rules.GAT_LENGTH * 740
    assert region(cell, rules.CONT).count() == 4
    assert (region(cell, rules.CONT) - region(cell, rules.METAL1)).is_empty()
    poly = region(cell, rules.GATPOLY).bbox()
    assert poly.bottom == -rules.GAT_ENDCAP and poly.top == 740 + rules.GAT_ENDCAP


def test_rails_and_taps_for_three_sites():
    cell = variant("rails_taps", {"sites": 3})
    width = 3 * template.SITE_WIDTH
    rails = region(cell, rules.METAL1)
    for yc in (0, template.MIDDLE, template.HEIGHT):
        assert rails.interacting(db.Region(db.Box(0, yc - 1, width, yc + 1))).bbox() == db.Box(0, yc - 220, width, yc + 220)
    assert region(cell, rules.CONT).count() == 9


def test_wells_match_the_template():
    cell = variant("wells", {"sites": 2})
    nwell = region(cell, rules.NWELL).bbox()
    assert (nwell.bottom, nwell.top) == template.NWELL_SPAN
    assert nwell.left == -template.NWELL_SIDE_EXT
    assert region(cell, rules.PR_BOUNDARY).bbox() == db.Box(0, 0, 960, template.HEIGHT)


@pytest.mark.parametrize("width", [0, 479, 481, 965])
def test_widths_off_the_site_grid(width):
    with pytest.raises(ValueError, match="whole number"):
        template.check_width(width)


def test_gate_contact_and_via_enclosures():
    contact = variant("gate_contact", {"horizontal": True})
    cont = region(contact, rules.CONT).bbox()
    metal = region(contact, rules.METAL1).bbox()
    assert metal.left == cont.left - rules.M1_CNT_ENDCAP and metal.bottom == cont.bottom
    via = variant("via1", {"m1_vertical": False, "m2_vertical": True})
    cut = region(via, rules.VIA1).bbox()
    m1, m2 = region(via, rules.METAL1).bbox(), region(via, rules.METAL2).bbox()
    assert cut.left - m1.left == rules.V1_M1_ENDCAP and cut.bottom - m1.bottom == rules.V1_M1_ENC
    assert cut.bottom - m2.bottom == rules.V1_M2_ENDCAP and cut.left - m2.left == rules.V1_M2_ENC


# TEMPLATE AGAINST THE KIT

def test_template_numbers_match_the_kit_row():
    kit = template.kit_numbers(KIT_GDS, "sg13g2_inv_1")
    half_rail = template.RAIL_WIDTH // 2
    assert kit["rails"] == [(-half_rail, half_rail), (template.MIDDLE - half_rail, template.MIDDLE + half_rail)]
    half_tap = template.TAP_HEIGHT // 2
    assert kit["taps"] == [(-half_tap, half_tap), (template.MIDDLE - half_tap, template.MIDDLE + half_tap)]
    flipped_top = template.HEIGHT - kit["nwell"][0]
    assert (kit["nwell"][0], flipped_top) == template.NWELL_SPAN
    assert kit["nwell_side"] == template.NWELL_SIDE_EXT


def test_kit_numbers_missing_gds(tmp_path):
    with pytest.raises(FileNotFoundError, match="does not exist"):
        template.kit_numbers(str(tmp_path / "missing.gds"))


def test_kit_numbers_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03" + os.urandom(200))
    with pytest.raises(ValueError, match="cannot be read"):
        template.kit_numbers(str(garbled))


def test_kit_numbers_unknown_cell():
    with pytest.raises(ValueError, match="no cell"):
        template.kit_numbers(KIT_GDS, "nokit_inv_1")


# VDD TAP OPENINGS

def test_rails_with_a_vdd_gap_drop_the_contact_inside_it():
    cell = variant("rails_taps", {"sites": 6, "vdd_gaps": "1910:2180"})
    middle = db.Region(db.Box(0, template.MIDDLE - 200, 2880, template.MIDDLE + 200))
    taps = region(cell, rules.ACTIV) & middle
    assert [(p.bbox().left, p.bbox().right) for p in taps.each()] == [(0, 1910), (2180, 2880)]
    contacts = region(cell, rules.CONT) & middle
    assert contacts.count() == 5
    assert (contacts - taps.sized(-rules.CNT_ACT_ENC)).is_empty()


@pytest.mark.parametrize("gap, message", [
    ((2000, 1900), "does not fit"),
    ((1900, 2990), "does not fit"),
    ((2470, 2880), "area"),
    ((0, 270), "area"),
    ((2000, 2473), None),
    ((2000, 2474), "area"),
])
def test_tap_piece_limits(gap, message):
    if message is None:
        assert library.tap_pieces(2880, [gap])[0] == (0, gap[0])
    else:
        with pytest.raises(ValueError, match=message):
            library.tap_pieces(2880, [gap])


def test_tap_piece_just_large_enough():
    pieces = library.tap_pieces(2880, [(410, 680)])
    assert pieces[0] == (0, 410)
    with pytest.raises(ValueError, match="area"):
        library.tap_pieces(2880, [(405, 680)])


@pytest.mark.parametrize("text", ["1910-2180", "a:b", "1910:", "1910:2180x"])
def test_garbled_gap_parameter(text):
    with pytest.raises(ValueError, match="START:END"):
        library.parse_gaps(text)
