import re
from pathlib import Path

import pytest

from kapri.characterise.cells import VERILOG_POINT
from kapri.verilog import Group, VerilogError, at_point, delays, limit_number, limits, main, module, parse, point, write

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "kapri_typ_1p20V_25C.lib"
CASES = ROOT / "tests" / "cases" / "verilog"
C2_TEXT = (CASES / "c2.lib").read_text()
ISINV_TEXT = (CASES / "isinv.lib").read_text()
LATCH_TEXT = (CASES / "latch.lib").read_text()

TIMING = re.compile(r'related_pin : "(\w+)";.*?timing_type : (\w+);.*?cell_(rise|fall) \(\w+\) \{.*?values \((.*?)\);', re.S)
SPECIFY = re.compile(r"\((?:posedge )?(\w+) => \(?\w+(?: \+: \w+)?\)?\) = \(([^)]*)\);")
CONSTRAINT = re.compile(r'timing_type : (\w+);(.*?)\n      \}', re.S)
UDP_LEVELS = str.maketrans({"L": "0", "H": "1", "-": "?", "N": "-"})

# Specify positions of each arc. Three-state paths use the order 0-1, 1-0, 0-Z, Z-1, 1-Z, Z-0.
POSITIONS = {
    ("combinational", "rise"): (0,),
    ("combinational", "fall"): (1,),
    ("three_state_enable", "rise"): (0, 3),
    ("three_state_enable", "fall"): (1, 5),
    ("three_state_disable", "rise"): (2,),
    ("three_state_disable", "fall"): (4,),
    ("rising_edge", "rise"): (0,),
    ("rising_edge", "fall"): (1,),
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


def pins(chunk):
    """{name: text} of every pin group of one cell in the Liberty."""
    return {part.split(")")[0]: part for part in chunk.split("\n    pin (")[1:]}


def constraint_limits(chunk, slew=0.174):
    """Each constraint table of one cell at one slew on both axes, by timing type and edge, read with regular expressions."""
    found = {}
    for kind, body in CONSTRAINT.findall(chunk):
        for edge, table in re.findall(r"(rise|fall)_constraint \(\w+\) \{(.*?)\}", body, re.S):
            index = [float(value) for value in re.search(r'index_1 \("([^"]*)"\)', table).group(1).split(",")]
            rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', table.split("values")[1])]
            share = (slew - index[0]) / (index[1] - index[0])
            if len(rows) == 1:
                found[kind, edge] = rows[0][0] + share * (rows[0][1] - rows[0][0])
            else:
                near = rows[0][0] + share * (rows[0][1] - rows[0][0])
                far = rows[1][0] + share * (rows[1][1] - rows[1][0])
                found[kind, edge] = near + share * (far - near)
    return found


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
    assert sorted(typical) == ["kapri_c2_1", "kapri_hqlat_1", "kapri_isinv_1", "kapri_mc2_1"]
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
        groups = pins(chunk)
        (output,) = [text for text in groups.values() if 'direction : "output"' in text]
        arcs = table_delays(output)
        paths = specify(typical[name])
        assert sorted(paths) == sorted(pin for pin, text in groups.items() if 'direction : "input"' in text)
        for pin, values in paths.items():
            assert values == pytest.approx(expected_path(arcs, pin, len(values)), abs=5e-5), f"{name} {pin}"


def test_latch_checks_take_the_typical_tables_at_the_delays_slew(typical):
    chunk = next(chunk for chunk in LIBERTY.read_text().split("\n  cell (")[1:] if chunk.startswith("kapri_hqlat_1)"))
    limit = constraint_limits(chunk)
    assert set(limit) == {("setup_falling", "rise"), ("setup_falling", "fall"), ("hold_falling", "rise"),
                          ("hold_falling", "fall"), ("min_pulse_width", "rise")}
    model = typical["kapri_hqlat_1"]
    written = {}
    for edge, word in (("rise", "posedge"), ("fall", "negedge")):
        setup, hold = re.search(rf"\$setuphold\(negedge CLK, {word} D, (\S+), (\S+), notifier", model).groups()
        written["setup_falling", edge], written["hold_falling", edge] = float(setup), float(hold)
    written["min_pulse_width", "rise"] = float(re.search(r"\$width\(posedge CLK, (\S+), 0, notifier\);", model).group(1))
    # rounded up to 0.1 ps
    for key, stated in limit.items():
        assert 0 <= written[key] - stated < 1e-4, key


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


# LATCH
def test_latch_model(tmp_path):
    write(CASES / "latch.lib", tmp_path)
    model = (tmp_path / "case_latch.v").read_text()
    assert "primitive case_latch_latch (Q, D, CLK, notifier);" in model
    rows = model.split("  table\n")[1].split("  endtable")[0].splitlines()[1:]
    assert [row.strip() for row in rows] == ["? ? * : ? : x;", "0 1 ? : ? : 0;", "1 1 ? : ? : 1;", "? 0 ? : ? : -;",
                                             "0 x ? : 0 : -;", "1 x ? : 1 : -;"]
    assert "module case_latch (D, CLK, Q);" in model
    assert "  case_latch_latch storage (Q, delayed_D, delayed_CLK, notifier);" in model
    specify_block = model.split("  specify\n")[1].split("  endspecify")[0].splitlines()
    # limits at 0.174 ns on both axes, between the index points 0.0186 and 1.263 ns, rounded up
    assert [line.strip() for line in specify_block] == [
        "if (CLK) (D => Q) = (0.15, 0.17);",
        "(posedge CLK => (Q +: D)) = (0.21, 0.23);",
        "$setuphold(negedge CLK, posedge D, 0.7175, -0.158, notifier, , , delayed_CLK, delayed_D);",
        "$setuphold(negedge CLK, negedge D, 0.685, -0.1927, notifier, , , delayed_CLK, delayed_D);",
        "$width(posedge CLK, 0.7262, 0, notifier);",
    ]


def swap_constraint_tables(text):
    """The rise and fall constraint tables of every group traded."""
    return (text.replace("rise_constraint (constraint)", "swapped (constraint)")
                .replace("fall_constraint (constraint)", "rise_constraint (constraint)")
                .replace("swapped (constraint)", "fall_constraint (constraint)"))


def test_latch_limits_follow_the_edge_of_d():
    written = limits(parse(LATCH_TEXT).find("cell")[0], "CLK", "D")
    swapped = limits(parse(swap_constraint_tables(LATCH_TEXT)).find("cell")[0], "CLK", "D")
    for kind in ("setup_falling", "hold_falling"):
        assert written[kind, "rise"] != written[kind, "fall"]
        assert swapped[kind, "rise"] == written[kind, "fall"] and swapped[kind, "fall"] == written[kind, "rise"]
    assert written["min_pulse_width", "rise"] == swapped["min_pulse_width", "rise"]


SLOW = 1.263
FAST = 0.0186


def constraint_table(rows, index_2=True):
    attributes = {"values": list(rows), "index_1": [f"{FAST}, {SLOW}"]}
    if index_2:
        attributes["index_2"] = [f"{FAST}, {SLOW}"]
    return Group("rise_constraint", ["constraint"], attributes)


@pytest.mark.parametrize("slew, expected", [
    pytest.param(FAST, 0.1, id="first-point"),
    pytest.param(SLOW, 1.3, id="last-point"),
    pytest.param((FAST + SLOW) / 2, (0.1 + 0.4 + 0.2 + 1.3) / 4, id="middle"),
])
def test_constraint_entry_at_a_slew(slew, expected):
    assert at_point(constraint_table(("0.1, 0.4", "0.2, 1.3")), slew) == pytest.approx(expected)


def test_constraint_entry_runs_constrained_slew_down_the_rows():
    # only the constrained (index_1) slew moves off the first point here
    table = Group("rise_constraint", ["constraint"], {"values": ["0.1, 0.4", "0.2, 1.3"], "index_1": [f"{FAST}, {SLOW}"],
                                                      "index_2": [f"{FAST}, 100"]})
    assert at_point(table, SLOW) == pytest.approx(0.2 + (1.3 - 0.2) * (SLOW - FAST) / (100 - FAST))


def test_pulse_table_entry_at_a_slew():
    table = constraint_table(("0.6, 1.2",), index_2=False)
    assert at_point(table, (FAST + SLOW) / 2) == pytest.approx(0.9)


@pytest.mark.parametrize("table, message", [
    pytest.param(Group("rise_constraint", ["constraint"], {}), "no values", id="no-values"),
    pytest.param(Group("rise_constraint", ["constraint"], {"values": ["0.1, 0.4", "0.2, 1.3"]}), "index_1", id="no-index"),
    pytest.param(constraint_table(("0.1, 0.4, 0.5", "0.2, 1.3, 0.6")), "index_2", id="index-short"),
])
def test_constraint_entry_needs_a_whole_table(table, message):
    with pytest.raises(VerilogError, match=message):
        at_point(table, 0.174)


def test_constraint_entry_refuses_a_slew_off_the_table():
    with pytest.raises(VerilogError, match="outside"):
        at_point(constraint_table(("0.1, 0.4", "0.2, 1.3")), 2.5)


@pytest.mark.parametrize("value, written", [
    pytest.param(1.30811, "1.3082", id="up"),
    pytest.param(1.3081, "1.3081", id="exact"),
    pytest.param(-0.06251, "-0.0625", id="negative-up"),
    pytest.param(-0.0625, "-0.0625", id="negative-exact"),
])
def test_limits_round_up(value, written):
    assert limit_number(value) == written


def test_latch_enable_and_data_on_one_pin():
    text = LATCH_TEXT.replace('data_in : "D"', 'data_in : "CLK"')
    with pytest.raises(VerilogError, match="both CLK"):
        module(parse(text).find("cell")[0])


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

def without(text, start, end):
    """The text without the part from start up to end."""
    return text[:text.index(start)] + text[text.index(end):]


SETUP_GROUP = '      timing () {\n        related_pin : "CLK";\n        timing_type : setup_falling;'
HOLD_GROUP = '      timing () {\n        related_pin : "CLK";\n        timing_type : hold_falling;'
LATCH_GROUP = '    latch ("IQ", "IQN") {\n      enable : "CLK";\n      data_in : "D";\n    }\n'
STATETABLE = '    statetable ("D CLK", "IQ") {\n      table : "H H : - : H";\n    }\n'

LATCH_GARBLED = {
    "latch-without-enable": (LATCH_TEXT.replace('      enable : "CLK";\n', ""), "no enable"),
    "latch-without-data-in": (LATCH_TEXT.replace('      data_in : "D";\n', ""), "no data_in"),
    "enable-not-a-pin": (LATCH_TEXT.replace('enable : "CLK"', 'enable : "G"'), "must be the two input pins"),
    "function-not-the-latch-node": (LATCH_TEXT.replace('function : "IQ"', 'function : "D"'), "the latch's node IQ"),
    "function-the-inverted-node": (LATCH_TEXT.replace('function : "IQ"', 'function : "IQN"'), "the latch's node IQ"),
    "two-latch-groups": (LATCH_TEXT.replace(LATCH_GROUP, LATCH_GROUP * 2), "one latch group and no statetable"),
    "latch-and-statetable": (LATCH_TEXT.replace(LATCH_GROUP, LATCH_GROUP + STATETABLE),
                             "one latch group and no statetable"),
    "no-setup-group": (without(LATCH_TEXT, SETUP_GROUP, HOLD_GROUP), "one setup_falling group .* found 0"),
    "two-setup-groups": (LATCH_TEXT.replace("timing_type : hold_falling;", "timing_type : setup_falling;"),
                         "one setup_falling group .* found 2"),
    "setup-against-d": (LATCH_TEXT.replace(SETUP_GROUP, SETUP_GROUP.replace('"CLK"', '"D"')),
                        "one setup_falling group .* found 0"),
    "setup-without-tables": (LATCH_TEXT.replace("rise_constraint", "rise_transition", 1)
                             .replace("fall_constraint", "fall_transition", 1), "setup_falling on D needs one rise_constraint, has 0"),
    "no-hold-group": (LATCH_TEXT.replace("timing_type : hold_falling;", "timing_type : hold_rising;"),
                      "one hold_falling group .* found 0"),
    "no-pulse-width": (LATCH_TEXT.replace("timing_type : min_pulse_width;", "timing_type : minimum_period;"),
                       "one min_pulse_width group on CLK .* found 0"),
    "no-opening-edge-arc": (LATCH_TEXT.replace("timing_type : rising_edge;", "timing_type : falling_edge;"),
                            "delay of the opening edge"),
}


@pytest.mark.parametrize("text, message", LATCH_GARBLED.values(), ids=LATCH_GARBLED.keys())
def test_garbled_latch_fails(text, message, tmp_path, capsys):
    liberty = tmp_path / "garbled.lib"
    liberty.write_text(text)
    with pytest.raises(VerilogError, match=message):
        write(liberty, tmp_path / "verilog")
    assert main([str(liberty), "-o", str(tmp_path / "verilog")]) == 1
    assert capsys.readouterr().err.startswith(f"verilog: {liberty}: ")
    assert not (tmp_path / "verilog").exists()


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
    assert len(printed) == 4


def test_a_failing_cell_leaves_no_model_written(tmp_path):
    good = C2_TEXT.rstrip().rstrip("}")
    bad_cell = C2_TEXT[C2_TEXT.index("  cell ("):].rstrip().rstrip("}").replace("L H : - : N", "N H : - : N")
    path = tmp_path / "two.lib"
    path.write_text(good + bad_cell.replace("cell (", "cell (second_", 1) + "\n}\n")
    with pytest.raises(VerilogError, match="unknown statetable value"):
        write(path, tmp_path / "out")
    assert not (tmp_path / "out").exists()
