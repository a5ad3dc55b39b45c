import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, NamedTuple, Optional, Sequence

# A latch output near the clock edge can follow D through the input gate, reach the new level and
# then fall back when the storage core takes over. A final-value test would accept that point.
# The output must arrive within LIMIT of the swing and stay there until the end of the run.
LIMIT = 0.1  # fraction of the swing
# A storage node of a holding latch takes a kick of up to 18% of the swing from the edges of CLK
# and D through the gate overlaps of its clock-gated and transmission-gate devices, at any
# separation of the two. It must arrive within LIMIT, fall back no more than NODE_FALLBACK and
# end within LIMIT. A dip past it is wrong data half written through a gate that was still open.
NODE_FALLBACK = 0.25
MAX_STEPS = 6
SEED_BRACKET = 1 / 8  # of the full interval, either side of the seed


class ConstraintError(ValueError):
    pass


# SETTLING
@dataclass(frozen=True)
class Settling:
    passed: bool
    arrival: Optional[float]  # s, where the output first comes within LIMIT of the new level
    excursion: float  # worst shortfall from the new level from arrival on, or at the closest approach
    reason: str


def check_waveform(times, values, old, new):
    if len(times) != len(values):
        raise ConstraintError(f"{len(times)} times but {len(values)} values")
    if len(times) < 2:
        raise ConstraintError(f"a waveform needs two samples or more, not {len(times)}")
    if not all(math.isfinite(number) for number in (*times, *values, old, new)):
        raise ConstraintError("waveform or levels hold NaN or infinite values")
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise ConstraintError(f"time does not increase at sample {index} ({times[index]} s)")
    if old == new:
        raise ConstraintError(f"old and new level are both {old} V")


def settle(times: Sequence[float], values: Sequence[float], old: float, new: float,
           start: Optional[float] = None, fallback: float = LIMIT) -> Settling:
    """Whether a waveform arrives within LIMIT of its new level and never falls back more than fallback.

    With the default fallback it must stay within LIMIT of the new level from its arrival on. A larger
    fallback (an inner node's, at most half the swing) lets it dip that far, and it must still end
    within LIMIT of the new level.
    """
    times, values = [float(time) for time in times], [float(value) for value in values]
    check_waveform(times, values, float(old), float(new))
    if not LIMIT <= fallback <= 0.5:
        raise ConstraintError(f"a fall-back limit must lie between {LIMIT} and 0.5 of the swing, not {fallback}")
    first = 0
    if start is not None:
        first = next((index for index, time in enumerate(times) if time >= start), None)
        if first is None:
            raise ConstraintError(f"no sample at or after the start time {start} s")

    # progress from the old level (0) to the new one (1)
    progress = [(value - old) / (new - old) for value in values]
    arrived = next((index for index in range(first, len(times)) if progress[index] >= 1 - LIMIT), None)
    if arrived is None:
        closest = 1 - max(progress[first:])
        reason = f"never within {LIMIT:.0%} of {new} V, closest {closest:.1%} of the swing short"
        return Settling(False, None, closest, reason)

    arrival = times[arrived]
    if arrived > first:
        before = arrived - 1
        share = (1 - LIMIT - progress[before]) / (progress[arrived] - progress[before])
        arrival = times[before] + share * (times[arrived] - times[before])

    worst = min(range(arrived, len(times)), key=lambda index: progress[index])
    excursion = max(0.0, 1 - progress[worst])
    if excursion > fallback:
        return Settling(False, arrival, excursion,
                        f"falls back {excursion:.1%} of the swing toward {old} V at {times[worst]:.4g} s")
    if 1 - progress[-1] > LIMIT:
        return Settling(False, arrival, excursion,
                        f"ends {1 - progress[-1]:.1%} of the swing short of {new} V")
    return Settling(True, arrival, excursion, f"settles at {arrival:.4g} s")


# WRDATA FILES
def wrdata_text(path: Path) -> str:
    """The text of an ngspice wrdata file, refused where it is missing, empty or cut short."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ConstraintError(f"{path}: cannot be read ({error.strerror})") from None
    if not text.strip():
        raise ConstraintError(f"{path}: no data")

    # ngspice ends every row with a newline, and a file without one at the end was cut short
    if not text.endswith("\n"):
        raise ConstraintError(f"{path}: last line is incomplete")
    return text


def read_vectors(path, count: int) -> tuple[list[float], list[list[float]]]:
    """The time and every vector of an ngspice wrdata file, which holds a time, value pair per vector.

    The decks must set neither wr_vecnames nor wr_singlescale, because the header line and the
    shared time column they give are refused. Every vector's time column must be the first one's.
    """
    path = Path(path)
    if count < 1:
        raise ConstraintError(f"{count} vectors cannot be read")
    text = wrdata_text(path)

    times, vectors = [], [[] for _ in range(count)]
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise ConstraintError(f"{path}, line {number}: not numeric: {line.strip()[:60]}") from None
        if len(fields) != 2 * count:
            raise ConstraintError(f"{path}, line {number}: {len(fields)} columns, not {2 * count}")
        if not all(math.isfinite(value) for value in numbers):
            raise ConstraintError(f"{path}, line {number}: NaN or infinite value")
        if any(numbers[2 * index] != numbers[0] for index in range(count)):
            raise ConstraintError(f"{path}, line {number}: the vectors' times differ")
        times.append(numbers[0])
        for index in range(count):
            vectors[index].append(numbers[2 * index + 1])
    return times, vectors


def read_wrdata(path, vector: int = 0) -> tuple[list[float], list[float]]:
    """Time and value of one vector in an ngspice wrdata file (see read_vectors)."""
    path = Path(path)
    if vector < 0:
        raise ConstraintError(f"vector {vector} does not exist")
    first = next(line.split() for line in wrdata_text(path).splitlines() if line.strip())
    if len(first) % 2 or 2 * vector + 2 > len(first):
        raise ConstraintError(f"{path}: {len(first)} columns hold no vector {vector}")
    times, vectors = read_vectors(path, len(first) // 2)
    return times, vectors[vector]


# BISECTION
class Search(NamedTuple):
    value: float  # tightest passing point
    evaluations: list  # (x, passed) in call order


def bisect(evaluate: Callable[[float], bool], passing: float, failing: float, steps: int = MAX_STEPS,
           seed: Optional[float] = None) -> Search:
    # a full search calls evaluate at most steps + 2 times, the two bound checks included
    if not isinstance(steps, int) or not 1 <= steps <= MAX_STEPS:
        raise ConstraintError(f"steps must be 1 to {MAX_STEPS}, not {steps}")
    if not all(math.isfinite(bound) for bound in (passing, failing)) or passing == failing:
        raise ConstraintError(f"bounds {passing} and {failing} do not make an interval")
    if seed is not None and not math.isfinite(seed):
        raise ConstraintError(f"seed {seed} is not a number")
    evaluations = []
    bracket = [passing, failing]  # passing and failing end

    def probe(x):
        passed = bool(evaluate(x))
        evaluations.append((x, passed))
        return passed

    def narrow(x):
        passed = probe(x)
        bracket[0 if passed else 1] = x
        return passed

    def inside(x):
        return min(bracket) < x < max(bracket)

    # bound checks
    if not probe(passing):
        raise ConstraintError(f"the passing bound {passing} fails")
    if probe(failing):
        raise ConstraintError(f"the failing bound {failing} passes")

    # The seed is tried first, then the edge of its bracket on the side where the change must lie.
    # A seed beyond the bounds is clipped and not simulated. Every answer narrows the bracket, and
    # after a wrong seed the halving below finishes on what remains of the full interval.
    remaining = steps
    if seed is not None:
        seed = min(max(seed, min(passing, failing)), max(passing, failing))
        if inside(seed):
            passed = narrow(seed)
            remaining -= 1
        else:
            passed = seed == passing
        toward_failing = 1 if failing > passing else -1
        reach = SEED_BRACKET * abs(failing - passing)
        edge = seed + toward_failing * reach if passed else seed - toward_failing * reach
        if remaining and inside(edge):
            narrow(edge)
            remaining -= 1

    # halving
    for _ in range(remaining):
        narrow((bracket[0] + bracket[1]) / 2)
    return Search(bracket[0], evaluations)
