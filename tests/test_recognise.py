"""The recogniser on hand-written netlists, the drawn latch's schematic, and the extracted cells."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kapri import hqlat
from kapri.upset.__main__ import main
from kapri.upset.checker import CHANGED, TOLERATED, UNKNOWN, Checker, check_state
from kapri.upset.circuit import PIN, TIE, Compiled, ModelError
from kapri.upset.modelfile import format_model, parse, read
from kapri.upset.netlist import parse_netlist, read_netlist
from kapri.upset.recognise import (KEEPER_RATIO, Transistor, _check_keeper, _paths, compare, fold, natural, recognise,
                                   settle, stored_states)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "recognise"
HQNUT = ROOT / "tests" / "cases" / "upset" / "hqnut.txt"
SCHEMATIC = ROOT / "cells" / "kapri_hqlat_1.spice"
EXTRACTED = ROOT / "build" / "extracted"
FEEDBACK_CUT = ROOT / "tests" / "faults" / "feedback_cut.patch"
LATCH = "kapri_hqlat_1"


def case(name, cell):
    return recognise(read_netlist(CASES / f"{name}.sp", cell))


def text_of(lines, cell="t", ports="A Y VDD VSS"):
    """A netlist of the lines; a transistor card without sizes gets 1 um by 0.13 um."""
    sized = [line + " w=1u l=0.13u" if line[:1] in "XM" and "w=" not in line and "mos" in line else line
             for line in lines]
    return parse_netlist(f"* test\n.subckt {cell} {ports}\n" + "\n".join(sized) + "\n.ends\n", cell, "test")


INVERTER = ["XP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u", "XN Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u"]


# HAND-WRITTEN NETLISTS

def test_inverter():
    drawn = case("inverter", "inv")
    stage = drawn.stages["Y"]
    assert (stage.kind, stage.inputs, stage.enable, stage.keeper, stage.series) == (3, ("A",), None, None, ())
    assert drawn.inputs == ("A",) and drawn.outputs == ("Y",)
    assert drawn.charge_only() == []


def test_celement_with_its_keeper():
    drawn = case("celement_keeper", "ckeep")
    stage = drawn.stages["Y"]
    assert (stage.kind, stage.inputs, stage.keeper) == (1, ("A", "B"), "yk")
    assert stage.series == ("k1", "k2", "n1", "p1")
    assert drawn.stages["yk"].kind == 3 and drawn.stages["yk"].inputs == ("Y",)
    assert drawn.charge_only() == []


def test_clock_gated_inverter_with_its_transmission_gate():
    drawn = case("gated_inverter", "glatch")
    stage = drawn.stages["x"]
    assert (stage.kind, stage.inputs, stage.enable.n, stage.enable.p) == (3, ("Y",), "clkb", "CLK")
    gate = drawn.gates["x"]
    assert (gate.data, gate.n, gate.p) == ("dn", "CLK", "clkb")
    assert sorted(gate.devices) == ["XTN", "XTP"]
    circuit = drawn.circuit({"CLK": 0})
    assert circuit.types[circuit.index("x")] == 5
    assert drawn.charge_only() == ["x"]


def test_clock_gated_inverter_holds_and_loses_a_strike_on_its_node():
    states = stored_states(case("gated_inverter", "glatch"), {"CLK": 0})
    for value, state in enumerate(states):
        assert state.values[state.index("Y")] == value
        assert state.values[state.index("D")] == 1 - value
        assert Checker(state).run_named(["x"]).verdict == CHANGED
        assert Checker(state).run_named(["dn"]).verdict == TOLERATED


def test_modified_celement_folds_back_to_type_4():
    drawn = case("modified_celement", "mce")
    assert drawn.stages["Y"].inputs == ("A", "bn") and drawn.stages["Y"].kind == 1
    folded, names = fold(drawn.circuit({}, {"A": 0, "B": 0}))
    assert names == ["Y"]
    assert "bn" not in folded.nodes
    assert folded.types[folded.index("Y")] == 4
    assert folded.inputs("Y") == ["A", "B"]


def test_parasitic_pieces_and_parallel_fingers_are_joined():
    drawn = case("pieces", "pieces")
    stage = drawn.stages["Y"]
    assert (stage.kind, stage.inputs, stage.series) == (1, ("A", "B"), ("n1", "p1"))
    assert drawn.merged == [("XN1a", "XN1b")]
    assert drawn.parasitics == 5
    assert drawn.outputs == ("Y", "Z")


@pytest.mark.parametrize("first, second", [("Y__1", "Y"), ("Y", "Y__1")])
def test_a_piece_takes_the_plain_name_in_either_order(first, second):
    netlist = text_of(["XP Y__1 A VDD VDD sg13_lv_pmos", "XN Y A VSS VSS sg13_lv_nmos", f"R1 {first} {second} 1"],
                      ports="A Y VDD VSS")
    assert {device.drain for device in netlist.devices} == {"Y"}
    assert netlist.pieces == {"Y__1": "Y"}


# BROKEN NETLISTS

@pytest.mark.parametrize("name, cell, message", [
    ("nand", "nand", r"stage of Y \(XPA, XPB, XNB, XNA\) with inputs A, B matches no type"),
    ("dangling", "dangle", r"net z at the gate of XP3, XN3 is driven by nothing"),
    ("garbled", "inv", r"garbled.sp:4: XN has 3 nets and model names"),
    ("truncated", "inv", r"no \.ends"),
    ("shared_clock", "shared", r"has 2 outputs \(w, x\) and matches no type"),
    ("inverter", "other", r"no subcircuit other \(subcircuits found: inv\)"),
])
def test_broken_netlists_fail_with_a_clear_error(name, cell, message):
    with pytest.raises(ModelError, match=message):
        case(name, cell)


def test_continuation_without_a_card_fails():
    with pytest.raises(ModelError, match="test:1: a continuation line with no card before it"):
        parse_netlist("+ w=1u\n.subckt t A Y VDD VSS\n.ends\n", "t", "test")


def test_missing_file_fails():
    with pytest.raises(ModelError, match="No such file"):
        read_netlist(CASES / "absent.sp", "inv")


@pytest.mark.parametrize("lines, message", [
    (INVERTER + ["XR A Y VSS VSS rppd w=1u l=1u"], "not a MOS device of the kit"),
    (INVERTER + ["XR A Y rppd w=1u l=1u"], "XR has 3 nets and model names"),
    (INVERTER + ["X1 A Y VDD VSS inv"], "not a MOS device of the kit"),
    (INVERTER + ["V1 A VSS 1.2"], "neither a MOS device"),
    (INVERTER + [".param w=1"], "card .param inside subcircuit t is not read"),
    (INVERTER + ["C1 Y"], "C1 needs two nets and a value"),
    (INVERTER + [INVERTER[0]], "device XP is listed twice"),
    ([], "has no transistor"),
])
def test_garbled_cards_fail(lines, message):
    with pytest.raises(ModelError, match=message):
        text_of(lines)


@pytest.mark.parametrize("lines, ports, message", [
    (INVERTER + ["XP2 y2 A VDD VDD sg13_lv_pmos", "XN2 y2 A VSS VSS sg13_lv_nmos"], "A Y VDD VSS",
     "the stage of XP2, XN2 drives no node"),
    (INVERTER, "A Y VDD GND", "no port VSS"),
    (["XP Y A VDD VDD sg13_lv_pmos", "XN Y A m VSS sg13_lv_nmos", "XM m A q VSS sg13_lv_nmos"], "A Y VDD VSS",
     "net q inside the stage of Y touches one device only"),
    (["XP Y Y VDD VDD sg13_lv_pmos", "XN Y A VSS VSS sg13_lv_nmos"], "A Y VDD VSS", "reads its own output"),
])
def test_stages_that_can_not_be_nodes_fail(lines, ports, message):
    with pytest.raises(ModelError, match=message):
        recognise(text_of(lines, ports=ports))


def test_keeper_must_sense_its_own_node():
    lines = (Path(CASES / "celement_keeper.sp").read_text().splitlines()[2:-1])
    lines = [line.replace("yk Y VDD", "yk A VDD").replace("yk Y VSS", "yk A VSS") for line in lines]
    with pytest.raises(ModelError, match="keeper on yk, which is not an inverter of Y"):
        recognise(text_of(lines, ports="A B Y VDD VSS"))


def test_transmission_gate_between_two_static_drivers_fails():
    lines = ["XAP a A VDD VDD sg13_lv_pmos", "XAN a A VSS VSS sg13_lv_nmos",
             "XBP b B VDD VDD sg13_lv_pmos", "XBN b B VSS VSS sg13_lv_nmos",
             "XKP c C VDD VDD sg13_lv_pmos", "XKN c C VSS VSS sg13_lv_nmos",
             "XTN a C b VSS sg13_lv_nmos", "XTP a c b VDD sg13_lv_pmos"]
    with pytest.raises(ModelError, match="XTN, XTP between a and b has no static driver on exactly one side"):
        recognise(text_of(lines, ports="A B C a b VDD VSS"))


def stage_lines(stack, keeper="0.2u"):
    """A C-element of the inputs in stack with both enables and a keeper on yk, main devices 2 um wide."""
    lines, up, down = [], "VDD", "VSS"
    for number, net in enumerate(stack + ["ep"]):
        nxt = "Y" if number == len(stack) else f"u{number}"
        lines.append(f"XP{number} {nxt} {net} {up} VDD sg13_lv_pmos w=2u l=0.13u")
        up = nxt
    for number, net in enumerate(stack + ["en"]):
        nxt = "Y" if number == len(stack) else f"d{number}"
        lines.append(f"XN{number} {nxt} {net} {down} VSS sg13_lv_nmos w=2u l=0.13u")
        down = nxt
    size = f"w={keeper} l=0.13u"
    lines += [f"XKP1 kp yk VDD VDD sg13_lv_pmos {size}", f"XKP2 Y yk kp VDD sg13_lv_pmos {size}",
              f"XKN1 kn yk VSS VSS sg13_lv_nmos {size}", f"XKN2 Y yk kn VSS sg13_lv_nmos {size}",
              "XSP yk Y VDD VDD sg13_lv_pmos", "XSN yk Y VSS VSS sg13_lv_nmos"]
    return lines


def test_six_inputs_match_and_seven_do_not():
    ports = "a b c d en ep Y VDD VSS"
    drawn = recognise(text_of(stage_lines(["a", "b", "c"]), ports=ports))
    stage = drawn.stages["Y"]
    assert (stage.kind, stage.inputs, stage.enable.n, stage.enable.p, stage.keeper) == (2, ("a", "b", "c"), "en",
                                                                                        "ep", "yk")
    with pytest.raises(ModelError, match="with inputs a, b, c, d, en, ep, yk matches no type"):
        recognise(text_of(stage_lines(["a", "b", "c", "d"]), ports=ports))


# KEEPER

def celement_in(levels):
    """The C-element with its keeper, written with A = B = 1, then held at the given levels."""
    drawn = case("celement_keeper", "ckeep")
    written = settle(drawn.circuit({"A": 1, "B": 1}))
    start = {node: level for node, level in written.items() if node not in ("A", "B")}
    state = settle(drawn.circuit(levels, start))
    return drawn.circuit(levels, state)


def test_keeper_sense_upset_turns_the_output_in_hold():
    circuit = celement_in({"A": 0, "B": 1})
    assert circuit.values[circuit.index("Y")] == 0
    assert check_state(circuit, (1,)).holds
    assert Checker(circuit).run_named(["yk"]).verdict == CHANGED
    assert Checker(circuit).run_named(["Y"]).verdict == CHANGED


def test_keeper_sense_upset_is_tolerated_with_equal_inputs():
    circuit = celement_in({"A": 1, "B": 1})
    assert Checker(circuit).run_named(["yk"]).verdict == TOLERATED
    assert Checker(circuit).run_named(["Y"]).verdict == TOLERATED


def test_keeper_lines_survive_the_model_file():
    circuit = celement_in({"A": 0, "B": 1})
    again = parse(format_model(circuit))
    assert again.keepers == {"Y": "yk"}
    assert Checker(again).run_named(["yk"]).verdict == CHANGED


@pytest.mark.parametrize("line, message", [
    ("keeper Y", "'keeper NODE sense=NODE' is expected"),
    ("keeper Y sense=Y", "senses the node itself"),
    ("keeper Y sense=nowhere", "unknown node nowhere"),
])
def test_broken_keeper_lines_fail(line, message):
    text = format_model(celement_in({"A": 0, "B": 1})).replace("keeper Y sense=yk", line)
    with pytest.raises(ModelError, match=message):
        parse(text)


# STORED STATE

def chain(count):
    """count inverters from A, named so that node order runs against the signal."""
    lines, source = [], "A"
    for number in range(count, 0, -1):
        lines += [f"XP{number} z{number} {source} VDD VDD sg13_lv_pmos", f"XN{number} z{number} {source} VSS VSS sg13_lv_nmos"]
        source = f"z{number}"
    return recognise(text_of(lines, ports="A z1 VDD VSS"))


def test_settling_needs_one_pass_a_node_and_stops_past_its_limit():
    drawn = chain(5)
    assert [node for node in drawn.circuit({}).nodes][:5] == ["z1", "z2", "z3", "z4", "z5"]
    assert settle(drawn.circuit({"A": 1}), limit=6)["z1"] == 0
    with pytest.raises(ModelError, match="do not settle in 5 passes"):
        settle(drawn.circuit({"A": 1}), limit=5)


def test_state_without_a_data_input_fails():
    with pytest.raises(ModelError, match="every input is held"):
        stored_states(case("celement_keeper", "ckeep"), {"A": 0, "B": 1})


def test_state_that_stays_undefined_fails():
    with pytest.raises(ModelError, match="leaves .* at X"):
        stored_states(case("celement_keeper", "ckeep"), {"A": 0})


def test_hold_on_an_unknown_pin_fails():
    with pytest.raises(ModelError, match="CLK is not an input port"):
        stored_states(case("celement_keeper", "ckeep"), {"CLK": 0})


def test_natural_order():
    assert sorted(["n10", "n2", "Q", "clkb1", "n1", "qn"], key=natural) == ["clkb1", "n1", "n2", "n10", "Q", "qn"]


# THE DRAWN LATCH

@pytest.fixture(scope="module")
def latch():
    drawn = recognise(read_netlist(SCHEMATIC, LATCH))
    return drawn, stored_states(drawn, {"CLK": 0})


def test_latch_schematic_is_read_as_the_architecture_draws_it(latch):
    drawn, _ = latch
    assert len(drawn.stages) == 37 and len(drawn.gates) == 7
    assert sorted(drawn.gates, key=natural) == ["n1", "n2", "n4", "n5", "n7", "n8", "qn"]
    assert drawn.stages["n1"].describe() == "C-element of i1, n3, enable n clkb1 p CLK"
    assert drawn.stages["n15"].describe() == "C-element of n13, n14, keeper sensing k15"
    assert drawn.stages["qn"].describe() == "clock-gated inverter of n15, enable n clkb7 p CLK"
    assert drawn.merged == [("XDP1", "XDP2"), ("XDN1", "XDN2")]
    assert drawn.charge_only() == ["n1", "n2", "n3", "n4", "n5", "n6", "n7", "n8", "n9", "qn"]
    assert len(drawn.series()) == 56


def test_latch_states_agree_with_the_held_state_table(latch):
    _, states = latch
    for stored, state in enumerate(states):
        table = hqlat.held_state(stored, 1 - stored)
        values = {node: state.values[state.index(node)] for node in table}
        assert values == table
        assert state.values[state.index("D")] == 1 - stored
        assert (state.types[state.index("D")], state.types[state.index("CLK")]) == (PIN, TIE)
    assert states[0].complement().values == states[1].values


def test_latch_folds_to_the_paper_and_agrees_with_the_hand_model(latch):
    _, states = latch
    folded = [fold(state) for state in states]
    assert folded[0][1] == ["n1", "n2", "n4", "n5", "n7", "n8"]
    circuit = folded[0][0]
    assert circuit.inputs("n1") == ["n3", "n2"] and circuit.types[circuit.index("n1")] == 4
    assert circuit.inputs("n8") == ["n9", "n7"]
    rows, differing = compare([circuit for circuit, _ in folded], read(HQNUT), {"qn": "Q"}, (1, 2, 3))
    assert differing == []
    assert [row[2] for row in rows] == [16, 120, 560] * 2
    assert [row[1] for row in rows] == ["Q 0"] * 3 + ["Q 1"] * 3


def test_comparison_without_a_matching_node_fails(latch):
    _, states = latch
    with pytest.raises(ModelError, match="no node qx for node Q of model hqnut"):
        compare([fold(state)[0] for state in states], read(HQNUT), {"qx": "Q"}, (1,))


def test_comparison_on_the_output_inverter_finds_no_matching_state(latch):
    _, states = latch
    with pytest.raises(ModelError, match="no stored state of the drawn cell has the values of model hqnut"):
        compare([fold(state)[0] for state in states], read(HQNUT), {}, (1,))


def test_single_and_double_upsets_of_the_drawn_latch_are_tolerated(latch):
    _, states = latch
    for state in states:
        result = check_state(state, (1, 2))
        assert result.holds and [tally.failed for tally in result.tallies] == [0, 0]


def patched_schematic(tmp_path):
    copy = tmp_path / "project"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(SCHEMATIC, copy / "cells" / SCHEMATIC.name)
    diff = FEEDBACK_CUT.read_text()
    spice_part = diff[diff.index("--- a/cells/"):diff.index("--- a/kapri/")]
    subprocess.run(["patch", "-p1", "-s"], input=spice_part, text=True, cwd=copy, check=True)
    return copy / "cells" / SCHEMATIC.name


def test_feedback_cut_loses_the_worked_set(tmp_path):
    drawn = recognise(read_netlist(patched_schematic(tmp_path), LATCH))
    assert drawn.stages["n1"].inputs == ("i1", "VSS")
    states = stored_states(drawn, {"CLK": 0})
    verdicts = [Checker(state).run_named(["n1", "n8", "n11", "n12"]).verdict for state in states]
    assert verdicts == [TOLERATED, CHANGED]


# COMMAND LINE

def test_netlist_command_prints_stages_and_failures(capsys):
    assert main(["netlist", str(CASES / "gated_inverter.sp"), "--cell", "glatch", "--hold", "CLK=0",
                 "--reverse"]) == 0
    out = capsys.readouterr().out
    assert "x       clock-gated inverter of Y, enable n clkb p CLK  from dn, n CLK, p clkb" in out
    figures = [line for line in out.splitlines() if "=" in line]
    failed = [int(line.split()[5]) for line in out.splitlines() if re.match(r"[1-4] +Y [01] ", line)]
    assert len(failed) == 16 and figures == [f"failures = {sum(failed)}"]

    # a strike on clkb opens the gate: against the pull-up of x with Y = 0, alone with Y = 1
    assert "size 1, stored Y 0: <clkb> x" in out
    assert "size 1, stored Y 1: <clkb> changed" in out
    assert "<dn>" not in out

    # x holds by its charge, so races decide some sets
    assert "reverse node order: 6 sets change their verdict" in out


@pytest.mark.parametrize("arguments, message", [
    (["--hold", "CLK=2"], "give PIN=0 or PIN=1"),
    (["--hold", "CLK=0", "--hold", "CLK=1"], "each pin once"),
    (["--hold", "CLK=0", "--write", "D=1"], "must name the held inputs"),
])
def test_netlist_command_refuses_bad_levels(arguments, message, capsys):
    assert main(["netlist", str(CASES / "gated_inverter.sp"), "--cell", "glatch"] + arguments) == 1
    assert message in capsys.readouterr().err


def test_netlist_command_fails_on_a_missing_file(capsys):
    assert main(["netlist", str(CASES / "absent.sp"), "--cell", "x", "--hold", "CLK=0"]) == 1
    assert "No such file" in capsys.readouterr().err


# EXTRACTED CELLS, AFTER make extract

def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make extract first"
    return recognise(read_netlist(path, cell))


@pytest.mark.extracted
def test_extracted_latch_is_the_schematic_node_for_node():
    drawn = extracted(LATCH)
    schematic = recognise(read_netlist(SCHEMATIC, LATCH))
    assert drawn.differences(schematic) == []
    assert drawn.signature() == schematic.signature()
    assert drawn.parasitics > 0


@pytest.mark.extracted
def test_extracted_celement_is_a_celement_with_its_keeper():
    drawn = extracted("kapri_c2_1")
    assert sorted(drawn.stages) == ["Y", "yk"]
    assert drawn.stages["Y"].describe() == "C-element of A, B, keeper sensing yk"


@pytest.mark.extracted
def test_extracted_modified_celement_folds_to_type_4_with_its_keeper():
    drawn = extracted("kapri_mc2_1")
    assert drawn.stages["Y"].describe() == "C-element of A, bn, keeper sensing yk"
    assert drawn.stages["bn"].describe() == "inverter of B"
    folded, names = fold(drawn.circuit({}, {"A": 0, "B": 0}))
    assert names == ["Y"]
    assert folded.types[folded.index("Y")] == 4 and folded.inputs("Y") == ["A", "B"]
    assert folded.keepers == {"Y": "yk"}


@pytest.mark.extracted
def test_extracted_input_split_inverter():
    drawn = extracted("kapri_isinv_1")
    assert drawn.stages["Y"].describe() == "input-split inverter of A, B"


# REVIEW CASES: HOLD LEVELS, NODE ORDER, CHARGE, KEEPER STRENGTH

def test_a_wrong_hold_level_fails(capsys):
    assert main(["netlist", str(CASES / "gated_inverter.sp"), "--cell", "glatch", "--hold", "CLK=1"]) == 1
    assert "writing 0 leaves an output at X" in capsys.readouterr().err
    with pytest.raises(ModelError, match="leaves an output at X"):
        stored_states(recognise(read_netlist(SCHEMATIC, LATCH)), {"CLK": 1})


def test_stored_states_do_not_hang_on_net_names(tmp_path):
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(re.sub(r"\bclkb(\d)\b", r"zclk\1", SCHEMATIC.read_text()))
    drawn = recognise(read_netlist(renamed, LATCH))
    assert drawn.driven()[-1] == "zclk7"
    for stored, state in enumerate(stored_states(drawn, {"CLK": 0})):
        table = hqlat.held_state(stored, 1 - stored)
        assert {node: state.values[state.index(node)] for node in table if not node.startswith("clkb")} == \
            {node: level for node, level in table.items() if not node.startswith("clkb")}


def celement_without_keeper(held):
    drawn = case("modified_celement", "mce")
    written = settle(drawn.circuit({"A": 1, "B": 0}))
    start = {node: level for node, level in written.items() if node not in ("A", "B")}
    return drawn.circuit(held, settle(drawn.circuit(held, start)))


def test_undriven_node_loses_its_charge_on_a_drawn_cell():
    held = celement_without_keeper({"A": 0, "B": 0})
    assert held.values[held.index("Y")] == 0
    assert check_state(held, (1,)).holds
    assert not check_state(held, (1,), decay=True).holds
    assert Checker(held, decay=True).undriven == [held.index("Y")]
    driven = celement_without_keeper({"A": 1, "B": 0})
    assert check_state(driven, (1,), decay=True).holds
    assert Checker(driven, decay=True).undriven == []


def latch_without_keepers(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in SCHEMATIC.read_text().splitlines()
                              if not re.match(r"X[SW]1[0-5]", line)))
    return bare


def test_latch_without_keepers_fails_once_charge_is_lost(tmp_path):
    states = stored_states(recognise(read_netlist(latch_without_keepers(tmp_path), LATCH)), {"CLK": 0})
    for state in states:
        assert [tally.failed for tally in check_state(state, (1, 2)).tallies] == [0, 0]
        assert [tally.failed for tally in check_state(state, (1, 2), decay=True).tallies] == [0, 30]


def test_netlist_command_lets_charge_decay(tmp_path, capsys):
    bare = latch_without_keepers(tmp_path)
    assert main(["netlist", str(bare), "--cell", LATCH, "--hold", "CLK=0", "--largest", "2"]) == 0
    out = capsys.readouterr().out
    assert out.rstrip().endswith("failures = 60")
    assert "keeper that hold by their charge while their drivers are off (16)" in out


def test_drawn_latch_keeps_every_node_driven_in_its_stored_states(latch):
    _, states = latch
    for state in states:
        checker = Checker(state, decay=True)
        assert checker.undriven == []
        assert checker.run([]).verdict == TOLERATED


def test_compare_fails_on_a_differing_model(tmp_path, capsys):
    text = HQNUT.read_text()
    rows = text.splitlines()
    # n2 and n3 trade their input numbers at n1, so In1 and In2 of n1 are swapped
    for number, row in enumerate(rows):
        words = row.split()
        if words[:1] in (["n2"], ["n3"]) and len(words) == 20:
            words[1] = {"2": "1", "1": "2"}[words[1]]
            rows[number] = "  ".join(words)
    swapped = tmp_path / "swapped.txt"
    swapped.write_text("\n".join(rows) + "\n")
    assert read(swapped).inputs("n1") == ["n2", "n3"]
    arguments = ["compare", str(SCHEMATIC), "--cell", LATCH, "--hold", "CLK=0", "--rename", "qn=Q"]
    assert main(arguments + ["--model", str(HQNUT)]) == 0
    assert "sets whose verdict differs: none" in capsys.readouterr().out
    assert main(arguments + ["--model", str(swapped)]) == 1
    assert "in the model" in capsys.readouterr().out


def test_open_gate_beats_a_keeper_and_a_shut_one_does_not():
    circuit = parse("""model gate_keeper
outputs x
matrix
      x  k  D  G  GB
x     0  1  0  0  0
k     0  0  0  0  0
D     0  0  0  0  0
G     0  0  0  0  0
GB    0  0  0  0  0
state
node  x  k  D  G  GB
value 0  1  0  0  1
type  6  3  in tie tie
gate x data=D n=G p=GB
keeper x sense=k
""")
    compiled = Compiled(circuit)
    x = circuit.index("x")
    order = {node: circuit.index(node) for node in circuit.nodes}
    values = [0, 1, 1, 1, 0]
    assert compiled.evaluate(x, [values[order[node]] for node in circuit.nodes]) == 1   # gate open, data 1
    values = [0, 1, 1, 0, 1]
    assert compiled.evaluate(x, values) == 0                                            # keeper, !k
    values = [0, 0, 1, 0, 1]
    assert compiled.evaluate(x, values) == 1


def test_pair_with_unrelated_gates_is_no_transmission_gate():
    lines = ["XAP a A VDD VDD sg13_lv_pmos", "XAN a A VSS VSS sg13_lv_nmos",
             "XTN x C a VSS sg13_lv_nmos", "XTP x E a VDD sg13_lv_pmos",
             "XYP Y x VDD VDD sg13_lv_pmos", "XYN Y x VSS VSS sg13_lv_nmos"]
    with pytest.raises(ModelError, match=r"stage of x \(XAP, XAN, XTN, XTP\) with inputs A, C, E matches no type"):
        recognise(text_of(lines, ports="A C E Y VDD VSS"))


def test_two_gates_onto_one_node_fail():
    lines = (CASES / "gated_inverter.sp").read_text().splitlines()[4:-1]
    lines += ["XEP de E VDD VDD sg13_lv_pmos", "XEN de E VSS VSS sg13_lv_nmos",
              "XUN x CLK de VSS sg13_lv_nmos", "XUP de clkb x VDD sg13_lv_pmos"]
    with pytest.raises(ModelError, match="node x has two transmission gates"):
        recognise(text_of(lines, ports="D E CLK Y VDD VSS"))


def test_inverter_with_a_keeper_reads_two_ways():
    lines = ["XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u", "XN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u",
             "XKP Y yk VDD VDD sg13_lv_pmos w=0.2u l=0.13u", "XKN Y yk VSS VSS sg13_lv_nmos w=0.2u l=0.13u",
             "XSP yk Y VDD VDD sg13_lv_pmos", "XSN yk Y VSS VSS sg13_lv_nmos"]
    with pytest.raises(ModelError, match="matches more than one type"):
        recognise(text_of(lines))


def test_celement_of_two_private_inverters_is_not_folded():
    lines = ["XAP ia A VDD VDD sg13_lv_pmos", "XAN ia A VSS VSS sg13_lv_nmos",
             "XBP ib B VDD VDD sg13_lv_pmos", "XBN ib B VSS VSS sg13_lv_nmos",
             "XP1 p ia VDD VDD sg13_lv_pmos", "XP2 Y ib p VDD sg13_lv_pmos",
             "XN2 Y ib n VSS sg13_lv_nmos", "XN1 n ia VSS VSS sg13_lv_nmos"]
    drawn = recognise(text_of(lines, ports="A B Y VDD VSS"))
    folded, names = fold(drawn.circuit({}, {"A": 0, "B": 0}))
    assert names == [] and folded.types[folded.index("Y")] == 1


def test_resistor_joins_a_piece_of_any_name_and_a_name_alone_does_not():
    joined = text_of(["XP Yx A VDD VDD sg13_lv_pmos", "XN Y A VSS VSS sg13_lv_nmos", "R1 Yx Y 2"])
    assert {device.drain for device in joined.devices} == {"Y"}
    with pytest.raises(ModelError, match="Y__1 looks like a piece of net Y, but no resistor joins them"):
        text_of(["XP Y__1 A VDD VDD sg13_lv_pmos", "XN Y A VSS VSS sg13_lv_nmos"])


def test_nested_subcircuit_fails():
    with pytest.raises(ModelError, match=".subckt inside subcircuit t"):
        parse_netlist(".subckt t A Y VDD VSS\n.subckt u A\n.ends\n.ends\n", "t", "test")


@pytest.mark.parametrize("params, message", [
    ("w=0.42u", "needs a positive w, l and m"),
    ("w=0.42u l=0", "needs a positive w, l and m"),
    ("w=abc l=0.13u", "needs a positive w, l and m"),
])
def test_device_sizes_must_be_given(params, message):
    with pytest.raises(ModelError, match=message):
        parse_netlist(f".subckt t A Y VDD VSS\nXP Y A VDD VDD sg13_lv_pmos {params}\n.ends\n", "t", "test")


def keeper_cell(width):
    text = (CASES / "celement_keeper.sp").read_text()
    return parse_netlist(text.replace("XPK1 k1 yk VDD VDD sg13_lv_pmos w=0.42u", f"XPK1 k1 yk VDD VDD sg13_lv_pmos w={width}")
                         .replace("XPK2 Y yk k1 VDD sg13_lv_pmos w=0.42u", f"XPK2 Y yk k1 VDD sg13_lv_pmos w={width}"),
                         "ckeep", "test")


def test_keeper_at_the_benched_ratio_passes_and_just_past_it_fails():
    assert recognise(keeper_cell("0.42u")).stages["Y"].keeper == "yk"
    assert recognise(read_netlist(ROOT / "cells" / "kapri_c2_1.spice", "kapri_c2_1")).stages["Y"].keeper == "yk"
    with pytest.raises(ModelError, match=r"keeper of Y \(XPK1, XPK2\) drives 0.581 of"):
        recognise(keeper_cell("0.43u"))
    with pytest.raises(ModelError, match="drives 3.405 of"):
        recognise(keeper_cell("2.52u"))


def strong_and_weak_pulldown(order):
    """A keeper PMOS of W/L 1.2 against two pull-down paths, one of W/L 10 and one of 2."""
    devices = [Transistor(("XS",), "n", "a", ("VSS", "Y"), 10.0),
               Transistor(("XW1",), "n", "a", ("VSS", "m"), 4.0),
               Transistor(("XW2",), "n", "b", ("Y", "m"), 4.0),
               Transistor(("XK",), "p", "yk", ("VDD", "Y"), 1.2)]
    return devices if order else devices[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_keeper_is_held_against_the_weakest_main_path_in_either_order(order):
    group = strong_and_weak_pulldown(order)
    assert sorted(_paths([t for t in group if t.polarity == "n"], "VSS", "Y", ("VDD", "VSS"))) == [2.0, 10.0]
    with pytest.raises(ModelError, match="drives 0.600 of"):
        _check_keeper("t", group, "Y", "yk", "VDD", "VSS")


@pytest.mark.parametrize("order", [True, False])
def test_strongest_keeper_path_counts_in_either_order(order):
    devices = [Transistor(("XK1",), "p", "yk", ("VDD", "Y"), 0.5),
               Transistor(("XK2",), "p", "yk", ("VDD", "k"), 2.4),
               Transistor(("XK3",), "p", "yk", ("k", "Y"), 2.4),
               Transistor(("XN",), "n", "a", ("VSS", "Y"), 2.0)]
    with pytest.raises(ModelError, match="drives 0.600 of"):
        _check_keeper("t", devices if order else devices[::-1], "Y", "yk", "VDD", "VSS")


def test_keeper_ratio_is_that_of_the_drawn_celement():
    devices = {device.name: device for device in read_netlist(ROOT / "cells" / "kapri_c2_1.spice", "kapri_c2_1").devices}
    keeper_p = 1 / sum(devices[name].length / devices[name].width for name in ("XPK1", "XPK2"))
    main_n = 1 / sum(devices[name].length / devices[name].width for name in ("XN1", "XN2"))
    keeper_n = 1 / sum(devices[name].length / devices[name].width for name in ("XNK1", "XNK2"))
    main_p = 1 / sum(devices[name].length / devices[name].width for name in ("XP1", "XP2"))
    assert KEEPER_RATIO["p"] == pytest.approx(keeper_p / main_n)
    assert KEEPER_RATIO["n"] == pytest.approx(keeper_n / main_p)


def test_feedback_cut_state_holds_n1_by_its_charge(tmp_path):
    drawn = recognise(read_netlist(patched_schematic(tmp_path), LATCH))
    states = stored_states(drawn, {"CLK": 0})
    assert [[state.nodes[j] for j in Checker(state, decay=True).undriven] for state in states] == [[], ["n1"]]
    verdicts = [Checker(state, decay=True).run_named(["n1", "n8", "n11", "n12"]).verdict for state in states]
    assert verdicts == [TOLERATED, UNKNOWN]
