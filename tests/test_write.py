import importlib.util
import math
import re
import string
import sys
from functools import partial
from pathlib import Path

import pytest
from support import stand_in_ngspice

from kapri import hqlat, spice

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("write", REPO / "benches" / "write.py")
write = importlib.util.module_from_spec(spec)
sys.modules["write"] = write
spec.loader.exec_module(write)

# Review row R1 found its ratio fight writing a 1 at fs and 1.08 V, so every
# real run here uses that case, at -40 C.
R1_CASE = write.CASES["fs_1p08_m40_write1"]
HOT_ZERO = write.CASES["sf_1p32_125_write0"]
SEARCH = write.Search()
REAL_OUTPUT = CASES / "write_fs_1p08_m40_write1.out"

# levels after writing a 1, written out by hand from the schematic
LOW_AFTER_ONE = {"n1", "n2", "n4", "n5", "n7", "n8", "n13", "n14"}
HIGH_AFTER_ONE = {"n3", "n6", "n9", "n10", "n11", "n12", "n15", "q"}


def new_level(case, node):
    one = node in HIGH_AFTER_ONE
    return case.vdd if one == bool(case.value) else 0.0


def run_times(search, least):
    """CLK high time of each run and whether a latch that needs least wrote."""
    low, high = search.low, search.high
    found = []
    for run in range(search.runs):
        thigh = high if run == 0 else low if run == 1 else math.sqrt(low * high)
        wrote = thigh >= least
        if run > 1:
            high, low = (thigh, low) if wrote else (high, thigh)
        found.append((thigh, wrote))
    return found


def synthetic_output(case=R1_CASE, least=1.0e-9, search=SEARCH, values=None, drop=(), done=True):
    """Output of a deck on a latch that writes once CLK is high for least. Below that, n15 is midway at the fall."""
    lines = ["Circuit: write testbench of kapri_hqlat_1", "No. of Data Rows : 171"]
    for run, (thigh, wrote) in enumerate(run_times(search, least)):
        fall = write.LEAD + write.RAMP / 2 + thigh
        printed = {
            f"thigh{run}": f"{thigh:e} targ=  {fall:e} trig=  {write.LEAD + write.RAMP / 2:e}",
            f"clkfall{run}": f"{fall:e}",
        }
        for node in write.CHECKED:
            new = new_level(case, node)
            printed[f"{node}_start{run}"] = f"{case.vdd - new:e}"
            printed[f"{node}_fall{run}"] = f"{new if wrote or node != 'n15' else case.vdd / 2:e}"
            printed[f"{node}_held{run}"] = f"{new:e}"
        for name, text in printed.items():
            if name not in drop:
                text = (values or {}).get(name, text)
                lines.append(f"{name:20}=  {text}")
        if f"failed{run}" not in drop:
            lines.append(f"failed{run} = {(values or {}).get(f'failed{run}', 0 if wrote else 1)}")
    if done:
        lines.append(write.DONE)
    return "\n".join(lines) + "\n"


def parse(text, search=SEARCH):
    return write.parse_output(text, search)


def one_run(case, **changes):
    """Levels of run 0 of a clean write, with some replaced."""
    values = {"thigh0": 1e-9, "failed0": 0}
    for node in write.CHECKED:
        new = new_level(case, node)
        values.update({f"{node}_start0": case.vdd - new, f"{node}_fall0": new, f"{node}_held0": new})
    values.update(changes)
    return values


# CASES AND LEVELS
def test_twenty_cases():
    assert len(write.CASES) == 20
    assert {case.process for case in write.CASES.values()} == {"fs", "sf", "ss"}
    for process in ("fs", "sf"):
        assert {(case.vdd, case.temp, case.value) for case in write.CASES.values() if case.process == process} == {
            (vdd, temp, value) for vdd in (1.08, 1.32) for temp in (-40, 125) for value in (0, 1)
        }
    assert {(case.vdd, case.temp, case.value) for case in write.CASES.values() if case.process == "ss"} == {
        (1.08, temp, value) for temp in (-40, 125) for value in (0, 1)
    }
    assert R1_CASE == write.Case("fs", 1.08, -40, 1)
    assert R1_CASE.section == "mos_fs"


@pytest.mark.parametrize("case", [R1_CASE, HOT_ZERO], ids=lambda case: case.name)
def test_written_levels_match_the_hand_list(case):
    assert set(write.CHECKED) == LOW_AFTER_ONE | HIGH_AFTER_ONE
    for node in write.CHECKED:
        assert write.expected(node, case.value) * case.vdd == new_level(case, node)


def test_held_state_is_the_old_value():
    held = hqlat.held_state(0, 1)
    assert all(held[node] == 1 for node in LOW_AFTER_ONE)
    assert all(held[node] == 0 for node in HIGH_AFTER_ONE - {"q"})
    assert held["qn"] == 1 and held["dn"] == 0
    assert held["i1"] == 0 and held["k10"] == 1 and held["k13"] == 0 and held["clkb7"] == 1


# DECK
def test_deck_sets_case_pulse_and_held_state(tmp_path):
    text = write.deck(write.TEMPLATE.read_text(), R1_CASE, tmp_path / "cell.spice", SEARCH)
    lines = text.splitlines()
    assert ".lib cornerMOSlv.lib mos_fs" in lines
    assert ".temp -40" in lines
    assert ".param vdd=1.08" in lines
    assert f".include {tmp_path / 'cell.spice'}" in lines
    assert "xdut d clk q vdd vss kapri_hqlat_1" in lines
    assert "vd d 0 1.08" in lines
    assert "vclk clk 0 pulse(0 1.08 1e-10 5e-11 5e-11 2.95e-09 1)" in lines
    assert "  alter @vclk[pulse] = [ 0 1.08 1e-10 5e-11 5e-11 $&width 1 ]" in lines
    assert "  tran 1e-11 $&stop 0 5e-11" in lines
    assert "while run lt 8" in lines
    assert "let low = 1.5e-10" in lines and "let high = 3e-09" in lines
    assert "  let stop = thigh + 2.175e-09" in lines

    held = " ".join(line for line in lines if line.startswith((".ic", "+ v(")))
    assert "v(xdut.n1)=1.08 " in held and "v(xdut.n15)=0 " in held and "v(xdut.dn)=0 " in held
    assert held.count("v(xdut.") == len(hqlat.NAMED)

    assert "  meas tran n15_fall$&run find v(xdut.n15) at=$&fall" in lines
    assert "  meas tran q_held$&run find v(q) at=$&later" in lines
    assert "  let failed = failed + (n1_fall$&run gt 0.108) + (n1_held$&run gt 0.108)" in lines
    assert "  let failed = failed + ((1.08 - q_fall$&run) gt 0.108) + ((1.08 - q_held$&run) gt 0.108)" in lines
    measured = {line.split()[2].replace("$&run", "0") for line in lines if line.startswith("  meas tran ")}
    levels = {f"{node}_{instant}0" for node in write.CHECKED for instant in ("start", "fall", "held")}
    assert measured == {"thigh0", "clkfall0"} | levels
    assert re.search(r"\$(?!&)", text.replace("$$", "")) is None


def test_deck_for_zero_holds_one(tmp_path):
    text = write.deck(write.TEMPLATE.read_text(), HOT_ZERO, tmp_path / "cell.spice", SEARCH)
    assert "vd d 0 0\n" in text
    assert "v(xdut.n1)=0 " in text and "v(xdut.n15)=1.32 " in text
    assert ".temp 125\n" in text and "mos_sf\n" in text


def test_deck_with_unknown_field_fails(tmp_path):
    with pytest.raises(write.BenchError, match="unknown"):
        write.deck(write.TEMPLATE.read_text() + "* $unknown\n", R1_CASE, tmp_path / "cell.spice", SEARCH)


@pytest.mark.parametrize("search", [write.Search(low=40e-12), write.Search(low=3e-9), write.Search(steps=0)])
def test_deck_with_unusable_search_fails(tmp_path, search):
    with pytest.raises(write.BenchError, match="not usable"):
        write.deck(write.TEMPLATE.read_text(), R1_CASE, tmp_path / "cell.spice", search)


# PARSER
def test_real_output_parses_and_replays():
    values = parse(REAL_OUTPUT.read_text())
    assert set(values) == set(write.measurement_names(SEARCH))
    result = write.evaluate(R1_CASE, values)
    assert result.problems == ()
    assert result.least == pytest.approx(1.17638e-9)
    assert result.greatest_failing == pytest.approx(1.12259e-9)
    assert [wrote for _, wrote in result.times] == [True, False, False, True, False, True, False, False]


def test_synthetic_output_parses():
    values = parse(synthetic_output())
    assert values["thigh0"] == 3e-9 and values["failed1"] == 1
    assert values["n15_fall1"] == pytest.approx(0.54)


@pytest.mark.parametrize("value", ["1.0q8e+00", "nan", "inf", "", "1.08V"])
def test_garbled_value_fails(value):
    with pytest.raises(write.BenchError, match="n7_held3 has no usable value"):
        parse(synthetic_output(values={"n7_held3": value}))


def test_garbled_line_leaves_measurement_missing():
    text = synthetic_output().replace("n9_fall4            =", "n9_fall4 :")
    with pytest.raises(write.BenchError, match="missing measurements: n9_fall4"):
        parse(text)


def test_missing_measurement_fails():
    with pytest.raises(write.BenchError, match="missing measurements: failed7"):
        parse(synthetic_output(drop=("failed7",)))


def test_truncated_real_output_fails():
    text = REAL_OUTPUT.read_text()
    with pytest.raises(write.BenchError, match="truncated") as error:
        parse(text[: text.index("thigh5")])
    assert "failed7" in str(error.value)


def test_truncated_inside_last_number_fails():
    with pytest.raises(write.BenchError, match="truncated"):
        parse(synthetic_output(done=False)[:-3])


def test_empty_output_fails():
    with pytest.raises(write.BenchError, match="missing measurements"):
        parse("")


def test_initial_condition_on_missing_net_fails():
    text = synthetic_output() + "Warning : IC on non-existent node - xdut.k13, ignored\n"
    with pytest.raises(write.BenchError, match="non-existent node"):
        parse(text)


def test_failed_measurement_fails():
    text = synthetic_output(drop=("clkfall2",))
    text += "Error: measure  clkfall2  when(WHEN) : out of interval\n"
    with pytest.raises(write.BenchError, match="out of interval"):
        parse(text)


def test_output_of_a_longer_search_fails():
    with pytest.raises(write.BenchError, match="unexpected measurement thigh8"):
        parse(synthetic_output(search=write.Search(steps=7)))


# JUDGEMENT OF ONE RUN
@pytest.mark.parametrize("case", [R1_CASE, HOT_ZERO], ids=lambda case: case.name)
@pytest.mark.parametrize("node", ["n1", "n15", "q"])
@pytest.mark.parametrize("instant", ["fall", "held"])
@pytest.mark.parametrize("fraction, writes", [(0.099, True), (0.101, False)])
def test_level_limit(case, node, instant, fraction, writes):
    new = new_level(case, node)
    level = fraction * case.vdd if new == 0 else case.vdd - fraction * case.vdd
    failed = write.run_failures(case, one_run(case, **{f"{node}_{instant}0": level}), 0)
    assert (failed == []) is writes
    if not writes:
        assert failed == [f"{node} {instant} {level:.3f} V"]


def test_level_beyond_the_rail_writes():
    values = one_run(R1_CASE, n15_fall0=1.2, n1_held0=-0.05)
    assert write.run_failures(R1_CASE, values, 0) == []


@pytest.mark.parametrize("fraction, held", [(0.099, True), (0.101, False)])
def test_start_level_limit(fraction, held):
    values = one_run(R1_CASE, n2_start0=(1 - fraction) * 1.08)
    assert (write.start_failures(R1_CASE, values, 0) == []) is held


def test_missing_level_fails():
    values = one_run(R1_CASE)
    del values["n12_held0"]
    with pytest.raises(write.BenchError, match="n12_held0 is missing"):
        write.run_failures(R1_CASE, values, 0)


# SEARCH AND BOUND
@pytest.mark.parametrize("least", [0.7e-9, 1.0e-9, 1.9e-9])
def test_search_brackets_the_least_time(least):
    result = write.evaluate(R1_CASE, parse(synthetic_output(least=least)))
    assert result.problems == ()
    ratio = (SEARCH.high / SEARCH.low) ** (1 / 2**SEARCH.steps)
    assert result.greatest_failing < least <= result.least < result.greatest_failing * ratio * 1.0001


@pytest.mark.parametrize(
    "high, least, passes",
    [(2.001e-9, 2.0005e-9, False), (2.0e-9, 1.99e-9, True), (1.999e-9, 1.99e-9, True)],
)
def test_bound(high, least, passes):
    search = write.Search(low=1e-9, high=high, steps=2)
    result = write.evaluate(R1_CASE, parse(synthetic_output(least=least, search=search), search), search)
    assert result.least == pytest.approx(high)
    assert (result.problems == ()) is passes
    if not passes:
        assert result.problems == ("least CLK high time 2001.0 ps is over the 2000 ps bound",)


def test_no_write_at_the_longest_time_cannot_bracket():
    result = write.evaluate(R1_CASE, parse(synthetic_output(least=3.5e-9)))
    assert result.least is None
    assert result.problems == ("no write with CLK high for 3000 ps, the search cannot bracket it",)


def test_write_at_the_shortest_time_cannot_bracket():
    result = write.evaluate(R1_CASE, parse(synthetic_output(least=0.1e-9)))
    assert result.greatest_failing is None
    assert result.problems == ("a write with CLK high for only 150 ps, the search cannot bracket it",)


def test_old_value_not_held_fails_the_case():
    values = parse(synthetic_output(values={"n13_start3": "5.0e-01"}))
    assert write.evaluate(R1_CASE, values).problems == (
        "run 3: the old value was not held before CLK rose (n13 0.500 V)",
    )


def test_deck_count_that_disagrees_fails():
    with pytest.raises(write.BenchError, match="run 4 counted 0 failed checks in the deck, 1 here"):
        write.evaluate(R1_CASE, parse(synthetic_output(values={"failed4": "0"})))


def test_deck_decision_that_disagrees_fails():
    values = parse(synthetic_output())
    values["thigh5"] *= 1.01
    with pytest.raises(write.BenchError, match="run 5 had CLK high for"):
        write.evaluate(R1_CASE, values)


@pytest.mark.parametrize(
    "times",
    [
        [(3e-9, True), (0.15e-9, False), (1.2e-9, True), (1.1e-9, False), (1.15e-9, True)],
        [(1.15e-9, True), (1.1e-9, False), (1.2e-9, True), (0.15e-9, False), (3e-9, True)],
    ],
)
def test_bracket_either_order(times):
    assert write.bracket(times) == (1.15e-9, 1.1e-9)


def test_bracket_without_writes():
    assert write.bracket([(1e-9, False), (2e-9, False)]) == (None, 2e-9)


@pytest.mark.parametrize("first, second", [(1.2e-9, 0.9e-9), (0.9e-9, 1.2e-9)])
def test_slowest_case_either_order(first, second):
    results = {
        "fs_1p08_m40_write0": write.Result(first, None, (), ()),
        "sf_1p32_125_write1": write.Result(None, 3e-9, (), ("no write",)),
        "sf_1p08_125_write0": write.Result(second, None, (), ()),
    }
    expected = "fs_1p08_m40_write0" if first > second else "sf_1p08_125_write0"
    assert write.slowest(results) == (1.2e-9, expected)


def test_table_lists_every_case_and_the_slowest():
    results = {
        R1_CASE.name: write.evaluate(R1_CASE, parse(synthetic_output(least=1.0e-9))),
        HOT_ZERO.name: write.evaluate(HOT_ZERO, parse(synthetic_output(HOT_ZERO, least=3.5e-9))),
    }
    table = write.format_table(results, SEARCH)
    rows = [line for line in table.splitlines() if line.startswith(("fs_", "sf_"))]
    assert rows == [
        "fs_1p08_m40_write1   fs       1.08   -40     1   1022.3    975.5  pass",
        "sf_1p32_125_write0   sf       1.32   125     0        -   3000.0  FAIL",
    ]
    assert table.rstrip().endswith("greatest least CLK high time: 1022.3 ps (fs_1p08_m40_write1)")


# RUNNER WITH A STAND-IN NGSPICE
@pytest.fixture
def fake_kit(stand_in_kit, tmp_path, monkeypatch):
    monkeypatch.delenv("JOBS", raising=False)
    return tmp_path


def run_main(folder, ngspice, *extra):
    return write.main(
        ["--ngspice", ngspice, "--build-dir", str(folder / "runs"), "--output", str(folder / "write.txt"), *extra]
    )


def test_runner_writes_table(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output())
    assert run_main(fake_kit, ngspice, "--case", R1_CASE.name) == 0
    table = (fake_kit / "write.txt").read_text()
    assert table.startswith("python3 benches/write.py --ngspice ")
    assert "fs_1p08_m40_write1   fs       1.08   -40     1   1022.3" in table
    details = (fake_kit / "write_details.txt").read_text()
    assert "  run 4     975.5 ps  no write: n15 fall 0.540 V\n" in details
    run_dir = fake_kit / "runs" / "schematic" / R1_CASE.name
    assert (run_dir / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
    assert f".include {REPO / 'cells' / 'kapri_hqlat_1.spice'}" in (run_dir / "write.sp").read_text()
    assert "1 cases" in capsys.readouterr().out


def test_runner_finer_step(fake_kit):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output())
    assert run_main(fake_kit, ngspice, "--case", R1_CASE.name, "--finer", "4") == 0
    deck = (fake_kit / "runs" / "schematic" / R1_CASE.name / "write.sp").read_text()
    assert "  tran 2.5e-12 $&stop 0 1.25e-11\n" in deck


def test_runner_fails_on_every_truncated_run(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output(done=False))
    cases = ["--case", R1_CASE.name, "--case", HOT_ZERO.name]
    assert run_main(fake_kit, ngspice, "--jobs", "2", *cases) == 1
    message = capsys.readouterr().err
    assert f"{R1_CASE.name}: " in message and f"{HOT_ZERO.name}: " in message
    assert not (fake_kit / "write.txt").exists()


def test_runner_fails_on_exit_status(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output(), status=1)
    assert run_main(fake_kit, ngspice, "--case", R1_CASE.name) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_runner_fails_over_the_bound(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output(least=2.1e-9))
    assert run_main(fake_kit, ngspice, "--case", R1_CASE.name) == 1
    assert "fs_1p08_m40_write1: least CLK high time 2161.8 ps is over the 2000 ps bound" in capsys.readouterr().err
    assert (fake_kit / "write.txt").exists()


def test_runner_fails_on_disagreeing_deck(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output(values={"failed2": "3"}))
    assert run_main(fake_kit, ngspice, "--case", R1_CASE.name) == 1
    assert "run 2 counted 3 failed checks" in capsys.readouterr().err


def test_runner_fails_without_extracted_netlist(fake_kit, monkeypatch, capsys):
    monkeypatch.setitem(hqlat.NETLISTS, "extracted", fake_kit / "extracted" / "kapri_hqlat_1.spice")
    ngspice = stand_in_ngspice(fake_kit, synthetic_output())
    assert run_main(fake_kit, ngspice, "--netlist", "extracted") == 1
    assert "kapri_hqlat_1.spice not found" in capsys.readouterr().err


def test_runner_runs_extracted_netlist(fake_kit, monkeypatch):
    path = fake_kit / "extracted" / "kapri_hqlat_1.spice"
    path.parent.mkdir()
    path.write_text(".subckt kapri_hqlat_1 D CLK Q VDD VSS\nC1 n1 VSS 0.2f\n.ends\n")
    monkeypatch.setitem(hqlat.NETLISTS, "extracted", path)
    ngspice = stand_in_ngspice(fake_kit, synthetic_output())
    assert run_main(fake_kit, ngspice, "--netlist", "extracted", "--case", R1_CASE.name) == 0
    assert f".include {path}" in (fake_kit / "runs" / "extracted" / R1_CASE.name / "write.sp").read_text()


@pytest.mark.parametrize("option", [["--jobs", "0"], ["--finer", "0"]])
def test_runner_fails_on_bad_option(fake_kit, capsys, option):
    assert run_main(fake_kit, "ngspice", *option) == 1
    assert "must be at least 1" in capsys.readouterr().err


def test_runner_fails_without_ngspice(fake_kit, capsys):
    assert run_main(fake_kit, str(fake_kit / "no_such_ngspice")) == 1
    assert "not found on PATH" in capsys.readouterr().err


# REAL RUN AGAINST A SECOND SIMULATION
# The bench searches the R1 case between a quarter of the bound and the bound
# in two steps. A plain deck with its own hand-written start state then runs at
# a four times finer step, once with CLK high 5% longer than the least time
# found, which must write, and once 5% shorter than the longest time that did
# not, which must not. A step error of a factor of 2 cannot pass both.
CHECK_DECK = CASES / "write_check.sp"
CHECK_NAMES = tuple(f"{node}_{instant}" for instant in ("fall", "held") for node in write.CHECKED)


def plain_write(ngspice, folder, thigh):
    start = write.LEAD + write.RAMP / 2
    fields = {
        "netlist": hqlat.NETLISTS["schematic"],
        "width": f"{thigh - write.RAMP:.6g}",
        "fall": f"{start + thigh:.6g}",
        "held": f"{start + thigh + write.HOLD:.6g}",
        "step": f"{write.STEP / 4:.6g}",
        "max_step": f"{write.MAX_STEP / 4:.6g}",
        "stop": f"{start + thigh + write.HOLD + write.RAMP:.6g}",
    }
    deck = string.Template(CHECK_DECK.read_text()).substitute(fields)
    output = spice.Measurements(CHECK_NAMES, "write_check done")
    levels = ngspice.measure(deck, folder / "write_check.sp", output, folder.name)
    return [name for name, level in levels.items() if abs(level - new_level(R1_CASE, name.split("_")[0])) > 0.108]


def test_least_time_against_a_finer_plain_transient(tmp_path, capsys):
    ngspice = spice.find_ngspice("ngspice", 120)
    search = write.Search(low=write.BOUND / 4, high=write.BOUND, steps=2)
    values = write.run_case(
        R1_CASE, write.TEMPLATE.read_text(), hqlat.NETLISTS["schematic"], tmp_path / "bench", ngspice, search
    )
    result = write.evaluate(R1_CASE, values, search)
    assert result.problems == ()

    long, short = 1.05 * result.least, 0.95 * result.greatest_failing
    runs = {
        name: partial(plain_write, ngspice, tmp_path / name, thigh) for name, thigh in (("long", long), ("short", short))
    }
    failed, errors = spice.run_pool(runs, 2)
    assert errors == []
    with capsys.disabled():
        print(
            f"\nbench: no write at {result.greatest_failing * 1e12:.1f} ps, a write at {result.least * 1e12:.1f} ps;"
            f" step {write.STEP / 4 * 1e12:g} ps: failed checks at {long * 1e12:.1f} ps {failed['long']},"
            f" at {short * 1e12:.1f} ps {failed['short']}"
        )
    assert failed["long"] == [], f"no write at {long * 1e12:.1f} ps with the finer step"
    assert failed["short"] != [], f"a write at {short * 1e12:.1f} ps with the finer step"
