"""The placement report of the routed block, on a small hand-written DEF (tests/cases/blockplace)."""

import re
import tomllib
from pathlib import Path

import pytest

from kapri import blockplace

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blockplace"
DEF = (CASES / "small.def").read_text()
LEF = CASES / "small.lef"


def run(tmp_path, text=DEF, cells=()):
    path = tmp_path / "block.def"
    path.write_text(text)
    design = blockplace.read_def(path)
    return design, blockplace.place(design, blockplace.read_sizes([LEF]), cells)


def by_name(result):
    return {p.component.name: p for placements in result.values() for p in placements}


def test_offsets_rows_and_neighbours(tmp_path):
    design, result = run(tmp_path, cells=["kapri_c2_1", "kapri_mc2_1", "kapri_isinv_1"])
    placed = by_name(result)
    assert sorted(placed) == ["u_c2", "u_isinv", "u_mc2"]
    # a track grid of 0.42 um from 0.42: its next line at or right of 0.96 is 1.26, and of 0 is 0 itself
    assert placed["u_c2"].offset == 300
    assert placed["u_mc2"].offset == 0
    assert placed["u_isinv"].offset == 360
    assert placed["u_c2"].lower_row.name == "ROW_0"
    assert placed["u_mc2"].lower_row.name == "ROW_2"
    assert placed["u_c2"].left == ("sg13g2_inv_1", "sg13g2_fill_1")
    assert placed["u_c2"].right == ("sg13g2_nand2_1", "sg13g2_buf_1")
    assert placed["u_mc2"].left == ()
    assert placed["u_mc2"].right == ("kapri_isinv_1",)
    assert placed["u_isinv"].left == ("kapri_mc2_1",)
    text = blockplace.report(design, result)
    assert re.search(r"kapri_c2_1\s+1\s+N 1\s+0\.30\s+1\s+1\s+kit fill 1, kit logic 3", text)
    assert re.search(r"kapri_mc2_1\s+1\s+FS 1\s+0\.00\s+1\s+1\s+kapri 1, none 1", text)


def test_via_stacks_on_the_rails(tmp_path):
    design, result = run(tmp_path)
    # only the Via1 vias count, as pads 1.84 by 0.29 um
    assert len(design.stacks) == 6
    assert {(stack.half_width, stack.half_height) for stack in design.stacks} == {(920, 145)}
    placed = by_name(result)
    assert placed["u_c2"].stacks == ("VDD", "VSS")
    assert placed["u_mc2"].stacks == ("VDD", "VSS")
    assert placed["u_isinv"].stacks == ("VDD", "VSS")


ISINV_VDD = "NEW Metal1 0 + SHAPE STRIPE ( 5000 11340 ) via1_2_2200_440_1_5_410_410"


@pytest.mark.parametrize("x, meets", [(7160, False), (7159, True), (2920, False), (2921, True)])
def test_stack_pad_touching_the_cell_edge_does_not_count(tmp_path, x, meets):
    # kapri_isinv_1 spans 3.84 to 6.24 um, and a pad 0.92 um either side of its centre
    text = DEF.replace(ISINV_VDD, f"NEW Metal1 0 + SHAPE STRIPE ( {x} 11340 ) via1_2_2200_440_1_5_410_410")
    if meets:
        _, result = run(tmp_path, text, cells=["kapri_isinv_1"])
        assert by_name(result)["u_isinv"].stacks == ("VDD", "VSS")
    else:
        with pytest.raises(blockplace.PlaceError, match="no instance of kapri_isinv_1 meets a VDD via stack"):
            run(tmp_path, text, cells=["kapri_isinv_1"])


def test_stack_off_the_rails_does_not_count(tmp_path):
    text = DEF.replace(ISINV_VDD, ISINV_VDD.replace("11340", "11341"))
    with pytest.raises(blockplace.PlaceError, match="kapri_isinv_1 meets a VDD"):
        run(tmp_path, text, cells=["kapri_isinv_1"])


def test_stacks_are_counted_by_net_whatever_the_order(tmp_path):
    # the VSS stack of kapri_isinv_1 moved into the VDD net: it has two VDD and no VSS
    text = DEF.replace(ISINV_VDD + " ;", ISINV_VDD + "\n      NEW Metal1 0 + SHAPE STRIPE ( 6000 7560 ) via1_2_2200_440_1_5_410_410 ;")
    text = text.replace("\n      NEW Metal1 0 + SHAPE STRIPE ( 6000 7560 ) via1_2_2200_440_1_5_410_410 ;\nEND SPECIALNETS", " ;\nEND SPECIALNETS")
    _, result = run(tmp_path, text)
    assert by_name(result)["u_isinv"].stacks == ("VDD", "VDD")
    with pytest.raises(blockplace.PlaceError, match="kapri_isinv_1 meets a VSS"):
        run(tmp_path, text, cells=["kapri_isinv_1"])
    with pytest.raises(blockplace.PlaceError, match="kapri_isinv_1 meets a VSS"):
        run(tmp_path, text, cells=["kapri_c2_1", "kapri_isinv_1"])
    run(tmp_path, text, cells=["kapri_c2_1", "kapri_mc2_1"])


def test_neighbours_sorted_by_height_whatever_the_order_in_the_def(tmp_path):
    lines = DEF.splitlines()
    buf = next(i for i, line in enumerate(lines) if "u_buf" in line)
    nand = next(i for i, line in enumerate(lines) if "u_nand" in line)
    lines[buf], lines[nand] = lines[nand], lines[buf]
    _, result = run(tmp_path, "\n".join(lines) + "\n")
    assert by_name(result)["u_c2"].right == ("sg13g2_nand2_1", "sg13g2_buf_1")


@pytest.mark.parametrize("x, offset", [(420, 0), (421, 419), (419, 1), (840, 0)])
def test_offset_at_and_beside_a_track(tmp_path, x, offset):
    text = DEF.replace("- u_c2 kapri_c2_1 + PLACED ( 960 0 ) N", f"- u_c2 kapri_c2_1 + PLACED ( {x} 0 ) N")
    _, result = run(tmp_path, text)
    assert by_name(result)["u_c2"].offset == offset


def test_cell_on_a_flipped_lower_row_fails(tmp_path):
    text = DEF.replace("( 0 7560 ) FS ;", "( 0 3780 ) FS ;")
    with pytest.raises(blockplace.PlaceError, match="must be upright"):
        run(tmp_path, text)


def test_cell_on_no_kit_row_fails(tmp_path):
    text = DEF.replace("( 0 7560 ) FS ;", "( 0 7000 ) FS ;")
    with pytest.raises(blockplace.PlaceError, match="on no CoreSite row"):
        run(tmp_path, text)


def test_mirrored_in_x_fails(tmp_path):
    text = DEF.replace("( 3840 7560 ) N ;", "( 3840 7560 ) FN ;")
    with pytest.raises(blockplace.PlaceError, match="orientation FN"):
        run(tmp_path, text)


def test_listed_cell_with_no_instance_fails(tmp_path):
    with pytest.raises(blockplace.PlaceError, match="kapri_hqlat_1 has no instance"):
        run(tmp_path, cells=["kapri_c2_1", "kapri_hqlat_1"])


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("TRACKS X 420 DO 23 STEP 420 LAYER Metal2 ;\n", "", "no TRACKS X"),
        ("- u_buf sg13g2_buf_1 + PLACED ( 3840 3780 ) FS ;", "- u_buf sg13g2_buf_1 + PLACED ( 3840 ) FS ;", "not read"),
        ("- u_buf sg13g2_buf_1 + PLACED ( 3840 3780 ) FS ;", "- u_buf sg13g2_buf_1 + UNPLACED ;", "not read"),
        ("COMPONENTS 7 ;", "COMPONENTS 8 ;", "COMPONENTS gives 8 entries but 7"),
        ("END COMPONENTS\n", "", "COMPONENTS has no END"),
        ("UNITS DISTANCE MICRONS 1000 ;\n", "", "before UNITS"),
        ("sg13g2_nand2_1 + PLACED", "sg13g2_nand3_1 + PLACED", "no LEF size for sg13g2_nand3_1"),
        ("ROW ROW_4 kapri_double 0 0 N DO", "ROW ROW_4 kapri_double 0 zero N DO", "ROW line that is not read"),
        ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS thousand ;", "UNITS line that is not read"),
        ("TRACKS X 420 DO 23 STEP 420 LAYER Metal2 ;", "TRACKS X 420 DO 23 LAYER Metal2 ;", "TRACKS line that is not read"),
        (
            "TRACKS X 420 DO 23 STEP 420 LAYER Metal2 ;",
            "TRACKS X 420 DO 23 STEP 420 LAYER Metal2 ;\nTRACKS X 200 DO 23 STEP 420 LAYER Metal2 ;",
            "second TRACKS X line for Metal2",
        ),
        ("COMPONENTS 7 ;", "COMPONENTS seven ;", "section line that is not read"),
        ("ROW ROW_2 CoreSite 0 7560 N DO", "ROW ROW_2 CoreSite 0 7560 FS DO", "lower kit row|must be upright"),
        (
            "ROW ROW_3 CoreSite 0 11340 FS DO 21 BY 1 STEP 480 0 ;",
            "ROW ROW_3 CoreSite 0 11340 FS DO 21 BY 1 STEP 480 0 ;\nROW ROW_6 CoreSite 5000 7560 FS DO 2 BY 1 STEP 480 0 ;",
            "ROW_2 and ROW_6 at y = 7560 differ in orientation",
        ),
        ("VIAS 2 ;", "VIAS 3 ;", "VIAS gives 3 entries but 2"),
        ("SPECIALNETS 2 ;", "SPECIALNETS 1 ;", "SPECIALNETS gives 1 entries but 2"),
        ("+ LAYERS Metal1 Via1 Metal2  + CUTSPACING", "+ LAYERS Metal1 Via1 Metal2  + CUTSPACE", "Via1 via that is not read"),
        ("( 6000 7560 ) via1_2_2200_440_1_5_410_410", "( 6000 7560 ) via1_2_2200_440_1_6_410_410", "does not define"),
        (
            "NEW Metal1 0 + SHAPE STRIPE ( 6000 7560 ) via1_2_2200_440_1_5_410_410",
            "NEW Metal1 0 + SHAPE STRIPE ( 6000 7000 ) ( * 7560 ) via1_2_2200_440_1_5_410_410",
            "Via1 via placement that is not read",
        ),
        (
            "( 6000 7560 ) via1_2_2200_440_1_5_410_410 ;\nEND SPECIALNETS",
            "( 6000 7560 ) via1_2_2200_440_1_5_410_410\nEND SPECIALNETS",
            "entry with no ';'",
        ),
    ],
)
def test_garbled_def_fails(tmp_path, old, new, message):
    assert old in DEF
    with pytest.raises(blockplace.PlaceError, match=message):
        run(tmp_path, DEF.replace(old, new))


@pytest.mark.parametrize("section", ["COMPONENTS", "VIAS", "SPECIALNETS"])
def test_def_without_a_section_fails(tmp_path, section):
    start = DEF.index(f"{section} ")
    end = DEF.index(f"END {section}") + len(f"END {section}\n")
    with pytest.raises(blockplace.PlaceError, match=f"no {section} section"):
        run(tmp_path, DEF[:start] + DEF[end:])


def test_def_without_rows_fails(tmp_path):
    text = "\n".join(line for line in DEF.splitlines() if not line.startswith("ROW ")) + "\n"
    with pytest.raises(blockplace.PlaceError, match="no ROW"):
        run(tmp_path, text)


def test_def_without_kit_rows_fails(tmp_path):
    text = "\n".join(line for line in DEF.splitlines() if " CoreSite " not in line) + "\n"
    with pytest.raises(blockplace.PlaceError, match="no row of site CoreSite"):
        run(tmp_path, text)


def test_def_cut_short_in_its_components_fails(tmp_path):
    text = DEF[: DEF.index("END COMPONENTS")]
    with pytest.raises(blockplace.PlaceError, match="COMPONENTS has no END"):
        run(tmp_path, text)


def test_missing_files_fail(tmp_path):
    with pytest.raises(blockplace.PlaceError, match="No such file"):
        blockplace.read_def(tmp_path / "none.def")
    with pytest.raises(blockplace.PlaceError, match="No such file"):
        blockplace.read_sizes([tmp_path / "none.lef"])
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.8 ;\n")
    with pytest.raises(blockplace.PlaceError, match="no MACRO"):
        blockplace.read_sizes([empty])


def test_main_exits_1_on_a_bad_def(tmp_path, capsys):
    path = tmp_path / "bad.def"
    path.write_text("not a def\n")
    assert blockplace.main([str(path), "--lef", str(LEF)]) == 1
    assert "no UNITS line" in capsys.readouterr().err


def test_main_writes_the_report(tmp_path, capsys):
    path = tmp_path / "block.def"
    path.write_text(DEF)
    out = tmp_path / "report" / "placement.txt"
    assert blockplace.main([str(path), "--lef", str(LEF), "--cells", "kapri_c2_1", "-o", str(out)]) == 0
    assert out.read_text() == capsys.readouterr().out


# THE BLOCK'S SOURCES


def block_netlist():
    import importlib.util

    spec = importlib.util.spec_from_file_location("block_netlist", ROOT / "block" / "netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_the_generators():
    module = block_netlist()
    assert (ROOT / "block" / "kapri_block.v").read_text() == module.netlist(module.LANES)


def test_netlist_needs_a_lane():
    with pytest.raises(ValueError):
        block_netlist().netlist(0)


def test_every_row_cell_of_the_library_is_in_the_block():
    config = tomllib.loads((ROOT / "signoff" / "kapri.toml").read_text())
    cells = config["library"]["cells"]
    fast = tomllib.loads((ROOT / "signoff" / "kapri_fast.toml").read_text())
    assert sorted(fast["library"]["cells"]) == sorted(cells)
    netlist = (ROOT / "block" / "kapri_block.v").read_text()
    mk = (ROOT / "block" / "config.mk").read_text()
    listed = re.search(r"^KAPRI_CELLS = (.*)$", mk, re.M).group(1).split()
    makefile = (ROOT / "Makefile").read_text()
    made = re.search(r"^CELLS := (.*)$", makefile, re.M).group(1).split()
    assert sorted(listed) == sorted(cells) == sorted(made)
    for cell in cells:
        assert re.search(rf"^\s+{cell} \w+ \(", netlist, re.M), cell


def test_latches_take_their_liberty_and_the_block_clock():
    module = block_netlist()
    assert not (ROOT / "block" / "blackbox.v").exists()
    for path in (ROOT / "block").glob("*.v"):
        assert "blackbox" not in path.read_text(), path.name
    mk = (ROOT / "block" / "config.mk").read_text()
    sources = re.search(r"^export VERILOG_FILES\s*=\s*(.*)$", mk, re.M).group(1).split()
    assert sources == ["$(KAPRI)/block/kapri_block.v"]

    sdc = (ROOT / "block" / "kapri_block.sdc").read_text()
    clock = re.search(r"^create_clock\b.*\[get_ports (\w+)\]$", sdc, re.M).group(1)
    netlist = (ROOT / "block" / "kapri_block.v").read_text()
    latches = re.findall(r"^\s+kapri_hqlat_1 (\w+) \((.*)\);$", netlist, re.M)
    assert len(latches) == module.LANES
    for name, pins in latches:
        assert f".CLK({clock})" in pins, name
