import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from support import stand_in_ngspice

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("keeper", REPO / "benches" / "keeper.py")
keeper = importlib.util.module_from_spec(spec)
sys.modules["keeper"] = keeper
spec.loader.exec_module(keeper)

C2 = keeper.CELLS["kapri_c2_1"]
MC2 = keeper.CELLS["kapri_mc2_1"]
ISINV = keeper.CELLS["kapri_isinv_1"]
TT = keeper.CORNERS["tt_1p20_25"]
COLD = keeper.CORNERS["sf_1p08_m40"]
REAL_OUTPUT = CASES / "keeper_c2_1_tt_1p20_25.out"


def good_values(cell, vdd=1.2):
    values = {}
    for step in keeper.steps(cell):
        rail = vdd if step.value else 0.0
        for name in keeper.PREFIXES[step.kind]:
            values[f"{name}_{step.name}"] = 100e-12 if name == "delay" else rail
    return values


def synthetic_output(cell=C2, values=None, drop=(), done=True, vdd=1.2):
    values = dict(good_values(cell, vdd), **(values or {}))
    lines = [
        "Circuit: keeper testbench for the standalone c-elements",
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "No. of Data Rows : 16770",
    ]
    for name, value in values.items():
        if name in drop:
            continue
        text = value if isinstance(value, str) else f"{value:e}"
        if name.startswith("delay_"):
            text += "  targ=  2.050935e-07 trig=  2.050250e-07"
        elif name.startswith("worst_"):
            text += " at=  5.960000e-09"
        lines.append(f"{name:20}=  {text}")
    if done:
        lines.append(keeper.DONE)
    return "\n".join(lines) + "\n"


def parse(text, cell=C2):
    return keeper.parse_output(text, keeper.measurement_names(cell))


# SEQUENCES
def test_c2_sequence_covers_every_arc_and_hold():
    found = {step.name: step for step in keeper.steps(C2)}
    switching = {name for name, step in found.items() if step.kind == "switch"}
    holds = {name for name, step in found.items() if step.kind == keeper.HOLDS}
    assert switching == {"rise_a", "rise_b", "fall_a", "fall_b", "rise_ab", "fall_ab"}
    assert holds == {"hold1_10", "hold1_01", "hold0_10", "hold0_01"}
    assert found["fall_b"].before == (1, 0) and found["fall_b"].after == (1, 1)
    assert found["rise_a"].before == (1, 0) and found["rise_a"].after == (0, 0)


@pytest.mark.parametrize("cell", [C2, MC2, ISINV], ids=lambda cell: cell.name)
def test_sequence_follows_truth_table(cell):
    value = cell.truth[cell.sequence[0]]
    for step in keeper.steps(cell):
        target = cell.truth[step.after]
        if step.kind == "switch":
            assert target == step.value != value
        else:
            assert target == step.kind and step.value == value
        value = step.value


def test_mc2_holds_in_both_hold_states_with_both_values():
    holds = {step.name for step in keeper.steps(MC2) if step.kind == keeper.HOLDS}
    assert holds == {"hold1_00", "hold1_11", "hold0_00", "hold0_11"}


def test_isinv_never_turns_both_devices_on():
    assert (0, 1) not in ISINV.sequence
    kinds = {step.name: step.kind for step in keeper.steps(ISINV)}
    assert kinds == {
        "off1_10": "off",
        "fall_b": "switch",
        "off0_10": "off",
        "rise_a": "switch",
        "fall_ab": "switch",
        "rise_ab": "switch",
    }


@pytest.mark.parametrize(
    "sequence, message",
    [
        (((0, 0), (0, 1)), "not allowed"),
        (((0, 0), (0, 0)), "repeats"),
        (((1, 0), (1, 1)), "must start in a driven state"),
        (((0, 0), (1, 0), (0, 0)), "neither switches Y nor holds it"),
        (((0, 0), (1, 1), (0, 0), (1, 1)), "fall_ab occurs twice"),
    ],
)
def test_bad_sequence_fails(sequence, message):
    cell = keeper.Cell("kapri_isinv_1", ISINV.truth, sequence)
    with pytest.raises(keeper.BenchError, match=message):
        keeper.steps(cell)


def test_corners():
    assert len(keeper.CORNERS) == 21
    assert {corner.process for corner in keeper.CORNERS.values()} == {"tt", "ss", "ff", "sf", "fs"}
    assert keeper.CORNERS["fs_1p32_125"] == keeper.Corner("fs", 1.32, 125)
    assert keeper.CORNERS["ss_1p08_m40"].section == "mos_ss"


# DECK
def test_deck_sets_corner_netlist_and_waves(tmp_path):
    text = keeper.deck(keeper.TEMPLATE.read_text(), C2, COLD, tmp_path / "kapri_c2_1.spice")
    lines = text.splitlines()
    assert ".lib cornerMOSlv.lib mos_sf" in lines
    assert ".temp -40" in lines
    assert ".param vdd=1.08" in lines
    assert f".include {tmp_path / 'kapri_c2_1.spice'}" in lines
    assert "xdut a b y vdd vss kapri_c2_1" in lines
    assert "cload y 0 5f" in lines
    assert "$" not in text
    assert "tran 1e-11 8.35e-07 0 5e-11" in lines

    # B rises 5 ns into the second step, after the 200 ns hold.
    wave = next(line for line in lines if line.startswith("vb "))
    assert wave.startswith("vb b 0 pwl(0 0 2.05e-07 0 2.0505e-07 1.08 ")
    meas = [line for line in lines if line.startswith("meas tran ")]
    assert [line.split()[2] for line in meas] == keeper.measurement_names(C2)
    assert "meas tran delay_fall_b trig v(b) val=0.54 rise=1 td=2.05e-07 targ v(y) val=0.54 fall=1 td=2.05e-07" in meas
    assert "meas tran worst_hold0_01 max v(y) from=2.1e-07 to=4.1e-07" in meas


def test_isinv_off_state_is_checked_early_and_at_the_end(tmp_path):
    text = keeper.deck(keeper.TEMPLATE.read_text(), ISINV, TT, tmp_path / "kapri_isinv_1.spice")
    assert "meas tran early_off1_10 find v(y) at=1e-08" in text
    assert "meas tran end_off1_10 find v(y) at=2.05e-07" in text


def test_deck_with_unknown_field_fails(tmp_path):
    template = keeper.TEMPLATE.read_text() + "* $unknown\n"
    with pytest.raises(keeper.BenchError, match="unknown"):
        keeper.deck(template, C2, TT, tmp_path / "kapri_c2_1.spice")


def test_netlist_ports_are_checked(tmp_path):
    path = tmp_path / "kapri_c2_1.spice"
    with pytest.raises(keeper.BenchError, match="not found"):
        keeper.check_netlist(path, "kapri_c2_1")
    path.write_text(".subckt kapri_c2_1 A B Y VDD VSS\n.ends kapri_c2_1\n")
    keeper.check_netlist(path, "kapri_c2_1")
    path.write_text(".subckt kapri_c2_1 B A Y VDD VSS\n.ends kapri_c2_1\n")
    with pytest.raises(keeper.BenchError, match="ports of kapri_c2_1 are B A Y VDD VSS"):
        keeper.check_netlist(path, "kapri_c2_1")
    path.write_text(".subckt kapri_mc2_1 A B Y VDD VSS\n.ends\n")
    with pytest.raises(keeper.BenchError, match="found 0"):
        keeper.check_netlist(path, "kapri_c2_1")


# PARSER
def test_real_output_parses():
    values = parse(REAL_OUTPUT.read_text())
    assert set(values) == set(keeper.measurement_names(C2))
    assert values["delay_fall_b"] == pytest.approx(6.854702e-11)
    assert values["worst_hold0_10"] == pytest.approx(9.668894e-04)
    assert values["level_rise_ab"] == pytest.approx(1.199986)


def test_synthetic_output_parses():
    assert parse(synthetic_output()) == pytest.approx(good_values(C2))


@pytest.mark.parametrize("value", ["6.8q54702e-11", "nan", "inf", "1e999", "", "68ps"])
def test_garbled_value_fails(value):
    with pytest.raises(keeper.BenchError, match="delay_fall_b has no usable value"):
        parse(synthetic_output(values={"delay_fall_b": value}))


def test_garbled_line_leaves_measurement_missing():
    text = synthetic_output().replace("worst_hold1_01      =", "worst_hold1_01 ~")
    with pytest.raises(keeper.BenchError, match="missing measurements: worst_hold1_01"):
        parse(text)


def test_missing_measurement_fails():
    with pytest.raises(keeper.BenchError, match="missing measurements: level_rise_ab"):
        parse(synthetic_output(drop=("level_rise_ab",)))


def test_truncated_output_fails():
    text = REAL_OUTPUT.read_text()
    with pytest.raises(keeper.BenchError, match="truncated") as error:
        parse(text[: text.index("delay_rise_a")])
    assert "level_rise_ab" in str(error.value)


def test_truncated_inside_last_number_fails():
    with pytest.raises(keeper.BenchError, match="truncated"):
        parse(synthetic_output(done=False)[:-4])


def test_empty_output_fails():
    with pytest.raises(keeper.BenchError, match="missing measurements"):
        parse("")


def test_output_of_another_cell_fails():
    with pytest.raises(keeper.BenchError, match="unexpected measurement worst_hold1_11"):
        parse(synthetic_output(cell=MC2))


def test_failed_measurement_fails():
    text = synthetic_output(drop=("delay_rise_b",))
    text += "Error: measure  delay_rise_b  trig(TARG) : out of interval\n"
    text += " meas tran delay_rise_b trig v(b) val=0.6 fall=1 td=4.1e-07 targ v(y) val=0.6 rise=1 td=4.1e-07 failed!\n"
    with pytest.raises(keeper.BenchError, match="out of interval"):
        parse(text)


def test_aborted_simulation_fails():
    text = synthetic_output() + "doAnalyses: TRAN:  Timestep too small; time = 8.25e-07\ntran simulation(s) aborted\n"
    with pytest.raises(keeper.BenchError, match="Timestep too small"):
        parse(text)


def test_duplicate_measurement_fails():
    text = synthetic_output() + "end_hold0_10        =  1.0e-06\n"
    with pytest.raises(keeper.BenchError, match="end_hold0_10 given twice"):
        parse(text)


# JUDGEMENT
@pytest.mark.parametrize("name", ["delay_fall_b", "delay_rise_ab"])
@pytest.mark.parametrize("delay, passes", [(0.999e-9, True), (1.0e-9, True), (1.001e-9, False)])
def test_delay_limit(name, delay, passes):
    failures = keeper.judge(C2, TT, dict(good_values(C2), **{name: delay}))
    assert (failures == []) is passes
    if not passes:
        assert failures == [f"kapri_c2_1 tt_1p20_25 {name[6:]}: delay 1001.0 ps is over 1000 ps"]


@pytest.mark.parametrize("delay", [0.0, -1e-12])
def test_output_before_input_fails(delay):
    failures = keeper.judge(C2, TT, dict(good_values(C2), delay_fall_a=delay))
    assert len(failures) == 1 and "before the input" in failures[0]


@pytest.mark.parametrize("corner", [COLD, keeper.CORNERS["ff_1p32_125"]], ids=lambda corner: corner.name)
@pytest.mark.parametrize(
    "name, fraction, passes",
    [
        ("worst_hold1_10", 0.899, False),
        ("worst_hold1_10", 0.901, True),
        ("worst_hold0_01", 0.101, False),
        ("worst_hold0_01", 0.099, True),
        ("level_rise_b", 0.899, False),
        ("level_rise_b", 0.901, True),
        ("level_fall_ab", 0.101, False),
        ("level_fall_ab", 0.099, True),
    ],
)
def test_level_limit(corner, name, fraction, passes):
    values = dict(good_values(C2, corner.vdd), **{name: fraction * corner.vdd})
    failures = keeper.judge(C2, corner, values)
    assert (failures == []) is passes
    if not passes:
        assert failures[0].startswith(f"kapri_c2_1 {corner.name} {name.split('_', 1)[1]}: ")


def test_final_level_of_a_hold_is_not_the_judged_one():
    values = dict(good_values(C2), worst_hold1_01=0.899 * 1.2, end_hold1_01=1.2)
    assert len(keeper.judge(C2, TT, values)) == 1


def test_level_beyond_the_rail_passes():
    values = dict(good_values(MC2), worst_hold1_00=1.25, worst_hold0_11=-0.06)
    assert keeper.judge(MC2, TT, values) == []


def test_isinv_off_droop_is_not_judged():
    values = dict(good_values(ISINV), end_off1_10=0.5, end_off0_10=0.7)
    assert keeper.judge(ISINV, TT, values) == []


@pytest.mark.parametrize(
    "name, fraction, passes",
    [
        ("early_off1_10", 0.899, False),
        ("early_off1_10", 0.901, True),
        ("early_off0_10", 0.101, False),
        ("early_off0_10", 0.099, True),
    ],
)
def test_isinv_driven_while_off_fails(name, fraction, passes):
    failures = keeper.judge(ISINV, TT, dict(good_values(ISINV), **{name: fraction * 1.2}))
    assert (failures == []) is passes
    if not passes:
        assert failures == [
            f"kapri_isinv_1 tt_1p20_25 {name[6:]}: Y was driven to {fraction * 1.2:.3f} V while the output is off"
        ]


def test_judge_with_missing_measurement_fails():
    values = good_values(C2)
    del values["worst_hold0_10"]
    with pytest.raises(keeper.BenchError, match="worst_hold0_10 is missing"):
        keeper.judge(C2, TT, values)


# WORST CASE
@pytest.mark.parametrize("first, second", [(120e-12, 180e-12), (180e-12, 120e-12)])
def test_greatest_delay_either_order(first, second):
    values = dict(good_values(C2), delay_rise_ab=50e-12, delay_fall_ab=40e-12)
    values.update(delay_rise_b=first, delay_rise_a=second, delay_fall_b=second / 2, delay_fall_a=first / 2)
    summary = keeper.summarise(C2, TT, values)
    assert summary.rise == 180e-12
    assert summary.fall == 90e-12


@pytest.mark.parametrize("first, second", [(1.15, 1.10), (1.10, 1.15)])
def test_lowest_held_one_either_order(first, second):
    values = dict(good_values(C2), worst_hold1_10=first, worst_hold1_01=second, worst_hold0_01=0.02)
    summary = keeper.summarise(C2, TT, values)
    assert summary.one == 1.10
    assert summary.zero == 0.02
    assert summary.margin == pytest.approx(0.12 - 0.10)
    assert summary.margin_name == ("worst_hold1_01" if second < first else "worst_hold1_10")


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_highest_held_zero_either_order(first, second):
    values = dict(good_values(MC2), worst_hold0_00=first, worst_hold0_11=second)
    summary = keeper.summarise(MC2, TT, values)
    assert summary.zero == 0.05
    assert summary.one == 1.2


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_least_margin_over_settled_and_held_levels_either_order(first, second):
    values = dict(good_values(MC2), level_fall_a=first, worst_hold0_11=second)
    summary = keeper.summarise(MC2, TT, values)
    assert summary.margin == pytest.approx(0.12 - 0.05)
    assert summary.margin_name == ("worst_hold0_11" if second > first else "level_fall_a")


def test_isinv_reports_off_levels_and_judges_only_driven_ones():
    values = dict(good_values(ISINV), end_off1_10=0.9, end_off0_10=0.3, level_rise_a=1.15)
    summary = keeper.summarise(ISINV, TT, values)
    assert (summary.one, summary.zero) == (0.9, 0.3)
    assert summary.margin == pytest.approx(0.12 - 0.05)
    assert summary.margin_name == "level_rise_a"


def test_table_lists_every_run():
    results = {
        ("kapri_c2_1", "tt_1p20_25"): dict(good_values(C2), worst_hold0_10=0.004),
        ("kapri_isinv_1", "sf_1p08_m40"): dict(good_values(ISINV, 1.08), end_off1_10=1.144),
    }
    table = keeper.format_table(results)
    rows = [line for line in table.splitlines() if line.startswith("kapri_")]
    assert rows == [
        "kapri_c2_1     tt_1p20_25    1.20    25   100.0   100.0   1.200   0.004   116.0  worst_hold0_10",
        "kapri_isinv_1  sf_1p08_m40   1.08   -40   100.0   100.0   1.144   0.000   108.0  level_fall_b",
    ]


# RUNNER WITH A STAND-IN NGSPICE
@pytest.fixture
def fake_kit(stand_in_kit, tmp_path, monkeypatch):
    monkeypatch.delenv("JOBS", raising=False)
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    for name in keeper.CELLS:
        (netlists / f"{name}.spice").write_text(f".subckt {name} A B Y VDD VSS\n.ends {name}\n")
    return tmp_path


def run_main(folder, ngspice, *extra):
    return keeper.main(
        [
            "--ngspice",
            ngspice,
            "--netlists",
            str(folder / "extracted"),
            "--build-dir",
            str(folder / "runs"),
            "--output",
            str(folder / "keeper.txt"),
            *extra,
        ]
    )


def test_runner_writes_table(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output())
    assert run_main(fake_kit, ngspice, "--cell", "kapri_c2_1", "--corner", "tt_1p20_25") == 0
    table = (fake_kit / "keeper.txt").read_text()
    assert table.startswith("python3 benches/keeper.py --ngspice ")
    assert "--cell kapri_c2_1 --corner tt_1p20_25, run on " in table.splitlines()[0]
    assert "kapri_c2_1     tt_1p20_25" in table
    assert "delay_fall_b" in (fake_kit / "keeper_details.txt").read_text()
    run_dir = fake_kit / "runs" / "kapri_c2_1" / "tt_1p20_25"
    assert (run_dir / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
    assert ".lib cornerMOSlv.lib mos_tt" in (run_dir / "keeper.sp").read_text()
    assert "1 runs" in capsys.readouterr().out


def test_runner_fails_on_every_truncated_run(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output(drop=("level_rise_ab",), done=False))
    corners = ["--corner", "tt_1p20_25", "--corner", "fs_1p08_m40"]
    assert run_main(fake_kit, ngspice, "--cell", "kapri_c2_1", "--jobs", "2", *corners) == 1
    message = capsys.readouterr().err
    assert "kapri_c2_1 tt_1p20_25: " in message and "kapri_c2_1 fs_1p08_m40: " in message
    assert not (fake_kit / "keeper.txt").exists()


def test_runner_fails_on_exit_status(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output(), status=1)
    assert run_main(fake_kit, ngspice, "--cell", "kapri_c2_1", "--corner", "tt_1p20_25") == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_runner_fails_on_judgement(fake_kit, capsys):
    output = synthetic_output(values={"worst_hold0_10": 0.101 * 1.2})
    ngspice = stand_in_ngspice(fake_kit, output)
    assert run_main(fake_kit, ngspice, "--cell", "kapri_c2_1", "--corner", "tt_1p20_25") == 1
    assert "kapri_c2_1 tt_1p20_25 hold0_10: held Y reached 0.121 V" in capsys.readouterr().err
    assert (fake_kit / "keeper.txt").exists()


def test_runner_fails_without_netlist(fake_kit, capsys):
    (fake_kit / "extracted" / "kapri_mc2_1.spice").unlink()
    ngspice = stand_in_ngspice(fake_kit, synthetic_output())
    assert run_main(fake_kit, ngspice) == 1
    assert "kapri_mc2_1.spice not found, run make gds lef and signoff extract" in capsys.readouterr().err


def test_runner_fails_without_ngspice(fake_kit, capsys):
    assert run_main(fake_kit, str(fake_kit / "no_such_ngspice")) == 1
    assert "not found on PATH" in capsys.readouterr().err


def test_runner_fails_on_wrong_kit(fake_kit, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit / "nokit"))
    assert run_main(fake_kit, "ngspice") == 1
    assert "is ihp-sg13g2 installed" in capsys.readouterr().err


def test_runner_fails_without_pdk_root(fake_kit, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    assert run_main(fake_kit, "ngspice") == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


@pytest.mark.parametrize("jobs", ["0", "two", "-1", ""])
def test_runner_fails_on_bad_jobs_variable(fake_kit, monkeypatch, capsys, jobs):
    monkeypatch.setenv("JOBS", jobs)
    assert run_main(fake_kit, "ngspice") == 1
    assert "JOBS must be a positive whole number" in capsys.readouterr().err


def test_jobs_default_from_environment(monkeypatch):
    monkeypatch.setenv("JOBS", "3")
    assert keeper.default_jobs() == 3
    monkeypatch.delenv("JOBS")
    assert keeper.default_jobs() == 1


# REAL RUN AND CROSS-CHECK
STACK_LINE = re.compile(r"^(stack|sense|off|cell) fall_ps (\S+) rise_ps (\S+)$", re.MULTILINE)
CURRENT_LINE = re.compile(r"^pull_down_ua (\S+) keep_high_ua (\S+) pull_up_ua (\S+) keep_low_ua (\S+)$", re.MULTILINE)


def test_c2_at_tt_against_stack_alone(tmp_path, capsys):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, the extracted netlist cannot be built")
    subprocess.run(["make", "-s", "gds", "lef"], cwd=REPO, check=True)
    subprocess.run(
        ["signoff", "extract", "signoff/kapri.toml", "kapri_c2_1", "--to", str(tmp_path / "extracted")],
        cwd=REPO,
        check=True,
    )
    assert run_main(tmp_path, "ngspice", "--cell", "kapri_c2_1", "--corner", "tt_1p20_25") == 0
    bench = parse((tmp_path / "runs" / "kapri_c2_1" / "tt_1p20_25" / "ngspice.out").read_text())

    stack_dir = tmp_path / "stack"
    stack_dir.mkdir()
    shutil.copy(tmp_path / "runs" / "kapri_c2_1" / "tt_1p20_25" / ".spiceinit", stack_dir)
    run = subprocess.run(
        ["ngspice", "-b", str(CASES / "keeper_stack.sp")],
        cwd=stack_dir,
        env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"),
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert run.returncode == 0 and "keeper_stack done" in run.stdout
    assert not re.search(r"^\s*error|failed!", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE)
    copies = {name: (float(fall), float(rise)) for name, fall, rise in STACK_LINE.findall(run.stdout)}
    assert set(copies) == {"stack", "sense", "off", "cell"}
    currents = CURRENT_LINE.findall(run.stdout)
    assert len(currents) == 1
    pull_down, keep_high, pull_up, keep_low = (float(value) for value in currents[0])
    assert pull_down > keep_high > 0 and pull_up > keep_low > 0

    # The cell delays grow as parts are added, and the extracted cell adds
    # wiring, so the bench sits above the schematic cell but within 25% of it.
    fall = bench["delay_fall_b"] * 1e12
    rise = bench["delay_rise_b"] * 1e12
    assert copies["stack"][0] < copies["sense"][0] < copies["off"][0] < copies["cell"][0] < fall
    assert copies["stack"][1] < copies["sense"][1] < copies["off"][1] < copies["cell"][1] < rise
    assert fall < 1.25 * copies["cell"][0] and rise < 1.25 * copies["cell"][1]
    assert 1.0 < fall / copies["stack"][0] < 2.0
    with capsys.disabled():
        print(f"\nbench fall_b {fall:.1f} ps rise_b {rise:.1f} ps")
        for name, (copy_fall, copy_rise) in copies.items():
            print(f"{name} fall {copy_fall:.1f} ps rise {copy_rise:.1f} ps")
        print(f"at VDD/2 pull-down {pull_down:.1f} uA against keeper {keep_high:.1f} uA")
        print(f"at VDD/2 pull-up {pull_up:.1f} uA against keeper {keep_low:.1f} uA")
