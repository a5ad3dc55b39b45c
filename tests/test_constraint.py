import pytest

from kapri.characterise.constraint import (LIMIT, NODE_FALLBACK, ConstraintError, bisect, read_vectors, read_wrdata,
                                          settle)

VDD = 1.2
TRANSITIONS = [(0.0, VDD), (VDD, 0.0)]  # rising and falling output


def waveform(fractions, old, new, period=1e-10):
    """Samples at a fixed period, each given as the fraction of the way from old to new."""
    times = [index * period for index in range(len(fractions))]
    return times, [old + fraction * (new - old) for fraction in fractions]


# SETTLING
@pytest.mark.parametrize("old, new", TRANSITIONS)
def test_output_that_follows_d_and_falls_back_fails(old, new):
    glitch = settle(*waveform([0, 0.5, 0.95, 1, 0.6, 0.2, 0], old, new), old, new)
    assert not glitch.passed
    assert glitch.arrival is not None
    assert glitch.excursion == pytest.approx(1)

    held = settle(*waveform([0, 0.5, 0.95, 1, 1, 1, 1], old, new), old, new)
    assert held.passed
    assert held.excursion == pytest.approx(0.05)  # the arrival sample itself


@pytest.mark.parametrize("old, new", TRANSITIONS)
@pytest.mark.parametrize("low, passed", [(0.895, False), (0.905, True)])
def test_fall_back_just_past_and_just_inside_the_limit(old, new, low, passed):
    result = settle(*waveform([0, 1, 1, low, 1, 1], old, new), old, new)
    assert result.passed is passed
    assert result.excursion == pytest.approx(1 - low)


@pytest.mark.parametrize("old, new", TRANSITIONS)
@pytest.mark.parametrize("end, passed", [(0.895, False), (0.905, True)])
def test_arrival_just_short_of_and_just_past_the_limit(old, new, end, passed):
    result = settle(*waveform([0, 0.5, 0.8, end, end], old, new), old, new)
    assert result.passed is passed
    assert (result.arrival is not None) is passed


def test_arrival_is_interpolated_between_samples():
    result = settle(*waveform([0, 0.8, 1], 0.0, VDD), 0.0, VDD)
    assert result.arrival == pytest.approx(1.5e-10)


@pytest.mark.parametrize("old, new", TRANSITIONS)
def test_glitch_before_the_start_time_is_ignored(old, new):
    samples = waveform([0, 1, 0.3, 0, 0.5, 1, 1], old, new)
    assert not settle(*samples, old, new).passed
    assert settle(*samples, old, new, start=3e-10).passed


@pytest.mark.parametrize("old, new", TRANSITIONS)
@pytest.mark.parametrize("dips, worst", [((0.88, 0.92), 0.12), ((0.92, 0.88), 0.12),
                                         ((0.95, 0.93), 0.07), ((0.93, 0.95), 0.07)])
def test_worst_of_two_dips_is_reported(old, new, dips, worst):
    result = settle(*waveform([0, 1, dips[0], 1, dips[1], 1], old, new), old, new)
    assert result.excursion == pytest.approx(worst)
    assert result.passed is (worst < 0.1)


# STORAGE NODE FALL-BACK
@pytest.mark.parametrize("fallback", [0.0, 0.099, 0.501, 1.0, -0.5, float("nan")])
def test_fall_back_limit_outside_the_output_limit_and_half_the_swing_is_refused(fallback):
    with pytest.raises(ConstraintError, match="fall-back limit"):
        settle(*waveform([0, 1, 1], 0.0, VDD), 0.0, VDD, fallback=fallback)


@pytest.mark.parametrize("fallback", [LIMIT, 0.3, NODE_FALLBACK])
def test_fall_back_limits_from_the_output_limit_to_half_the_swing_are_taken(fallback):
    assert settle(*waveform([0, 1, 1], 0.0, VDD), 0.0, VDD, fallback=fallback).passed


@pytest.mark.parametrize("old, new", TRANSITIONS)
@pytest.mark.parametrize("margin, passed", [(-0.005, False), (0.005, True)])
def test_node_dip_just_past_and_just_inside_the_node_limit(old, new, margin, passed):
    low = 1 - NODE_FALLBACK + margin
    result = settle(*waveform([0, 1, 1, low, 0.95, 1, 1], old, new), old, new, fallback=NODE_FALLBACK)
    assert result.passed is passed
    assert result.excursion == pytest.approx(1 - low)


def test_node_limit_lies_between_the_output_limit_and_half_the_swing():
    assert LIMIT < NODE_FALLBACK < 0.5


@pytest.mark.parametrize("old, new", TRANSITIONS)
@pytest.mark.parametrize("end, passed", [(0.85, False), (0.895, False), (0.905, True)])
def test_node_that_dips_within_its_limit_must_still_end_within_the_output_limit(old, new, end, passed):
    dip = 1 - NODE_FALLBACK + 0.05
    result = settle(*waveform([0, 1, dip, 0.8, end], old, new), old, new, fallback=NODE_FALLBACK)
    assert result.passed is passed
    assert result.excursion == pytest.approx(1 - dip)
    if not passed:
        assert result.reason.startswith("ends ")


@pytest.mark.parametrize("old, new", TRANSITIONS)
@pytest.mark.parametrize("peaks", [(0.7, 0.85), (0.85, 0.7)])
def test_closest_approach_is_the_higher_of_two_peaks(old, new, peaks):
    result = settle(*waveform([0, peaks[0], 0.2, peaks[1], 0.1], old, new), old, new, fallback=NODE_FALLBACK)
    assert not result.passed and result.arrival is None
    assert result.excursion == pytest.approx(0.15)


@pytest.mark.parametrize("times, values, old, new", [
    ([0, 1e-10], [0.0], 0.0, VDD),
    ([0], [0.0, VDD], 0.0, VDD),
    ([0], [0.0], 0.0, VDD),
    ([0, 1e-10, 1e-10], [0.0, 0.6, VDD], 0.0, VDD),
    ([0, 2e-10, 1e-10], [0.0, 0.6, VDD], 0.0, VDD),
    ([0, 1e-10], [0.0, float("nan")], 0.0, VDD),
    ([0, float("inf")], [0.0, VDD], 0.0, VDD),
    ([0, 1e-10], [0.0, VDD], VDD, VDD),
])
def test_garbled_waveforms_are_refused(times, values, old, new):
    with pytest.raises(ConstraintError):
        settle(times, values, old, new)


def test_start_after_the_last_sample_is_refused():
    with pytest.raises(ConstraintError):
        settle(*waveform([0, 1], 0.0, VDD), 0.0, VDD, start=1e-9)


# WRDATA FILES
def test_wrdata_columns(tmp_path):
    path = tmp_path / "q.data"
    path.write_text(" 0.00000000e+00  0.00000000e+00  0.00000000e+00  1.20000000e+00\n"
                    " 1.00000000e-10  1.10000000e+00  1.00000000e-10  1.00000000e-01\n")
    assert read_wrdata(path) == ([0.0, 1e-10], [0.0, 1.1])
    assert read_wrdata(path, vector=1) == ([0.0, 1e-10], [1.2, 0.1])
    with pytest.raises(ConstraintError):
        read_wrdata(path, vector=2)
    with pytest.raises(ConstraintError):
        read_wrdata(path, vector=-1)


def test_every_vector_of_a_wrdata_file(tmp_path):
    path = tmp_path / "run"
    path.write_text(" 0.0 0.0 0.0 1.2 0.0 0.6\n 1.0e-10 1.1 1.0e-10 0.1 1.0e-10 0.5\n")
    assert read_vectors(path, 3) == ([0.0, 1e-10], [[0.0, 1.1], [1.2, 0.1], [0.6, 0.5]])
    with pytest.raises(ConstraintError, match="6 columns, not 4"):
        read_vectors(path, 2)
    with pytest.raises(ConstraintError, match="0 vectors"):
        read_vectors(path, 0)


def test_vectors_on_different_times_are_refused(tmp_path):
    path = tmp_path / "run"
    path.write_text(" 0.0 0.0 0.0 1.2\n 1.0e-10 1.1 2.0e-10 0.1\n")
    with pytest.raises(ConstraintError, match="times differ"):
        read_vectors(path, 2)


@pytest.mark.parametrize("text", [
    "",
    "\n \n",
    " 0.0 0.0\n 1.0e-10 1.1\n 2.0e-1",
    " 0.0 0.0\n 1.0e-10\n",
    " 0.0 0.0\n 1.0e-10 1.1 1.0e-10\n",
    " time v(q)\n 0.0 0.0\n",
    " 0.0 0.0\n Error: no such vector\n",
    " 0.0 0.0\n 1.0e-10 nan\n",
])
def test_broken_wrdata_files_are_refused(tmp_path, text):
    path = tmp_path / "q.data"
    path.write_text(text)
    with pytest.raises(ConstraintError):
        read_wrdata(path)


def test_missing_wrdata_file_is_refused(tmp_path):
    with pytest.raises(ConstraintError):
        read_wrdata(tmp_path / "absent.data")


# BISECTION
class Counted:
    def __init__(self, passes):
        self.passes, self.calls = passes, 0

    def __call__(self, x):
        self.calls += 1
        return self.passes(x)


def above(x):
    return x >= 0.36


def below(x):
    return x <= 0.64


# one search the mirror image of the other, with the seed 0.01 on the failing side
SEARCHES = [(above, 1.0, 0.0, 0.36, 0.35), (below, 0.0, 1.0, 0.64, 0.65)]


@pytest.mark.parametrize("passes, passing, failing, threshold, near", SEARCHES)
@pytest.mark.parametrize("steps", range(1, 7))
def test_threshold_found_within_the_step_resolution(passes, passing, failing, threshold, near, steps):
    evaluate = Counted(passes)
    value, evaluations = bisect(evaluate, passing, failing, steps=steps)
    assert passes(value)
    assert abs(value - threshold) <= 1 / 2 ** steps
    assert evaluate.calls == len(evaluations) <= steps + 2
    assert [x for x, _ in evaluations[:2]] == [passing, failing]


@pytest.mark.parametrize("steps", [0, 7])
def test_step_count_outside_one_to_six_is_refused(steps):
    evaluate = Counted(above)
    with pytest.raises(ConstraintError):
        bisect(evaluate, 1.0, 0.0, steps=steps)
    assert evaluate.calls == 0


@pytest.mark.parametrize("passing, failing", [(1.0, 0.5), (0.2, 0.0), (0.0, 1.0), (0.5, 0.5)])
def test_bounds_that_do_not_bracket_are_refused(passing, failing):
    with pytest.raises(ConstraintError):
        bisect(above, passing, failing)


@pytest.mark.parametrize("passes, passing, failing, threshold, near", SEARCHES)
def test_seed_near_the_threshold_gives_a_tighter_answer(passes, passing, failing, threshold, near):
    plain, seeded = Counted(passes), Counted(passes)
    plain_value, _ = bisect(plain, passing, failing)
    seeded_value, _ = bisect(seeded, passing, failing, seed=near)
    assert passes(seeded_value)
    assert abs(seeded_value - threshold) < abs(plain_value - threshold)
    assert abs(seeded_value - threshold) <= 1 / 2 ** 7
    assert seeded.calls == plain.calls == 8


@pytest.mark.parametrize("passes, passing, failing, threshold, near", SEARCHES)
@pytest.mark.parametrize("seed", [0.9, 0.02, 5.0, -5.0])
def test_wrong_seed_still_finds_the_threshold(passes, passing, failing, threshold, near, seed):
    evaluate = Counted(passes)
    value, _ = bisect(evaluate, passing, failing, seed=seed)
    assert passes(value)
    assert abs(value - threshold) <= 1 / 2 ** 4
    assert evaluate.calls <= 8
