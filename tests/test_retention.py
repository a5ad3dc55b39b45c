import importlib.util
import sys
from pathlib import Path

import pytest
from support import stand_in_ngspice

from kapri import hqlat

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("retention", REPO / "benches" / "retention.py")
retention = importlib.util.module_from_spec(spec)
sys.modules["retention"] = retention
spec.loader.exec_module(retention)

FF_LOW = retention.CORNERS["ff_1p08_125"]
SF_HIGH = retention.CORNERS["sf_1p32_125"]
REAL_OUTPUT = CASES / "retention_ff_1p32_125.out"


def rails(latch, vdd):
    """Held levels of Q and n10 to n15 with the start set of the latch flipped, as the schematic settles."""
    levels = {
        "sf1": {},
        "sf2": {},
        "sf3": {},
        "n1n2n10": {"n10"},
        "n1n2n11": {"n11"},
        "n1n2n10n11": {"n10", "n11", "n13"},
    }[latch.start_set]
    high = {"q", "n10", "n11", "n12", "n15"} if latch.stored else {"n13", "n14"}
    return {node: vdd if (node in high) != (node in levels) else 0.0 for node in retention.WATCHED}


def good_values(vdd=1.32):
    values = {}
    for latch in retention.LATCHES:
        for node, level in rails(latch, vdd).items():
            values[f"{latch.name}_{node}_max"] = level + 0.001
            values[f"{latch.name}_{node}_min"] = level - 0.001
    return values


def synthetic_output(values=None, drop=(), done=True, vdd=1.32):
    values = dict(good_values(vdd), **(values or {}))
    lines = ["Circuit: retention testbench of kapri_hqlat_1", "No. of Data Rows : 41"]
    for name, value in values.items():
        if name not in drop:
            text = value if isinstance(value, str) else f"{value:e}"
            lines.append(f"{name:20}=  {text} at=  1.137436e-08")
    if done:
        lines.append(retention.DONE)
    return "\n".join(lines) + "\n"


def parse(text):
    return retention.parse_output(text)


# CORNERS, START SETS, HELD STATE
def test_six_corners_at_125():
    assert sorted(retention.CORNERS) == [
        "ff_1p08_125",
        "ff_1p32_125",
        "fs_1p08_125",
        "fs_1p32_125",
        "sf_1p08_125",
        "sf_1p32_125",
    ]
    assert SF_HIGH.section == "mos_sf" and SF_HIGH.vdd == 1.32
    assert retention.TEMP == 125


def test_twelve_latches():
    assert len(retention.LATCHES) == 12
    assert {latch.name for latch in retention.LATCHES if latch.stored} == {
        "sf1_1",
        "sf2_1",
        "sf3_1",
        "n1n2n10_1",
        "n1n2n11_1",
        "n1n2n10n11_1",
    }
    assert retention.START_SETS["n1n2n10n11"] == ("n1", "n2", "n10", "n11")


def test_held_state_by_hand():
    held = hqlat.held_state(1, 0)
    assert [node for node in hqlat.STORAGE if held[node]] == ["n3", "n6", "n9", "n10", "n11", "n12", "n15"]
    assert held["qn"] == 0 and held["dn"] == 1
    assert [net for net in ("i1", "i2", "i4", "i5", "i7", "i8") if held[net]] == ["i1", "i2", "i4", "i5", "i7", "i8"]
    assert [net for net in ("k10", "k11", "k12", "k13", "k14", "k15") if held[net]] == ["k13", "k14"]
    assert all(held[f"clkb{index}"] == 1 for index in range(1, 8))
    assert hqlat.held_state(0, 1) == {net: 1 - level for net, level in held.items() if not net.startswith("clkb")} | {
        f"clkb{index}": 1 for index in range(1, 8)
    }


def test_flip_changes_only_the_set():
    held = hqlat.held_state(0, 1)
    start = hqlat.flipped(held, ("n1", "n2", "n3"))
    assert {net for net in held if start[net] != held[net]} == {"n1", "n2", "n3"}
    with pytest.raises(ValueError, match="no named net n16"):
        hqlat.flipped(held, ("n16",))


def test_held_state_needs_logic_values():
    with pytest.raises(ValueError):
        hqlat.held_state(2, 0)


# DECK
def test_deck_sets_corner_latches_and_window(tmp_path):
    text = retention.deck(retention.TEMPLATE.read_text(), SF_HIGH, tmp_path / "cell.spice")
    lines = text.splitlines()
    assert ".lib cornerMOSlv.lib mos_sf" in lines
    assert ".temp 125" in lines
    assert ".param vdd=1.32" in lines
    assert f".include {tmp_path / 'cell.spice'}" in lines
    assert "vclk clk 0 0" in lines
    assert "tran 1e-09 0.01 0 0.001" in lines
    assert "$" not in text

    # a latch that holds 1 sees D = 0
    assert "xsf2_1 data0 clk qsf2_1 vdd vss kapri_hqlat_1" in lines
    assert "xn1n2n11_0 data1 clk qn1n2n11_0 vdd vss kapri_hqlat_1" in lines
    assert "csf2_1 qsf2_1 0 5e-15" in lines
    assert sum(line.startswith("x") for line in lines) == 12
    assert sum(line.startswith(".ic ") for line in lines) == 12

    assert "meas tran sf3_0_q_max max v(qsf3_0) from=1e-08 to=0.01" in lines
    assert "meas tran n1n2n10_1_n15_min min v(xn1n2n10_1.n15) from=1e-08 to=0.01" in lines
    measured = [line.split()[2] for line in lines if line.startswith("meas tran ")]
    assert measured == retention.measurement_names()


def test_deck_sets_each_start_state(tmp_path):
    text = retention.deck(retention.TEMPLATE.read_text(), SF_HIGH, tmp_path / "cell.spice")
    cards = text.replace("\n+ ", " ").splitlines()
    start = next(line for line in cards if line.startswith(".ic v(xn1n2n10n11_1."))
    levels = dict(term.removeprefix("v(xn1n2n10n11_1.").split(")=") for term in start.split()[1:])
    assert len(levels) == len(hqlat.NAMED)
    assert [levels[net] for net in ("n1", "n2", "n3", "n10", "n11", "n13", "n15", "qn", "dn", "k10")] == [
        "1.32",
        "1.32",
        "1.32",
        "0",
        "0",
        "0",
        "1.32",
        "0",
        "1.32",
        "0",
    ]
    start = next(line for line in cards if line.startswith(".ic v(xsf3_0."))
    assert "v(xsf3_0.n7)=0 v(xsf3_0.n8)=0 v(xsf3_0.n9)=1.32 v(xsf3_0.n10)=0 " in start
    assert "v(xsf3_0.n4)=1.32 " in start


def test_deck_with_unknown_field_fails(tmp_path):
    with pytest.raises(retention.BenchError, match="unknown"):
        retention.deck(retention.TEMPLATE.read_text() + "* $unknown\n", SF_HIGH, tmp_path / "cell.spice")


# PARSER
def test_real_output_parses():
    values = parse(REAL_OUTPUT.read_text())
    assert set(values) == set(retention.measurement_names())
    assert values["n1n2n10n11_1_n10_max"] == pytest.approx(1.526042e-3)
    assert values["sf1_0_q_max"] == pytest.approx(1.74631e-5)
    assert retention.judge(retention.CORNERS["ff_1p32_125"], values) == []


def test_synthetic_output_parses():
    assert parse(synthetic_output()) == pytest.approx(good_values())


@pytest.mark.parametrize("value", ["1.3q2e+00", "nan", "-inf", "", "1.32V"])
def test_garbled_value_fails(value):
    with pytest.raises(retention.BenchError, match="sf2_1_n14_min has no usable value"):
        parse(synthetic_output(values={"sf2_1_n14_min": value}))


def test_missing_measurement_fails():
    with pytest.raises(retention.BenchError, match="missing measurements: n1n2n11_0_q_max"):
        parse(synthetic_output(drop=("n1n2n11_0_q_max",)))


def test_truncated_real_output_fails():
    text = REAL_OUTPUT.read_text()
    with pytest.raises(retention.BenchError, match="truncated") as error:
        parse(text[: text.index("sf1_1_q_max")])
    assert "n1n2n10n11_1_n15_min" in str(error.value)


def test_truncated_inside_last_number_fails():
    with pytest.raises(retention.BenchError, match="truncated"):
        parse(synthetic_output(done=False)[:-20])


def test_empty_output_fails():
    with pytest.raises(retention.BenchError, match="missing measurements"):
        parse("")


def test_initial_condition_on_missing_net_fails():
    text = "Warning : IC on non-existent node - xsf1_0.i4, ignored\n" + synthetic_output()
    with pytest.raises(retention.BenchError, match="non-existent node"):
        parse(text)


def test_aborted_simulation_fails():
    text = synthetic_output() + "doAnalyses: TRAN:  Timestep too small; time = 2.1e-06\ntran simulation(s) aborted\n"
    with pytest.raises(retention.BenchError, match="Timestep too small"):
        parse(text)


def test_duplicate_measurement_fails():
    with pytest.raises(retention.BenchError, match="sf1_0_n10_max given twice"):
        parse(synthetic_output() + "sf1_0_n10_max       =  1.0e-04 at=  2.0e-08\n")


# JUDGEMENT
def test_good_levels_pass():
    assert retention.judge(SF_HIGH, good_values()) == []


@pytest.mark.parametrize("corner", [FF_LOW, SF_HIGH], ids=lambda corner: corner.name)
@pytest.mark.parametrize(
    "name, fraction, passes",
    [
        ("sf1_1_q_min", 0.901, True),
        ("sf1_1_q_min", 0.899, False),
        ("sf3_0_q_max", 0.099, True),
        ("sf3_0_q_max", 0.101, False),
    ],
)
def test_q_limit(corner, name, fraction, passes):
    values = dict(good_values(corner.vdd), **{name: fraction * corner.vdd})
    failures = retention.judge(corner, values)
    assert (failures == []) is passes
    if not passes:
        assert failures == [
            f"{corner.name} {name[:5]} q: Q reached {fraction * corner.vdd:.3f} V, more than 10% of VDD"
            f" from {name[4]}"
        ]


@pytest.mark.parametrize("corner", [FF_LOW, SF_HIGH], ids=lambda corner: corner.name)
@pytest.mark.parametrize(
    "name, fraction, passes",
    [
        ("sf2_0_n13_min", 0.901, True),  # held high
        ("sf2_0_n13_min", 0.899, False),
        ("sf2_0_n12_max", 0.099, True),  # held low
        ("sf2_0_n12_max", 0.101, False),
        ("n1n2n10_1_n10_max", 0.099, True),  # flipped low and kept there
        ("n1n2n10_1_n10_max", 0.101, False),
        ("n1n2n10n11_0_n13_max", 0.101, False),  # flipped low by the start set
    ],
)
def test_kept_net_limit(corner, name, fraction, passes):
    values = dict(good_values(corner.vdd), **{name: fraction * corner.vdd})
    failures = retention.judge(corner, values)
    assert (failures == []) is passes
    if not passes:
        latch, node = name.rsplit("_", 2)[0], name.rsplit("_", 2)[1]
        assert failures == [
            f"{corner.name} {latch} {node}: reached {fraction * corner.vdd:.3f} V,"
            " more than 10% of VDD from either rail"
        ]


def test_q_at_the_other_rail_fails():
    values = dict(good_values(), sf1_0_q_max=1.32, sf1_0_q_min=1.31)
    assert retention.judge(SF_HIGH, values) == [
        "sf_1p32_125 sf1_0 q: Q reached 1.320 V, more than 10% of VDD from 0"
    ]


def test_kept_net_that_crosses_fails():
    values = dict(good_values(), sf1_1_n15_max=1.32, sf1_1_n15_min=0.0)
    failures = retention.judge(SF_HIGH, values)
    assert len(failures) == 1 and failures[0].startswith("sf_1p32_125 sf1_1 n15: ")


def test_level_beyond_the_rail_passes():
    values = dict(good_values(), sf1_1_q_min=1.4, sf1_1_q_max=1.41, sf2_0_n12_max=-0.02, sf2_0_n12_min=-0.03)
    assert retention.judge(SF_HIGH, values) == []


def test_judge_with_missing_measurement_fails():
    values = good_values()
    del values["sf3_1_n14_min"]
    with pytest.raises(retention.BenchError, match="sf3_1_n14_min is missing"):
        retention.judge(SF_HIGH, values)


# WORST NODE AND WORST CORNER
@pytest.mark.parametrize("first, second", [(0.020, 0.035), (0.035, 0.020)])
def test_least_margin_either_order_of_nodes(first, second):
    values = dict(good_values(), sf1_0_n10_max=first, sf1_0_n11_max=second)
    margin = retention.least_margin(SF_HIGH, values)
    assert margin.volts == pytest.approx(0.132 - 0.035)
    assert margin.where == ("sf1_0 n11" if second > first else "sf1_0 n10")


@pytest.mark.parametrize("first, second", [(1.29, 1.30), (1.30, 1.29)])
def test_least_margin_either_order_of_latches(first, second):
    values = dict(good_values(), sf1_1_q_min=first, n1n2n11_1_q_min=second)
    margin = retention.least_margin(SF_HIGH, values)
    assert margin.volts == pytest.approx(0.132 - 0.03)
    assert margin.where == ("sf1_1 q" if first < second else "n1n2n11_1 q")


def test_worst_level_of_a_kept_net_reports_the_judged_extreme():
    values = dict(good_values(), sf2_1_n13_max=0.02, sf2_1_n13_min=-0.001, sf2_1_n12_max=1.321, sf2_1_n12_min=1.25)
    latch = retention.Latch("sf2", 1)
    levels = {level.node: level for level in retention.latch_levels(values, latch, 1.32)}
    assert (levels["n13"].level, levels["n13"].deviation) == (0.02, 0.02)
    assert levels["n12"].level == 1.25 and levels["n12"].deviation == pytest.approx(0.07)


@pytest.mark.parametrize("first, second", [(0.030, 0.040), (0.040, 0.030)])
def test_least_margin_either_order_of_corners(first, second):
    results = {
        "ff_1p08_125": dict(good_values(1.08), sf3_0_n14_min=1.08 - 0.108 + first),
        "sf_1p32_125": dict(good_values(1.32), sf3_0_n14_min=1.32 - 0.132 + second),
    }
    margin, name = retention.least_over_corners(results)
    assert name == ("ff_1p08_125" if first < second else "sf_1p32_125")
    assert margin.volts == pytest.approx(0.030)
    assert margin.where == "sf3_0 n14"


def test_table_has_a_row_per_latch_and_the_least_margin():
    results = {"sf_1p32_125": dict(good_values(), n1n2n10_0_n15_max=0.012)}
    table = retention.format_table(results)
    rows = [line for line in table.splitlines() if line.startswith(tuple(retention.START_SETS))]
    assert len(rows) == 12
    assert "n1n2n10        0  0.0010  1.3190  0.0010  0.0010  1.3190  1.3190  0.0120   120.0  n15" in rows
    assert table.rstrip().endswith("least margin over all corners: 120.0 mV (sf_1p32_125 n1n2n10_0 n15)")


# RUNNER WITH A STAND-IN NGSPICE
@pytest.fixture
def fake_kit(stand_in_kit, tmp_path, monkeypatch):
    monkeypatch.delenv("JOBS", raising=False)
    return tmp_path


def run_main(folder, ngspice, *extra):
    return retention.main(
        ["--ngspice", ngspice, "--build-dir", str(folder / "runs"), "--output", str(folder / "retention.txt"), *extra]
    )


def test_runner_writes_table(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output())
    assert run_main(fake_kit, ngspice, "--corner", "sf_1p32_125") == 0
    table = (fake_kit / "retention.txt").read_text()
    assert table.startswith("python3 benches/retention.py --ngspice ")
    assert "sf_1p32_125, sf, 1.32 V" in table
    run_dir = fake_kit / "runs" / "schematic" / "sf_1p32_125"
    assert (run_dir / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
    assert ".lib cornerMOSlv.lib mos_sf" in (run_dir / "retention.sp").read_text()
    assert "1 corners" in capsys.readouterr().out


def test_runner_fails_on_every_truncated_run(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output(done=False))
    assert run_main(fake_kit, ngspice, "--jobs", "2", "--corner", "ff_1p08_125", "--corner", "fs_1p32_125") == 1
    message = capsys.readouterr().err
    assert "ff_1p08_125: " in message and "fs_1p32_125: " in message
    assert not (fake_kit / "retention.txt").exists()


def test_runner_fails_on_exit_status(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output(), status=1)
    assert run_main(fake_kit, ngspice, "--corner", "sf_1p32_125") == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_runner_fails_on_judgement(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output(values={"n1n2n11_1_n11_max": 0.2}))
    assert run_main(fake_kit, ngspice, "--corner", "sf_1p32_125") == 1
    assert "sf_1p32_125 n1n2n11_1 n11: reached 0.200 V" in capsys.readouterr().err
    assert (fake_kit / "retention.txt").exists()


def test_runner_fails_without_extracted_netlist(fake_kit, monkeypatch, capsys):
    monkeypatch.setitem(hqlat.NETLISTS, "extracted", fake_kit / "extracted" / "kapri_hqlat_1.spice")
    ngspice = stand_in_ngspice(fake_kit, synthetic_output())
    assert run_main(fake_kit, ngspice, "--netlist", "extracted") == 1
    assert "kapri_hqlat_1.spice not found, run make gds lef and signoff extract" in capsys.readouterr().err


def test_runner_fails_on_wrong_ports(fake_kit, monkeypatch, capsys):
    path = fake_kit / "kapri_hqlat_1.spice"
    path.write_text(".subckt kapri_hqlat_1 CLK D Q VDD VSS\n.ends\n")
    monkeypatch.setitem(hqlat.NETLISTS, "extracted", path)
    assert run_main(fake_kit, "ngspice", "--netlist", "extracted") == 1
    assert "ports of kapri_hqlat_1 are CLK D Q VDD VSS" in capsys.readouterr().err


def test_runner_fails_on_bad_jobs(fake_kit, monkeypatch, capsys):
    monkeypatch.setenv("JOBS", "three")
    assert run_main(fake_kit, "ngspice") == 1
    assert "JOBS must be a positive whole number" in capsys.readouterr().err
