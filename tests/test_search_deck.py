import math
import os
import re

import pytest

from kapri import hqlat, spice
from kapri.characterise import constraint, search
from kapri.characterise.cells import CELLS, CONSTRAINT_SLEWS, CORNERS
from kapri.characterise.constraint import ConstraintError
from kapri.characterise.decks import ramp_time

LATCH = CELLS["kapri_hqlat_1"]
TYP = CORNERS["typ_1p20V_25C"]
SETUP = next(table for table in search.TABLES if table.name == "setup_falling_rise")
POINTS = 3  # the seed fails at the second point and passes at the third
MOVED_POINTS = 2  # 1% of D's edge times first passes the edge tolerance at the second point
CLOSING = 0.75  # of the supply, where the falling CLK closes the stand-in
LEAD = 20e-12  # s, the count of the stand-in before it captures
TIMEOUT = 60  # s, a hang guard only
BEYOND = 0.02  # of the swing, either side of NODE_FALLBACK
SHORT = 0.15  # of the swing, where a sagging node ends
# one storage node that rises with Q and one that falls, for a captured 1
NODES = {
    "rising": next(net for net, with_one in LATCH.storage if with_one),
    "falling": next(net for net, with_one in LATCH.storage if not with_one),
}
EDGES = {f"{source}-{end}": (source, index) for source in ("vd", "vclk") for index, end in enumerate(("start", "end"))}


# STAND-IN LATCH
# Behavioural sources take the place of the transistors, and every net that the deck saves or
# sets by .ic is present. A matched line delays D by the setup time less LEAD. Node overlap
# counts nanoseconds (1 V a ns) while the delayed D is above half the supply and CLK is above
# CLOSING, and Q rises to VDD once the count passes LEAD. The stand-in therefore captures when
# D crosses 50% at least the setup time before CLK crosses CLOSING, which is a longer setup for
# a slow CLK when it is measured 50% to 50%. Every storage node follows Q, or VDD less Q, to the
# level it holds for the captured data. Node held counts nanoseconds from the fall of CLK and
# times the disturbance of one storage node toward its old level:
#   dip  the given fraction of the swing from 0.15 to 0.35 ns after CLK falls, with 50 ps
#        ramps either side, after which the node recovers
#   sag  the given fraction, reached over 0.1 to 0.3 ns and kept to the end of the run
# Only the start of setup_falling_rise is modelled (D = 0, CLK = 1, Q = 0).
#
# Counting from D itself with hard steps (u) on the gates left errors of several ps, because
# the integration error grows with the count and each step moved by up to one time step. The
# delay line keeps the count short at the decision, and the gates are smooth.
def above(voltage, share):
    return f"0.5 * (1 + tanh(({voltage} - {share:g} * v(vdd, vss)) / 0.005))"


def counter(name, condition):
    # 1 A into 1 nF counts 1 V a ns, and 1 Tohm is the DC path for the operating point
    return [f"b{name} vss {name} i = {condition}", f"c{name} {name} vss 1n", f"r{name} {name} vss 1t"]


def stand_in(setup, node=None, dip=0.0, sag=0.0):
    supply = "v(vdd, vss)"
    disturbance = (f"{dip:.6g} * u2(min((v(held, vss) - 0.1) / 0.05, (0.4 - v(held, vss)) / 0.05))"
                   f" + {sag:.6g} * u2((v(held, vss) - 0.1) / 0.2)")
    lines = [
        f".subckt {LATCH.name} {' '.join(hqlat.PORTS)}",
        f"tdelay d vss delayed vss z0=1k td={setup - LEAD:.9g}",
        "rdelay delayed vss 1k",
        *counter("overlap", f"{above('v(delayed, vss)', 0.5)} * {above('v(clk, vss)', CLOSING)}"),
        *counter("held", f"1 - {above('v(clk, vss)', 0.5)}"),
        f"bq q vss v = {supply} * u2((v(overlap, vss) - {LEAD * 1e9:.9g}) / 1e-4)",
        "cq q vss 1f",
    ]

    # storage nodes
    storage = dict(LATCH.storage)
    for net, with_one in storage.items():
        follow, toward_old = ("v(q, vss)", "-") if with_one else ("v(vdd, q)", "+")
        shift = f" {toward_old} {supply} * ({disturbance})" if net == node else ""
        lines.append(f"b{net} {net} vss v = {follow}{shift}")

    # the other nets that .ic names
    others = [net for net in LATCH.inner(SETUP.start()) if net not in storage]
    lines += [f"r{net} {net} vss 1meg" for net in others]

    # KLU cannot set .ic or .nodeset on a net driven by a voltage source alone, so every storage
    # node gets 1 fF, as Q does.
    lines += [f"c{net} {net} vss 1f" for net in storage]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def point_setups(setup):
    """The stand-in's setup time at every point, measured 50% to 50%."""
    return [setup + (CLOSING - 0.5) * ramp_time(CONSTRAINT_SLEWS[j]) for _, j in SETUP.points()[:POINTS]]


def ideal_searches(setup):
    """constraint.bisect at every point, seeded as the deck seeds it, on a latch with the stand-in's setup."""
    searches, seed = [], None
    for index, limit in enumerate(point_setups(setup)):
        passing, failing = SETUP.kind.bounds(index)
        searches.append(constraint.bisect(lambda x, limit=limit: x >= limit, passing, failing, search.STEPS, seed))
        seed = searches[-1].value
    return searches


def clear_gap(setup):
    """(low, high) of the setup times that every search answers as it answers setup."""
    low, high = -math.inf, math.inf
    for limit, result in zip(point_setups(setup), ideal_searches(setup)):
        low = max(low, max(x for x, passed in result.evaluations if not passed) - limit + setup)
        high = min(high, min(x for x, passed in result.evaluations if passed) - limit + setup)
    return low, high


# The stand-in decides to within about 0.5 ps, so its setup time is placed mid-way in the
# widest gap between the separations that the searches ask for.
def clear_setup_time():
    passing, failing = SETUP.kind.bounds(0)
    guesses = [failing + share / 100 * (passing - failing) for share in range(20, 41)]
    low, high = max((clear_gap(guess) for guess in guesses), key=lambda gap: gap[1] - gap[0])
    assert high - low > 8e-12, "the searches ask for separations too close together for the stand-in"
    return (low + high) / 2


# DECKS
def shifted(source, end):
    """An edit of the deck that moves one end of a source's ramp 1% later."""
    def edit(deck):
        lines = deck.splitlines()
        index = next(number for number, line in enumerate(lines) if line.startswith(f"{source} "))
        head, times = lines[index].split("pwl(")
        fields = times.rstrip(")").split()
        place = list(range(2, len(fields), 2))[end]
        fields[place] = "{1.01*(" + fields[place].strip("{}") + ")}"
        lines[index] = f"{head}pwl({' '.join(fields)})"
        assert lines != deck.splitlines()
        return "\n".join(lines) + "\n"
    return edit


def cases():
    """{name: (points, disturbance of the stand-in, edit of the deck)}"""
    found = {"clean": (POINTS, {}, None)}
    for direction, node in NODES.items():
        found[f"dip-past-{direction}"] = (1, {"node": node, "dip": constraint.NODE_FALLBACK + BEYOND}, None)
        found[f"dip-inside-{direction}"] = (1, {"node": node, "dip": constraint.NODE_FALLBACK - BEYOND}, None)
        found[f"sag-{direction}"] = (1, {"node": node, "sag": SHORT}, None)
    for name, edge in EDGES.items():
        found[f"moved-{name}"] = (MOVED_POINTS, {}, shifted(*edge))
    return found


def run_search(folder, setup, count, disturbance, edit):
    folder.mkdir(parents=True)
    netlist = folder / f"{LATCH.name}.spice"
    netlist.write_text(stand_in(setup, **disturbance))
    hqlat.check_netlist(netlist)
    deck = search.deck(LATCH, TYP, netlist, SETUP, count)
    if edit:
        deck = edit(deck)
    return spice.find_ngspice("ngspice", TIMEOUT).run(deck, folder / "deck.sp", folder.name)


@pytest.fixture(scope="module")
def setup_time():
    return clear_setup_time()


# Every deck runs once, side by side, because the tests only read the outputs and waveforms.
@pytest.fixture(scope="module")
def searches(tmp_path_factory, setup_time):
    """{name: (folder, ngspice's output)}"""
    folder = tmp_path_factory.mktemp("search_deck")
    runs = {name: lambda name=name, case=case: run_search(folder / name, setup_time, *case)
            for name, case in cases().items()}
    texts, errors = spice.run_pool(runs, len(os.sched_getaffinity(0)))
    assert not errors
    return {name: (folder / name, text) for name, text in texts.items()}


# READING
def printed_runs(text, point):
    """(separation, failed) of every run of a point, as ngspice printed them."""
    problems = [line for line in text.splitlines() if spice.FAILURE_LINE.search(line)]
    assert not problems
    separations = re.findall(rf"^x_{point}_(\d+) = (\S+)$", text, re.MULTILINE)
    verdicts = dict(re.findall(rf"^failed_{point}_(\d+) = (\S+)$", text, re.MULTILINE))
    assert [int(run) for run, _ in separations] == list(range(len(separations)))
    return [(float(x), verdicts[run] == "1") for run, x in separations]


def node_settling(path, node):
    """constraint.settle of one storage node in one written run."""
    nets = search.judged(LATCH, SETUP.captured)
    times, vectors = constraint.read_vectors(path, 2 + len(nets))
    for (vector, old, new, fallback), values in zip(nets, vectors[2:]):
        if vector == f"v(xdut.{node})":
            return constraint.settle(times, values, old * TYP.vdd, new * TYP.vdd, fallback=fallback)
    raise KeyError(node)


# BISECTION
def test_search_lands_within_the_last_bracket_of_the_setup_time(searches, setup_time):
    folder, text = searches["clean"]
    points = search.replay(LATCH, TYP, SETUP, text, folder, count=POINTS)
    assert len(points) == POINTS

    for index, (point, limit, ideal) in enumerate(zip(points, point_setups(setup_time), ideal_searches(setup_time))):
        passing, failing = SETUP.kind.bounds(index)
        interval = abs(passing - failing)
        assert [run.separation for run in point.runs] == pytest.approx([x for x, _ in ideal.evaluations],
                                                                        abs=search.MATCH * interval)
        assert [not run.failed for run in point.runs] == [passed for _, passed in ideal.evaluations]
        below = max(run.separation for run in point.runs if run.failed and run.separation < point.value)
        assert below < limit <= point.value

    # the first point's bracket, and both answers of a seed
    passing, failing = SETUP.kind.bounds(0)
    below = max(run.separation for run in points[0].runs if run.failed)
    assert points[0].value - below <= abs(passing - failing) / 2 ** search.STEPS * (1 + search.MATCH)
    for index in (1, 2):
        seed = points[index - 1].value
        assert points[index].runs[2].separation == pytest.approx(seed, abs=search.MATCH * abs(passing - failing))
    assert points[1].runs[2].failed and not points[2].runs[2].failed


# NODE CRITERION
@pytest.mark.parametrize("direction", NODES)
def test_node_dip_just_past_the_node_fallback_fails(searches, direction):
    node = NODES[direction]
    folder, text = searches[f"dip-past-{direction}"]
    settling = node_settling(folder / "run_0_0", node)
    assert settling.excursion == pytest.approx(constraint.NODE_FALLBACK + BEYOND, abs=1e-3)

    passing, _ = SETUP.kind.bounds(0)
    assert printed_runs(text, 0) == [(pytest.approx(passing), True)]
    _, failed, late, _ = search.judge_run(LATCH, SETUP, folder / "run_0_0", TYP.vdd)
    assert failed and late == (node,)
    with pytest.raises(ConstraintError, match="point 0: the passing bound fails"):
        search.replay(LATCH, TYP, SETUP, text, folder, count=1)


@pytest.mark.parametrize("direction", NODES)
def test_node_dip_just_inside_the_node_fallback_passes(searches, setup_time, direction):
    node = NODES[direction]
    folder, text = searches[f"dip-inside-{direction}"]
    settling = node_settling(folder / "run_0_0", node)
    assert settling.excursion == pytest.approx(constraint.NODE_FALLBACK - BEYOND, abs=1e-3)

    runs = printed_runs(text, 0)
    limit = point_setups(setup_time)[0]
    assert [failed for _, failed in runs] == [x < limit for x, _ in runs]
    (point,) = search.replay(LATCH, TYP, SETUP, text, folder, count=1)
    for run in point.runs:
        if not run.failed:
            assert run.late == () and run.kicked == (node,)


@pytest.mark.parametrize("direction", NODES)
def test_node_that_ends_short_without_a_dip_fails(searches, direction):
    assert constraint.LIMIT < SHORT < constraint.NODE_FALLBACK
    node = NODES[direction]
    folder, text = searches[f"sag-{direction}"]
    passing, _ = SETUP.kind.bounds(0)
    assert printed_runs(text, 0) == [(pytest.approx(passing), True)]

    settling = node_settling(folder / "run_0_0", node)
    assert not settling.passed and settling.arrival is not None
    assert settling.excursion == pytest.approx(SHORT, abs=1e-3)
    assert "short" in settling.reason
    _, failed, late, _ = search.judge_run(LATCH, SETUP, folder / "run_0_0", TYP.vdd)
    assert failed and late == (node,)


# EDGES OF THE SOURCES
def test_waveforms_show_the_separation_that_was_asked_for(searches):
    folder, text = searches["clean"]
    for point in range(POINTS):
        for run, (x, _) in enumerate(printed_runs(text, point)):
            shown, *_ = search.judge_run(LATCH, SETUP, folder / f"run_{point}_{run}", TYP.vdd)
            assert shown == pytest.approx(x, rel=1e-5, abs=1e-15)


@pytest.mark.parametrize("edge", EDGES)
def test_edge_moved_by_one_percent_is_refused(searches, edge):
    folder, text = searches[f"moved-{edge}"]
    with pytest.raises(ConstraintError, match="the edges lie"):
        search.replay(LATCH, TYP, SETUP, text, folder, count=MOVED_POINTS)
