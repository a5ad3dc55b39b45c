import math
import re

import pytest

from kapri import spice

NAMES = ("delay_rise", "level_rise", "worst_hold")
DONE = "bench done"
OUTPUT = spice.Measurements(NAMES, DONE)
PLAIN = spice.Measurements(NAMES, DONE, line=spice.PLAIN_LINE, fold_case=False)


def output(values=None, drop=(), done=True, extra=""):
    values = dict({"delay_rise": 7.1e-11, "level_rise": 1.2, "worst_hold": 1.19}, **(values or {}))
    lines = ["Circuit: bench", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    for name, value in values.items():
        if name not in drop:
            text = value if isinstance(value, str) else f"{value:e}"
            lines.append(f"{name:20}=  {text}")
    lines.append(extra)
    if done:
        lines.append(DONE)
    return "\n".join(lines) + "\n"


# GOOD OUTPUT
def test_good_output_parses():
    assert OUTPUT.parse(output()) == {"delay_rise": 7.1e-11, "level_rise": 1.2, "worst_hold": 1.19}
    assert PLAIN.parse(output()) == OUTPUT.parse(output())


def test_meas_tails_are_accepted():
    text = output(
        {"delay_rise": "7.1e-11  targ=  2.05e-07 trig=  2.04e-07", "worst_hold": "1.19 at=  5.96e-09"}
    )
    assert OUTPUT.parse(text) == pytest.approx({"delay_rise": 7.1e-11, "level_rise": 1.2, "worst_hold": 1.19})


def test_plain_line_takes_no_tail():
    with pytest.raises(spice.SpiceError, match="worst_hold has no usable value"):
        PLAIN.parse(output({"worst_hold": "1.19 at=  5.96e-09"}))


def test_upper_case_name_is_folded_or_refused():
    text = output().replace("level_rise", "LEVEL_RISE")
    assert OUTPUT.parse(text)["level_rise"] == 1.2
    with pytest.raises(spice.SpiceError, match="unexpected measurement LEVEL_RISE"):
        PLAIN.parse(text)


# GARBLED VALUES
@pytest.mark.parametrize("measurements", [OUTPUT, PLAIN], ids=["meas", "plain"])
@pytest.mark.parametrize("value", ["1.2q3e-01", "nan", "inf", "-inf", "1e309", "", "1.2V", "--1.2"])
def test_garbled_value_fails(measurements, value):
    with pytest.raises(spice.SpiceError, match=re.escape(f"level_rise has no usable value ({value!r})")):
        measurements.parse(output({"level_rise": value}))


@pytest.mark.parametrize("value, expected", [("1e308", 1e308), ("-1e308", -1e308), (".5", 0.5), ("+5.", 5.0)])
def test_value_just_inside_the_float_range_passes(value, expected):
    assert OUTPUT.parse(output({"level_rise": value}))["level_rise"] == expected


def test_value_with_unit_word_is_no_measure_line():
    text = output({"level_rise": "1.2 V"})
    with pytest.raises(spice.SpiceError, match="missing measurements: level_rise$"):
        OUTPUT.parse(text)
    with pytest.raises(spice.SpiceError, match="level_rise has no usable value"):
        PLAIN.parse(text)


# NAMES
def test_duplicate_name_fails():
    with pytest.raises(spice.SpiceError, match="line 6: level_rise given twice"):
        OUTPUT.parse(output(extra="level_rise = 1.1"))


def test_unexpected_name_fails():
    with pytest.raises(spice.SpiceError, match="line 6: unexpected measurement level_fall"):
        OUTPUT.parse(output(extra="level_fall = 0.0"))


def test_missing_measurement_fails():
    with pytest.raises(spice.SpiceError, match="missing measurements: delay_rise, worst_hold$"):
        OUTPUT.parse(output(drop=("delay_rise", "worst_hold")))


def test_empty_output_fails():
    with pytest.raises(spice.SpiceError, match="truncated run.*missing measurements: delay_rise"):
        OUTPUT.parse("")


# TRUNCATION
def test_output_without_end_marker_fails():
    with pytest.raises(spice.SpiceError, match=r"output ends before the end of the control block \(truncated run\)$"):
        OUTPUT.parse(output(done=False))


def test_output_cut_inside_the_end_marker_fails():
    with pytest.raises(spice.SpiceError, match="truncated"):
        OUTPUT.parse(output()[:-2])


# FAILURE LINES
FAILURES = [
    "Error: measure  level_rise  find(AT) : out of interval",
    "  error: no such vector v(x)",
    " meas tran level_rise find v(y) at=9n failed!",
    "tran simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 8.25e-07",
    "Warning: singular matrix:  check node y",
    "Warning : IC on non-existent node - xdut.k13, ignored",
]


@pytest.mark.parametrize("line", FAILURES)
def test_failure_line_fails(line):
    with pytest.raises(spice.SpiceError, match=re.escape(f"line 6: {line.strip()}")):
        OUTPUT.parse(output(extra=line))


def test_failure_line_is_not_read_as_a_measurement():
    text = output(drop=("level_rise",), extra="Error: level_rise = 1.2")
    with pytest.raises(spice.SpiceError, match="line 5: Error: level_rise = 1.2; .*missing measurements: level_rise"):
        OUTPUT.parse(text)


@pytest.mark.parametrize("line", ["Note: no error found", "errors_seen 0", "abort_on_error is unset"])
def test_failure_word_inside_a_line_is_no_failure(line):
    assert len(OUTPUT.parse(output(extra=line))) == 3


def test_own_failure_pattern_replaces_the_default():
    narrow = spice.Measurements(NAMES, DONE, failures=re.compile(r"failed!"))
    assert len(narrow.parse(output(extra=FAILURES[-1]))) == 3
    with pytest.raises(spice.SpiceError, match="failed!"):
        narrow.parse(output(extra=FAILURES[2]))


def test_every_problem_is_reported():
    text = output({"level_rise": "x"}, drop=("worst_hold",), done=False, extra="delay_rise = 1e-11")
    with pytest.raises(spice.SpiceError) as error:
        OUTPUT.parse(text)
    problems = str(error.value).split("; ")
    assert problems == [
        "line 4: level_rise has no usable value ('x')",
        "line 5: delay_rise given twice",
        "output ends before the end of the control block (truncated run)",
        "missing measurements: level_rise, worst_hold",
    ]


# RUNS WITH A STAND-IN NGSPICE
@pytest.fixture
def kit(stand_in_kit):
    return stand_in_kit


def stand_in(folder, script, mode=0o755):
    path = folder / "ngspice_stand_in"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(mode)
    return str(path)


def test_run_writes_deck_init_and_logs(tmp_path, kit):
    script = 'echo "$1 $2 in $(pwd) PDK=$PDK threads=$OMP_NUM_THREADS"\necho "warning" >&2\n'
    ngspice = spice.Ngspice(stand_in(tmp_path, script), kit, 10)
    path = tmp_path / "runs" / "tt" / "bench.sp"
    text = ngspice.run("* deck\n", path, "tt")
    folder = path.parent
    assert text == f"-b bench.sp in {folder} PDK=ihp-sg13g2 threads=1\n\nwarning\n"
    assert path.read_text() == "* deck\n"
    assert (folder / ".spiceinit").read_text() == "* stand-in\n\nset num_threads=1\n"
    assert (folder / "ngspice.out").read_text().startswith("-b bench.sp")
    assert (folder / "ngspice.err").read_text() == "warning\n"


def test_missing_binary_fails(tmp_path, kit):
    ngspice = spice.Ngspice(str(tmp_path / "no_such_ngspice"), kit, 10)
    with pytest.raises(spice.SpiceError, match=r"^tt: .*no_such_ngspice cannot be started \(No such file"):
        ngspice.run("* deck\n", tmp_path / "runs" / "bench.sp", "tt")


def test_binary_that_cannot_run_fails(tmp_path, kit):
    ngspice = spice.Ngspice(stand_in(tmp_path, "exit 0\n", mode=0o644), kit, 10)
    with pytest.raises(spice.SpiceError, match=r"cannot be started \(Permission denied\)"):
        ngspice.run("* deck\n", tmp_path / "runs" / "bench.sp", "tt")


@pytest.mark.parametrize("status", [1, 2])
def test_exit_status_fails(tmp_path, kit, status):
    ngspice = spice.Ngspice(stand_in(tmp_path, f"exit {status}\n"), kit, 10)
    with pytest.raises(spice.SpiceError, match=f"^tt: ngspice exited with {status}, see .*/runs/ngspice.err$"):
        ngspice.run("* deck\n", tmp_path / "runs" / "bench.sp", "tt")


def test_hang_fails(tmp_path, kit):
    ngspice = spice.Ngspice(stand_in(tmp_path, "exec sleep 10\n"), kit, 0.5)
    with pytest.raises(spice.SpiceError, match="^tt: ngspice ran longer than 0.5 s$"):
        ngspice.run("* deck\n", tmp_path / "runs" / "bench.sp", "tt")


def test_measure_returns_values_and_names_the_log(tmp_path, kit):
    (tmp_path / "good.out").write_text(output())
    good = spice.Ngspice(stand_in(tmp_path, f"cat '{tmp_path / 'good.out'}'\n"), kit, 10)
    assert good.measure("* deck\n", tmp_path / "runs" / "bench.sp", OUTPUT, "tt")["level_rise"] == 1.2

    (tmp_path / "cut.out").write_text(output(done=False))
    cut = spice.Ngspice(stand_in(tmp_path, f"cat '{tmp_path / 'cut.out'}'\n"), kit, 10)
    with pytest.raises(spice.SpiceError, match=r"^ss: .*truncated run\) \(log in .*/runs\)$"):
        cut.measure("* deck\n", tmp_path / "runs" / "bench.sp", OUTPUT, "ss")


def test_failure_on_stderr_fails(tmp_path, kit):
    (tmp_path / "good.out").write_text(output())
    script = f"cat '{tmp_path / 'good.out'}'\necho 'Warning: singular matrix:  check node y' >&2\n"
    ngspice = spice.Ngspice(stand_in(tmp_path, script), kit, 10)
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        ngspice.measure("* deck\n", tmp_path / "runs" / "bench.sp", OUTPUT, "tt")


# TOOLS AND KIT
def test_find_ngspice_uses_the_kit_init(tmp_path, kit):
    program = stand_in(tmp_path, "exit 0\n")
    assert spice.find_ngspice(program, 30) == spice.Ngspice(program, kit, 30)


def test_find_missing_ngspice_fails(tmp_path, kit):
    with pytest.raises(spice.SpiceError, match="^no_such_ngspice not found on PATH$"):
        spice.find_ngspice("no_such_ngspice", 30)


def test_find_ngspice_on_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="nokit/ihp-sg13g2/.* not found, is ihp-sg13g2 installed under PDK_ROOT"):
        spice.find_ngspice("ngspice", 30)


@pytest.mark.parametrize("value", [None, ""])
def test_find_ngspice_without_pdk_root_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(spice.SpiceError, match="^PDK_ROOT is not set$"):
        spice.find_ngspice("ngspice", 30)


# REAL RUN
def test_real_ngspice_run(tmp_path):
    deck = "\n".join(
        [
            "rc step for the shared runner",
            "v1 a 0 pwl(0 0 10p 1)",
            "r1 a b 1k",
            "c1 b 0 1p",
            ".control",
            "tran 1p 5n",
            "meas tran rc_delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1",
            "meas tran rc_end find v(b) at=5n",
            "echo bench done",
            ".endc",
            ".end",
        ]
    )
    measurements = spice.Measurements(("rc_delay", "rc_end"), DONE)
    values = spice.find_ngspice("ngspice", 60).measure(deck + "\n", tmp_path / "rc" / "rc.sp", measurements, "rc")
    assert values["rc_delay"] == pytest.approx(math.log(2) * 1e-9, rel=0.02)
    assert values["rc_end"] == pytest.approx(1 - math.exp(-5), rel=0.01)


# WORKER POOL
def test_pool_keeps_results_and_errors_in_key_order():
    def fails(message):
        def run():
            raise spice.SpiceError(message)
        return run

    runs = {"b": lambda: 2, "a": fails("a broke"), "c": fails("c broke"), "d": lambda: 4}
    results, errors = spice.run_pool(runs, 2)
    assert results == {"b": 2, "d": 4}
    assert errors == ["a broke", "c broke"]


def test_pool_lets_other_exceptions_through():
    def crash():
        raise ValueError("not a simulation error")

    with pytest.raises(ValueError):
        spice.run_pool({"x": crash}, 1)


# WORKER COUNT
def test_jobs_from_environment(monkeypatch):
    monkeypatch.delenv("JOBS", raising=False)
    assert spice.jobs_from_environment(4) == 4
    monkeypatch.setenv("JOBS", "2")
    assert spice.jobs_from_environment(4) == 2


@pytest.mark.parametrize("text", ["0", "-1", "two", "", "1.5"])
def test_garbled_jobs_fails(monkeypatch, text):
    monkeypatch.setenv("JOBS", text)
    with pytest.raises(spice.SpiceError, match="JOBS must be a positive whole number"):
        spice.jobs_from_environment(4)


# DECK TEMPLATES
def test_fill_substitutes_every_field():
    assert spice.fill(".temp $temp\n.param vdd=$vdd\n", {"temp": "125", "vdd": "1.08"}) == ".temp 125\n.param vdd=1.08\n"


@pytest.mark.parametrize("template", [".temp $temp $missing\n", ".temp $ 12\n"])
def test_fill_refuses_an_unknown_or_malformed_field(template):
    with pytest.raises(spice.SpiceError, match="deck template"):
        spice.fill(template, {"temp": "125"})


# JUDGEMENT
@pytest.mark.parametrize("level, value, distance", [(1.1, 1, 0.1), (0.1, 0, 0.1), (1.25, 1, -0.05), (-0.02, 0, -0.02)])
def test_deviation_from_the_rail_of_the_value(level, value, distance):
    assert spice.deviation(level, value, 1.2) == pytest.approx(distance)


def test_measured_refuses_a_missing_name():
    assert spice.measured({"end": 1.2}, "end") == 1.2
    with pytest.raises(spice.SpiceError, match="measurement start is missing"):
        spice.measured({"end": 1.2}, "start")
