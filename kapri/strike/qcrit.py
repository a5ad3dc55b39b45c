"""Critical charge: for each node, the least strike charge that takes it across VDD/2."""

import math
from dataclasses import dataclass

from kapri.spice import SpiceError, measured

from .cells import RAIL_LIMIT, Cell, Hold, number, probe
from .deck import STEP, Target, rest_lines, strike_lines
from .pulse import Pulse, charge_problems

# SEARCH
# Geometric bisection between LOW and HIGH. After STEPS runs the bracket is
# (HIGH / LOW) ** (1 / 2 ** STEPS) wide, 2.2% for these numbers. No run is
# spent on the ends: a search that never crossed, or crossed every time, is
# undecided and fails. A bisection can't see a node that crosses at a low
# charge and not at a higher one, and assumes none does.
LOW = 1.0  # fC
HIGH = 256.0  # fC
STEPS = 8

STRIKE = 20e-12  # strike start after the saved state
CROSS_WINDOW = 200e-12  # after the strike start, for the node's crossing
LOST_AFTER = 2e-9  # after the strike start, the output is judged from here
LOST_WINDOW = 1e-9  # for this long
MAX_STEP = 20e-12
TOLERANCE = 1e-4  # relative, between a charge the deck printed and the one the replay computes
TIE = 1e-5  # V, a level this close to its threshold is taken as the deck judged it
DONE = "qcrit done"

CROSS = "cross"  # the struck node passes VDD/2
LOST = "lost"  # the output leaves its rail by more than RAIL_LIMIT of VDD in the judged window


@dataclass(frozen=True)
class Search:
    node: str
    level: int  # held level of the node
    criterion: str = CROSS
    low: float = LOW
    high: float = HIGH
    steps: int = STEPS

    def __post_init__(self):
        if self.criterion not in (CROSS, LOST):
            raise SpiceError(f"unknown criterion {self.criterion}")
        if not (0 < self.low < self.high) or self.steps < 1:
            raise SpiceError(f"search from {self.low} to {self.high} fC in {self.steps} steps is not usable")


def stop_time(searches) -> float:
    if any(search.criterion == LOST for search in searches):
        return STRIKE + LOST_AFTER + LOST_WINDOW
    return STRIKE + CROSS_WINDOW


def names(index: int, search: Search) -> list[str]:
    found = []
    for run in range(search.steps):
        found += [f"s{index}_asked{run}", f"s{index}_charge{run}", f"s{index}_rest{run}"]
        if search.criterion == CROSS:
            found.append(f"s{index}_level{run}")
        else:
            found += [f"s{index}_low{run}", f"s{index}_high{run}"]
    return found


def control(cell: Cell, searches: tuple, vdd: float, output_level: int) -> list[str]:
    """The bisections, one search after another, each on its own source; output_level is the stored value."""
    stop = number(stop_time(searches))
    judged = number(STRIKE + LOST_AFTER)
    half = number(vdd / 2)
    watched = {probe(cell, search.node) for search in searches} | {f"v({cell.output})"}
    lines = [".control", "save " + " ".join(sorted(watched)) + " " + " ".join(f"i(v{k})" for k in range(len(searches)))]
    lines += ["let low = 0", "let high = 0", "let charge = 0", "let level = 0", "let crossed = 0", "let run = 0"]
    for index, search in enumerate(searches):
        node = probe(cell, search.node)
        lines += [
            f"* {search.node} holds {search.level}, {search.criterion}",
            f"let low = {number(search.low)}",
            f"let high = {number(search.high)}",
            "let run = 0",
            f"while run lt {search.steps}",
            "  let charge = sqrt(low * high)",
            f"  alter @g{index}[gain] = $&charge",
            f"  tran {number(STEP)} {stop} 0 {number(MAX_STEP)}",
            f"  echo \"s{index}_asked$&run = $&charge\"",
            f"  meas tran s{index}_charge$&run integ i(v{index}) from=0 to={stop}",
        ]
        lines += rest_lines(f"s{index}_rest$&run", [k for k in range(len(searches)) if k != index], stop, "  ")
        if search.criterion == CROSS:
            extreme = "min" if search.level else "max"
            lines += [
                f"  meas tran s{index}_level$&run {extreme} {node} from={number(STRIKE)} to={stop}",
                f"  let level = s{index}_level$&run",
                f"  let crossed = level {'lt' if search.level else 'gt'} {half}",
            ]
        else:
            output = f"v({cell.output})"
            lines += [
                f"  meas tran s{index}_low$&run min {output} from={judged} to={stop}",
                f"  meas tran s{index}_high$&run max {output} from={judged} to={stop}",
            ]
            if output_level:
                lines += [f"  let level = s{index}_low$&run", f"  let crossed = level lt {number((1 - RAIL_LIMIT) * vdd)}"]
            else:
                lines += [f"  let level = s{index}_high$&run", f"  let crossed = level gt {number(RAIL_LIMIT * vdd)}"]
        lines += [
            "  if crossed",
            "    let high = charge",
            "  else",
            "    let low = charge",
            "  end",
            "  let run = run + 1",
            "end",
            f"alter @g{index}[gain] = 0",
        ]
    return lines + [f"echo {DONE}", ".endc", ".end"]


def deck(cell: Cell, hold: Hold, searches: tuple, lines: list, pulse: Pulse, vdd: float) -> str:
    targets = tuple(Target(search.node, search.level) for search in searches)
    body = control(cell, searches, vdd, hold.stored)
    return "\n".join(lines + strike_lines(cell, targets, pulse, STRIKE) + body) + "\n"


def measurement_names(searches: tuple) -> tuple:
    return tuple(name for index, search in enumerate(searches) for name in names(index, search))


# REPLAY
@dataclass(frozen=True)
class Result:
    search: Search
    least: float | None  # least charge that crossed, fC; for LOST, None where no charge up to HIGH lost the state
    greatest_held: float | None  # greatest charge that did not
    runs: tuple  # (charge asked, delivered, crossed)
    problems: tuple


def crossed(search: Search, values: dict, index: int, run: int, vdd: float, output_level: int) -> tuple[bool, float]:
    """Whether a run crossed, and how far its level was from the threshold, V."""
    if search.criterion == CROSS:
        level = measured(values, f"s{index}_level{run}")
        threshold = vdd / 2
        went = level < threshold if search.level else level > threshold
    elif output_level:
        level = measured(values, f"s{index}_low{run}")
        threshold = (1 - RAIL_LIMIT) * vdd
        went = level < threshold
    else:
        level = measured(values, f"s{index}_high{run}")
        threshold = RAIL_LIMIT * vdd
        went = level > threshold
    return went, abs(level - threshold)


def replay(search: Search, values: dict, index: int, vdd: float, output_level: int = 1) -> Result:
    """Repeat the deck's bisection from what it printed, check each charge, and give the bracket.

    A level that the printed digits put within TIE of the threshold may have been judged either way by the
    deck, so the replay follows the charge that the deck struck next.
    """
    low, high = search.low, search.high
    runs, problems = [], []
    for run in range(search.steps):
        planned = math.sqrt(low * high)
        asked = measured(values, f"s{index}_asked{run}")
        if abs(asked - planned) > TOLERANCE * planned:
            raise SpiceError(f"{search.node}: run {run} struck {asked:g} fC where the search gives {planned:g} fC")
        delivered = measured(values, f"s{index}_charge{run}") / 1e-15
        rest = measured(values, f"s{index}_rest{run}") / 1e-15
        problems += [f"run {run}: {problem}" for problem in charge_problems({"": delivered}, asked, rest)]
        went, margin = crossed(search, values, index, run, vdd, output_level)
        if margin < TIE and run + 1 < search.steps:
            following = measured(values, f"s{index}_asked{run + 1}")
            if_crossed, if_held = math.sqrt(low * planned), math.sqrt(planned * high)
            went = abs(following - if_crossed) < abs(following - if_held)
        runs.append((asked, delivered, went))
        if went:
            high = planned
        else:
            low = planned
    crossing = [charge for charge, _, went in runs if went]
    holding = [charge for charge, _, went in runs if not went]
    least = min(crossing) if crossing else None
    greatest = max(holding) if holding else None
    if least is None and search.criterion == CROSS:
        problems.append(f"no crossing up to {runs[-1][0]:.4g} fC, the search was not bracketed below {search.high:g} fC")
    if greatest is None:
        problems.append(f"a crossing at {runs[-1][0]:.4g} fC, the search was not bracketed above {search.low:g} fC")
    return Result(search, least, greatest, tuple(runs), tuple(problems))


def least_of(results) -> tuple[float, Result] | None:
    """Least critical charge over results with one, and the result that gave it."""
    found = None
    for result in results:
        if result.least is not None and (found is None or result.least < found[0]):
            found = (result.least, result)
    return found


def greatest_of(results) -> tuple[float, Result] | None:
    found = None
    for result in results:
        if result.least is not None and (found is None or result.least > found[0]):
            found = (result.least, result)
    return found
