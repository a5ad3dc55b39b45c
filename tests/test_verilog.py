import re
from pathlib import Path

import pytest

from kapri.characterise.cells import VERILOG_POINT
from kapri.verilog import Group, VerilogError, delays, main, module, parse, point, write

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "kapri_typ_1p20V_25C.lib"
CASES = ROOT / "tests" / "cases" / "verilog"
C2_TEXT = (CASES / "c2.lib").read_text()
ISINV_TEXT = (CASES / "isinv.lib").read_text()

TIMING = re.compile(r'related_pin : "(\w+)";.*?timing_type : (\w+);.*?cell_(rise|fall) \(\w+\) \{.*?values \((.*?)\);', re.S)
SPECIFY = re.compile(r"\((\w+) => Y\) = \(([^)]*)\);")
UDP_LEVELS = str.maketrans({"L": "0", "H": "1", "-": "?", "N": "-"})

# Specify positions of each arc. Three-state paths use the order 0-1, 1-0, 0-Z, Z-1, 1-Z, Z-0.
POSITIONS = {
    ("combinational", "rise"): (0,),
    ("combinational", "fall"): (1,),
    ("three_state_enable", "rise"): (0, 3),
    ("three_state_enable", "fall"): (1, 5),
    ("three_state_disable", "rise"): (2,),
    ("three_state_disable", "fall"): (4,),
}


def table_delays(text):
    found = {}
    for related, kind, edge, values in TIMING.findall(text):
        rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]
        entry = rows[VERILOG_POINT[0]][VERILOG_POINT[1]]
        found[related, kind, edge] = entry if entry > 0 else max(map(max, rows))
    return found


def specify(model):
    return {pin: [float(value) for value in listed.split(",")] for pin, listed in SPECIFY.findall(model)}


def expected_path(arcs, pin, size):
    values = [None] * size
    for (related, kind, edge), delay in arcs.items():
        if related == pin:
            for position in POSITIONS[kind, edge]:
                values[position] = delay
    largest = max(value for value in values if value is not None)
    return [largest if value is None else value for value in values]


def table(*rows):
    return Group("cell_rise", ["delay"], {"values": list(rows)})


def timing(related, delay):
    return Group("timing", [], {"related_pin": related, "timing_type": "combinational"}, [table("0.01, 0.02", f"0.03, {delay}")])


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    return {path.stem: path.read_text() for path in write(LIBERTY, folder)}


# TYPICAL CORNER
def test_one_module_per_cell(typical):
    assert sorted(typical) == ["kapri_c2_1", "kapri_isinv_1", "kapri_mc2_1"]
    for model in typical.values():
        assert model.count("\nmodule ") == 1
        assert model.count("endmodule") == 1


def test_c_element_table(typical):
    statetable = re.search(r'table : "(.*?)";', LIBERTY.read_text(), re.S).group(1)
    expected = [" ".join(row.replace("\\", "").split()).translate(UDP_LEVELS) + ";" for row in statetable.split(",")]
    rows = typical["kapri_c2_1"].split("  table\n")[1].split("  endtable")[0].splitlines()
    assert [row.strip() for row in rows] == expected
    assert expected[0] == "0 0 : ? : 1;"
    assert expected[2].endswith(": -;")


def test_isinv_drives_through_bufif0(typical):
    assert "bufif0 driver (Y, data, off);" in typical["kapri_isinv_1"]
    assert "primitive" not in typical["kapri_isinv_1"]


def test_specify_delays_match_tables(typical):
    for chunk in LIBERTY.read_text().split("\n  cell (")[1:]:
        name = chunk.split(")")[0]
        arcs = table_delays(chunk)
        paths = specify(typical[name])
        assert sorted(paths) == ["A", "B"]
        for pin, values in paths.items():
            assert values == pytest.approx(expected_path(arcs, pin, len(values)), abs=5e-5), f"{name} {pin}"


# DELAY PICKER
@pytest.mark.parametrize(
    "rows",
    [
        pytest.param(("0.9, 0.1, 0.2", "0.1, -0.05, 0.3", "0.2, 0.3, 0.4"), id="negative-largest-first"),
        pytest.param(("0.1, 0.1, 0.2", "0.1, 0, 0.3", "0.2, 0.3, 0.9"), id="zero-largest-last"),
    ],
)
def test_point_not_positive_takes_largest(rows):
    assert point(table(*rows)) == 0.9


def test_point_positive_is_kept():
    assert point(table("0.9, 0.1, 0.2", "0.1, 0.25, 0.3", "0.2, 0.3, 0.4")) == 0.25


# Two timing groups of one arc (another when) must give the larger delay, whichever comes first.
@pytest.mark.parametrize(
    "first, second",
    [
        pytest.param(0.2, 0.6, id="largest-last"),
        pytest.param(0.6, 0.2, id="largest-first"),
    ],
)
def test_repeated_arc_takes_largest(first, second):
    pin = Group("pin", ["Y"], {"direction": "output"}, [timing("A", first), timing("A", second)])
    assert delays(pin)["A"]["combinational", "rise"] == 0.6


# THREE-STATE AND STATE OUTPUTS
def test_three_state_positions(tmp_path):
    write(CASES / "isinv.lib", tmp_path)
    paths = specify((tmp_path / "case_isinv.v").read_text())
    assert paths["A"] == [0.11, 0.22, 0.33, 0.11, 0.44, 0.22]

    # B has no disable rise, so 0-Z takes the largest known value (enable fall)
    assert paths["B"] == [0.5, 0.9, 0.9, 0.5, 0.7, 0.9]


def test_state_cell_case(tmp_path):
    write(CASES / "c2.lib", tmp_path)
    model = (tmp_path / "case_c2.v").read_text()
    assert "case_c2_table storage (Y, A, B);" in model
    assert specify(model) == {"A": [0.25, 0.15], "B": [0.35, 0.45]}


def test_inverted_state_function():
    text = C2_TEXT.replace('state_function : "IQ"', 'state_function : "!IQ"')
    model = module(parse(text).find("cell")[0])
    assert "case_c2_table storage (state, A, B);" in model
    assert "not driver (Y, state);" in model


# GARBLED INPUTS
SECOND_OUTPUT = 'pin (Z) {\n      direction : "output";\n      function : "A";\n    }\n    pin (Y) {'

GARBLED = {
    "cut-in-group": C2_TEXT[: C2_TEXT.index("cell_rise")],
    "cut-in-string": C2_TEXT[: C2_TEXT.index("H H :")],
    "unknown-value": C2_TEXT.replace("L L : - : H", "L X : - : H"),
    "row-width": C2_TEXT.replace("H H : - : L", "H H H : - : L"),
    "statetable-inputs": C2_TEXT.replace('statetable ("A B"', 'statetable ("A C"'),
    "no-output": C2_TEXT.replace('"output"', '"input"'),
    "two-outputs": C2_TEXT.replace("pin (Y) {", SECOND_OUTPUT),
    "foreign-state-function": C2_TEXT.replace('state_function : "IQ"', 'state_function : "A"'),
    "no-function": ISINV_TEXT.replace('function : "!B";', ""),
    "no-cell-fall": C2_TEXT.replace("cell_fall", "fall_transition", 1),
    "no-timing": C2_TEXT.replace('related_pin : "B"', 'related_pin : "A"'),
    "postfix-quote": ISINV_TEXT.replace('"!B"', "\"B'\""),
    "empty-library": "library (cases) {\n}\n",
    "empty-file": "",
}

# Inputs that once escaped the writer's checks
FAULTS = [
    pytest.param(C2_TEXT.replace("L H : - : N", "N H : - : N"), id="N-as-input"),
    pytest.param(C2_TEXT.replace('related_pin : "A";', 'related_pin ("A");', 1), id="related-pin-as-list"),
]


@pytest.mark.parametrize("text", [pytest.param(text, id=case) for case, text in GARBLED.items()] + FAULTS)
def test_garbled_liberty_fails(text, tmp_path, capsys):
    liberty = tmp_path / "garbled.lib"
    liberty.write_text(text)
    with pytest.raises(VerilogError):
        write(liberty, tmp_path / "verilog")

    assert main([str(liberty), "-o", str(tmp_path / "verilog")]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith(f"verilog: {liberty}: ")
    assert captured.out == ""


def test_missing_file(tmp_path, capsys):
    liberty = tmp_path / "absent.lib"
    assert main([str(liberty), "-o", str(tmp_path / "verilog")]) == 1
    assert capsys.readouterr().err.startswith(f"verilog: {liberty}: ")


# COMMAND LINE
def test_main_writes_and_names_files(tmp_path, capsys):
    folder = tmp_path / "verilog"
    assert main([str(LIBERTY), "-o", str(folder)]) == 0
    printed = sorted(capsys.readouterr().out.splitlines())
    assert printed == [f"wrote {path}" for path in sorted(folder.glob("*.v"))]
    assert len(printed) == 3


def test_a_failing_cell_leaves_no_model_written(tmp_path):
    good = C2_TEXT.rstrip().rstrip("}")
    bad_cell = C2_TEXT[C2_TEXT.index("  cell ("):].rstrip().rstrip("}").replace("L H : - : N", "N H : - : N")
    path = tmp_path / "two.lib"
    path.write_text(good + bad_cell.replace("cell (", "cell (second_", 1) + "\n}\n")
    with pytest.raises(VerilogError, match="unknown statetable value"):
        write(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()
