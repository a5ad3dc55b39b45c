import importlib.util
import json
import sys
from pathlib import Path

import pytest
from support import stand_in_ngspice

REPO = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("characterise_check", REPO / "benches" / "characterise_check.py")
check = importlib.util.module_from_spec(spec)
sys.modules["characterise_check"] = check
spec.loader.exec_module(check)

TYP = check.CORNERS["typ_1p20V_25C"]

NETLIST = """* stand-in
.subckt kapri_c2_1 A B Y VDD VSS
X0 p1 A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 n1 a VSS VSS sg13_lv_nmos w=500n l=0.13u m=2
X2 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 A B 1f
Cw1 VSS A 0.5f
Cw2 B Y 4f
.ends kapri_c2_1
"""

LIBERTY = """library (stand_in) {
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_16) { pin (A) { capacitance : 0.04; } }
  cell (sg13g2_inv_1) {
    pin (Y) { direction : "output"; timing () { related_pin : "A"; } }
    pin (A) {
      rise_capacitance : 0.0031;
      capacitance : 0.003;
    }
  }
}
"""


# LIMITS
LIMITS = [
    check.PIN_LIMIT,
    check.LEAKAGE_LIMIT,
    check.TIMING_LIMIT,
    check.LOAD_ENERGY_LIMIT,
    check.FALL_ENERGY_LIMIT,
    check.OUTPUT_LIMIT,
    check.DISABLE_LIMIT,
]


@pytest.mark.parametrize("limit", LIMITS, ids=lambda limit: limit.text("ps"))
@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
def test_limit_edges_in_both_directions(limit, sign):
    reference = sign * 1.0  # far above any floor
    assert limit.passes(reference * (limit.high - 1e-3), reference)
    assert not limit.passes(reference * (limit.high + 1e-3), reference)
    assert limit.passes(reference * (limit.low + 1e-3), reference)
    assert not limit.passes(reference * (limit.low - 1e-3), reference)


def test_disable_limit_floor_in_both_directions():
    limit = check.DISABLE_LIMIT
    assert limit.passes(11.9e-12, 10e-12) and not limit.passes(12.1e-12, 10e-12)
    assert limit.passes(8.1e-12, 10e-12) and not limit.passes(7.9e-12, 10e-12)
    assert limit.passes(1e-12, 0.0) and not check.LEAKAGE_LIMIT.passes(1e-12, 0.0)


def load_energy(internal, total, level=0.0, final=1.2):
    """The load-energy row of kapri_c2_1 for a table entry and a supply energy, in joules."""
    table = [[internal * 1e12] * 4 for _ in range(4)]
    results = {TYP.name: {check.C2.name: {"arcs": {check.RISE_ARC: {"energy": table}}}}}
    values = {"level": level, "final": final, "charge": -total / TYP.vdd}
    return check.load_energy_row(results, TYP, values, check.C2, check.RISE_ARC)


def test_load_energy_catches_a_swapped_edge():
    energy = 0.3e-12 * TYP.vdd**2
    assert load_energy(0.2 * energy, 1.2 * energy).passed
    assert not load_energy(1.2 * energy, 1.2 * energy).passed


def test_load_energy_needs_a_full_rising_edge():
    energy = 0.3e-12 * TYP.vdd**2
    with pytest.raises(check.CheckError, match="before the edge"):
        load_energy(0.2 * energy, 1.2 * energy, level=0.2)
    with pytest.raises(check.CheckError, match="only reached"):
        load_energy(0.2 * energy, 1.2 * energy, final=1.18)


def test_forced_capacitance():
    assert check.forced_capacitance(0.36, 0.86, 1.2) == pytest.approx(2e-15)
    for low, high in ((0.36, 1.1), (0.05, 0.5), (0.6, 0.5)):
        with pytest.raises(check.CheckError, match="not well inside the rails"):
            check.forced_capacitance(low, high, 1.2)


def test_largest_index_in_both_orders():
    assert check.largest_index([0.1, 0.3]) == 1
    assert check.largest_index([0.3, 0.1]) == 0
    assert check.LOADS[check.largest_index(check.LOADS)] == 0.3


# HAND PIN CAPACITANCE
def test_hand_pin_capacitance_of_stand_in_netlist(tmp_path):
    path = tmp_path / "kapri_c2_1.spice"
    path.write_text(NETLIST)
    elements = check.read_netlist(path, "kapri_c2_1")
    assert check.gate_width(elements, "A") == pytest.approx(2e-6)
    assert check.gate_width(elements) == pytest.approx(2.74e-6)
    assert check.wiring_capacitance(elements, "A") == pytest.approx(1.5e-15)
    # 1.5 fF/um over 2 um of gate, plus the wiring
    assert check.hand_pin_capacitance(elements, "A", 3e-15, 2e-6) == pytest.approx(4.5e-15)


def test_kit_pin_capacitance_is_the_inverter_average():
    assert check.liberty_pin_capacitance(LIBERTY, "sg13g2_inv_1", "A", "stand-in") == pytest.approx(3e-15)
    with pytest.raises(check.CheckError, match="capacitive_load_unit"):
        check.liberty_pin_capacitance(LIBERTY.replace("(1,pf)", "(1,ff)"), "sg13g2_inv_1", "A", "stand-in")
    with pytest.raises(check.CheckError, match="no cell"):
        check.liberty_pin_capacitance(LIBERTY, "sg13g2_inv_2", "A", "stand-in")


def test_pin_without_gate_fails(tmp_path):
    elements = check.subckt(NETLIST, "kapri_c2_1", "stand-in")[1]
    with pytest.raises(check.CheckError, match="no transistor has its gate on Q"):
        check.hand_pin_capacitance(elements, "Q", 3e-15, 2e-6)


# BAD NETLISTS
@pytest.mark.parametrize(
    "text, message",
    [
        (None, "not found"),
        (NETLIST.replace("kapri_c2_1", "kapri_c3_1"), "expected one .subckt kapri_c2_1, found 0"),
        (NETLIST.replace("A B Y VDD VSS", "A B Y VSS VDD"), "ports of kapri_c2_1"),
        (NETLIST.replace("w=1u", "w=wide"), "'wide' is not a SPICE number"),
        (NETLIST.replace("w=1u", "x=1u"), "X0 has no width"),
        (NETLIST.replace("1f", "one"), "'one' is not a SPICE number"),
    ],
)
def test_bad_netlist_fails(tmp_path, text, message):
    path = tmp_path / "kapri_c2_1.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(check.CheckError, match=message):
        elements = check.read_netlist(path, "kapri_c2_1")
        check.hand_pin_capacitance(elements, "A", 3e-15, 2e-6)


# BAD RESULTS
def good_results():
    table = [[1.0] * len(check.LOADS) for _ in check.SLEWS]
    arc = {"delay": table, "slew": table, "energy": table}
    return {"typ_1p20V_25C": {"kapri_c2_1": {"leakage": {"!A&B&Y": 78.2}, "arcs": {"A_fall_y_rise": arc}}}}


@pytest.mark.parametrize(
    "text, message", [(None, "not found"), ("{", "not valid JSON"), ("[1, 2]", "object of corners")]
)
def test_bad_results_file_fails(tmp_path, text, message):
    path = tmp_path / "results.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(check.CheckError, match=message):
        check.load_results(path)


def test_results_file_round_trip(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(good_results()))
    results = check.load_results(path)
    assert check.figure(results, "typ_1p20V_25C", "kapri_c2_1", "leakage", "!A&B&Y") == 78.2
    assert check.table_point(results, "typ_1p20V_25C", "kapri_c2_1", "A_fall_y_rise", "delay", 3, 3) == 1.0


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda cell: cell.pop("leakage"), "no typ_1p20V_25C/kapri_c2_1/leakage"),
        (lambda cell: cell["leakage"].update({"!A&B&Y": "78 pW"}), "is not a number"),
        (lambda cell: cell["leakage"].update({"!A&B&Y": float("nan")}), "is not a number"),
        (lambda cell: cell["leakage"].update({"!A&B&Y": True}), "is not a number"),
        (lambda cell: cell["arcs"]["A_fall_y_rise"].update(delay=[[1.0] * 4] * 3), "is not a 4 by 4 table"),
        (lambda cell: cell["arcs"]["A_fall_y_rise"].update(delay=[[1.0] * 3] * 4), "is not a 4 by 4 table"),
        (lambda cell: cell["arcs"]["A_fall_y_rise"].update(delay=[[None] * 4] * 4), "is not a number"),
    ],
)
def test_missing_or_garbled_figure_fails(change, message):
    results = good_results()
    change(results["typ_1p20V_25C"]["kapri_c2_1"])
    with pytest.raises(check.CheckError, match=message):
        check.figure(results, "typ_1p20V_25C", "kapri_c2_1", "leakage", "!A&B&Y")
        check.table_point(results, "typ_1p20V_25C", "kapri_c2_1", "A_fall_y_rise", "delay", 2, 2)


def test_comparison_that_cannot_be_made_is_reported(tmp_path):
    values = {"leakage": {"power": 78.2e-12, "level": 0.3}}
    rows, problems = check.compare(good_results(), TYP, values, [], tmp_path)
    assert rows == []
    assert any("leakage: the operating point left Y at 0.300 V" in problem for problem in problems)
    assert any("timing: its ngspice run failed" in problem for problem in problems)
    assert any("pin capacitance: " in problem for problem in problems)


def test_script_fails_without_results(tmp_path, capsys):
    assert check.main(["--results", str(tmp_path / "results.json"), "--build-dir", str(tmp_path)]) == 1
    assert "run python3 -m kapri.characterise first" in capsys.readouterr().err


# DECKS AND RUNS
def test_timing_deck_reaches_its_state_by_inputs():
    arc = check.arc_of(check.MC2, "A_fall_y_rise")
    assert check.approach(check.MC2, arc) == ({"A": 1, "B": 0}, "B")
    deck = check.timing_deck(check.MC2, arc, TYP, Path("mc2.spice"), 0.6408, 0.108)
    assert "alterparam" not in deck and ".ic" not in deck and "{" not in deck
    assert "va a 0 pwl(0 1.2 3e-09 1.2 4.068e-09 0)" in deck
    assert "vb b 0 pwl(0 0 2e-10 0 2.5e-10 1.2)" in deck
    assert "cload y 0 1.08e-13" in deck
    assert ".meas tran delay trig v(a) val=0.6 fall=1 td=3e-09 targ v(y) val=0.6 rise=1 td=3e-09" in deck


def test_disable_deck_refines_the_characterised_step():
    stop = check.decks.stop_time(TYP, 0.6408, 0.108)
    assert check.characterised_step(0.6408, 0.108, stop) == (5e-12, 2.5e-11)
    arc = check.arc_of(check.ISINV, "A_rise_y_fall_disable")
    deck = check.disable_deck(check.ISINV, arc, TYP, Path("isinv.spice"), 0.6408, 0.108)
    assert f"tran 5e-13 {check.number(stop)} 0 2.5e-12" in deck
    assert "rpull y vss 10000" in deck and "targ i(vvdd) val=$&off cross=1" in deck


def test_missing_measurement_fails(tmp_path):
    output = f"delay = 1.2e-09 targ= 4e-09 trig= 2.8e-09\n{check.DONE}\n"
    ngspice = check.spice.Ngspice(stand_in_ngspice(tmp_path, output), tmp_path / "init", 10)
    ngspice.spiceinit.write_text("")
    with pytest.raises(check.spice.SpiceError, match="missing measurements: slew"):
        check.run_deck(ngspice, "* deck\n", tmp_path / "run", ("delay", "slew"), "stand-in")
    failed = check.spice.Ngspice(stand_in_ngspice(tmp_path, output, status=1), tmp_path / "init", 10)
    with pytest.raises(check.spice.SpiceError, match="exited with 1"):
        check.run_deck(failed, "* deck\n", tmp_path / "run", ("delay",), "stand-in")


def test_overlap_capacitance_of_an_inverter():
    elements = [
        ["X1", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", "w=0.74u", "l=0.13u"],
        ["X2", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", "w=1.12u", "l=0.13u", "m=2"],
    ]
    # about 0.45 fF a micrometre of width for both types
    assert check.overlap_capacitance(elements) == pytest.approx(0.74 * 0.4535e-15 + 2.24 * 0.4425e-15, rel=1e-3)
    elements.append(["X3", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", "w=1u", "l=0.45u"])
    with pytest.raises(check.CheckError, match="no overlap figure"):
        check.overlap_capacitance(elements)
