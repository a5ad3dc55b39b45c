import importlib.util
import json
import sys
from pathlib import Path

import pytest
from support import stand_in_ngspice

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "characterise_check"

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
    assert any("timing: its run failed" in problem for problem in problems)
    assert any("setup: its run failed" in problem for problem in problems)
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


def test_leakage_deck_sets_the_keeper_against_y():
    deck = check.leakage_deck(check.C2, TYP, Path("c2.spice"), check.HELD)
    assert "va a 0 0\nvb b 0 1.2\n" in deck
    assert ".nodeset v(y)=1.2 v(xcell.yk)=0" in deck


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


# LATCH CLK TO Q
def clock_values(**changes):
    """Measurements of the recorded CLK to Q run, with some replaced."""
    output = (CASES / "clock_typ.out").read_text()
    values = check.spice.Measurements(check.CLOCK_NAMES, check.DONE).parse(output)
    return values | changes


def latch_results(delay=0.7039, slew=0.4775):
    delays = [[delay] * len(check.LOADS) for _ in check.SLEWS]
    slews = [[slew] * len(check.LOADS) for _ in check.SLEWS]
    arc = {"delay": delays, "slew": slews, "energy": delays}
    return {TYP.name: {check.LATCH.name: {"arcs": {check.CLOCK_ARC: arc}, "searches": {check.SETUP_TABLE: [setup_point()]}}}}


def test_recorded_clock_run_matches_the_characterised_point():
    values = clock_values()
    assert values["delay"] == pytest.approx(703.9e-12, abs=0.1e-12)
    assert values["slew"] == pytest.approx(477.5e-12, abs=0.1e-12)
    rows = check.clock_rows(latch_results(), TYP, values)
    assert [row.figure for row in rows] == ["delay", "slew"] and all(row.passed for row in rows)


@pytest.mark.parametrize("ratio, passed", [(0.969, False), (0.971, True), (1.029, True), (1.031, False)])
def test_clock_delay_just_inside_and_outside_its_limit(ratio, passed):
    values = clock_values(delay=700e-12, slew=400e-12)
    rows = check.clock_rows(latch_results(delay=0.7 * ratio, slew=0.4 * ratio), TYP, values)
    assert [row.passed for row in rows] == [passed, passed]


def test_clock_rows_catch_the_falling_output():
    # CLK_rise_y_fall at the same point, 728.7 ps and 395.9 ps
    rows = check.clock_rows(latch_results(delay=0.7287, slew=0.3959), TYP, clock_values())
    assert [row.passed for row in rows] == [False, False]


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"level": 0.2}, "Q was at 0.200 V before the edge"),
        ({"n14": 0.9}, "n14 was at 0.900 V before the edge, not held at 1"),
        ({"n3": 0.2}, "n3 was at 0.200 V before the edge, not held at 0"),
        ({"final": 1.0}, "Q ended at 1.000 V"),
    ],
)
def test_clock_run_must_start_held_and_end_high(changes, message):
    with pytest.raises(check.CheckError, match=message):
        check.clock_rows(latch_results(), TYP, clock_values(**changes))


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda cell: cell.pop("arcs"), "no typ_1p20V_25C/kapri_hqlat_1/arcs"),
        (lambda cell: cell["arcs"].pop("CLK_rise_y_rise"), "no typ_1p20V_25C/kapri_hqlat_1/arcs/CLK_rise_y_rise"),
        (lambda cell: cell["arcs"]["CLK_rise_y_rise"].pop("slew"), "CLK_rise_y_rise/slew$"),
        (lambda cell: cell["arcs"]["CLK_rise_y_rise"].update(delay=[[0.7] * 4] * 3), "is not a 4 by 4 table"),
        (lambda cell: cell["arcs"]["CLK_rise_y_rise"].update(delay=[[0.7, 0.7, "0.7", 0.7]] * 4), "is not a number"),
        (lambda cell: cell["arcs"]["CLK_rise_y_rise"].update(delay=[[float("inf")] * 4] * 4), "is not a number"),
    ],
)
def test_clock_missing_or_garbled_figure_fails(change, message):
    results = latch_results()
    change(results[TYP.name][check.LATCH.name])
    with pytest.raises(check.CheckError, match=message):
        check.clock_rows(results, TYP, clock_values())


def test_clock_missing_latch_fails():
    results = latch_results()
    del results[TYP.name][check.LATCH.name]
    rows, problems = check.compare(results, TYP, {"clock": clock_values()}, [], None, cells=(check.LATCH.name,))
    assert rows == [] and any("clock: results.json has no typ_1p20V_25C/kapri_hqlat_1" in p for p in problems)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text[: text.index("delay ")], "truncated run.*missing measurements: delay, slew, final"),
        (lambda text: text.replace(check.DONE, ""), "truncated run"),
        (lambda text: text.replace("7.039047e-10", "7.039047e-10x"), "delay has no usable value"),
        (lambda text: text.replace("4.775257e-10", "nan"), "slew has no usable value"),
        (lambda text: text.replace("n14 ", "n41 "), "unexpected measurement n41"),
    ],
)
def test_clock_garbled_or_truncated_output_fails(tmp_path, edit, message):
    output = edit((CASES / "clock_typ.out").read_text())
    ngspice = check.spice.Ngspice(stand_in_ngspice(tmp_path, output), tmp_path / "init", 10)
    ngspice.spiceinit.write_text("")
    with pytest.raises(check.spice.SpiceError, match=message):
        check.run_deck(ngspice, "* deck\n", tmp_path / "run", check.CLOCK_NAMES, "stand-in")


def test_clock_deck_leads_in_by_inputs():
    deck = check.clock_deck(TYP, Path("hqlat.spice"), 0.6408, 0.108)
    assert ".ic" not in deck and ".nodeset" not in deck
    assert "vd d 0 pwl(0 0 6e-10 0 6.5e-10 1.2)" in deck
    assert "vclk clk 0 pwl(0 1.2 2e-10 1.2 2.5e-10 0 1.5e-09 0 2.568e-09 1.2)" in deck
    assert "xcell d clk q vdd vss kapri_hqlat_1" in deck and "cload q 0 1.08e-13" in deck
    assert ".meas tran delay trig v(clk) val=0.6 rise=1 td=1.5e-09 targ v(q) val=0.6 rise=1 td=1.5e-09" in deck
    assert ".meas tran qn find v(xcell.qn) at=1.5e-09" in deck


# LATCH SETUP
def setup_point(runs=None, value=0.65625, slews=(0.0186, 0.0186)):
    """Point 0 of setup_falling_rise as the characteriser recorded it at typ_1p20V_25C."""
    if runs is None:
        runs = [(3.0, False), (0.0, True), (1.5, False), (0.75, False), (0.375, True), (0.5625, True),
                (0.65625, False), (0.609375, True)]
    return {
        "slews": list(slews),
        "value_ns": value,
        "runs": [{"separation_ns": separation, "failed": failed, "late": [], "kicked": []} for separation, failed in runs],
    }


def setup_results(point):
    return {TYP.name: {check.LATCH.name: {"searches": {check.SETUP_TABLE: [point]}}}}


def test_setup_bracket_of_the_recorded_point():
    passing, failing = check.setup_bracket(setup_results(setup_point()), TYP.name)
    assert (passing, failing) == pytest.approx((656.25e-12, 609.375e-12))
    window = check.Window.around(passing, failing)
    assert (window.low, window.high) == pytest.approx((562.5e-12, 703.125e-12))


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_setup_bracket_picks_the_closest_failing_and_least_passing_runs(order):
    runs = [(0.5, True), (0.6, True), (0.7, True), (0.65, False), (0.8, False)][::order]
    assert check.setup_bracket(setup_results(setup_point(runs, value=0.65)), TYP.name) == pytest.approx((0.65e-9, 0.6e-9))


@pytest.mark.parametrize(
    "point, message",
    [
        (setup_point(value=0.75), "value 0.75 ns is not its least passing separation"),
        (setup_point(runs=[(3.0, False), (0.75, True), (0.65625, False)]), "no run below 0.65625 ns failed"),
        (setup_point(runs=[(0.0, True), (0.609375, True)]), "is not its least passing separation"),
        (setup_point(runs=[]), "has no runs"),
        (setup_point(slews=(0.0186, 1.263)), "is at slews"),
        (setup_point(value="0.656 ns"), "value_ns is not a number"),
        (setup_point(value=float("nan")), "value_ns is not a number"),
        (setup_point(value=True), "value_ns is not a number"),
        (setup_point(runs=[(3.0, False), (None, True)]), "runs/1/separation_ns is not a number"),
        (setup_point(runs=[(3.0, False), (0.0, 1)]), "runs/1/failed is not true or false"),
        (setup_point(runs=[(3.0, False), (0.0, "yes")]), "runs/1/failed is not true or false"),
    ],
)
def test_setup_garbled_record_fails(point, message):
    with pytest.raises(check.CheckError, match=message):
        check.setup_bracket(setup_results(point), TYP.name)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda cell: cell.pop("searches"), "typ_1p20V_25C/kapri_hqlat_1/searches$"),
        (lambda cell: cell["searches"].pop("setup_falling_rise"), "searches/setup_falling_rise$"),
        (lambda cell: cell["searches"].update(setup_falling_rise=[]), "setup_falling_rise/0$"),
        (lambda cell: cell["searches"].update(setup_falling_rise={"0": setup_point()}), "setup_falling_rise/0$"),
        (lambda cell: cell["searches"]["setup_falling_rise"][0].pop("value_ns"), "0/value_ns$"),
        (lambda cell: cell["searches"]["setup_falling_rise"][0].pop("runs"), "0/runs$"),
        (lambda cell: cell["searches"]["setup_falling_rise"][0].pop("slews"), "0/slews$"),
        (lambda cell: cell["searches"]["setup_falling_rise"][0]["runs"][3].pop("failed"), "runs/3/failed$"),
    ],
)
def test_setup_missing_record_fails(change, message):
    results = setup_results(setup_point())
    change(results[TYP.name][check.LATCH.name])
    with pytest.raises(check.CheckError, match="results.json has no .*" + message):
        check.setup_rows(results, TYP, {"passing": 632.8e-12, "failing": 621.1e-12})


@pytest.mark.parametrize(
    "check_ps, passed",
    [(562.4, False), (562.6, True), (632.8, True), (703.0, True), (703.3, False)],
)
def test_setup_just_inside_and_outside_its_window(check_ps, passed):
    values = {"passing": check_ps * 1e-12, "failing": (check_ps - 11.71875) * 1e-12}
    [row] = check.setup_rows(setup_results(setup_point()), TYP, values)
    assert row.passed == passed
    assert row.limit.text("ps") == "562.5..703.1 ps"


def test_setup_window_catches_a_factor_of_two():
    passing, failing = 656.25e-12, 609.375e-12
    window = check.Window.around(passing, failing)
    assert not window.passes(passing, passing / 2) and not window.passes(passing, passing * 2)
    assert check.Window.around(failing, passing) == window


def test_setup_check_must_be_four_times_finer():
    with pytest.raises(check.CheckError, match="coarser than a quarter"):
        check.setup_rows(setup_results(setup_point()), TYP, {"passing": 632.8e-12, "failing": 621.0e-12})


def threshold_search(threshold, passing=3e-9, failing=0.0, halvings=8):
    asked = []

    def passes(separation):
        asked.append(separation)
        return separation >= threshold

    return check.bisect_setup(passes, passing, failing, halvings), asked


def test_bisection_brackets_the_threshold_to_a_256th():
    (passing, failing), asked = threshold_search(627e-12)
    assert failing < 627e-12 <= passing
    assert passing - failing == pytest.approx(3e-9 / 256)
    assert asked[:4] == [3e-9, 0.0, 1.5e-9, 0.75e-9] and len(asked) == 10


def test_bisection_refuses_bounds_on_the_wrong_side():
    with pytest.raises(check.CheckError, match="passing bound 3000 ps fails"):
        threshold_search(3.1e-9)
    with pytest.raises(check.CheckError, match="failing bound 0 ps passes"):
        threshold_search(-1e-12)


# SETUP RUNS
def moving(levels, t, start=1e-9, rise=0.1e-9):
    old, new = levels
    share = min(max((t - start) / rise, 0.0), 1.0)
    return (old + (new - old) * share) * TYP.vdd


def waves_text(overrides=None, times=None):
    """wrdata of a run that captures a 1: Q and every storage node move to their new levels at 1 ns."""
    before, after = check.hqlat.held_state(0, 0), check.hqlat.held_state(1, 1)
    levels = {"q": (0, 1)} | {net: (before[net], after[net]) for net in check.STORED}
    overrides = overrides or {}
    times = times or [index * 0.05e-9 for index in range(61)]
    rows = []
    for t in times:
        values = [overrides[net](t) if net in overrides else moving(levels[net], t) for net in levels]
        rows.append(" ".join(f"{t:.8e} {value:.8e}" for value in values))
    return "\n".join(rows) + "\n"


def waves_vectors(text, tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return check.constraint.read_vectors(path, 1 + len(check.STORED))


def test_late_nets_of_a_captured_one(tmp_path):
    assert check.late_nets(*waves_vectors(waves_text(), tmp_path), TYP.vdd) == []


def test_late_nets_of_a_lost_one(tmp_path):
    # Q follows D through the open latch and falls back when CLK closes, n14 dips past half the swing
    def q(t):
        return moving((0, 1), t) - moving((0, 1), t, start=2e-9)

    def n14(t):
        return moving((1, 0), t) + 0.6 * moving((0, 1), t, start=2e-9)

    text = waves_text({"q": q, "n14": n14})
    assert check.late_nets(*waves_vectors(text, tmp_path), TYP.vdd) == ["q", "n14"]


def test_late_nets_take_a_node_kick_but_not_a_q_kick(tmp_path):
    def n14_kick(t):  # inside NODE_FALLBACK
        return moving((1, 0), t) + (check.constraint.NODE_FALLBACK - 0.05) * TYP.vdd * (2e-9 <= t < 2.2e-9)

    def q_kick(t):  # 15% of the swing, past LIMIT
        return moving((0, 1), t) - 0.15 * TYP.vdd * (2e-9 <= t < 2.2e-9)

    assert check.late_nets(*waves_vectors(waves_text({"n14": n14_kick}), tmp_path), TYP.vdd) == []
    assert check.late_nets(*waves_vectors(waves_text({"q": q_kick}), tmp_path), TYP.vdd) == ["q"]


def test_late_nets_need_a_transparent_start(tmp_path):
    text = waves_text({"n3": lambda t: TYP.vdd})
    with pytest.raises(check.CheckError, match="n3 started at 1.200 V"):
        check.late_nets(*waves_vectors(text, tmp_path), TYP.vdd)
    times, vectors = waves_vectors(waves_text(), tmp_path)
    with pytest.raises(check.CheckError, match="16 waveforms, not 17"):
        check.late_nets(times, vectors[:-1], TYP.vdd)


def stand_in_with_waves(folder, output, waves):
    """An ngspice stand-in that prints a fixed output and leaves a fixed wrdata file."""
    (folder / "stand_in.out").write_text(output)
    script = f"#!/bin/sh\ncat '{folder / 'stand_in.out'}'\n"
    if waves is not None:
        (folder / "stand_in.waves").write_text(waves)
        script += f"cp '{folder / 'stand_in.waves'}' {check.WAVES}\n"
    path = folder / "ngspice_stand_in"
    path.write_text(script)
    path.chmod(0o755)
    spiceinit = folder / "init"
    spiceinit.write_text("")
    return check.spice.Ngspice(str(path), spiceinit, 10)


RECORDED_SEPARATION = 632.8125e-12


CAPTURED = object()  # the waves of a run that captures a 1


def setup_run(tmp_path, output=None, waves=CAPTURED, separation=RECORDED_SEPARATION):
    if output is None:
        output = (CASES / "setup_typ_632ps.out").read_text()
    ngspice = stand_in_with_waves(tmp_path, output, waves_text() if waves is CAPTURED else waves)
    return check.setup_run(ngspice, TYP, Path("hqlat.spice"), tmp_path / "run", separation)


def test_setup_run_of_recorded_output(tmp_path):
    assert setup_run(tmp_path) == []
    assert "wrdata waves.txt v(q) v(xcell.n1)" in (tmp_path / "run" / "deck.sp").read_text()


@pytest.mark.parametrize("offset, passes", [(0.4e-12, True), (0.6e-12, False), (-0.6e-12, False)])
def test_setup_run_separation_just_inside_and_outside_its_tolerance(tmp_path, offset, passes):
    # the recorded run measured 632.813 ps, 0.5 fs off the asked separation
    if passes:
        assert setup_run(tmp_path, separation=RECORDED_SEPARATION + offset) == []
    else:
        with pytest.raises(check.CheckError, match="D and CLK cross 50% 632.8130 ps apart"):
            setup_run(tmp_path, separation=RECORDED_SEPARATION + offset)


def test_setup_run_of_swapped_edges_fails(tmp_path):
    output = (CASES / "setup_typ_632ps.out").read_text().replace("6.328130e-10", "-6.328130e-10")
    with pytest.raises(check.CheckError, match="-632.8130 ps apart"):
        setup_run(tmp_path, output=output)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text[: text.index("separation ")], "truncated run.*missing measurements: separation"),
        (lambda text: text.replace(check.DONE, ""), "truncated run"),
        (lambda text: text.replace("6.328130e-10", "6.32813O-10"), "separation has no usable value"),
        (lambda text: text + "\nError: no such vector v(xcell.n16)\n", "no such vector"),
    ],
)
def test_setup_garbled_or_truncated_output_fails(tmp_path, edit, message):
    output = edit((CASES / "setup_typ_632ps.out").read_text())
    with pytest.raises(check.spice.SpiceError, match=message):
        setup_run(tmp_path, output=output)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: None, "waves.txt: cannot be read"),
        (lambda text: "", "waves.txt: no data"),
        (lambda text: text[:-20], "last line is incomplete"),
        (lambda text: text.replace("1.20000000e+00", "1.2O000000e+00", 1), "not numeric"),
        (lambda text: text.replace("\n", " 0 0\n", 1), "36 columns, not 34"),
        (lambda text: text.replace("1.20000000e+00", "nan", 1), "NaN or infinite"),
    ],
)
def test_setup_garbled_or_truncated_waves_fail(tmp_path, edit, message):
    with pytest.raises(check.CheckError, match=message):
        setup_run(tmp_path, waves=edit(waves_text()))


def test_setup_run_reads_no_stale_waves(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / check.WAVES).write_text(waves_text())
    with pytest.raises(check.CheckError, match="cannot be read"):
        setup_run(tmp_path, waves=None)


def test_setup_deck_separates_its_edges():
    deck = check.setup_deck(TYP, Path("hqlat.spice"), 656.25e-12)
    assert ".ic" not in deck and ".nodeset" not in deck
    assert "vd d 0 pwl(0 0 1.845e-10 0 2.155e-10 1.2)" in deck
    assert "vclk clk 0 pwl(0 1.2 8.4075e-10 1.2 8.7175e-10 0)" in deck
    assert "cload q 0 1e-15" in deck and ".tran 1p 2.87175e-09 0 5p" in deck
    assert ".meas tran separation trig v(d) val=0.6 rise=1 targ v(clk) val=0.6 fall=1" in deck


# LATCH SELECTION
def test_latch_is_checked_at_the_typical_corner_only(tmp_path):
    slow = check.CORNERS["slow_1p08V_125C"]
    netlists = {check.LATCH.name: Path("hqlat.spice")}
    ngspice = check.spice.Ngspice("ngspice", tmp_path / "init", 10)
    assert set(check.simulations(TYP, netlists, tmp_path, ngspice, (check.LATCH.name,))) == {
        (TYP.name, "setup"), (TYP.name, "clock")
    }
    assert check.simulations(slow, netlists, tmp_path, ngspice, (check.LATCH.name,)) == {}
    rows, problems = check.compare({}, slow, {}, [], None, cells=(check.LATCH.name,))
    assert rows == [] and problems == []


def test_latch_comparisons_in_one_table():
    values = {"clock": clock_values(), "setup": {"passing": 632.8125e-12, "failing": 621.09375e-12}}
    results = latch_results()
    rows, problems = check.compare(results, TYP, values, [], None, cells=(check.LATCH.name,))
    assert problems == [] and [row.figure for row in rows] == ["delay", "slew", "setup"]
    table = check.format_table(rows)
    assert rows[2].characterised == pytest.approx(656.25e-12) and rows[2].check == 632.8125e-12
    assert "setup_falling_rise point 0" in table and "562.5..703.1 ps  pass" in table


def test_script_fails_when_the_latch_runs_fail(tmp_path, capsys, stand_in_kit):
    results = tmp_path / "results.json"
    results.write_text(json.dumps(good_results()))
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "kapri_hqlat_1.spice").write_text(".subckt kapri_hqlat_1 D CLK Q VDD VSS\n.ends\n")
    ngspice = stand_in_ngspice(tmp_path, "no output\n")
    argv = ["--results", str(results), "--netlists", str(netlists), "--build-dir", str(tmp_path / "build"),
            "--cell", "kapri_hqlat_1", "--corner", TYP.name, "--ngspice", ngspice, "--jobs", "1"]
    assert check.main(argv) == 1
    error = capsys.readouterr().err
    assert "cannot check typ_1p20V_25C clock: its run failed" in error
    assert "cannot check typ_1p20V_25C setup: its run failed" in error
