import importlib.util
import sys
from pathlib import Path

import pytest
from support import stand_in_ngspice

REPO = Path(__file__).resolve().parents[1]
SCHEMATIC = REPO / "cells" / "kapri_hqlat_1.spice"

spec = importlib.util.spec_from_file_location("latch_function", REPO / "benches" / "latch_function.py")
bench = importlib.util.module_from_spec(spec)
sys.modules["latch_function"] = bench
spec.loader.exec_module(bench)

TYP = bench.CORNERS["typ_1p20V_25C"]
LIMIT = bench.RAIL_LIMIT * TYP.vdd


def good_values(vdd=1.2):
    values = {}
    for phase in bench.PHASES:
        for name in bench.measurement_names([phase]):
            values[name] = vdd if phase.q else 0.0
    return values


def output(values, done=True):
    lines = [f"{name:20}=  {value if isinstance(value, str) else f'{value:e}'}" for name, value in values.items()]
    return "\n".join(lines + ([bench.DONE] if done else [])) + "\n"


# SEQUENCE AND DECK
def test_sequence_writes_both_values_and_toggles_d_while_shut():
    bench.check_sequence()
    writes = {phase.q for phase in bench.PHASES if phase.clk}
    toggles = [phase for before, phase in zip(bench.PHASES, bench.PHASES[1:])
               if not phase.clk and not before.clk and phase.d != before.d]
    assert writes == {0, 1}
    assert {phase.q for phase in toggles} == {0, 1} and len(toggles) >= 4


@pytest.mark.parametrize("phases, message", [
    ((bench.Phase("a", 1, 1, 1), bench.Phase("b", 0, 1, 0)), "must keep Q"),
    ((bench.Phase("a", 0, 1, 1), bench.Phase("b", 1, 0, 1)), "must pass D"),
    ((bench.Phase("a", 0, 1, 1), bench.Phase("b", 0, 1, 1)), "changes no input"),
    ((bench.Phase("a", 1, 1, 1), bench.Phase("a", 0, 1, 1)), "repeats"),
])
def test_a_wrong_sequence_is_refused(phases, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.check_sequence(phases)


def test_deck_has_every_measurement_and_edge():
    text = bench.deck(bench.TEMPLATE.read_text(), TYP, SCHEMATIC)
    for name in bench.measurement_names():
        assert f"meas tran {name} " in text
    assert "mos_tt" in text and ".temp 25" in text
    edges = sum(1 for before, after in zip(bench.PHASES, bench.PHASES[1:]) if before.clk != after.clk)
    assert len(bench.waves(1.2)["clk"].split()) == 2 + 4 * edges


# JUDGEMENT
@pytest.mark.parametrize("offset, fails", [(-0.001, False), (0.001, True)])
def test_a_level_just_past_the_limit_fails(offset, fails):
    values = good_values()
    values["worst_hold1_d0"] = TYP.vdd - LIMIT - offset          # a held 1
    values["end_write0"] = LIMIT + offset                          # a written 0
    failures, _ = bench.judge(TYP, values)
    assert len(failures) == (2 if fails else 0)


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_is_picked_in_either_order(order):
    values = good_values()
    first, second = ("end_hold0", "end_hold1") if order else ("end_hold1", "end_hold0")
    values[first] = 0.05 if first == "end_hold0" else 1.15      # 50 mV off its rail
    values[second] = 0.02 if second == "end_hold0" else 1.18    # 20 mV off its rail
    _, margin = bench.judge(TYP, values)
    assert margin[1] == first
    assert margin[0] == pytest.approx(LIMIT - 0.05)


def test_a_missing_measurement_fails():
    values = good_values()
    del values["worst_hold0_d1"]
    with pytest.raises(bench.BenchError, match="worst_hold0_d1"):
        bench.judge(TYP, values)


@pytest.mark.parametrize("text, message", [
    (output(good_values(), done=False), "truncated"),
    (output(dict(good_values(), end_write1="nan")), "no usable value"),
    (output({k: v for k, v in good_values().items() if k != "end_write1"}), "missing"),
    (output(good_values()) + "Error: singular matrix\n", "singular"),
])
def test_a_garbled_output_fails(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.spice.Measurements(tuple(bench.measurement_names()), bench.DONE).parse(text)


# COMMAND
def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert bench.main(["--netlist", str(tmp_path / "none.spice"), "--build-dir", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_command_fails_on_a_stand_in_that_stops_early(tmp_path, capsys):
    ngspice = stand_in_ngspice(tmp_path, output(good_values(), done=False))
    assert bench.main(["--netlist", str(SCHEMATIC), "--corner", "typ_1p20V_25C", "--build-dir", str(tmp_path),
                       "--ngspice", ngspice]) == 1
    assert "truncated" in capsys.readouterr().err


def test_command_passes_the_schematic_and_fails_a_swapped_output(tmp_path):
    arguments = ["--corner", "typ_1p20V_25C", "--build-dir", str(tmp_path), "--jobs", "1"]
    assert bench.main(["--netlist", str(SCHEMATIC)] + arguments) == 0
    broken = tmp_path / "kapri_hqlat_1.spice"
    text = SCHEMATIC.read_text()
    assert "XOP Q qn " in text and "XON Q qn " in text
    broken.write_text(text.replace("XOP Q qn ", "XOP Q n15 ").replace("XON Q qn ", "XON Q n15 "))
    assert bench.main(["--netlist", str(broken)] + arguments) == 1
