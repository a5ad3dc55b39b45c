# The bisection runs inside ngspice, so that a table is one process, and the
# replay here judges every run's waveforms again and repeats the bisection. A
# search that the two do not agree on stops the characterisation.

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

from .. import spice
from . import constraint
from .cells import CONSTRAINT_SLEWS, LOADS
from .constraint import ConstraintError
from .decks import OPTIONS, START, Copy, level, number, ramp_time

DONE = "search done"
WINDOW = 1e-9  # after the later edge has ended, to the end of the run
# A run only has to land on the right side of two thresholds, so the searches
# take a longer largest time step than the delay decks. With the 1 ns window
# that left the first two setup points of the typical corner where the delay
# decks' step and a 2 ns window put them, at 44% of the CPU time.
MAX_STEP = 20e-12
STEPS = constraint.MAX_STEPS
# a separation read back from the waveforms may differ from the asked one by this much
SEPARATION_TOLERANCE = 0.5e-12
MATCH = 1e-4  # of the bound interval, between a separation that ngspice printed and the replay's


# SEARCHES
@dataclass(frozen=True)
class Kind:
    name: str  # Liberty timing_type
    passing: float  # s, a separation at which the cell must capture
    failing: float  # s, one at which it must not
    first: Optional[tuple] = None  # narrower (passing, failing) of the first point, which has no seed

    def bounds(self, index: int):
        """(passing, failing) of a table's point, as the deck prints them."""
        passing, failing = self.first if self.first and index == 0 else (self.passing, self.failing)
        return float(number(passing)), float(number(failing))


# Setup: D's edge, then CLK falls sep later. Hold: CLK falls, then D's edge sep
# later. Pulse: CLK rises and falls sep later, with D at the new value from the
# start. Separations run from 50% to 50%.
KINDS = {
    kind.name: kind
    for kind in (
        Kind("setup_falling", 2.5e-9, 0.0),
        # A hold at the fastest slews is about -0.06 to -0.2 ns, and the whole
        # range would leave a bracket of 31 ps, beyond the 30% of it that
        # signoff's arcs check allows.
        Kind("hold_falling", 0.5e-9, -1.5e-9, first=(0.2e-9, -0.5e-9)),
        Kind("min_pulse_width", 2.5e-9, 0.02e-9),
    )
}


@dataclass(frozen=True)
class Table:
    kind: Kind
    edge: str  # of D for setup and hold (Liberty's rise or fall constraint); the data written for a pulse
    q_only: bool = False  # judge Q alone, as an output-only definition would, for the constraint study

    @property
    def captured(self) -> int:
        """The data value that the latch must hold at the end of a passing run."""
        if self.kind.name == "setup_falling":
            return int(self.edge == "rise")
        if self.kind.name == "hold_falling":
            return int(self.edge == "fall")  # D moves away from the captured value after the edge
        return int(self.edge == "rise")

    @property
    def name(self) -> str:
        return f"{self.kind.name}_{self.edge}"

    def points(self):
        """(D slew index, CLK slew index) in an order in which each point neighbours the one before."""
        if self.kind.name == "min_pulse_width":
            return [(None, j) for j in range(len(CONSTRAINT_SLEWS))]
        return [(0, 0), (0, 1), (1, 1), (1, 0)]

    def start(self) -> dict:
        """Inputs and Q at the start of a run."""
        old = 1 - self.captured
        if self.kind.name == "setup_falling":
            return {"D": old, "CLK": 1, "Y": old}
        if self.kind.name == "hold_falling":
            return {"D": self.captured, "CLK": 1, "Y": self.captured}
        return {"D": self.captured, "CLK": 0, "Y": old}


TABLES = [Table(KINDS[name], edge) for name in KINDS for edge in ("rise", "fall")]


def judged(cell, captured: int, q_only: bool = False):
    """(vector, old level, new level, fall-back limit) of Q and every storage node, levels as 0 or 1."""
    nets = [("v(y)", 1 - captured, captured, constraint.LIMIT)]
    for net, with_one in () if q_only else cell.storage:
        new = with_one if captured else 1 - with_one
        nets.append((f"v(xdut.{net})", 1 - new, new, constraint.NODE_FALLBACK))
    return nets


def reference_time(kind: Kind, ramp_d: float, ramp_c: float) -> float:
    """50% time of the first edge named in the kind, late enough for the most negative separation."""
    early = max(0.0, -min(kind.passing, kind.failing))
    return START + ramp_d / 2 + ramp_c / 2 + early


# DECK
def source_lines(table: Table):
    """D and CLK, from the parameters tref, sep, rd and rc, and their levels at the start."""
    state = table.start()
    d_old, d_new = level(state["D"]), level(1 - state["D"])
    if table.kind.name == "setup_falling":
        return [
            f"vd d 0 pwl(0 {d_old} {{tref-rd/2}} {d_old} {{tref+rd/2}} {d_new})",
            "vclk clk 0 pwl(0 {vdd} {tref+sep-rc/2} {vdd} {tref+sep+rc/2} 0)",
        ]
    if table.kind.name == "hold_falling":
        return [
            f"vd d 0 pwl(0 {d_old} {{tref+sep-rd/2}} {d_old} {{tref+sep+rd/2}} {d_new})",
            "vclk clk 0 pwl(0 {vdd} {tref-rc/2} {vdd} {tref+rc/2} 0)",
        ]
    # A pulse shorter than its ramp is a triangle that still crosses 50% sep apart.
    return [
        f"vd d 0 {level(state['D'])}",
        ".param top={min(rc,(sep+rc)/2)}",
        "vclk clk 0 pwl(0 0 {tref-rc/2} 0 {tref-rc/2+top} {vdd*top/rc} "
        "{max(tref+sep+rc/2-top,tref-rc/2+top+1e-15)} {vdd*top/rc} {tref+sep+rc/2} 0)",
    ]


def stop_expression(table: Table) -> tuple:
    """The end of a run, in the control language, from x (the separation) and the point's ramps."""
    if table.kind.name == "setup_falling":
        return f"tref + rc/2 + x + {number(WINDOW)}", "tref + rd/2"
    if table.kind.name == "hold_falling":
        return f"tref + rd/2 + x + {number(WINDOW)}", "tref + rc/2"
    return f"tref + rc/2 + x + {number(WINDOW)}", "tref + rc/2"


def evaluate_lines(nets, vdd):
    """failed = 1 unless every net passes constraint.settle with its fall-back limit.

    first is the first sample within LIMIT of the new level (n where there is none), and
    lastout the last sample beyond the fall-back limit (-1 where there is none).
    """
    lines = ["let failed = 0"]
    for vector, old, new, fallback in nets:
        arrive = old + (1 - constraint.LIMIT) * (new - old)
        keep = old + (1 - fallback) * (new - old)
        sign = "ge" if new > old else "le"
        lines += [
            f"let arrived = {vector} {sign} {number(arrive * vdd)}",
            f"let kept = {vector} {sign} {number(keep * vdd)}",
            "let n = length(arrived)",
            "let idx = vector(n)",
            "let first = vecmin(arrived * idx + (1 - arrived) * n)",
            "let lastout = vecmax((1 - kept) * (idx + 1)) - 1",
            "if first gt n - 0.5",
            "  let failed = 1",
            "end",
            "if lastout gt first",
            "  let failed = 1",
            "end",
            "if arrived[n-1] lt 0.5",
            "  let failed = 1",
            "end",
        ]
    return lines


def inside_lines(name):
    """ins = 1 where name lies strictly inside the bracket bp, bf."""
    return [
        "let blo = bp",
        "let bhi = bf",
        "if bf lt bp",
        "  let blo = bf",
        "  let bhi = bp",
        "end",
        "let ins = 0",
        f"if {name} gt blo",
        f"  if {name} lt bhi",
        "    let ins = 1",
        "  end",
        "end",
    ]


def search_lines(table: Table, index: int, vectors: str, nets, vdd, seeded: bool):
    passing, failing = table.kind.bounds(index)
    low, high = min(passing, failing), max(passing, failing)
    toward = 1 if failing > passing else -1
    reach = constraint.SEED_BRACKET * abs(failing - passing)
    later, earlier = stop_expression(table)
    step_lines = [
        "alterparam sep=$&x",
        "reset",
        f"let stop = {later}",
        f"if {earlier} + {number(WINDOW)} gt stop",
        f"  let stop = {earlier} + {number(WINDOW)}",
        "end",
        "tran $&tstep $&stop 0 $&tmax",
    ]
    lines = [
        f"* point {index}",
        "let seed = bp" if seeded else "let seed = 0",
        f"let seeded = {int(seeded)}",
        f"let bp = {number(passing)}",
        f"let bf = {number(failing)}",
        f"let rem = {STEPS}",
        "let kind = 0",
        f"let x = {number(passing)}",
        "let k = 0",
        "while kind lt 9",
        *("  " + line for line in step_lines),
        *("  " + line for line in evaluate_lines(nets, vdd)),
        f'  echo "x_{index}_$&k = $&x"',
        f'  echo "failed_{index}_$&k = $&failed"',
        f"  wrdata run_{index}_$&k {vectors}",
        "  destroy all",
        "  let k = k + 1",
        "  let passed = 1 - failed",
        # the answer of the run just made
        "  if kind eq 0",
        "    if passed eq 0",
        f'      echo "bound_{index} = 1"',
        "      let kind = 9",
        "    else",
        f"      let x = {number(failing)}",
        "      let kind = 1",
        "    end",
        "  else",
        "    if kind eq 1",
        "      if passed eq 1",
        f'        echo "bound_{index} = 2"',
        "        let kind = 9",
        "      else",
        "        let kind = 5",
        "      end",
        "    else",
        "      if passed eq 1",
        "        let bp = x",
        "      else",
        "        let bf = x",
        "      end",
        "      let rem = rem - 1",
        "      if kind eq 2",
        "        let spassed = passed",
        "        let kind = 6",
        "      else",
        "        let kind = 7",
        "      end",
        "    end",
        "  end",
        # the seed, clipped to the bounds; outside the bracket it is not run
        "  if kind eq 5",
        "    let kind = 7",
        "    if seeded eq 1",
        "      let s = seed",
        f"      if s lt {number(low)}",
        f"        let s = {number(low)}",
        "      end",
        f"      if s gt {number(high)}",
        f"        let s = {number(high)}",
        "      end",
        *("      " + line for line in inside_lines("s")),
        "      if ins eq 1",
        "        let x = s",
        "        let kind = 2",
        "      else",
        "        let spassed = 0",
        f"        if s eq {number(passing)}",
        "          let spassed = 1",
        "        end",
        "        let kind = 6",
        "      end",
        "    end",
        "  end",
        # the edge of the seed's bracket, on the side where the change must lie
        "  if kind eq 6",
        "    let kind = 7",
        "    if spassed eq 1",
        f"      let edge = s + {toward} * {number(reach)}",
        "    else",
        f"      let edge = s - {toward} * {number(reach)}",
        "    end",
        *("    " + line for line in inside_lines("edge")),
        "    if rem gt 0",
        "      if ins eq 1",
        "        let x = edge",
        "        let kind = 3",
        "      end",
        "    end",
        "  end",
        "  if kind eq 7",
        "    if rem gt 0",
        "      let x = (bp + bf) / 2",
        "      let kind = 4",
        "    else",
        "      let kind = 9",
        "    end",
        "  end",
        "end",
        f'echo "value_{index} = $&bp"',
    ]
    return lines


def deck(cell, corner, netlist, table: Table, count=None) -> str:
    """One table of one corner: every point, or the first count, each a bisection."""
    state = table.start()
    dut = Copy("", state)
    nets = judged(cell, table.captured, table.q_only)
    vectors = " ".join(["v(d)", "v(clk)"] + [net[0] for net in judged(cell, table.captured)])
    lines = [
        f"* {table.name} of {cell.name} at {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {number(corner.temp)}",
        f".param vdd={number(corner.vdd)} load={number(LOADS[0] * 1e-12)}",
        ".param sep=0 rd=1e-10 rc=1e-10 tref=1e-9",
        f".include {netlist}",
        OPTIONS,
        f".save {vectors}",
        *[line for line in dut.lines(cell) if not line.startswith(("vd ", "vclk "))],
        *source_lines(table),
        ".control",
        "set noaskquit",
        # every vector that outlives a run is made here, in the constant plot
        *[f"let {name} = 0" for name in ("x", "k", "kind", "bp", "bf", "rem", "seed", "seeded", "failed", "passed",
                                          "spassed", "s", "edge", "ins", "blo", "bhi", "stop", "n", "tstep", "tmax",
                                          "tref", "rd", "rc")],
    ]
    for index, (i, j) in enumerate(table.points()[:count]):
        ramp_c = ramp_time(CONSTRAINT_SLEWS[j])
        ramp_d = ramp_time(CONSTRAINT_SLEWS[i]) if i is not None else ramp_c
        tref = reference_time(table.kind, ramp_d if i is not None else 0.0, ramp_c)
        step = min(1e-12 + min(ramp_d, ramp_c) / 200, 5e-12)
        lines += [
            f"alterparam rd={number(ramp_d)}",
            f"alterparam rc={number(ramp_c)}",
            f"alterparam tref={number(tref)}",
            f"let rd = {number(ramp_d)}",
            f"let rc = {number(ramp_c)}",
            f"let tref = {number(tref)}",
            f"let tstep = {number(step)}",
            f"let tmax = {number(MAX_STEP)}",
        ]
        lines += search_lines(table, index, vectors, nets, corner.vdd, seeded=index > 0)
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# REPLAY
OUTPUT_LINE = re.compile(r"^\s*(x|failed)_(\d+)_(\d+)\s*=\s*(\S+)\s*$|^\s*(bound|value)_(\d+)\s*=\s*(\S+)\s*$")
SHAPED = re.compile(r"^\s*(x|failed|bound|value)_\w*\s*=")


@dataclass(frozen=True)
class Run:
    separation: float  # s
    failed: bool
    late: tuple  # nets that did not settle, Q as "q"
    kicked: tuple = ()  # nets that settled but fell back more than LIMIT on the way


@dataclass(frozen=True)
class Point:
    slews: tuple  # (D slew, CLK slew) in ns; D's is None for a pulse
    value: float  # s, the tightest passing separation
    runs: tuple  # Run, in the order they ran
    failing: float  # s, the other end of the last bracket


def parse_output(text: str, points: int):
    """{point: [(x, failed)]} and {point: value} from ngspice's output, which must be complete."""
    runs, values, problems = {}, {}, []
    for number_, line in enumerate(text.splitlines(), 1):
        if spice.FAILURE_LINE.search(line):
            problems.append(f"line {number_}: {line.strip()}")
            continue
        match = OUTPUT_LINE.match(line)
        if not match:
            if SHAPED.match(line):
                problems.append(f"line {number_}: cannot read {line.strip()[:60]}")
            continue
        if match.group(1):
            kind, point, run, value = match.group(1, 2, 3, 4)
        else:
            kind, point, value = match.group(5, 6, 7)
            run = None
        point = int(point)
        try:
            value = float(value)
        except ValueError:
            problems.append(f"line {number_}: {kind} has no usable value ({value!r})")
            continue
        if not math.isfinite(value) or point >= points:
            problems.append(f"line {number_}: {line.strip()}")
        elif kind == "bound":
            reason = {1: "the passing bound fails", 2: "the failing bound passes"}.get(value, f"bound code {value:g}")
            problems.append(f"point {point}: {reason}")
        elif kind == "value":
            if point in values:
                problems.append(f"line {number_}: the value of point {point} given twice")
            values[point] = value
        else:
            records = runs.setdefault(point, {})
            record = records.setdefault(int(run), {})
            if kind in record:
                problems.append(f"line {number_}: {kind} of run {run} given twice")
            record[kind] = value
    if DONE not in text:
        problems.append("output ends before the end of the control block (truncated run)")
    if problems:
        raise ConstraintError("; ".join(problems))
    ordered = {}
    for point in range(points):
        records = runs.get(point, {})
        if sorted(records) != list(range(len(records))) or not records or point not in values:
            raise ConstraintError(f"point {point}: runs or value missing")
        for run, record in records.items():
            if set(record) != {"x", "failed"} or record["failed"] not in (0, 1):
                raise ConstraintError(f"point {point}, run {run}: needs x and a failed of 0 or 1, has {record}")
        ordered[point] = [(records[run]["x"], bool(records[run]["failed"])) for run in range(len(records))]
    return ordered, values


def crossing(times, values, level_, rising, after=None):
    """The first time a waveform crosses level_ in one direction, at or after a time."""
    for index in range(1, len(times)):
        if after is not None and times[index] < after:
            continue
        before, now = values[index - 1], values[index]
        if (before < level_ <= now) if rising else (before > level_ >= now):
            share = (level_ - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def separation(table: Table, times, d, clk, vdd):
    """The separation that a run's own edges show, as the search defines it."""
    half = vdd / 2
    d_rising = table.start()["D"] == 0
    clock_fall = crossing(times, clk, half, rising=False)
    if table.kind.name == "min_pulse_width":
        clock_rise = crossing(times, clk, half, rising=True)
        if clock_rise is None or clock_fall is None:
            raise ConstraintError("CLK does not cross 50% both ways")
        return clock_fall - clock_rise
    data = crossing(times, d, half, rising=d_rising)
    if data is None or clock_fall is None:
        raise ConstraintError("D or CLK does not cross 50%")
    return clock_fall - data if table.kind.name == "setup_falling" else data - clock_fall


def net_name(vector: str) -> str:
    return "q" if vector == "v(y)" else vector[len("v(xdut."):-1]


def judge_run(cell, table: Table, path: Path, vdd: float):
    """(separation, failed, nets that did not settle, nets that settled after a dip past LIMIT) of one run.

    Every net is judged and listed, and the table's criterion decides whether the run failed.
    """
    nets = judged(cell, table.captured)
    times, vectors = constraint.read_vectors(path, 2 + len(nets))
    late, kicked = [], []
    for (vector, old, new, fallback), values in zip(nets, vectors[2:]):
        result = constraint.settle(times, values, old * vdd, new * vdd, fallback=fallback)
        if not result.passed:
            late.append(net_name(vector))
        elif result.excursion > constraint.LIMIT:
            kicked.append(net_name(vector))
    shown = separation(table, times, vectors[0], vectors[1], vdd)
    failed = "q" in late if table.q_only else bool(late)
    return shown, failed, tuple(late), tuple(kicked)


def replay(cell, corner, table: Table, text: str, folder: Path, count=None):
    """Every point of one table, or the first count as the deck ran them, each judged again from its runs' waveforms."""
    points = table.points()[:count]
    runs, printed = parse_output(text, len(points))
    results, seed = [], None
    for index, (i, j) in enumerate(points):
        passing, failing = table.kind.bounds(index)
        match = MATCH * abs(failing - passing)
        judged_runs = []
        for run, (x, failed) in enumerate(runs[index]):
            path = folder / f"run_{index}_{run}"
            shown, late_failed, late, kicked = judge_run(cell, table, path, corner.vdd)
            where = f"{table.name} point {index} run {run}"
            if late_failed != failed:
                raise ConstraintError(f"{where}: ngspice says {'failed' if failed else 'passed'}, the waveforms say "
                                      f"{'failed' if late_failed else 'passed'}")
            if abs(shown - x) > SEPARATION_TOLERANCE:
                raise ConstraintError(f"{where}: the edges lie {shown * 1e12:.3f} ps apart, not {x * 1e12:.3f} ps")
            judged_runs.append(Run(x, failed, late, kicked))

        queue = list(judged_runs)

        def evaluate(x, queue=queue, index=index):
            if not queue:
                raise ConstraintError(f"{table.name} point {index}: the search asks for more runs than ngspice made")
            run = queue.pop(0)
            if abs(run.separation - x) > match:
                raise ConstraintError(f"{table.name} point {index}: the search asks for {x * 1e12:.3f} ps, "
                                      f"ngspice ran {run.separation * 1e12:.3f} ps")
            return not run.failed

        search = constraint.bisect(evaluate, passing, failing, STEPS, seed)
        if queue:
            raise ConstraintError(f"{table.name} point {index}: ngspice made {len(queue)} runs more than the search asks for")
        if abs(search.value - printed[index]) > match:
            raise ConstraintError(f"{table.name} point {index}: ngspice ends at {printed[index]}, the replay at {search.value}")
        slews = (CONSTRAINT_SLEWS[i] if i is not None else None, CONSTRAINT_SLEWS[j])
        failed = [x for x, passed in search.evaluations if not passed]
        failing_end = min(failed, key=lambda x: abs(x - search.value))
        results.append(Point(slews, search.value, tuple(judged_runs), failing_end))
        seed = search.value
    return results
