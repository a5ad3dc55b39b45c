import math
import re
from pathlib import Path

import pytest
from support import stand_in_ngspice

from kapri import hqlat, spice
from kapri.spice import Measurements, SpiceError
from kapri.strike import bench, cells, deck, qcrit, sets
from kapri.strike.__main__ import main
from kapri.strike.cells import Hold
from kapri.strike.pulse import ChargeError, Pulse, asked, check_charge, even_then_growing, shape
from kapri.strike.qcrit import CROSS, LOST, Result, Search
from kapri.strike.sets import NodeSet, Outcome, Strike
from kapri.upset.checker import CHANGED, TOLERATED, UNDECIDED

CASES = Path(__file__).resolve().parent / "cases" / "strike"
QCRIT_OUTPUT = CASES / "qcrit_n1_qn_q1_clk0.out"
SETS_OUTPUT = CASES / "sets_q1_clk0.out"
NETLIST = hqlat.NETLISTS["schematic"]

VDD = 1.2
TYP = "typ_1p20V_25C"
HOLD_ONE = Hold(1, 0)
HOLD_ZERO = Hold(0, 0)
RATIO = (qcrit.HIGH / qcrit.LOW) ** (1 / 2**qcrit.STEPS)  # width of the final bracket
DELIVERED = 1.0026  # charge of the PWL against the charge asked for

# upset nodes of kapri_hqlat_1 in the checker's order
EVERY = (
    hqlat.CLOCKS
    + ("dn", "i1", "i2", "i4", "i5", "i7", "i8")
    + tuple(f"k{index}" for index in range(10, 16))
    + hqlat.STORAGE
    + ("Q", "qn")
)

# the recorded runs
RECORDED_SEARCHES = (Search("n1", 0), Search("qn", 0))
SETS_NAMES = (
    "t0_low", "t0_high", "t0_rest", "t0_c0",
    "t1_low", "t1_high", "t1_rest", "t1_c1", "t1_c2", "t1_c3",
    "t2_low", "t2_high", "t2_rest", "t2_c0", "t2_c4", "t2_c5", "t2_c2", "t2_c3",
    "t3_low", "t3_high", "t3_rest", "t3_c6", "t3_peak", "t3_end", "t3_away", "t3_return",
)


# STRIKE SOURCE
def equation_one(time, charge=1.0, tau1=0.1e-12, tau2=3e-12):
    if time <= 0:
        return 0.0
    return charge / (tau1 - tau2) * (math.exp(-time / tau1) - math.exp(-time / tau2))


def simpson(function, end, intervals):
    step = end / intervals
    total = function(0.0) + function(end)
    total += sum((4 if k % 2 else 2) * function(k * step) for k in range(1, intervals))
    return total * step / 3


def pwl_points(text):
    numbers = [float(value) for value in re.fullmatch(r"pwl\((.*)\)", text).group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


def trapezoids(points):
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


@pytest.mark.parametrize("charge", [1e-15, 7.5e-15, 60e-15])
def test_equation_one_integrates_to_the_charge(charge):
    assert simpson(lambda time: equation_one(time, charge), 300e-12, 60000) == pytest.approx(charge, rel=1e-6)


def test_shape_is_equation_one():
    assert (shape(0.0), shape(-1e-12)) == (0.0, 0.0)
    for time in (0.01e-12, 0.1e-12, 0.3519e-12, 1e-12, 3e-12, 20e-12):
        assert shape(time) == pytest.approx(equation_one(time), rel=1e-12)
    peak = max(Pulse().points(), key=lambda point: point[1])
    assert peak[0] == pytest.approx(0.35e-12)


@pytest.mark.parametrize("charge", [1.0, 7.5, 60.0, 256.0])
def test_pwl_delivers_the_charge_asked(charge):
    points = pwl_points(Pulse().pwl(qcrit.STRIKE))
    delivered = charge * trapezoids(points) / 1e-15
    wanted = simpson(lambda time: equation_one(time, charge), 300e-12, 60000)
    assert abs(delivered / wanted - 1) < 0.01
    assert Pulse().charge(charge) == pytest.approx(delivered, rel=1e-5)
    assert Pulse().charge(charge) == pytest.approx(charge * DELIVERED, rel=1e-4)
    check_charge(delivered, charge)


def test_pwl_delivers_what_ngspice_measured():
    text = SETS_OUTPUT.read_text()
    measured = float(re.search(r"^t0_c0\s*=\s*(\S+)", text, re.MULTILINE).group(1)) / 1e-15
    assert Pulse().charge(sets.CHARGE) == pytest.approx(measured, rel=1e-4)


@pytest.mark.parametrize("start", [0.0, qcrit.STRIKE, 1e-9])
def test_pwl_runs_from_start_to_zero(start):
    text = Pulse().pwl(start)
    points = pwl_points(text)
    assert text.startswith(f"pwl({start:.6g} 0 ")
    assert points[0] == (pytest.approx(start), 0.0)
    assert points[-1] == (pytest.approx(start + Pulse().length), 0.0)
    assert all(t1 > t0 for (t0, _), (t1, _) in zip(points, points[1:]))
    assert all(current > 0 for _, current in points[1:-1])
    assert len(points) == 44


@pytest.mark.parametrize("times", [(0.0, 1e-12, 10e-12, 40e-12), (0.0, 40e-12), (0.0, 0.2e-12, 1e-12)])
def test_sparse_pwl_fails_the_charge_check(times):
    sparse = Pulse(times)
    with pytest.raises(ChargeError, match="against a 1% limit"):
        check_charge(sparse.charge(10.0), 10.0)


@pytest.mark.parametrize("times", [(), (0.0,), (1e-12, 2e-12), (0.0, 2e-12, 2e-12), (0.0, 2e-12, 1e-12)])
def test_pwl_times_must_rise_from_zero(times):
    with pytest.raises(ChargeError, match="must start at 0 and rise"):
        Pulse(times)


@pytest.mark.parametrize("step, knee, growth, end", [(0, 0.5e-12, 1.15, 40e-12), (0.05e-12, 0.5e-12, 1.0, 40e-12),
                                                     (0.05e-12, 50e-12, 1.15, 40e-12)])
def test_unusable_pwl_steps_fail(step, knee, growth, end):
    with pytest.raises(ChargeError, match="no PWL"):
        even_then_growing(step, knee, growth, end)


@pytest.mark.parametrize("ratio, passes", [(1.0101, False), (1.0099, True), (1.0, True), (0.9901, True),
                                           (0.9899, False)])
def test_charge_check_limit(ratio, passes):
    if passes:
        check_charge(60.0 * ratio, 60.0)
    else:
        with pytest.raises(ChargeError, match=r"[+-]1\.0\d% against a 1% limit"):
            check_charge(60.0 * ratio, 60.0)


@pytest.mark.parametrize("delivered", [math.nan, math.inf])
def test_unusable_delivered_charge_fails(delivered):
    with pytest.raises(ChargeError, match="delivered charge"):
        check_charge(delivered, 60.0)


@pytest.mark.parametrize("charge", [-1.0, 0, 0.0, None, math.nan, math.inf, True, False, "sixty", [60.0]])
def test_bad_charge_is_refused(charge):
    with pytest.raises(ChargeError):
        asked(charge)
    with pytest.raises(ChargeError):
        Pulse().charge(charge)
    with pytest.raises(ChargeError):
        check_charge(60.0, charge)


# BISECTION REPLAY
def reading(holds, flipped, extreme):
    """Minimum or maximum of a struck node: a quarter-VDD dip while it holds, the other rail once it flips."""
    if holds:
        return (0.05 * VDD if flipped else 0.75 * VDD) if extreme == "min" else VDD
    return (0.95 * VDD if flipped else 0.25 * VDD) if extreme == "max" else 0.0


def printed(search, threshold=None, index=0, holds=None, output_level=1, flips=None):
    """Measurements of a deck on a node that changes from threshold fC up, decided as the control block decides."""
    holds = search.level if holds is None else holds
    flips = flips or (lambda charge: charge >= threshold)
    low, high = search.low, search.high
    values = {}
    for run in range(search.steps):
        charge = math.sqrt(low * high)
        went = flips(charge)
        values[f"s{index}_asked{run}"] = float(f"{charge:.6g}")
        values[f"s{index}_charge{run}"] = charge * DELIVERED * 1e-15
        values[f"s{index}_rest{run}"] = 0.0
        if search.criterion == CROSS:
            level = reading(holds, went, "min" if search.level else "max")
            values[f"s{index}_level{run}"] = level
            crossed = level < VDD / 2 if search.level else level > VDD / 2
        else:
            output = VDD * (1 - output_level if went else output_level)
            values[f"s{index}_low{run}"] = values[f"s{index}_high{run}"] = output
            crossed = output < 0.9 * VDD if output_level else output > 0.1 * VDD
        if crossed:
            high = charge
        else:
            low = charge
    return values


# The deck judged run 2 as crossed on a level that its printed digits put
# just on the other side of VDD/2.
@pytest.mark.parametrize("offset", [2e-6, -2e-6])
def test_replay_follows_the_deck_on_a_tie(offset):
    search = Search("n1", 1)
    values = printed(search, 12.0)
    values["s0_level2"] = VDD / 2 + offset
    result = qcrit.replay(search, values, 0, VDD)
    assert result.problems == () and result.greatest_held < 12.0 <= result.least


def test_replay_level_past_the_tie_is_its_own():
    search = Search("n1", 1)
    values = printed(search, 12.0)
    values["s0_level2"] = VDD / 2 - 2 * qcrit.TIE
    with pytest.raises(SpiceError, match="where the search gives"):
        qcrit.replay(search, values, 0, VDD)


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("threshold", [1.3, 7.9, 41.0, 200.0])
def test_replay_brackets_the_threshold(level, threshold):
    search = Search("n1", level)
    result = qcrit.replay(search, printed(search, threshold), 0, VDD)
    assert result.problems == ()
    assert result.greatest_held < threshold <= result.least
    assert result.least / result.greatest_held == pytest.approx(RATIO, rel=1e-4)
    assert len(result.runs) == qcrit.STEPS and result.runs[0][0] == 16.0


def test_replay_of_a_second_search():
    search = Search("qn", 0)
    values = printed(Search("n1", 1), 5.0) | printed(search, 30.0, index=1)
    result = qcrit.replay(search, values, 1, VDD)
    assert result.problems == () and result.greatest_held < 30.0 <= result.least


def test_node_that_never_crosses_is_a_problem():
    result = qcrit.replay(Search("n1", 1), printed(Search("n1", 1), 300.0), 0, VDD)
    assert result.least is None
    assert result.greatest_held == pytest.approx(qcrit.HIGH / RATIO, rel=1e-4)
    assert len(result.problems) == 1
    assert re.fullmatch(r"no crossing up to 25\d\.?\d* fC, the search was not bracketed below 256 fC",
                        result.problems[0])


def test_node_that_crosses_at_every_step_is_a_problem():
    result = qcrit.replay(Search("n1", 0), printed(Search("n1", 0), 0.5), 0, VDD)
    assert result.greatest_held is None
    assert result.least == pytest.approx(qcrit.LOW * RATIO, rel=1e-4)
    assert result.problems == ("a crossing at 1.022 fC, the search was not bracketed above 1 fC",)


def test_lost_search_that_never_loses_is_no_problem():
    search = Search("net5", 1, LOST)
    result = qcrit.replay(search, printed(search, 1000.0, output_level=1), 0, VDD, output_level=1)
    assert result.least is None
    assert result.problems == ()
    assert result.greatest_held == pytest.approx(qcrit.HIGH / RATIO, rel=1e-4)


@pytest.mark.parametrize("output_level", [0, 1])
def test_lost_search_brackets_the_threshold(output_level):
    search = Search("net2", 1 - output_level, LOST)
    result = qcrit.replay(search, printed(search, 20.0, output_level=output_level), 0, VDD, output_level)
    assert result.problems == ()
    assert result.greatest_held < 20.0 <= result.least


def test_lost_search_with_the_output_level_swapped_fails():
    search = Search("net2", 1, LOST)
    with pytest.raises(SpiceError, match="net2: run 1 struck 64 fC where the search gives 4 fC"):
        qcrit.replay(search, printed(search, 20.0, output_level=0), 0, VDD, output_level=1)


@pytest.mark.parametrize("error, fails", [(2 * qcrit.TOLERANCE, True), (-2 * qcrit.TOLERANCE, True),
                                          (qcrit.TOLERANCE / 2, False)])
def test_printed_charge_off_the_plan(error, fails):
    search = Search("n1", 1)
    values = printed(search, 7.9)
    values["s0_asked3"] *= 1 + error
    if fails:
        with pytest.raises(SpiceError, match="n1: run 3 struck .* fC where the search gives 5.65685 fC"):
            qcrit.replay(search, values, 0, VDD)
    else:
        assert qcrit.replay(search, values, 0, VDD).problems == ()


@pytest.mark.parametrize("error", [0.015, -0.015])
def test_delivered_charge_off_is_a_problem(error):
    search = Search("n1", 1)
    values = printed(search, 7.9)
    values["s0_charge2"] = values["s0_asked2"] * (1 + error) * 1e-15
    result = qcrit.replay(search, values, 0, VDD)
    assert len(result.problems) == 1
    assert re.fullmatch(r"run 2: delivered \S+ fC for 8 fC asked, [+-]1\.50% against a 1% limit", result.problems[0])
    assert result.greatest_held < 7.9 <= result.least


def test_missing_level_fails():
    search = Search("n1", 1)
    values = printed(search, 7.9)
    del values["s0_level5"]
    with pytest.raises(SpiceError, match="s0_level5 is missing"):
        qcrit.replay(search, values, 0, VDD)


# Upset from 4 fC, but the node recovers between 10 and 20 fC.
@pytest.mark.xfail(strict=True, reason="listed miss: a bisection keeps every later charge inside its bracket, so a"
                   " node that crosses at a low charge and not at a higher one is not seen")
def test_non_monotonic_node_is_a_problem():
    search = Search("n1", 1)
    values = printed(search, flips=lambda charge: charge >= 4.0 and not 10.0 <= charge <= 20.0)
    result = qcrit.replay(search, values, 0, VDD)
    assert result.least > 4.0 * RATIO
    assert any("not monotonic" in problem for problem in result.problems)


@pytest.mark.parametrize("holds", [0, 1])
def test_held_level_sets_the_sense(holds):
    search = Search("n1", holds)
    result = qcrit.replay(search, printed(search, 12.0), 0, VDD)
    assert result.problems == () and result.greatest_held < 12.0 <= result.least

    swapped = Search("n1", 1 - holds)
    result = qcrit.replay(swapped, printed(swapped, 12.0, holds=holds), 0, VDD)
    assert result.greatest_held is None
    assert result.problems == ("a crossing at 1.022 fC, the search was not bracketed above 1 fC",)


def test_control_block_judges_each_level_from_its_own_side():
    latch = cells.latch(("n1", "n2"), {})
    searches = (Search("n1", 1), Search("n2", 0), Search("n1", 1, LOST))
    lines = qcrit.control(latch, searches, VDD, 1)
    assert "  meas tran s0_level$&run min v(xdut.n1) from=2e-11 to=3.02e-09" in lines
    assert "  meas tran s1_level$&run max v(xdut.n2) from=2e-11 to=3.02e-09" in lines
    crossings = [line for line in lines if line.startswith("  let crossed")]
    assert crossings == [
        "  let crossed = level lt 0.6",
        "  let crossed = level gt 0.6",
        "  let crossed = level lt 1.08",
    ]
    held_zero = [line for line in qcrit.control(latch, searches[2:], VDD, 0) if line.startswith("  let crossed")]
    assert held_zero == ["  let crossed = level gt 0.12"]
    assert len(qcrit.measurement_names(searches)) == 4 * 8 + 4 * 8 + 5 * 8


def result_with(least, node="n1"):
    return Result(Search(node, 1), least, None if least is None else least / RATIO, (), ())


@pytest.mark.parametrize("first, second", [(5.4, 8.0), (8.0, 5.4)])
def test_least_and_greatest_in_either_order(first, second):
    results = [result_with(first, "n1"), result_with(None, "n2"), result_with(second, "qn")]
    least, found = qcrit.least_of(results)
    assert least == 5.4 and found is results[0 if first < second else 2]
    greatest, found = qcrit.greatest_of(results)
    assert greatest == 8.0 and found is results[0 if first > second else 2]


def test_least_and_greatest_without_a_crossing():
    results = [result_with(None, "n1"), result_with(None, "n2")]
    assert qcrit.least_of(results) is None and qcrit.greatest_of(results) is None
    assert qcrit.least_of([]) is None and qcrit.greatest_of(iter([])) is None


# NGSPICE OUTPUT
RECORDED = {
    "qcrit": (QCRIT_OUTPUT, qcrit.measurement_names(RECORDED_SEARCHES), qcrit.DONE, "s0_level4", "s1_asked5"),
    "sets": (SETS_OUTPUT, SETS_NAMES, sets.DONE, "t2_low", "t3_low"),
}
NOT_CONVERGED = [
    'doAnalyses: TRAN:  Timestep too small; time = 2.06532e-11, timestep = 1.25e-22: trouble with node "xdut.n1"',
    "tran simulation(s) aborted",
]


def damaged(text, fault, name, cut):
    """The recorded output with one fault put in."""
    if fault == "missing":
        return re.sub(rf"(?m)^{name}\s*=.*\n", "", text)
    if fault == "garbled":
        return re.sub(rf"(?m)^({name}\s*=\s*)\S+", r"\g<1>6.3q5792e-01", text)
    if fault == "truncated":
        return text[: text.index(cut)]
    at = text.index(cut)
    return text[:at] + NOT_CONVERGED[fault == "aborted"] + "\n" + text[at:]


@pytest.mark.parametrize("kind", RECORDED)
def test_recorded_output_parses(kind):
    path, names, done, _, _ = RECORDED[kind]
    values = Measurements(names, done).parse(path.read_text())
    assert set(values) == set(names)


@pytest.mark.parametrize("fault, message", [
    ("missing", "missing measurements: {name}$"),
    ("garbled", "{name} has no usable value"),
    ("truncated", "truncated"),
    ("timestep", "Timestep too small"),
    ("aborted", r"simulation\(s\) aborted"),
])
@pytest.mark.parametrize("kind", RECORDED)
def test_damaged_output_fails(kind, fault, message):
    path, names, done, name, cut = RECORDED[kind]
    with pytest.raises(SpiceError, match=message.format(name=name)):
        Measurements(names, done).parse(damaged(path.read_text(), fault, name, cut))


def test_recorded_searches_replay():
    values = Measurements(qcrit.measurement_names(RECORDED_SEARCHES), qcrit.DONE).parse(QCRIT_OUTPUT.read_text())
    first, second = (qcrit.replay(search, values, index, VDD) for index, search in enumerate(RECORDED_SEARCHES))
    assert (first.least, first.greatest_held, first.problems) == (8.0, 7.82858, ())
    assert (second.least, second.greatest_held, second.problems) == (5.41702, 5.30095, ())


# RUNS THROUGH A STAND-IN NGSPICE
def strike_setting(folder, spiceinit, output, status=0):
    header = folder / "header.spice"
    header.write_text(".param vdd=1.2\n")
    ngspice = spice.Ngspice(stand_in_ngspice(folder, output, status), spiceinit, 30)
    return bench.Setting(TYP, deck.checked_vdd(TYP, header), header, NETLIST, folder / "runs", 1, ngspice)


def run_recorded_searches(setting):
    latch = cells.latch(("n1", "qn"), {})
    job = bench.Job(latch, HOLD_ONE, NETLIST, RECORDED_SEARCHES, 0)
    return bench.run_qcrit_job(setting, job, {"q": VDD, "n1": 0.0, "qn": 0.0}, Pulse())


def test_qcrit_job_replays_the_recorded_run(stand_in_kit, tmp_path):
    setting = strike_setting(tmp_path, stand_in_kit, QCRIT_OUTPUT.read_text())
    first, second = run_recorded_searches(setting)
    assert (first.search.node, first.least, first.greatest_held, first.problems) == ("n1", 8.0, 7.82858, ())
    assert (second.search.node, second.least, second.greatest_held, second.problems) == ("qn", 5.41702, 5.30095, ())
    assert [went for _, _, went in first.runs] == [True, False, True, False, False, False, False, False]

    lines = (setting.folder / "kapri_hqlat_1" / "qcrit_q1_clk0_0" / "qcrit.sp").read_text().splitlines()
    assert lines[0] == "Critical charge of kapri_hqlat_1, q1_clk0, part 0"
    assert lines[1:3] == [f'.include "{setting.header}"', f'.include "{NETLIST}"']
    assert "vclk clk 0 0" in lines and "vd d 0 0" in lines
    assert ".ic v(q)=1.2 v(xdut.n1)=0 v(xdut.qn)=0" in lines
    assert "g0 s0 xdut.n1 shape 0 0" in lines and "v0 0 s0 0" in lines
    assert "  meas tran s1_level$&run max v(xdut.qn) from=2e-11 to=2.2e-10" in lines


@pytest.mark.parametrize("cut", ["s1_asked5", "s0_charge7"])
def test_qcrit_job_fails_on_a_cut_run(stand_in_kit, tmp_path, cut):
    text = QCRIT_OUTPUT.read_text()
    setting = strike_setting(tmp_path, stand_in_kit, text[: text.index(cut)])
    with pytest.raises(SpiceError, match=r"kapri_hqlat_1 q1_clk0 part 0: .*truncated.*\(log in .*qcrit_q1_clk0_0\)"):
        run_recorded_searches(setting)


def test_qcrit_job_fails_on_exit_status(stand_in_kit, tmp_path):
    setting = strike_setting(tmp_path, stand_in_kit, QCRIT_OUTPUT.read_text(), status=1)
    with pytest.raises(SpiceError, match="ngspice exited with 1"):
        run_recorded_searches(setting)


def recorded_sets():
    listed = {node_set.nodes: node_set for node_set in sets.fixed_list(EVERY)}
    return [listed[("n1",)], listed[sets.MISPRINT], listed[sets.FIVE_NODE], listed[sets.TG7_CLOCK]]


def run_recorded_sets(setting):
    latch = cells.latch(("n1",), {})
    levels = hqlat.held_state(1, 0) | {"q": 1}
    return sets.run_chunk(setting, latch, HOLD_ONE, recorded_sets(), levels, {"q": VDD, "n1": 0.0}, sets.CHARGE,
                          Pulse(), 0, False)


def test_sets_chunk_judges_the_recorded_run(stand_in_kit, tmp_path):
    setting = strike_setting(tmp_path, stand_in_kit, SETS_OUTPUT.read_text())
    strikes = run_recorded_sets(setting)
    assert [strike.node_set for strike in strikes] == recorded_sets()
    assert [strike.tolerated for strike in strikes] == [True, True, False, True]
    assert all(strike.problems == () and strike.checker == "" for strike in strikes)
    assert strikes[2].low == pytest.approx(6.399292e-08)
    assert (strikes[3].width, strikes[3].peak) == (pytest.approx(1.409134e-10), pytest.approx(0.4332964))
    assert strikes[0].width is None and strikes[0].peak is None

    text = (setting.folder / "sets_hold_q1_clk0_0" / "sets.sp").read_text()
    assert text.startswith("Node sets of kapri_hqlat_1 at 150 fC, q1_clk0, part 0\n")
    assert "\ng0 s0 xdut.n1 shape 0 0\nv0 0 s0 0\n" in text
    assert "\ng6 xdut.clkb7 s6 shape 0 0\nv6 s6 0 0\n" in text
    assert "\nalter @g5[gain] = 150\n" in text
    assert "meas tran t3_away when v(q)=1.08 cross=1 td=2e-11" in text
    assert "meas tran t3_return when v(q)=1.08 cross=last td=2e-11" in text


def test_sets_chunk_fails_on_a_cut_run(stand_in_kit, tmp_path):
    text = SETS_OUTPUT.read_text()
    setting = strike_setting(tmp_path, stand_in_kit, text[: text.index("t2_c5")])
    with pytest.raises(SpiceError, match=r"sets hold q1_clk0 part 0: .*truncated.*missing measurements: t2_rest, t2_c5"):
        run_recorded_sets(setting)


# A clock strike that leaves Q at the other value: the return crossing is
# never found, so the deck echoes 0 for it and the set is judged a failure.
def test_tg7_strike_that_changes_q_is_a_failure(stand_in_kit, tmp_path):
    text = SETS_OUTPUT.read_text()
    flipped = (
        "t3_low              =  6.385792e-08 at=  3.020000e-09\n"
        "t3_high             =  7.677155e-08 at=  2.062556e-09\n"
        "t3_c6               =  6.01587e-14 from=  0.00000e+00 to=  3.02000e-09\n"
        "t3_rest             =  0.00000e+00 from=  0.00000e+00 to=  3.02000e-09\n"
        "t3_peak             =  5.100000e-08 at=  2.900000e-09\n"
        "t3_end              =  6.100000e-08\n"
        "t3_away             =  7.154984e-11\n"
        "t3_return = 0\n"
    )
    text = text[: text.index("t3_low")] + flipped + text[text.index(sets.DONE):]
    strikes = run_recorded_sets(strike_setting(tmp_path, stand_in_kit, text))
    assert strikes[3].tolerated is False
    assert strikes[3].width == pytest.approx(3.02e-9 - 7.154984e-11)


def test_tg7_strike_below_the_level_has_no_width(stand_in_kit, tmp_path):
    text = SETS_OUTPUT.read_text()
    quiet = (
        "t3_low              =  1.200000e+00 at=  2.032982e-09\n"
        "t3_high             =  1.200000e+00 at=  3.020000e-09\n"
        "t3_c6               =  6.01587e-14 from=  0.00000e+00 to=  3.02000e-09\n"
        "t3_rest             =  0.00000e+00 from=  0.00000e+00 to=  3.02000e-09\n"
        "t3_peak             =  1.090000e+00 at=  1.322413e-10\n"
        "t3_end              =  1.200000e+00\n"
        "t3_away = 0\n"
        "t3_return = 0\n"
    )
    text = text[: text.index("t3_low")] + quiet + text[text.index(sets.DONE):]
    strikes = run_recorded_sets(strike_setting(tmp_path, stand_in_kit, text))
    assert strikes[3].tolerated is True
    assert strikes[3].width == 0.0


# NODE SETS
SECTION_3_3 = [
    ("n10", "n11", "n14", "qn"), ("n1", "n10", "n11", "n12"), ("n1", "n8", "n11", "n12"), ("n1", "n2", "n11", "n12"),
    ("n1", "n5", "n8", "n11"), ("n1", "n2", "n4", "qn"), ("n1", "n2", "n3", "n12"), ("n1", "n2", "n4", "n8"),
    ("n1", "n2", "n4", "n5"), ("n1", "n2", "n3", "n4"),
]
FIGURE_9 = [
    ("n1",), ("n6",), ("n10",), ("n13",), ("n15",), ("qn",),
    ("n1", "n10"), ("n3", "n10"), ("n3", "n13"), ("n3", "n15"), ("n3", "qn"), ("n13", "n14"), ("n10", "n13"),
    ("n1", "n2"),
    ("n1", "n2", "n3"), ("n1", "n2", "n4"), ("n2", "n4", "n7"), ("n2", "n4", "n10"), ("n1", "n10", "n11"),
    ("n1", "n10", "n13"), ("n1", "n13", "n14"),
]

CLOCK_PATHS = [
    ("clkb1", "n10", "n13", "n15"), ("clkb6", "n10", "n13", "n15"), ("clkb2", "n11", "n13", "n15"),
    ("clkb2", "n11", "n14", "n15"), ("clkb3", "n11", "n13", "n15"), ("clkb3", "n11", "n14", "n15"),
    ("clkb4", "n12", "n14", "n15"), ("clkb5", "n12", "n14", "n15"),
]


def test_checker_reads_the_listed_upset_nodes():
    assert bench.checker_states(NETLIST)[0] == EVERY


def test_fixed_list_holds_every_set():
    listed = sets.fixed_list(EVERY)
    groups = {frozenset(node_set.nodes): node_set.groups for node_set in listed}

    def named(nodes):
        return groups[frozenset(nodes)]

    assert len(SECTION_3_3) == 10 and len(FIGURE_9) == 21
    assert all(any(group.startswith("Section 3.3 Q") for group in named(nodes)) for nodes in SECTION_3_3)
    assert "Section 3.3 Q4 as read" in named(("n1", "n7", "n8", "n11"))
    assert all(any(group.startswith("Figure 9 ") for group in named(nodes)) for nodes in FIGURE_9)
    assert named(("n10", "n11", "n12")) == ("Figure 9 TNU, printed <n10, n11, n10>",)
    assert "five-node set of Section 3.2" in named(("n1", "n2", "n8", "n11", "n12"))
    drawn = sets.sample(EVERY)
    assert all("sample" in named(nodes) for nodes in drawn)
    assert sum("sample" in names for names in groups.values()) == sets.SAMPLE

    assert [node_set for node_set in listed if node_set.width] == [
        NodeSet(("clkb7",), ("clock node of TG7",), width=True)
    ]
    assert [node_set.nodes for node_set in listed if node_set.edge] == [("dn",)]
    assert listed[-1].edge

    assert all("recovery path" in named(nodes) for nodes in sets.RECOVERY_PATHS)
    assert all("recovery path through the local clock" in named(nodes) for nodes in CLOCK_PATHS)

    hand = SECTION_3_3 + [("n1", "n7", "n8", "n11")] + FIGURE_9 + [("n10", "n11", "n12")] + drawn
    hand += list(sets.RECOVERY_PATHS) + CLOCK_PATHS
    hand += [("n1", "n2", "n8", "n11", "n12"), ("clkb7",)]
    distinct = {frozenset(nodes) for nodes in hand}
    assert len(listed) == len(distinct) + 1
    assert {frozenset(node_set.nodes) for node_set in listed[:-1]} == distinct


def test_no_set_twice_and_no_node_twice():
    listed = sets.fixed_list(EVERY)
    assert len({frozenset(node_set.nodes) for node_set in listed}) == len(listed)
    assert all(len(set(node_set.nodes)) == len(node_set.nodes) for node_set in listed)
    assert all("Q" not in node_set.nodes for node_set in listed if node_set.groups != ("sample",))


def test_sample_is_fixed_by_its_seed():
    drawn = sets.sample(EVERY)
    assert drawn == sets.sample(EVERY)
    assert drawn != sets.sample(EVERY, seed=sets.SEED + 1)
    assert len(drawn) == sets.SAMPLE == len(set(drawn))
    for nodes in drawn:
        assert len(set(nodes)) == 4
        assert [EVERY.index(node) for node in nodes] == sorted(EVERY.index(node) for node in nodes)


@pytest.mark.parametrize("every, count, message", [
    (EVERY[:3], 1, "3 nodes hold no four-node set"),
    (EVERY[:5], 6, "a sample of 6 sets from 5"),
    (EVERY, -1, "a sample of -1 sets"),
])
def test_unusable_sample_fails(every, count, message):
    with pytest.raises(SpiceError, match=message):
        sets.sample(every, count)


@pytest.mark.parametrize("dropped", ["n14", "qn", "clkb7"])
def test_unknown_node_is_refused(dropped):
    with pytest.raises(SpiceError, match=f"{dropped} are not upset nodes of the latch"):
        sets.fixed_list(tuple(node for node in EVERY if node != dropped))


def judged_values(stored, fraction, charge=sets.CHARGE * DELIVERED):
    """Q in the judged window at fraction of VDD from its rail, and the charge delivered to n1."""
    if stored:
        return {"t0_low": VDD * (1 - fraction), "t0_high": VDD, "t0_c0": charge * 1e-15, "t0_rest": 0.0}
    return {"t0_low": 0.0, "t0_high": VDD * fraction, "t0_c0": charge * 1e-15, "t0_rest": 0.0}


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("fraction, tolerated", [(0.099, True), (0.101, False)])
def test_judge_rail_limit(stored, fraction, tolerated):
    node_set = NodeSet(("n1",), ("Figure 9 SNU",))
    strike = sets.judge(node_set, Hold(stored, 0), judged_values(stored, fraction), {"prefix": "t0", "n1": 0},
                        sets.CHARGE, VDD)
    assert strike.tolerated is tolerated
    assert strike.problems == () and strike.width is None and strike.checker == ""


def test_judge_reports_a_charge_off():
    values = judged_values(1, 0.0, charge=sets.CHARGE * 1.015)
    strike = sets.judge(NodeSet(("n1",), ()), HOLD_ONE, values, {"prefix": "t0", "n1": 0}, sets.CHARGE, VDD)
    assert strike.tolerated
    assert len(strike.problems) == 1 and strike.problems[0].startswith("n1: delivered 152.2 fC for 150 fC asked")


def test_judge_reads_the_width():
    values = judged_values(0, 0.0) | {"t0_peak": 0.4, "t0_end": 0.0, "t0_away": 100e-12, "t0_return": 180e-12}
    strike = sets.judge(NodeSet(("clkb7",), (), width=True), HOLD_ZERO, values, {"prefix": "t0", "clkb7": 0},
                        sets.CHARGE, VDD)
    assert (strike.peak, strike.width, strike.tolerated) == (0.4, pytest.approx(80e-12), True)


def strike_on(nodes, tolerated, checker="", edge=False, stored=1):
    return Strike(NodeSet(nodes, (), edge=edge), Hold(stored, 0), 0.0, VDD, tolerated, None, None, (), checker)


def test_failure_counts():
    runs = [
        strike_on(("n1",), False, CHANGED),
        strike_on(("n1", "n2", "n3", "n4"), False, CHANGED, stored=0),
        strike_on(("n1", "n2", "n3"), True, TOLERATED),
        strike_on(sets.FIVE_NODE, False, CHANGED),
        strike_on(("dn",), False, edge=True),
    ]
    assert sets.size_failures(Outcome(60.0, runs)) == 3
    assert sets.size_failures(Outcome(60.0, runs), largest=1) == 2
    assert sets.five_node_fails(Outcome(60.0, runs)) == 1
    assert sets.five_node_fails(Outcome(60.0, runs[:3] + [strike_on(sets.FIVE_NODE, True, CHANGED)])) == 0
    assert sets.five_node_fails(Outcome(60.0, [])) == 0


def test_disagreements_in_both_directions():
    missed = strike_on(("n1", "n2"), False, TOLERATED)
    unexpected = strike_on(("n1", "n10"), True, CHANGED)
    runs = [
        strike_on(("n1",), True, TOLERATED),
        missed,
        strike_on(("n1", "n2", "n3"), False, CHANGED),
        unexpected,
        strike_on(("n3", "n4"), False, UNDECIDED),
        strike_on(("dn",), False, edge=True),
        strike_on(("dn",), True, edge=True, stored=0),
    ]
    assert sets.disagreements(Outcome(60.0, runs)) == [missed, unexpected]


# CELLS AND DECKS
def hqlat_cell():
    expected = {HOLD_ONE: {"q": 1, "n1": 0, "qn": 0}, HOLD_ZERO: {"q": 0, "n1": 1, "qn": 1}}
    return cells.latch(("n1", "qn"), expected)


@pytest.mark.parametrize("fraction, usable", [(0.0, True), (0.1, True), (0.099, True), (0.101, False),
                                              (0.5, False), (-0.02, True)])
def test_state_rail_limit(fraction, usable):
    voltages = {"q": VDD * (1 - fraction), "n1": VDD * fraction, "qn": 0.0}
    if usable:
        assert cells.check_state(hqlat_cell(), HOLD_ONE, voltages, VDD) == {"q": 1, "n1": 0, "qn": 0}
    else:
        with pytest.raises(SpiceError, match="q1_clk0: q is at .* V after the state run, off both rails"):
            cells.check_state(hqlat_cell(), HOLD_ONE, voltages, VDD)


def test_state_off_both_rails_on_a_node():
    with pytest.raises(SpiceError, match="kapri_hqlat_1 q0_clk0: n1 is at 0.600 V after the state run, off both"):
        cells.check_state(hqlat_cell(), HOLD_ZERO, {"q": 0.0, "n1": 0.6, "qn": VDD}, VDD)


def test_state_node_at_the_wrong_level():
    with pytest.raises(SpiceError, match="q1_clk0: qn holds 1 after the state run, not 0"):
        cells.check_state(hqlat_cell(), HOLD_ONE, {"q": VDD, "n1": 0.0, "qn": VDD}, VDD)


def test_state_output_not_the_stored_value():
    with pytest.raises(SpiceError, match="q1_clk0: the output holds 0, not 1"):
        cells.check_state(hqlat_cell(), HOLD_ONE, {"q": 0.0, "n1": 0.0, "qn": 0.0}, VDD, expected={})


def test_state_without_a_voltage():
    with pytest.raises(SpiceError, match="gave no voltage for qn"):
        cells.check_state(hqlat_cell(), HOLD_ONE, {"q": VDD, "n1": 0.0}, VDD)


def test_flip_flop_state_checks_the_master_in_clock_high():
    flop = cells.dfrbp()
    voltages = {"q": VDD, "net6": 0.0, "net4": VDD}
    assert cells.check_state(flop, Hold(1, 1), voltages, VDD) == {"q": 1, "net6": 0, "net4": 1}
    with pytest.raises(SpiceError, match="net4 holds 0 after the state run, not 1"):
        cells.check_state(flop, Hold(1, 1), voltages | {"net4": 0.0}, VDD)


FLOP = ".SUBCKT sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\nMN0 a b c d sg13_lv_nmos\n.ENDS\n"
OTHER = ".subckt sg13g2_dfrbp_2 Q Q_N CLK D RESET_B VDD VSS\nMN0 a b c d sg13_lv_nmos\n.ends sg13g2_dfrbp_2\n"


@pytest.mark.parametrize("text, found", [(OTHER, 0), (FLOP + OTHER + FLOP, 2)])
def test_subcircuit_needs_exactly_one_block(tmp_path, text, found):
    path = tmp_path / "kit.spice"
    path.write_text(text)
    with pytest.raises(SpiceError, match=f"expected one .subckt sg13g2_dfrbp_1, found {found}"):
        cells.subcircuit(path, cells.DFRBP)


def test_subcircuit_takes_its_own_block(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(OTHER + FLOP + OTHER)
    assert cells.subcircuit(path, cells.DFRBP) == FLOP


@pytest.mark.parametrize("text, message", [
    ("* no supply\n.temp 25\n", "sets vdd 0 times, expected once"),
    (".param vdd=1.2\n.PARAM VDD = 1.32\n", "sets vdd 2 times, expected once"),
    (".param vdd={supply}\n", "sets vdd to '{supply}'"),
])
def test_header_vdd_needs_one_number(tmp_path, text, message):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(SpiceError, match=re.escape(message)):
        deck.header_vdd(header)


def test_header_must_exist(tmp_path):
    with pytest.raises(SpiceError, match="header .* not found"):
        deck.header_vdd(tmp_path / "header.spice")


@pytest.mark.parametrize("corner, text, vdd", [(TYP, ".param vdd=1.2\n", 1.2),
                                               ("slow_1p08V_125C", ".param vdd = 1.08 \n", 1.08),
                                               ("fast_1p32V_m40C", ".temp -40\n.param vdd=1.32\n", 1.32)])
def test_header_at_its_corner(tmp_path, corner, text, vdd):
    header = tmp_path / "header.spice"
    header.write_text(text)
    assert deck.checked_vdd(corner, header) == vdd


@pytest.mark.parametrize("corner, text, message", [
    (TYP, ".param vdd=1.08\n", "sets vdd = 1.08, while corner typ_1p20V_25C has 1.2"),
    ("slow_1p08V_125C", ".param vdd=1.2\n", "sets vdd = 1.2, while corner slow_1p08V_125C has 1.08"),
    ("tt_1p20V_25C", ".param vdd=1.2\n", "unknown corner tt_1p20V_25C, expected one of typ_1p20V_25C"),
])
def test_header_against_another_corner(tmp_path, corner, text, message):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(SpiceError, match=re.escape(message)):
        deck.checked_vdd(corner, header)


def test_unknown_corner(tmp_path):
    with pytest.raises(SpiceError, match="unknown corner typical"):
        deck.corner("typical")
    with pytest.raises(SpiceError, match="unknown corner typical"):
        deck.own_header("typical", str(tmp_path), tmp_path / "header.spice")
    assert not (tmp_path / "header.spice").exists()
    with pytest.raises(SpiceError, match="no node list for corner fast_1p32V_m40C"):
        bench.nodes_at("fast_1p32V_m40C", EVERY)


# COMMAND LINE
@pytest.mark.parametrize("command", ["qcrit", "sets"])
def test_command_without_netlist_fails(tmp_path, capsys, command):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    missing = tmp_path / "extracted" / "kapri_hqlat_1.spice"
    code = main([command, str(missing), "--corner", TYP, "--header", str(header), "--dir", str(tmp_path / "runs"),
                 "--ngspice", str(tmp_path / "no_such_ngspice")])
    assert code == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and f"{missing} not found" in error


def test_command_with_header_of_another_corner_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    code = main(["qcrit", str(NETLIST), "--corner", "slow_1p08V_125C", "--header", str(header),
                 "--dir", str(tmp_path / "runs")])
    assert code == 1
    assert "while corner slow_1p08V_125C has 1.08" in capsys.readouterr().err


# DECK CONTENTS
def test_sets_deck_starts_from_the_saved_state_and_resets_every_gain(stand_in_kit, tmp_path):
    setting = strike_setting(tmp_path, stand_in_kit, SETS_OUTPUT.read_text())
    run_recorded_sets(setting)
    text = (setting.folder / "sets_hold_q1_clk0_0" / "sets.sp").read_text()
    assert ".ic v(q)=1.2 v(xdut.n1)=0\n" in text
    struck = re.findall(r"^alter @g(\d+)\[gain\] = 150$", text, re.MULTILINE)
    cleared = re.findall(r"^alter @g(\d+)\[gain\] = 0$", text, re.MULTILINE)
    assert struck and sorted(struck) == sorted(cleared)
    assert "vclk clk 0 0\nvd d 0 0\n" in text


def test_edge_strike_deck_closes_the_latch_after_the_strike(stand_in_kit, tmp_path):
    output = (
        "t0_low              =  1.200000e+00 at=  2.1e-09\n"
        "t0_high             =  1.200000e+00 at=  2.1e-09\n"
        "t0_rest = 0\n"
        "t0_c0               =  1.50397e-13 from=  0.00000e+00 to=  3.02000e-09\n"
        f"{sets.DONE}\n"
    )
    setting = strike_setting(tmp_path, stand_in_kit, output)
    latch = cells.latch(("dn",), {})
    (edge,) = [node_set for node_set in sets.fixed_list(EVERY) if node_set.edge]
    (strike,) = sets.run_chunk(setting, latch, HOLD_ONE, [edge], {"dn": 0, "q": 1}, {"q": VDD, "dn": 0.0},
                               sets.CHARGE, Pulse(), 0, True)
    assert strike.tolerated and strike.problems == ()
    text = (setting.folder / "sets_edge_q1_clk0_0" / "sets.sp").read_text()
    # CLK falls through the middle 100 ps after the strike starts, D changes 50 ps later
    assert "vclk clk 0 pwl(0 1.2 9.5e-11 1.2 1.45e-10 0)\n" in text
    assert "vd d 0 pwl(0 1.2 1.45e-10 1.2 1.95e-10 0)\n" in text
    assert "vshape shape 0 pwl(2e-11 0 " in text
    assert "\ng0 s0 xdut.dn shape 0 0\nv0 0 s0 0\n" in text


def test_unstruck_sources_must_deliver_nothing():
    values = judged_values(1, 0.0) | {"t0_rest": 0.02e-15}
    strike = sets.judge(NodeSet(("n1",), ()), HOLD_ONE, values, {"prefix": "t0", "n1": 0}, sets.CHARGE, VDD)
    assert strike.problems == ("the sources not struck delivered 0.02 fC",)

    search = Search("n1", 1)
    values = printed(search, 12.0)
    values["s0_rest3"] = -0.02e-15
    result = qcrit.replay(search, values, 0, VDD)
    assert result.problems == ("run 3: the sources not struck delivered -0.02 fC",)


def test_state_is_saved_a_settling_time_after_the_data_change(tmp_path):
    latch = cells.latch(("n1",), {})
    text = cells.state_deck(latch, HOLD_ONE, tmp_path / "header.spice", NETLIST, ("n1",), VDD)
    closing = cells.EDGE + cells.RAMP / 2
    saved = closing + cells.DATA_DELAY + cells.RAMP + cells.SETTLE - cells.SAVED_BEFORE_END
    assert f"find v(xdut.n1) at={saved:.6g}\n" in text
    assert "vclk clk 0 pwl(0 1.2 1e-10 1.2 1.5e-10 0)\n" in text
    assert "vd d 0 pwl(0 1.2 1.5e-10 1.2 2e-10 0)\n" in text


# The row that feeds the goal takes the set charge as its bound, so that
# signoff takes its greatest value; the two must not drift apart.
def test_largest_critical_charge_row_is_bounded_by_the_set_charge():
    import tomllib

    configuration = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "kapri.toml").read_text())
    (row,) = [row for row in configuration["spec"] if row["name"] == "qcrit_largest"]
    assert row["max"] == sets.CHARGE and row["stretch"]
    (goal,) = [goal for goal in configuration["goal"] if goal["figure"] == "set_charge_over_qcrit"]
    assert goal["min"] == 3
