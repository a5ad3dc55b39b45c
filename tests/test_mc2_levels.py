import importlib.util
import math
import sys
from pathlib import Path

import pytest
from support import stand_in_ngspice

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("mc2_levels", REPO / "benches" / "mc2_levels.py")
mc2_levels = importlib.util.module_from_spec(spec)
sys.modules["mc2_levels"] = mc2_levels
spec.loader.exec_module(mc2_levels)

GOOD = {
    "vtn0": 0.384,
    "vtn5": 0.453,
    "vtp0": 0.383,
    "vtp5": 0.471,
    "y4_dc1": 1.044,
    "y4_dc0": 0.152,
    "y4_drive1": 0.808,
    "y4_hold1": 0.490,
    "y4_drive0": 0.397,
    "y4_hold0": 0.716,
    "y4s_drive1": 0.788,
    "y4s_hold1": 0.668,
    "y4s_drive0": 0.416,
    "y4s_hold0": 0.564,
    "y6_drive1": 1.200,
    "y6_hold1": 1.221,
    "y6_drive0": 1.6e-5,
    "y6_hold0": 0.068,
}


def synthetic_output(values=None, drop=(), done=True):
    values = dict(GOOD, **(values or {}))
    lines = [
        "Circuit: stored levels of the modified c-element, 4t and 6t forms",
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "No. of Data Rows : 1201",
    ]
    for name, value in values.items():
        if name not in drop:
            text = value if isinstance(value, str) else f"{value:e}"
            lines.append(f"{name:20}=  {text}")
    if done:
        lines.append(mc2_levels.DONE)
    return "\n".join(lines) + "\n"


# PARSER
def test_real_output_parses():
    values = mc2_levels.parse_output((CASES / "mc2_levels_tt_25.out").read_text())
    assert set(values) == set(mc2_levels.MEASUREMENTS)
    assert values["y4_drive1"] == pytest.approx(0.8075539)
    assert values["y6_hold0"] == pytest.approx(0.06835322)
    assert values["vtp5"] == pytest.approx(0.4713333)
    assert values["y4s_drive1"] == pytest.approx(0.7876841)


def test_synthetic_output_parses():
    values = mc2_levels.parse_output(synthetic_output())
    assert values == pytest.approx(GOOD)


@pytest.mark.parametrize("value", ["8.07q5519e-01", "nan", "1e999", "", "0.8 V"])
def test_garbled_value_fails(value):
    with pytest.raises(mc2_levels.BenchError, match="y4_drive1 has no usable value"):
        mc2_levels.parse_output(synthetic_output({"y4_drive1": value}))


def test_missing_measurement_fails():
    with pytest.raises(mc2_levels.BenchError, match="missing measurements: y6_hold1"):
        mc2_levels.parse_output(synthetic_output(drop=("y6_hold1",)))


def test_truncated_output_fails():
    text = (CASES / "mc2_levels_tt_25.out").read_text()
    cut = text.index("y4_hold0")
    with pytest.raises(mc2_levels.BenchError, match="truncated") as error:
        mc2_levels.parse_output(text[:cut])
    assert "y6_drive1" in str(error.value)


def test_truncated_inside_last_number_fails():
    text = synthetic_output(done=False)
    with pytest.raises(mc2_levels.BenchError, match="truncated"):
        mc2_levels.parse_output(text[:-5])


def test_empty_output_fails():
    with pytest.raises(mc2_levels.BenchError, match="missing measurements"):
        mc2_levels.parse_output("")


def test_failed_measurement_fails():
    text = synthetic_output(drop=("y6_hold0",))
    text += "Error: measure  y6_hold0  find(AT) : out of interval\n"
    text += " meas tran y6_hold0 find v(y6_zero) at=110n failed!\n"
    with pytest.raises(mc2_levels.BenchError, match="out of interval"):
        mc2_levels.parse_output(text)


def test_aborted_simulation_fails():
    text = synthetic_output() + "doAnalyses: TRAN:  Timestep too small; time = 5.0e-09\n"
    with pytest.raises(mc2_levels.BenchError, match="Timestep too small"):
        mc2_levels.parse_output(text)


def test_duplicate_measurement_fails():
    text = synthetic_output() + "y4_hold1            =  4.0e-01\n"
    with pytest.raises(mc2_levels.BenchError, match="y4_hold1 given twice"):
        mc2_levels.parse_output(text)


def test_unexpected_measurement_fails():
    text = synthetic_output() + "y5_hold1            =  4.0e-01\n"
    with pytest.raises(mc2_levels.BenchError, match="unexpected measurement y5_hold1"):
        mc2_levels.parse_output(text)


# DEGRADED LEVELS
@pytest.mark.parametrize("vdd", [1.08, 1.2])
@pytest.mark.parametrize(
    "level, fraction, expected",
    [
        ("drive1", 0.899, True),
        ("drive1", 0.901, False),
        ("hold1", 0.899, True),
        ("hold1", 0.901, False),
        ("drive0", 0.101, True),
        ("drive0", 0.099, False),
        ("hold0", 0.101, True),
        ("hold0", 0.099, False),
    ],
)
def test_limits(level, fraction, expected, vdd):
    assert mc2_levels.degraded(level, fraction * vdd, vdd) is expected


def test_level_beyond_rail_is_not_degraded():
    assert not mc2_levels.degraded("hold1", 1.25, 1.2)
    assert not mc2_levels.degraded("hold0", -0.07, 1.2)


def test_level_name_without_value_fails():
    with pytest.raises(mc2_levels.BenchError, match="no stored value"):
        mc2_levels.degraded("drive", 0.5, 1.2)


def test_degraded_levels_names_corner_form_and_level():
    good = mc2_levels.parse_output(synthetic_output())
    low_one = mc2_levels.parse_output(synthetic_output({"y6_hold1": 0.899 * 1.08}))
    results = {"ss_m40": good, "ss_125": low_one}
    assert mc2_levels.degraded_levels(results, "6T") == ["ss_125 6T hold1"]
    assert len(mc2_levels.degraded_levels(results, "4T")) == 8
    assert len(mc2_levels.degraded_levels(results, "4T swap")) == 8


def test_table_marks_degraded_cells():
    table = mc2_levels.format_table({"tt_25": mc2_levels.parse_output(synthetic_output())})
    rows = {}
    for form in mc2_levels.FORMS:
        head = f"tt_25     1.20    25  {form:7}"
        rows[form] = [line for line in table.splitlines() if line.startswith(head)]
    assert all(len(found) == 1 for found in rows.values())
    assert rows["4T"][0].count("*") == 4
    assert rows["4T swap"][0].count("*") == 4
    assert "*" not in rows["6T"][0]
    assert "0.808 (0.673) *" in rows["4T"][0]


# DECK
def test_corner_deck_sets_corner_lines():
    deck = mc2_levels.corner_deck(mc2_levels.TEMPLATE.read_text(), mc2_levels.CORNERS["ss_m40"])
    lines = deck.splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".temp -40" in lines
    assert ".param vdd=1.08" in lines
    assert ".lib cornerMOSlv.lib mos_tt" not in lines


def test_corner_deck_without_temp_line_fails():
    template = mc2_levels.TEMPLATE.read_text().replace(".temp 25\n", "")
    with pytest.raises(mc2_levels.BenchError, match="temp"):
        mc2_levels.corner_deck(template, mc2_levels.CORNERS["tt_25"])


# RUNNER WITH A STAND-IN NGSPICE
@pytest.fixture
def fake_kit(stand_in_kit, tmp_path):
    return tmp_path


def run_main(folder, ngspice, *extra):
    return mc2_levels.main(
        ["--ngspice", ngspice, "--build-dir", str(folder / "runs"), "--output", str(folder / "levels.txt"), *extra]
    )


def test_runner_writes_table(fake_kit):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output())
    assert run_main(fake_kit, ngspice, "--corner", "tt_25") == 0
    table = (fake_kit / "levels.txt").read_text()
    assert table.startswith("python3 benches/mc2_levels.py, run on ")
    assert "tt_25     1.20    25  6T" in table
    spiceinit = (fake_kit / "runs" / "tt_25" / ".spiceinit").read_text()
    assert spiceinit.rstrip().endswith("set num_threads=1")


def test_runner_fails_on_truncated_output(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output(drop=("y6_hold0",), done=False))
    assert run_main(fake_kit, ngspice) == 1
    message = capsys.readouterr().err
    for corner in mc2_levels.CORNERS:
        assert f"{corner}: " in message
    assert not (fake_kit / "levels.txt").exists()


def test_runner_fails_on_exit_status(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output(), status=1)
    assert run_main(fake_kit, ngspice, "--corner", "ss_125") == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_runner_fails_on_degraded_6t_level(fake_kit, capsys):
    ngspice = stand_in_ngspice(fake_kit, synthetic_output({"y6_hold0": 0.101 * 1.08}))
    assert run_main(fake_kit, ngspice, "--corner", "ss_m40") == 1
    assert "degraded 6T levels: ss_m40 6T hold0" in capsys.readouterr().err
    assert (fake_kit / "levels.txt").exists()


def test_runner_fails_without_ngspice(fake_kit, capsys):
    assert run_main(fake_kit, str(fake_kit / "no_such_ngspice")) == 1
    assert "not found on PATH" in capsys.readouterr().err


def test_runner_fails_on_wrong_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run_main(tmp_path, "ngspice") == 1
    assert "is ihp-sg13g2 installed" in capsys.readouterr().err


def test_runner_fails_without_pdk_root(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run_main(tmp_path, "ngspice") == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# REAL RUN
def test_real_bench_at_tt(tmp_path):
    assert run_main(tmp_path, "ngspice", "--corner", "tt_25") == 0
    values = mc2_levels.parse_output((tmp_path / "runs" / "tt_25" / "ngspice.out").read_text())
    assert values["y6_drive1"] > 0.99 * 1.2
    assert values["y6_drive0"] < 0.01 * 1.2
    assert values["y4_drive1"] < 1.2 - values["vtn0"] + 0.15
    assert math.isfinite(values["y4_hold0"])
