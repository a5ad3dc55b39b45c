from pathlib import Path

import pytest

from kapri.characterise import constraint, search
from kapri.characterise.cells import CELLS, CORNERS
from kapri.characterise.constraint import ConstraintError
from kapri.characterise.decks import ramp_time
from kapri.characterise.run import search_record

# The recordings are generated: shortened ngspice runs of the latch, see cases/search/README.md
CASES = Path(__file__).resolve().parent / "cases" / "search"
SETTLING = CASES / "settling"
LATCH = CELLS["kapri_hqlat_1"]
TYP = CORNERS["typ_1p20V_25C"]
VDD = TYP.vdd
TABLES = {table.name: table for table in search.TABLES}
PULSE = TABLES["min_pulse_width_rise"]
HOLD_FALL = TABLES["hold_falling_fall"]
PASSING_RUN = SETTLING / "min_pulse_width_rise_run_0_7.txt"  # separation 678.75 ps
KICKED_RUN = SETTLING / "hold_falling_fall_run_0_7.txt"  # separation -73.4375 ps
MARGIN = 0.005  # of the swing, either side of a limit


# RECORDINGS
def recording(path):
    """Time in s and every vector in V of a shortened run."""
    rows = [[float(field) for field in line.split()] for line in path.read_text().splitlines()
            if not line.startswith("#")]
    times = [row[0] * 1e-12 for row in rows]
    return times, [[row[column] * 1e-3 for row in rows] for column in range(1, len(rows[0]))]


def write_wrdata(path, times, vectors):
    lines = ["".join(f" {time:.8e}  {values[index]:.8e} " for values in vectors) for index, time in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")
    return path


def vector_names(table):
    return ["v(d)", "v(clk)"] + [net[0] for net in search.judged(LATCH, table.captured)]


def net(table, vectors, name):
    """(values, old V, new V, fall-back limit) of one judged net."""
    for vector, old, new, fallback in search.judged(LATCH, table.captured):
        if vector == name:
            return vectors[vector_names(table).index(name)], old * VDD, new * VDD, fallback
    raise KeyError(name)


@pytest.fixture
def pulse_table(tmp_path):
    """The recorded pulse-width table in ngspice's layout, and ngspice's output."""
    folder = tmp_path / PULSE.name
    folder.mkdir()
    for path in sorted((CASES / PULSE.name).glob("run_*.txt")):
        write_wrdata(folder / path.stem, *recording(path))
    return folder, (CASES / PULSE.name / "ngspice.out").read_text()


def replay(folder, text, count=None):
    return search.replay(LATCH, TYP, PULSE, text, folder, count)


# JUDGED NETS
def test_q_keeps_the_output_limit_and_every_storage_node_the_node_limit():
    for table in search.TABLES:
        nets = search.judged(LATCH, table.captured)
        assert nets[0] == ("v(y)", 1 - table.captured, table.captured, constraint.LIMIT)
        assert [vector for vector, *_ in nets[1:]] == [f"v(xdut.{name})" for name, _ in LATCH.storage]
        assert {fallback for *_, fallback in nets[1:]} == {constraint.NODE_FALLBACK}


def test_every_search_starts_from_a_state_the_latch_can_hold():
    for table in search.TABLES:
        state = table.start()
        LATCH.inner(state)
        assert state["Y"] in LATCH.stored(state)
        # the value at the closing edge of CLK is the one captured
        if table.kind.name == "setup_falling":
            assert 1 - state["D"] == table.captured
        elif table.kind.name == "hold_falling":
            assert state["D"] == table.captured
        else:
            assert LATCH.truth[(state["D"], 1)] == table.captured


# CRITERION ON RECORDED WAVEFORMS
def test_recorded_run_with_every_storage_node_following_passes(tmp_path):
    path = write_wrdata(tmp_path / "run", *recording(PASSING_RUN))
    shown, failed, late, kicked = search.judge_run(LATCH, PULSE, path, VDD)
    assert not failed and late == ()
    assert kicked == ("qn",)
    assert shown == pytest.approx(678.75e-12, abs=search.SEPARATION_TOLERANCE)


def test_recorded_storage_node_falling_back_past_the_node_limit_fails_while_q_holds(tmp_path):
    path = write_wrdata(tmp_path / "run", *recording(KICKED_RUN))
    shown, failed, late, kicked = search.judge_run(LATCH, HOLD_FALL, path, VDD)
    assert failed and late == ("n8",)
    assert kicked == ("n1", "n2", "n4", "n5", "n7", "qn")
    assert shown == pytest.approx(-73.4375e-12, abs=search.SEPARATION_TOLERANCE)


def test_output_only_criterion_lists_the_storage_node_but_passes_the_run(tmp_path):
    path = write_wrdata(tmp_path / "run", *recording(KICKED_RUN))
    table = search.Table(HOLD_FALL.kind, HOLD_FALL.edge, q_only=True)
    _, failed, late, _ = search.judge_run(LATCH, table, path, VDD)
    assert not failed and late == ("n8",)


# Edited recording: from 1.5 ns on, one node is mirrored about half the supply, so it
# ends at the level it started from while Q and every other node stay as recorded.
@pytest.mark.parametrize("name", ["n12", "qn"])
def test_storage_node_that_ends_at_its_old_level_fails(tmp_path, name):
    times, vectors = recording(PASSING_RUN)
    column = vector_names(PULSE).index(f"v(xdut.{name})")
    start = vectors[column][0]
    vectors[column] = [VDD - value if time >= 1.5e-9 else value for time, value in zip(times, vectors[column])]
    assert vectors[column][-1] == pytest.approx(start, abs=0.01)

    path = write_wrdata(tmp_path / "run", times, vectors)
    _, failed, late, _ = search.judge_run(LATCH, PULSE, path, VDD)
    assert failed and late == (name,)


# n14 of the passing run falls without overshoot, so scaling its progress sets its closest approach
@pytest.mark.parametrize("short, passed", [(constraint.LIMIT + MARGIN, False), (constraint.LIMIT - MARGIN, True)])
def test_recorded_node_scaled_just_past_and_just_inside_the_arrival_limit(short, passed):
    times, vectors = recording(PASSING_RUN)
    values, old, new, fallback = net(PULSE, vectors, "v(xdut.n14)")
    progress = [(value - old) / (new - old) for value in values]
    scale = (1 - short) / max(progress)
    scaled = [old + share * scale * (new - old) for share in progress]

    result = constraint.settle(times, scaled, old, new, fallback=fallback)
    assert result.passed is passed
    assert (result.arrival is not None) is passed
    if not passed:
        assert result.excursion == pytest.approx(short)


def scale_glitch(values, old, new, excursion):
    """The waveform with its worst shortfall from the new level scaled to excursion."""
    shortfall = [1 - (value - old) / (new - old) for value in values]
    factor = excursion / max(shortfall)
    return [old + (1 - share * factor) * (new - old) for share in shortfall]


# n8 of the kicked run falls back 27.8% of the swing and qn 20.9%
@pytest.mark.parametrize("name, excursion, passed", [
    pytest.param("v(xdut.n8)", None, False, id="n8-as-recorded"),
    pytest.param("v(xdut.qn)", None, True, id="qn-as-recorded"),
    pytest.param("v(xdut.n8)", constraint.NODE_FALLBACK + MARGIN, False, id="node-past"),
    pytest.param("v(xdut.n8)", constraint.NODE_FALLBACK - MARGIN, True, id="node-inside"),
    pytest.param("v(y)", constraint.LIMIT + MARGIN, False, id="q-past"),
    pytest.param("v(y)", constraint.LIMIT - MARGIN, True, id="q-inside"),
])
def test_glitch_back_toward_the_old_level(name, excursion, passed):
    times, vectors = recording(KICKED_RUN)
    values, old, new, fallback = net(HOLD_FALL, vectors, name)
    assert fallback == (constraint.LIMIT if name == "v(y)" else constraint.NODE_FALLBACK)
    if excursion is not None:
        values = scale_glitch(values, old, new, excursion)

    result = constraint.settle(times, values, old, new, fallback=fallback)
    assert result.passed is passed
    assert result.arrival is not None and abs(values[-1] - new) < constraint.LIMIT * VDD
    if excursion is not None:
        assert result.excursion == pytest.approx(excursion)
    else:
        assert constraint.LIMIT < result.excursion and (result.excursion > fallback) is not passed


# NGSPICE OUTPUT
def good_output():
    return (CASES / PULSE.name / "ngspice.out").read_text()


def edited(old, new):
    text = good_output()
    assert old in text
    return text.replace(old, new, 1)


def test_recorded_output_parses():
    runs, values = search.parse_output(good_output(), 2)
    assert [x for x, _ in runs[0]] == pytest.approx([2.5e-9, 0.02e-9, 1.26e-9, 0.64e-9, 0.95e-9, 0.795e-9,
                                                     0.7175e-9, 0.67875e-9])
    assert [failed for _, failed in runs[0]] == [False, True, False, True, False, False, False, False]
    assert len(runs[1]) == 8
    assert values == {0: pytest.approx(0.67875e-9), 1: pytest.approx(1.17766e-9)}


BAD_OUTPUTS = {
    "garbled": (lambda: good_output().replace(" = ", " "), "point 0: runs or value missing"),
    "truncated": (lambda: good_output()[:good_output().index("x_1_4")], "truncated run"),
    "no-done-line": (lambda: good_output().replace(search.DONE, ""), "truncated run"),
    "missing-run": (lambda: edited("x_0_3 = 6.4E-10\nfailed_0_3 = 1\n", ""), "point 0: runs or value missing"),
    "missing-failed": (lambda: edited("failed_1_2 = 1\n", ""), "point 1, run 2: needs x and a failed"),
    "missing-value": (lambda: edited("value_0 = 6.7875E-10\n", ""), "point 0: runs or value missing"),
    "duplicated-x": (lambda: edited("x_0_2 = 1.26E-09\n", "x_0_2 = 1.26E-09\nx_0_2 = 1.26E-09\n"),
                     "x of run 2 given twice"),
    "duplicated-failed": (lambda: edited("failed_1_2 = 1\n", "failed_1_2 = 1\nfailed_1_2 = 1\n"),
                          "failed of run 2 given twice"),
    "passing-bound-fails": (lambda: edited("value_0 =", "bound_0 = 1\nvalue_0 ="), "the passing bound fails"),
    "failing-bound-passes": (lambda: edited("value_1 =", "bound_1 = 2\nvalue_1 ="), "the failing bound passes"),
    "ngspice-error": (lambda: edited("x_1_3 =", "Error: no such vector v(xdut.n16)\nx_1_3 ="), "no such vector"),
    "timestep-too-small": (lambda: edited("x_0_5 =", "doAnalyses: TRAN:  Timestep too small\nx_0_5 ="),
                           "Timestep too small"),
    "x-not-a-number": (lambda: edited("x_0_2 = 1.26E-09", "x_0_2 = 1.26E-0g"), "x has no usable value"),
    "x-nan": (lambda: edited("x_0_2 = 1.26E-09", "x_0_2 = nan"), "x_0_2 = nan"),
    "value-infinite": (lambda: edited("value_1 = 1.17766E-09", "value_1 = inf"), "value_1 = inf"),
    "failed-not-0-or-1": (lambda: edited("failed_0_2 = 0", "failed_0_2 = 0.5"), "a failed of 0 or 1"),
    "point-beyond-the-table": (lambda: edited("search done", "x_2_0 = 2.5E-09\nfailed_2_0 = 0\nsearch done"),
                               "x_2_0 = 2.5E-09"),
}


@pytest.mark.parametrize("make, message", BAD_OUTPUTS.values(), ids=BAD_OUTPUTS.keys())
def test_bad_output_is_refused(make, message):
    with pytest.raises(ConstraintError, match=message):
        search.parse_output(make(), 2)


# outputs that an earlier parser took or let through with the wrong error
PARSER_GAPS = [
    pytest.param(lambda: edited("value_1 = 1.17766E-09\n", "value_1 = 1.17766E-09\nvalue_1 = 1.0E-09\n"),
                 id="duplicated-value"),
    pytest.param(lambda: edited("x_0_4 = ", "x_0 = "), id="x-without-run-number"),
    pytest.param(lambda: edited("value_0 = ", "value_0_7 = "), id="value-with-run-number"),
    pytest.param(lambda: edited("value_0 = ", "bound_0 = 3\nvalue_0 = "), id="unknown-bound-code"),
]


@pytest.mark.parametrize("make", PARSER_GAPS)
def test_bad_output_is_refused_with_a_constraint_error(make):
    with pytest.raises(ConstraintError):
        search.parse_output(make(), 2)


# REPLAY
def test_recorded_table_replays(pulse_table):
    points = replay(*pulse_table)
    assert [point.slews for point in points] == [(None, 0.0186), (None, 1.263)]
    assert [point.value for point in points] == pytest.approx([678.75e-12, 1177.65625e-12], abs=1e-15)
    assert [point.failing for point in points] == pytest.approx([640e-12, 1083.203125e-12], abs=1e-15)
    assert [len(point.runs) for point in points] == [8, 8]
    assert points[0].runs[3].late == ("qn",) and points[0].runs[3].kicked == ()
    assert points[0].runs[7].late == () and points[0].runs[7].kicked == ("qn",)
    assert points[1].runs[7].late == ("q", "qn") and points[1].runs[7].kicked == ("n4", "n7")
    assert points[1].runs[1].failed and len(points[1].runs[1].late) == 17


def test_failing_end_is_a_failed_run_on_the_failing_side_of_the_value(pulse_table):
    toward = PULSE.kind.failing - PULSE.kind.passing
    match = search.MATCH * abs(toward)  # ngspice prints six digits
    for point in replay(*pulse_table):
        assert (point.failing - point.value) * toward > 0
        assert any(run.failed and run.separation == pytest.approx(point.failing, abs=match) for run in point.runs)
        assert not any(run.failed for run in point.runs if (point.value - run.separation) * toward > 0)


def test_search_record_keeps_the_failing_end(pulse_table):
    record = search_record({PULSE.name: replay(*pulse_table)})
    assert [point["value_ns"] for point in record[PULSE.name]] == pytest.approx([0.67875, 1.17765625])
    assert [point["failing_ns"] for point in record[PULSE.name]] == pytest.approx([0.64, 1.083203125])


def test_first_point_replays_alone(pulse_table):
    folder, text = pulse_table
    text = text[:text.index("x_1_0 =")] + search.DONE + "\n"
    (point,) = replay(folder, text, count=1)
    assert point.value == pytest.approx(678.75e-12, abs=1e-15)
    with pytest.raises(ConstraintError, match="point 1: runs or value missing"):
        replay(folder, text)


def test_verdict_that_differs_from_ngspice_is_refused(pulse_table):
    folder, _ = pulse_table
    with pytest.raises(ConstraintError, match="point 0 run 6: ngspice says failed, the waveforms say passed"):
        replay(folder, edited("failed_0_6 = 0", "failed_0_6 = 1"))


def test_waveforms_that_fail_where_ngspice_passed_are_refused(pulse_table):
    folder, text = pulse_table
    (folder / "run_1_6").write_text((folder / "run_1_3").read_text())
    with pytest.raises(ConstraintError, match="point 1 run 6: ngspice says passed, the waveforms say failed"):
        replay(folder, text)


# The recorded edges lie within 1 fs of what ngspice printed, so the printed separation is moved
# instead. The shift inside the edge tolerance must also stay inside the bisection's match.
@pytest.mark.parametrize("shift, passed", [(search.SEPARATION_TOLERANCE + 0.1e-12, False),
                                           (-search.SEPARATION_TOLERANCE - 0.1e-12, False),
                                           (0.2e-12, True)])
def test_separation_against_the_edge_tolerance(pulse_table, shift, passed):
    folder, _ = pulse_table
    text = edited("x_0_6 = 7.175E-10", f"x_0_6 = {7.175e-10 + shift:.6e}")
    if passed:
        assert abs(shift) < search.MATCH * abs(PULSE.kind.passing - PULSE.kind.failing)
        assert replay(folder, text)[0].runs[6].separation == pytest.approx(7.175e-10 + shift)
        return
    with pytest.raises(ConstraintError, match="point 0 run 6: the edges lie"):
        replay(folder, text)


def test_missing_wrdata_file_is_refused(pulse_table):
    folder, text = pulse_table
    (folder / "run_1_3").unlink()
    with pytest.raises(ConstraintError, match="run_1_3: cannot be read"):
        replay(folder, text)


def test_search_that_asks_for_more_runs_than_recorded_is_refused(pulse_table):
    folder, _ = pulse_table
    (folder / "run_1_7").unlink()
    text = edited("x_1_7 = 1.0832E-09\nfailed_1_7 = 1\n", "")
    with pytest.raises(ConstraintError, match="point 1: the search asks for more runs than ngspice made"):
        replay(folder, text)


def test_search_that_asks_for_fewer_runs_than_recorded_is_refused(pulse_table):
    folder, _ = pulse_table
    (folder / "run_1_8").write_text((folder / "run_1_7").read_text())
    text = edited("failed_1_7 = 1\n", "failed_1_7 = 1\nx_1_8 = 1.0832E-09\nfailed_1_8 = 1\n")
    with pytest.raises(ConstraintError, match="point 1: ngspice made 1 runs more than the search asks for"):
        replay(folder, text)


# runs 2 and 4 of point 0 both pass, so only the separation gives the swap away
def test_run_that_differs_from_the_asked_separation_is_refused(pulse_table):
    folder, _ = pulse_table
    (folder / "run_0_4").write_text((folder / "run_0_2").read_text())
    text = edited("x_0_4 = 9.5E-10", "x_0_4 = 1.26E-09")
    with pytest.raises(ConstraintError, match="point 0: the search asks for 950.000 ps, ngspice ran 1260.000 ps"):
        replay(folder, text)


def test_printed_value_that_differs_from_the_replay_is_refused(pulse_table):
    folder, _ = pulse_table
    with pytest.raises(ConstraintError, match="point 1: ngspice ends at"):
        replay(folder, edited("value_1 = 1.17766E-09", "value_1 = 1.36656E-09"))


# DECK
def test_deck_writes_the_vectors_that_the_replay_reads():
    for table in search.TABLES:
        deck = search.deck(LATCH, TYP, "/x/kapri_hqlat_1.spice", table)
        vectors = " ".join(vector_names(table))
        assert f".save {vectors}\n" in deck
        assert deck.count(f"wrdata run_{len(table.points()) - 1}_$&k {vectors}\n") == 1
        assert deck.count("* point ") == len(table.points())
        assert deck.rstrip().endswith(f"echo {search.DONE}\n.endc\n.end")


def test_deck_runs_only_the_first_points_asked_for():
    deck = search.deck(LATCH, TYP, "/x/kapri_hqlat_1.spice", TABLES["setup_falling_rise"], count=1)
    assert deck.count("* point ") == 1 and "let seeded = 1" not in deck


# WORST PICKS
def test_time_step_follows_the_faster_of_the_two_ramps_in_either_order():
    deck = search.deck(LATCH, TYP, "/x/kapri_hqlat_1.spice", TABLES["hold_falling_rise"])
    steps = [float(line.split("=")[1]) for line in deck.splitlines() if line.startswith("let tstep = ")]
    fast = 1e-12 + ramp_time(0.0186) / 200
    # the first is made in the constant plot, then points (0, 0), (0, 1), (1, 1) and (1, 0) as (D slew, CLK slew)
    assert steps == pytest.approx([0.0, fast, fast, 5e-12, fast], rel=1e-5)


@pytest.mark.parametrize("passing, failing", [(0.5e-9, -2.5e-9), (-2.5e-9, 0.5e-9)])
def test_seed_is_clipped_to_the_lower_and_upper_bound_in_either_order(passing, failing):
    table = search.Table(search.Kind("hold_falling", passing, failing), "rise")
    lines = [line.strip() for line in search.search_lines(table, 1, "v(y)", [], VDD, seeded=True)]
    assert "if s lt -2.5e-09" in lines and "if s gt 5e-10" in lines


@pytest.mark.parametrize("passing, failing", [(0.5e-9, -2.5e-9), (-2.5e-9, 0.5e-9)])
def test_reference_time_leaves_room_for_the_most_negative_separation(passing, failing):
    kind = search.Kind("hold_falling", passing, failing)
    start = search.reference_time(kind, 0.0, 0.0)
    assert start == pytest.approx(search.START + 2.5e-9)
    assert search.reference_time(search.KINDS["setup_falling"], 0.0, 0.0) == pytest.approx(search.START)
    assert search.reference_time(search.KINDS["min_pulse_width"], 2e-10, 4e-10) == pytest.approx(search.START + 3e-10)
