import math
import re
from pathlib import Path

import pytest

from kapri import hqlat, spice
from kapri.characterise import decks, liberty, run, search
from kapri.characterise.cells import CELLS, CONSTRAINT_SLEWS, CORNERS, HOLD, ILLEGAL, LOADS, OFF, SLEWS
from kapri.verilog import module, parse
from support import stand_in_ngspice

C2, MC2, ISINV, HQLAT = (CELLS[name] for name in ("kapri_c2_1", "kapri_mc2_1", "kapri_isinv_1", "kapri_hqlat_1"))
TYP = CORNERS["typ_1p20V_25C"]
SLOW = CORNERS["slow_1p08V_125C"]


# CELL MODELS
def settles(cell, inputs, before):
    result = cell.truth[tuple(inputs[pin] for pin in cell.inputs)]
    return before if result in (HOLD, OFF) else result


@pytest.mark.parametrize("cell", [C2, MC2, ISINV, HQLAT], ids=lambda cell: cell.name)
def test_every_arc_starts_legal_and_switches_as_the_truth_table_says(cell):
    for arc in cell.arcs:
        before = {pin: arc.before[pin] for pin in cell.inputs}
        after = {pin: arc.after()[pin] for pin in cell.inputs}
        assert cell.is_legal(before) and cell.is_legal(after), arc.name
        result = cell.truth[tuple(after.values())]
        if arc.kind == "three_state_enable":
            # an enabled output starts from the other rail
            assert cell.stored(before) == [None], arc.name
        else:
            assert arc.before["Y"] in cell.stored(before), arc.name
        if arc.kind == "three_state_disable":
            assert result == OFF, arc.name
            assert arc.output == ("fall" if arc.before["Y"] else "rise"), arc.name
        else:
            assert result == (1 if arc.output == "rise" else 0) != arc.before["Y"], arc.name


@pytest.mark.parametrize("cell", [C2, MC2], ids=lambda cell: cell.name)
def test_every_quiet_edge_leaves_y(cell):
    assert len(cell.quiet) == 4
    for arc in cell.quiet:
        after = {pin: arc.after()[pin] for pin in cell.inputs}
        assert settles(cell, after, arc.before["Y"]) == arc.before["Y"], arc.name


@pytest.mark.parametrize("cell", [C2, MC2], ids=lambda cell: cell.name)
def test_statetable_agrees_with_truth_table(cell):
    code = {"L": 0, "H": 1}
    for row in cell.statetable:
        inputs, _, result = (part.split() for part in row.split(":"))
        expected = cell.truth[tuple(code[value] for value in inputs)]
        assert expected == (HOLD if result == ["N"] else code[result[0]])
    assert len(cell.statetable) == len(cell.truth)


@pytest.mark.parametrize("cell", [C2, MC2, ISINV, HQLAT], ids=lambda cell: cell.name)
def test_arc_when_holds_in_its_start_state(cell):
    for arc in cell.arcs + cell.quiet:
        # an empty when has no terms, and the start state names the output Y
        for term in filter(None, arc.when.split("&")):
            pin = term.lstrip("!")
            pin = "Y" if pin == cell.output else pin
            assert arc.before[pin] == (0 if term.startswith("!") else 1), arc.name


def test_isinv_leaves_out_the_state_that_turns_both_devices_on():
    assert ISINV.truth[(0, 1)] == ILLEGAL
    assert not ISINV.is_legal({"A": 0, "B": 1})
    assert ISINV.states == [(0, 0, 1), (1, 1, 0), (1, 0, None)]
    assert ISINV.off_state() == {"A": 1, "B": 0}
    with pytest.raises(ValueError, match="no three-state input"):
        C2.off_state()


def test_c2_leakage_states_cover_both_stored_values():
    assert sorted(C2.states) == sorted([(0, 0, 1), (1, 1, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1)])


# THE LATCH
def test_latch_is_transparent_while_clk_is_1_and_holds_while_clk_is_0():
    for data in (0, 1):
        assert HQLAT.truth[(data, 1)] == data
        assert HQLAT.truth[(data, 0)] == HOLD
    assert HQLAT.latch == ("CLK", "D") and HQLAT.holds


def test_latch_quiet_edges_leave_q_and_are_told_apart_by_their_tag():
    assert len(HQLAT.quiet) == 8
    assert len({arc.name for arc in HQLAT.quiet}) == 8
    for arc in HQLAT.quiet:
        before = {pin: arc.before[pin] for pin in HQLAT.inputs}
        after = {pin: arc.after()[pin] for pin in HQLAT.inputs}
        assert HQLAT.is_legal(before) and HQLAT.is_legal(after), arc.name
        assert arc.before["Y"] in HQLAT.stored(before), arc.name
        assert settles(HQLAT, after, arc.before["Y"]) == arc.before["Y"], arc.name
        assert arc.tag == f"q{arc.before['Y']}" and arc.name.endswith(f"_quiet_{arc.tag}")


def test_latch_inner_nets_in_held_and_transparent_states():
    assert HQLAT.inner({"D": 0, "CLK": 0, "Y": 1}) == hqlat.held_state(1, 0)
    transparent = HQLAT.inner({"D": 1, "CLK": 1, "Y": 1})
    assert {net: transparent[net] for net in hqlat.CLOCKS} == dict.fromkeys(hqlat.CLOCKS, 0)
    held = hqlat.held_state(1, 1)
    assert transparent == dict(held, **dict.fromkeys(hqlat.CLOCKS, 0))


@pytest.mark.parametrize("state", [{"D": 1, "CLK": 1, "Y": 0}, {"D": 0, "CLK": 1, "Y": 1}])
def test_latch_refuses_a_transparent_state_with_q_unlike_d(state):
    with pytest.raises(ValueError, match="transparent latch holds Q = D"):
        HQLAT.inner(state)


def test_latch_storage_nodes_and_the_levels_they_hold_for_q_1():
    assert [net for net, _ in HQLAT.storage] == list(hqlat.STORAGE) + ["qn"]
    for data in (0, 1):
        assert dict(HQLAT.storage) == {net: hqlat.held_state(1, data)[net] for net, _ in HQLAT.storage}


def test_latch_arc_decks_set_the_clock_nets_by_clk():
    transparent = decks.arc_deck(HQLAT, TYP, "/x/kapri_hqlat_1.spice", HQLAT.arcs[0])
    holding = decks.arc_deck(HQLAT, TYP, "/x/kapri_hqlat_1.spice", HQLAT.arcs[2])
    assert "v(xdut.clkb1)=0" in transparent and "v(xdut.clkb1)={vdd}" in holding
    last = [line for line in holding.splitlines() if line.startswith("tran ")][-1]
    assert last.split()[2] == decks.number(decks.stop_time(TYP, SLEWS[-1], LOADS[-1], HQLAT.tail_ohms))


def test_grid_comes_from_the_kit_index_points():
    kit_slews = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    kit_loads = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert set(SLEWS) <= set(kit_slews) and set(LOADS) <= set(kit_loads)
    assert (SLEWS[0], SLEWS[-1], LOADS[0], LOADS[-1]) == (0.0186, 1.263, 0.001, 0.3)
    assert len(SLEWS) == len(LOADS) == 4


# DECKS
def test_arc_deck_ramps_over_slew_by_six_tenths_and_sets_the_start_state():
    deck = decks.arc_deck(C2, TYP, "/x/kapri_c2_1.spice", C2.arcs[0])
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".temp 25" in deck and "vdd=1.2" in deck
    assert "alterparam ramp=3.1e-11" in deck  # 18.6 ps / 0.6
    assert "alterparam ramp=2.105e-09" in deck  # 1.263 ns / 0.6
    assert deck.count("reset") == 16 and deck.count("\ntran ") == 16
    assert ".ic v(y)={vdd} v(xdut.yk)=0" in deck
    assert "va a 0 pwl(0 0 5e-11 0 {5e-11+ramp} {vdd})" in deck
    assert "vb b 0 {vdd}" in deck
    assert "trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1" in deck
    assert "trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1" in deck


def test_rising_arc_measures_slew_from_20_to_80_percent():
    deck = decks.arc_deck(MC2, SLOW, "/x/kapri_mc2_1.spice", MC2.arcs[2])
    assert "mos_ss" in deck and ".temp 125" in deck
    assert "trig v(y) val=0.216 rise=1 targ v(y) val=0.864 rise=1" in deck


def test_disable_deck_pulls_to_the_far_rail_and_sets_no_initial_state():
    arc = next(arc for arc in ISINV.arcs if arc.name == "A_rise_y_fall_disable")
    deck = decks.arc_deck(ISINV, TYP, "/x/kapri_isinv_1.spice", arc)
    assert "rpull y vss 10000" in deck and ".ic v(y)=" not in deck
    assert "find i(vvdd) at=5e-11" in deck

    # the energy comes from a copy without the pull resistor
    assert "rpull y_energy" not in deck and ".ic v(y_energy)={vdd}" in deck
    assert "integ i(vvdd_energy)" in deck and "integ i(vvdd)" not in deck


def test_stop_time_grows_with_load_and_at_the_slow_corner():
    assert decks.stop_time(TYP, 0.0186, 0.3) > decks.stop_time(TYP, 0.0186, 0.001) + 10e-9
    assert decks.stop_time(SLOW, 0.0186, 0.3) > decks.stop_time(TYP, 0.0186, 0.3)


def test_stop_time_follows_the_tail_resistance():
    assert decks.stop_time(TYP, 0.0186, 0.3, 40e3) - decks.stop_time(TYP, 0.0186, 0.3, 15e3) == pytest.approx(7.5e-9)


def test_pin_deck_runs_every_legal_edge_once():
    deck, copies, quiet, leak = decks.pin_deck(C2, TYP, "/x/kapri_c2_1.spice")
    assert len(copies) == 12 and len(leak) == 6
    edges = {(copy.pin, tuple(copy.state.values())) for copy in copies}
    assert len(edges) == 12
    assert set(quiet) == {"a_rise_quiet", "a_fall_quiet", "b_rise_quiet", "b_fall_quiet"}
    assert "op" in deck.split(".control")[1].splitlines()


def test_isinv_pin_deck_has_no_illegal_edge_and_drives_the_off_output():
    deck, copies, quiet, leak = decks.pin_deck(ISINV, TYP, "/x/kapri_isinv_1.spice")
    for copy in copies:
        after = dict(copy.state)
        after[copy.pin] = 1 - after[copy.pin]
        assert ISINV.is_legal(after)
    assert len(copies) == 4 and not quiet
    assert "vaoff aoff 0 {vdd}" in deck and "vboff boff 0 0" in deck
    assert "meas tran output_charge integ i(vyoff)" in deck


def measured(deck):
    """Every name that a deck measures or prints."""
    names = []
    for line in deck.splitlines():
        words = line.split()
        if words[:2] == ["meas", "tran"]:
            names.append(words[2])
        elif words[:1] == ["print"]:
            names.append(words[1])
    return names


@pytest.mark.parametrize("cell", [C2, MC2, ISINV, HQLAT], ids=lambda cell: cell.name)
def test_whole_pin_deck_measures_what_pin_names_lists(cell):
    deck, *_ = decks.pin_deck(cell, TYP, "/x/netlist.spice")
    assert sorted(measured(deck)) == sorted(decks.pin_names(cell))


@pytest.mark.parametrize("select, leakage", [([], True), ([3], False), ([1, 7], False), ([0], True), (None, False)])
def test_pin_deck_holds_only_the_chosen_copies(select, leakage):
    deck, copies, quiet, leak = decks.pin_deck(HQLAT, TYP, "/x/kapri_hqlat_1.spice", select, leakage)
    assert (len(copies), len(quiet), len(leak)) == (12, 8, 6)
    chosen = range(len(copies)) if select is None else select
    instances = {line.split()[0] for line in deck.splitlines() if line.startswith("xdut")}
    expected = {f"xdut_{index}" for index in chosen}
    if leakage:
        expected |= {f"xdut_s{index}" for index in range(len(leak))}
    assert instances == expected
    assert sorted(measured(deck)) == sorted(decks.pin_names(HQLAT, select, leakage))
    assert ("\ntran " in deck) is bool(list(chosen))


def test_split_pin_decks_together_measure_the_whole_deck_once():
    runs = run.pin_runs(None, HQLAT, TYP, "/x/kapri_hqlat_1.spice", Path("/x/build"))
    assert list(runs) == ["pins_leakage"] + [f"pins_{index}" for index in range(12)]
    parts = [decks.pin_names(HQLAT, *runs[key].args[-2:]) for key in runs]
    names = [name for part in parts for name in part]
    assert len(names) == len(set(names))
    assert set(names) == set(decks.pin_names(HQLAT))
    assert list(run.pin_runs(None, C2, TYP, "/x/kapri_c2_1.spice", Path("/x/build"))) == ["pins"]


def test_merge_pins_joins_the_parts_and_refuses_a_measurement_given_twice():
    leakage = ({"leakage_0": 1.0}, "copies", "quiet", "leak")
    pin = ({"pin_0": 2.0, "energy_clk_rise_quiet_q0_0": 3.0}, "copies", "quiet", "leak")
    assert run.merge_pins([leakage, pin]) == (
        {"leakage_0": 1.0, "pin_0": 2.0, "energy_clk_rise_quiet_q0_0": 3.0}, "copies", "quiet", "leak")
    again = ({"pin_0": 2.0}, "copies", "quiet", "leak")
    with pytest.raises(run.CharacteriseError, match="measure pin_0 twice"):
        run.merge_pins([leakage, pin, again])


# RESULTS
def arc_values(delay=1e-10, slew=2e-10, energy=1e-14):
    values = {}
    for i in range(4):
        for j in range(4):
            values[f"delay_{i}_{j}"] = delay * (1 + i) + j * 1e-12
            values[f"slew_{i}_{j}"] = slew * (1 + j) + i * 1e-12
            values[f"energy_{i}_{j}"] = energy + LOADS[j] * 1e-12 * 1.44
    return values


def test_rising_arc_loses_the_load_energy_and_falling_keeps_it():
    rising = run.arc_result(C2, TYP, C2.arcs[1], arc_values())
    falling = run.arc_result(C2, TYP, C2.arcs[0], arc_values())
    assert rising["energy"][0][3] == pytest.approx(0.01)
    assert falling["energy"][0][3] == pytest.approx(0.01 + 0.3 * 1.44)


def test_tables_run_slew_down_the_rows_and_load_across():
    result = run.arc_result(C2, TYP, C2.arcs[0], arc_values())
    assert result["delay"][2][0] == pytest.approx(0.3)  # slew index 2
    assert result["delay"][0][2] == pytest.approx(0.102)  # load index 2
    assert result["slew"][0][2] == pytest.approx(0.6)
    assert result["slew"][2][0] == pytest.approx(0.202)


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_slew_that_is_not_positive_fails(value):
    values = arc_values()
    values["slew_3_1"] = value
    with pytest.raises(run.CharacteriseError, match="slew is not positive"):
        run.arc_result(C2, TYP, C2.arcs[0], values)


def test_negative_delay_is_kept():
    values = arc_values()
    values["delay_3_0"] = -5e-12
    assert run.arc_result(ISINV, TYP, ISINV.arcs[0], values)["delay"][3][0] == pytest.approx(-0.005)


def pin_values(cell, corner):
    deck, copies, quiet, leak = decks.pin_deck(cell, corner, "/x/netlist.spice")
    values = {f"leakage_{index}": 1e-10 * (index + 1) for index in range(len(leak))}
    for index, copy in enumerate(copies):
        rising = copy.state[copy.pin] == 0
        values[f"pin_{index}"] = -(2e-15 if rising else 3e-15) * corner.vdd
    for name in quiet:
        for i in range(4):
            values[f"energy_{name}_{i}"] = 1e-15 * (i + 1)
    values["output_charge"] = -2.4e-15
    return values, copies, quiet, leak


def test_pin_capacitance_is_charge_over_swing_by_edge():
    result = run.pin_result(C2, TYP, *pin_values(C2, TYP))
    assert result["pins"]["A"] == {"rise": pytest.approx(0.002), "fall": pytest.approx(0.003)}
    assert result["quiet"]["B_fall_quiet"] == pytest.approx([0.001, 0.002, 0.003, 0.004])
    assert result["leakage"]["!A&!B&Y"] == pytest.approx(100)
    assert len(result["leakage"]) == 6 and "output_capacitance" not in result


def test_isinv_output_capacitance_and_off_state_leakage():
    result = run.pin_result(ISINV, TYP, *pin_values(ISINV, TYP))
    assert result["output_capacitance"] == pytest.approx(0.002)
    assert set(result["leakage"]) == {"!A&!B", "A&B", "A&!B"}


def stand_in_searches(rise=(0.6, 1.1), fall=(0.7, 0.9)):
    """Search results of every table, each point with its own value.

    A setup point takes 0.4 ns (rise) or 0.3 ns (fall), plus 0.2 ns for each step of
    D's slew and 0.05 ns for each step of CLK's. Hold takes the same values negated.
    rise and fall give the pulse widths at the two CLK slews.
    """
    tables = {}
    for table in search.TABLES:
        if table.kind.name == "min_pulse_width":
            widths = rise if table.edge == "rise" else fall
            tables[table.name] = [search.Point((None, CONSTRAINT_SLEWS[j]), widths[j] * 1e-9, (), 0.0)
                                  for _, j in table.points()]
            continue
        sign = 1 if table.kind.name == "setup_falling" else -1
        base = 0.4 if table.edge == "rise" else 0.3
        tables[table.name] = [search.Point((CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j]),
                                           sign * (base + 0.2 * i + 0.05 * j) * 1e-9, (), 0.0)
                              for i, j in table.points()]
    return tables


def test_constraint_tables_run_d_slew_down_the_rows_and_clk_slew_across():
    result = run.constraint_result(stand_in_searches())
    assert result["setup_falling"]["rise"] == [[pytest.approx(0.4), pytest.approx(0.45)],
                                               [pytest.approx(0.6), pytest.approx(0.65)]]
    assert result["hold_falling"]["fall"] == [[pytest.approx(-0.3), pytest.approx(-0.35)],
                                              [pytest.approx(-0.5), pytest.approx(-0.55)]]


# One search gives the larger width at the fast CLK slew and the other at the slow one
@pytest.mark.parametrize("rise, fall", [((0.6, 1.1), (0.7, 0.9)), ((0.7, 0.9), (0.6, 1.1))],
                         ids=["fall-then-rise-larger", "rise-then-fall-larger"])
def test_pulse_width_takes_the_larger_search_at_each_clk_slew(rise, fall):
    result = run.constraint_result(stand_in_searches(rise, fall))
    assert result["min_pulse_width"] == pytest.approx([0.7, 1.1])


def test_search_record_keeps_every_run():
    runs = (search.Run(3e-9, False, (), ("qn",)), search.Run(0.02e-9, True, ("q", "qn")))
    record = run.search_record({"min_pulse_width_rise": [search.Point((None, 0.0186), 3e-9, runs, 0.02e-9)]})
    (point,) = record["min_pulse_width_rise"]
    assert point["slews"] == [None, 0.0186] and point["value_ns"] == pytest.approx(3)
    assert point["failing_ns"] == pytest.approx(0.02)
    assert point["runs"][0] == {"separation_ns": pytest.approx(3), "failed": False, "late": [], "kicked": ["qn"]}
    assert point["runs"][1]["late"] == ["q", "qn"] and point["runs"][1]["kicked"] == []


def test_lef_area(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO x\n  SIZE 2.88 BY 7.56 ;\nEND x\n")
    assert run.lef_area(path) == pytest.approx(21.7728)
    path.write_text("MACRO x\n  SIZE 2.88 7.56 ;\nEND x\n")
    with pytest.raises(run.CharacteriseError, match="no SIZE line"):
        run.lef_area(path)


# RUNS WITH A STAND-IN NGSPICE
def arc_output(names, done=True, garble=None):
    lines = [f"{name} = {'1.2q' if name == garble else '1.5e-10'}" for name in names]
    if done:
        lines.append(decks.DONE)
    return "\n".join(lines) + "\n"


def test_arc_run_reads_every_point(stand_in_kit, tmp_path):
    program = stand_in_ngspice(tmp_path, arc_output(decks.arc_names()))
    ngspice = spice.find_ngspice(program, 10)
    values = run.run_arc(ngspice, C2, TYP, tmp_path / "n.spice", tmp_path / "run", C2.arcs[0])
    assert len(values) == 16 * 6 and values["delay_3_3"] == pytest.approx(1.5e-10)


@pytest.mark.parametrize(
    "output, message",
    [
        (arc_output(decks.arc_names(), done=False), "truncated run"),
        (arc_output(decks.arc_names()[:-1]), "missing measurements: after_3_3"),
        (arc_output(decks.arc_names(), garble="slew_2_1"), "slew_2_1 has no usable value"),
        (arc_output(decks.arc_names()) + "Error: measure delay_9 : out of interval\n", "out of interval"),
    ],
    ids=["truncated", "missing", "garbled", "failed-measure"],
)
def test_bad_arc_output_fails(stand_in_kit, tmp_path, output, message):
    ngspice = spice.find_ngspice(stand_in_ngspice(tmp_path, output), 10)
    with pytest.raises(spice.SpiceError, match=message):
        run.run_arc(ngspice, C2, TYP, tmp_path / "n.spice", tmp_path / "run", C2.arcs[0])


def test_missing_netlist_fails(stand_in_kit, tmp_path):
    ngspice = spice.find_ngspice(stand_in_ngspice(tmp_path, ""), 10)
    with pytest.raises(run.CharacteriseError, match="run signoff extract first"):
        run.characterise(["kapri_c2_1"], ["typ_1p20V_25C"], tmp_path, tmp_path, tmp_path / "b", ngspice, 1)


def test_main_fails_without_ngspice(stand_in_kit, tmp_path, capsys):
    from kapri.characterise.__main__ import main

    assert main(["--ngspice", str(tmp_path / "none"), "--build", str(tmp_path / "b")]) == 1
    assert "not found" in capsys.readouterr().err


# LIBERTY
def stand_in_results(cell):
    values, copies, quiet, leak = pin_values(cell, TYP)
    result = run.pin_result(cell, TYP, values, copies, quiet, leak)
    result["area"] = 21.7728
    result["arcs"] = {arc.name: run.arc_result(cell, TYP, arc, arc_values()) for arc in cell.arcs}
    if cell.latch:
        result["constraints"] = run.constraint_result(stand_in_searches())
    return result


def test_liberty_reads_back_with_tables_in_place():
    results = {name: stand_in_results(cell) for name, cell in CELLS.items()}
    library = parse(liberty.write_library(TYP, results))
    assert library.args == ["kapri_typ_1p20V_25C"]
    assert library.attributes["nom_voltage"] == "1.2" and library.attributes["slew_derate_from_library"] == "1"
    cells = {cell.args[0]: cell for cell in library.find("cell")}
    assert list(cells) == list(CELLS)

    c2 = cells["kapri_c2_1"]
    assert c2.attributes["area"] == "21.7728"
    assert c2.find("statetable")[0].args == ["A B", "IQ"]
    output = c2.one("pin", "Y")
    assert output.attributes["state_function"] == "IQ"
    timing = output.find("timing")
    assert [group.attributes["when"] for group in timing] == ["B", "!B", "A", "!A"]
    fall = timing[0].find("cell_fall")[0]
    rows = [[float(value) for value in row.split(",")] for row in fall.attributes["values"]]
    assert rows[2][0] == pytest.approx(0.3) and rows[0][2] == pytest.approx(0.102)
    assert fall.attributes["index_1"] == ["0.0186, 0.174, 0.6408, 1.263"]

    pin = c2.one("pin", "A")
    assert pin.attributes["capacitance"] == "0.0025"
    powers = pin.find("internal_power")
    assert [group.attributes["when"] for group in powers] == ["!B", "B"]
    assert powers[0].find("rise_power") and powers[1].find("fall_power")

    isinv = cells["kapri_isinv_1"].one("pin", "Y")
    assert isinv.attributes["three_state"] == "A&!B" and isinv.attributes["function"] == "!B"
    assert isinv.attributes["capacitance"] == "0.002"
    kinds = [(group.attributes["related_pin"], group.attributes["timing_type"]) for group in isinv.find("timing")]
    assert ("B", "three_state_enable") in kinds and ("A", "three_state_disable") in kinds


def table_rows(group):
    return [[float(value) for value in row.split(",")] for row in group.attributes["values"]]


def test_latch_liberty_reads_back_with_its_latch_group_and_constraints():
    results = {name: stand_in_results(cell) for name, cell in CELLS.items()}
    library = parse(liberty.write_library(TYP, results))
    templates = {group.args[0]: group for group in library.find("lu_table_template")}
    constraint = templates[liberty.CONSTRAINT_TEMPLATE]
    assert constraint.attributes["variable_1"] == "constrained_pin_transition"
    assert constraint.attributes["variable_2"] == "related_pin_transition"
    cell = next(cell for cell in library.find("cell") if cell.args == ["kapri_hqlat_1"])

    (latch,) = cell.find("latch")
    assert latch.args == ["IQ", "IQN"]
    assert latch.attributes["enable"] == "CLK" and latch.attributes["data_in"] == "D"
    assert not cell.find("statetable")
    output = cell.one("pin", "Q")
    assert output.attributes["function"] == "IQ" and "state_function" not in output.attributes
    arcs = [(group.attributes["related_pin"], group.attributes["timing_type"], group.attributes.get("when"))
            for group in output.find("timing")]
    assert arcs == [("D", "combinational", "CLK")] * 2 + [("CLK", "rising_edge", None)] * 2

    clock, data = cell.one("pin", "CLK"), cell.one("pin", "D")
    assert clock.attributes["clock"] == "true" and "clock" not in data.attributes
    checks = {group.attributes["timing_type"]: group for group in data.find("timing")}
    assert list(checks) == ["setup_falling", "hold_falling"]
    expected = run.constraint_result(stand_in_searches())
    for kind, group in checks.items():
        assert group.attributes["related_pin"] == "CLK"
        for edge in ("rise", "fall"):
            (values,) = group.find(f"{edge}_constraint")
            assert values.args == [liberty.CONSTRAINT_TEMPLATE]
            assert values.attributes["index_1"] == values.attributes["index_2"] == ["0.0186, 1.263"]
            assert sum(table_rows(values), []) == pytest.approx(sum(expected[kind][edge], []))

    (width,) = clock.find("timing")
    assert width.attributes["timing_type"] == "min_pulse_width" and width.attributes["related_pin"] == "CLK"
    (values,) = width.find("rise_constraint")
    assert values.args == [liberty.PULSE_TEMPLATE] and values.attributes["index_1"] == ["0.0186, 1.263"]
    assert [float(value) for value in values.attributes["values"][0].split(",")] == pytest.approx([0.7, 1.1])
    assert not width.find("fall_constraint")

    whens = [group.attributes["when"] for group in clock.find("internal_power")]
    assert whens == ["D&Q", "!D&!Q", "D&Q", "!D&!Q"]


def test_verilog_of_the_latch_liberty_takes_the_constraints_at_the_delays_slew():
    results = {name: stand_in_results(cell) for name, cell in CELLS.items()}
    library = parse(liberty.write_library(TYP, results))
    model = module(next(cell for cell in library.find("cell") if cell.args == ["kapri_hqlat_1"]))
    # the stand-in setup is 0.4 ns (rise) or 0.3 ns (fall) plus 0.2 ns a step of D's slew and 0.05 ns of CLK's,
    # hold the same negated, and the pulse width 0.7 ns to 1.1 ns, read at 0.174 ns on both axes
    share = (0.174 - CONSTRAINT_SLEWS[0]) / (CONSTRAINT_SLEWS[1] - CONSTRAINT_SLEWS[0])
    setup = {"rise": 0.4 + 0.25 * share, "fall": 0.3 + 0.25 * share}
    checks = re.findall(r"\$setuphold\(negedge CLK, (posedge|negedge) D, (\S+), (\S+), notifier", model)
    assert [edge for edge, _, _ in checks] == ["posedge", "negedge"]
    for (_, written_setup, written_hold), edge in zip(checks, ("rise", "fall")):
        assert 0 <= float(written_setup) - setup[edge] < 1e-4
        assert 0 <= float(written_hold) + setup[edge] < 1e-4
    width = float(re.search(r"\$width\(posedge CLK, (\S+), 0, notifier\);", model).group(1))
    assert 0 <= width - (0.7 + 0.4 * share) < 1e-4
    assert "kapri_hqlat_1_latch storage (Q, delayed_D, delayed_CLK, notifier);" in model


def test_cell_leakage_is_the_mean_of_its_states():
    result = stand_in_results(C2)
    lines = []
    liberty.write_cell(lines, C2, result)
    text = "\n".join(lines)
    assert "cell_leakage_power : 350;" in text  # 100 to 600 pW
    assert math.isclose(sum(result["leakage"].values()) / 6, 350)


def test_time_table_sums_each_cell_and_corner():
    seconds = {("typ", "kapri_c2_1", "pins"): 2.0, ("typ", "kapri_c2_1", "A_rise_y_fall"): 3.5, ("slow", "kapri_c2_1", "pins"): 1.0}
    table = run.time_table(seconds).splitlines()
    assert table[1].split() == ["kapri_c2_1", "slow", "1", "1.0"]
    assert table[2].split() == ["kapri_c2_1", "typ", "2", "5.5"]
    assert table[-1].split() == ["total", "3", "6.5"]


def test_main_fails_on_garbled_jobs(monkeypatch, tmp_path, capsys):
    from kapri.characterise.__main__ import main

    monkeypatch.setenv("JOBS", "many")
    assert main(["--build", str(tmp_path / "b")]) == 1
    assert "JOBS must be a positive whole number" in capsys.readouterr().err
