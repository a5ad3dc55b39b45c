"""The node-upset checker on hand-sized circuits, the SHLR and HQNUT models, and broken model files."""

import re
from itertools import combinations, product
from pathlib import Path

import pytest

from kapri.upset import benchmark, judge, report
from kapri.upset.__main__ import FIGURES, main, model_figures
from kapri.upset.checker import CHANGED, TOLERATED, UNDECIDED, UNKNOWN, Checker, check, check_state, order_changes
from kapri.upset.circuit import ONE, TIE, X, ZERO, Circuit, Compiled, Enable, Gate, ModelError
from kapri.upset.modelfile import format_model, parse, read

CASES = Path(__file__).resolve().parent / "cases" / "upset"


def model(name):
    return read(CASES / f"{name}.txt")


def stages(circuit, names):
    outcome = Checker(circuit).run_named(names)
    return list(outcome.propagated), list(outcome.remaining), outcome.verdict


def reference(circuit, flipped, list_only=False):
    """Algorithm 1 scanning every node on every pass, without fan-out lists, as a second implementation."""
    compiled = Compiled(circuit)
    count = compiled.count
    values = list(compiled.stored)
    wrong = [False] * count
    for j in flipped:
        values[j] = 1 - values[j]
        wrong[j] = True

    def stage(recovering):
        for passes in range(1, 2 * count + 1):
            changed = False
            for j in range(count):
                if not compiled.evaluated[j] or (wrong[j] and not recovering):
                    continue
                if recovering and list_only and not wrong[j]:
                    continue
                new = compiled.evaluate(j, values)
                if new != values[j]:
                    changed = True
                    values[j] = new
                    wrong[j] = new != compiled.stored[j]
            if not changed:
                return passes
        return None

    propagation = stage(False)
    recovery = stage(True) if propagation else None
    if propagation is None or recovery is None:
        return UNDECIDED, (propagation, recovery)
    outputs = [values[j] for j in compiled.outputs]
    if X in outputs:
        return UNKNOWN, (propagation, recovery)
    if any(values[j] != compiled.stored[j] for j in compiled.outputs):
        return CHANGED, (propagation, recovery)
    return TOLERATED, (propagation, recovery)


# HAND-SIZED CIRCUITS

def test_sf_module_by_hand():
    sf = model("sf_module")
    assert stages(sf, ["n1"]) == (["n1"], [], TOLERATED)
    assert stages(sf, ["n3"]) == (["n3"], [], TOLERATED)
    # a double upset inside the module sets its C-element, and nothing recovers
    assert stages(sf, ["n1", "n2"]) == (["n1", "n2", "n3"], ["n1", "n2", "n3"], CHANGED)
    assert stages(sf, ["n1", "n3"]) == (["n1", "n2", "n3"], ["n1", "n2", "n3"], CHANGED)


def test_sf_module_other_stored_value_by_hand():
    sf = model("sf_module").complement()
    assert sf.values == [1, 1, 0]
    assert stages(sf, ["n2"]) == (["n2"], [], TOLERATED)
    assert stages(sf, ["n2", "n3"]) == (["n1", "n2", "n3"], ["n1", "n2", "n3"], CHANGED)


def test_celement_pair_by_hand():
    pair = model("celement_pair")
    assert stages(pair, ["x1"]) == (["x1"], [], TOLERATED)
    # y1 drags x1 along and the two hold each other; y2 keeps the output
    outcome = Checker(pair).run_named(["y1"])
    assert (list(outcome.propagated), list(outcome.remaining)) == (["x1", "y1"], ["x1", "y1"])
    assert outcome.tolerated and not outcome.recovered
    assert stages(pair, ["x1", "x2"]) == (["x1", "x2", "y1", "y2"], ["x1", "x2", "y1", "y2"], CHANGED)
    assert stages(pair, ["y1", "y2"]) == (["x1", "x2", "y1", "y2"], ["x1", "x2", "y1", "y2"], CHANGED)


def test_ring_of_three_inverters_is_undecided_and_fails():
    ring = model("ring3")
    checker = Checker(ring)
    assert checker.limit == 6
    assert not checker.is_settled
    for size in (1, 2, 3):
        for indices in checker.sets(size):
            outcome = checker.run(indices)
            assert outcome.verdict == UNDECIDED
            assert outcome.stage == "recovery"
            assert outcome.passes[1] == 6
    results = check(ring, (1, 2, 3))
    assert [tally.failed for tally in results[0].tallies] == [3, 3, 1]
    assert [tally.tolerated for tally in results[0].tallies] == [0, 0, 0]
    assert not results[0].holds


def test_pass_limit():
    # six inverters listed against their signal flow: each pass moves the upset one step
    nodes = ["a6", "a5", "a4", "a3", "a2", "a1", "pin"]
    matrix = [[0] * 7 for _ in nodes]
    for driven, source in zip(nodes[:6], nodes[1:]):
        matrix[nodes.index(source)][nodes.index(driven)] = 1
    values = [1, 0, 1, 0, 1, 0, 1]
    chain = Circuit("chain", nodes, matrix, values, [3] * 6 + [TIE], ["a6"])
    # propagation: five passes that move it and a quiet one; recovery starts from the wrong end and takes one more
    assert Checker(chain).run_named(["a1"]).passes == (6, 7)
    assert Checker(chain, limit=7).run_named(["a1"]).verdict == TOLERATED
    outcome = Checker(chain, limit=6).run_named(["a1"])
    assert (outcome.verdict, outcome.stage) == (UNDECIDED, "recovery")
    outcome = Checker(chain, limit=5).run_named(["a1"])
    assert (outcome.verdict, outcome.stage) == (UNDECIDED, "propagation")


def test_floating_input_gives_x_and_a_failure():
    floating = model("floating")
    assert floating.upset_nodes() == ["a", "o"]
    outcome = Checker(floating).run_named(["a"])
    assert outcome.verdict == UNKNOWN
    assert not outcome.tolerated
    assert outcome.values[floating.index("o")] == X
    results = check(floating, (1, 2))
    assert not results[0].holds
    assert sum(tally.tolerated for tally in results[0].tallies) == 0


def test_tied_input_is_not_floating():
    text = (CASES / "floating.txt").read_text().replace("type  -   3   3", "type  tie 3   3")
    tied = parse(text, "tied")
    assert Checker(tied).is_settled
    assert stages(tied, ["a"]) == (["a", "o"], [], TOLERATED)


def test_clock_strike_acts_like_the_node_behind_its_gate():
    circuit = model("clock_strike")
    assert circuit.constant_nodes() == {"CLK", "clkb"}
    assert circuit.complement().values == [1, 1, 0, 1, 0, 0]
    propagated, remaining, verdict = stages(circuit, ["clkb"])
    assert propagated == ["n1", "clkb"] and remaining == [] and verdict == TOLERATED
    assert stages(circuit, ["n1"]) == (["n1"], [], TOLERATED)
    # the gate writes D into n1, so a strike on clkb and one on n2 make a double upset of the module
    assert stages(circuit, ["n2", "clkb"])[2] == CHANGED
    assert stages(circuit, ["n1", "n2"])[2] == CHANGED


def test_drawn_sf_module_with_local_clock_inverters():
    drawn = model("sf_drawn")
    for circuit in (drawn, drawn.complement()):
        result = check_state(circuit, (1,))
        assert result.settled and result.holds
        assert result.tallies[0].tried == 7 and result.tallies[0].recovered == 7
    # a strike on c1 opens TG1 only: it writes D into n1 holding 0, and fights the pull-up of n1 holding 1
    assert stages(drawn, ["c1"]) == (["n1", "b2", "c1"], [], TOLERATED)
    other = drawn.complement()
    struck = list(other.values)
    struck[other.index("c1")] = ZERO
    assert Compiled(other).evaluate(other.index("n1"), struck) == X
    assert stages(other, ["c1"]) == (["n1", "b2", "c1"], [], TOLERATED)


def test_node_floated_by_a_strike_keeps_its_charge():
    # c2 now also enables n1's pull-down: a strike on it leaves n1 undriven for its length only
    text = (CASES / "sf_drawn.txt").read_text().replace("enable n1 n=c1", "enable n1 n=c2")
    shared = parse(text, "shared")
    for circuit in (shared, shared.complement()):
        outcome = Checker(circuit).run_named(["c2"])
        assert "n1" not in outcome.propagated
        assert outcome.recovered


# EVALUATION

def single(kind, inputs, value, contention="x", enable=None, gate=None, stored=None):
    """Evaluates node y of type `kind` driven from held inputs with the given values.

    The circuit stores the same values unless `stored` gives other levels for the controls (enable n and p,
    then gate n and p).
    """
    names = [f"i{k}" for k in range(len(inputs))]
    extra = ["en", "ep"] if enable else []
    extra += ["gd", "gn", "gp"] if gate else []
    nodes = ["y"] + names + extra
    matrix = [[0] * len(nodes) for _ in nodes]
    for number, name in enumerate(names, start=1):
        matrix[nodes.index(name)][0] = number
    values = [value] + list(inputs) + list(enable or ()) + list(gate or ())
    levels = list(stored) if stored else list(enable or ()) + list(gate[1:] if gate else ())
    split = len(enable or ())
    kept = [value] + list(inputs) + levels[:split] + ([gate[0]] + levels[split:] if gate else [])
    circuit = Circuit(
        "one", nodes, matrix, kept,
        [kind] + [TIE] * (len(nodes) - 1), ["y"],
        {"y": Enable("en", "ep")} if enable else {}, {"y": Gate("gd", "gn", "gp")} if gate else {}, contention,
    )
    return Compiled(circuit).evaluate(0, values)


@pytest.mark.parametrize("a, b, paper, drawn", [
    (1, 1, ZERO, ZERO), (0, 0, ONE, ONE), (1, 0, "hold", "hold"), (0, 1, ZERO, X),
])
def test_input_split_inverter(a, b, paper, drawn):
    for current in (ZERO, ONE):
        for contention, expected in (("paper", paper), ("x", drawn)):
            want = current if expected == "hold" else expected
            assert single(0, (a, b), current, contention) == want


@pytest.mark.parametrize("kind, inputs, expected", [
    (1, (1, 1), ZERO), (1, (0, 0), ONE), (1, (0, 1), "hold"), (1, (1, 0), "hold"),
    (2, (1, 1, 1), ZERO), (2, (0, 0, 0), ONE), (2, (0, 0, 1), "hold"), (2, (1, 0, 1), "hold"),
    (3, (1,), ZERO), (3, (0,), ONE),
    (4, (1, 0), ZERO), (4, (0, 1), ONE), (4, (1, 1), "hold"), (4, (0, 0), "hold"),
])
def test_truth_tables(kind, inputs, expected):
    for current in (ZERO, ONE):
        assert single(kind, inputs, current) == (current if expected == "hold" else expected)


def test_unknown_inputs():
    # a C-element holding 0 stays 0 whether an unknown input turns its pull-down on or not
    assert single(1, (X, 1), ZERO) == ZERO
    assert single(1, (X, 1), ONE) == X
    assert single(3, (X,), ZERO) == X
    assert single(4, (X, 0), ZERO) == ZERO
    assert single(4, (X, 0), ONE) == X


def test_clock_enable_and_gate():
    # enable on: an inverter
    assert single(5, (1,), ONE, enable=(1, 0)) == ZERO
    assert single(5, (0,), ZERO, enable=(1, 0)) == ONE
    # a driver that is off in the stored state leaves the node undriven: X
    assert single(5, (1,), ONE, enable=(0, 1)) == X
    assert single(5, (1,), ONE, enable=(0, 0)) == X
    # an enable struck off for a moment: the node keeps its charge
    assert single(5, (1,), ONE, enable=(0, 1), stored=(1, 0)) == ONE
    assert single(5, (1,), ONE, enable=(0, 0), stored=(1, 0)) == ONE
    # only the pull-down is gated off: a 0 on the input still drives
    assert single(5, (0,), ZERO, enable=(0, 0)) == ONE
    # an unknown enable: either it drives 0 or the node keeps its charge
    assert single(5, (1,), ZERO, enable=(X, 0), stored=(1, 0)) == ZERO
    assert single(5, (1,), ONE, enable=(X, 0), stored=(1, 0)) == X
    # a C-element in its hold state keeps its value whatever the enable does
    assert single(1, (0, 1), ONE, enable=(0, 1)) == ONE
    assert single(1, (1, 0), ZERO, enable=(X, X)) == ZERO
    # an open gate writes a node whose driver is off, and fights one that drives the other value
    assert single(5, (1,), ZERO, enable=(0, 1), gate=(1, 1, 0)) == ONE
    assert single(3, (1,), ZERO, gate=(1, 1, 1)) == X
    assert single(3, (1,), ZERO, gate=(1, 0, 0)) == X
    assert single(3, (1,), ZERO, gate=(0, 0, 0)) == ZERO
    # a shut gate leaves the node to its driver
    assert single(3, (1,), ZERO, gate=(1, 0, 1)) == ZERO
    # unknown data through an open gate, and a gate in doubt
    assert single(3, (1,), ZERO, gate=(X, 1, 1)) == X
    assert single(3, (1,), ZERO, gate=(1, X, 1)) == X
    assert single(3, (1,), ZERO, gate=(0, X, 1)) == ZERO
    # a node with a transmission gate and nothing else: X while shut in the stored state,
    # its charge while a strike shuts it
    assert single(6, (), ONE, gate=(0, 0, 1)) == X
    assert single(6, (), ONE, gate=(0, 0, 1), stored=(1, 1)) == ONE
    assert single(6, (), ONE, gate=(0, 1, 1)) == ZERO
    # an input-split inverter in contention against an open gate
    assert single(0, (0, 1), ZERO, "paper", gate=(0, 1, 0)) == ZERO
    assert single(0, (0, 1), ZERO, "paper", gate=(1, 1, 0)) == X


def test_one_node_on_two_controls_is_tried_as_one():
    # ck gates the pull-down and the gate's PMOS: ck = 0 opens the gate (D = 0), ck = 1 lets the driver pull down
    nodes = ["y", "a", "ck", "D", "CLK"]
    matrix = [[0] * 5 for _ in nodes]
    matrix[1][0] = 1
    circuit = Circuit("one", nodes, matrix, [ZERO, ONE, ONE, ZERO, ZERO], [3, TIE, TIE, TIE, TIE], ["y"],
                      {"y": Enable("ck", "CLK")}, {"y": Gate("D", "CLK", "ck")})
    compiled = Compiled(circuit)
    for ck in (ZERO, ONE, X):
        assert compiled.evaluate(0, [ONE, ONE, ck, ZERO, ZERO]) == ZERO


def test_gate_only_node_without_its_driver_does_not_hold():
    circuit = model("gate_only")
    assert not Checker(circuit).is_settled
    results = check(circuit, (1,))
    assert not results[0].settled and not results[1].settled
    assert Checker(circuit).run([]).values[0] == X
    # the whole module tolerates every single upset, this one does not
    assert [result.tallies[0].failed for result in results] == [2, 2]
    assert [result.tallies[0].failed for result in check(model("sf_module"), (1,))] == [0, 0]


# THE PAPER MODELS

ARCHITECTURE_TABLE = {
    "n1": ["n3", "n2"], "n2": ["n3", "n1"], "n3": ["n1", "n2"],
    "n4": ["n6", "n5"], "n5": ["n6", "n4"], "n6": ["n4", "n5"],
    "n7": ["n9", "n8"], "n8": ["n9", "n7"], "n9": ["n7", "n8"],
    "n10": ["n1", "n8"], "n11": ["n2", "n4"], "n12": ["n5", "n7"],
    "n13": ["n10", "n11"], "n14": ["n11", "n12"], "n15": ["n13", "n14"], "Q": ["n15"],
}


def test_hqnut_model_follows_the_architecture_table():
    hqnut = model("hqnut")
    assert hqnut.upset_nodes() == [f"n{k}" for k in range(1, 16)] + ["Q"]
    for node, inputs in ARCHITECTURE_TABLE.items():
        assert hqnut.inputs(node) == inputs, node
    types = dict(zip(hqnut.nodes, hqnut.types))
    assert [node for node in hqnut.nodes if types[node] == 4] == ["n1", "n2", "n4", "n5", "n7", "n8"]
    assert types["Q"] == 5


def test_worked_example_recovers():
    propagated, remaining, verdict = stages(model("hqnut"), ["n1", "n8", "n11", "n12"])
    assert propagated == ["n1", "n8", "n10", "n11", "n12", "n13", "n14", "n15", "Q"]
    assert remaining == []
    assert verdict == TOLERATED


def test_five_node_example_changes_q():
    hqnut = model("hqnut")
    for circuit in (hqnut, hqnut.complement()):
        outcome = Checker(circuit).run_named(["n1", "n2", "n8", "n11", "n12"])
        assert outcome.verdict == CHANGED
        assert "Q" in outcome.remaining


def test_hqnut_tolerates_every_set_of_one_to_four_nodes():
    results = check(model("hqnut"))
    assert [result.stored for result in results] == ["Q 0", "Q 1"]
    for result in results:
        assert result.settled and result.holds
        assert [tally.tried for tally in result.tallies] == [16, 120, 560, 1820]
        assert all(tally.failed == 0 for tally in result.tallies)


def test_shlr_single_node_tolerant_not_double():
    results = check(model("shlr"), (1, 2))
    paper, other = results
    assert paper.stored == "Q 1" and other.stored == "Q 0"
    assert paper.tallies[0].failed == 0
    assert [outcome.flipped for outcome in paper.tallies[1].failing] == [("Q", "Qa")]
    # the paper's contention table favours the pull-down, so the other stored value loses a single upset
    assert [outcome.flipped for outcome in other.tallies[0].failing] == [("Qa",)]


def test_shlr_rows_hold_under_every_reading():
    shlr = model("shlr")
    order = {"n2": [("Q", "Qa"), ("Qa", "Q")], "n3": [("Q", "Qa"), ("Qa", "Q")], "Qa": [("n1", "n3"), ("n2", "n3")]}
    readings = 0
    for n2, n3, qa in product(order["n2"], order["n3"], order["Qa"]):
        matrix = [[0] * 5 for _ in range(5)]
        columns = {"n1": ("Q", "Qa"), "n2": n2, "n3": n3, "Q": ("n1", "n2"), "Qa": qa}
        for node, inputs in columns.items():
            for number, name in enumerate(inputs, start=1):
                matrix[shlr.index(name)][shlr.index(node)] = number
        reading = Circuit("shlr", shlr.nodes, matrix, shlr.values, shlr.types, ["Q"], contention="paper")
        result = check_state(reading, (1, 2))
        assert result.settled and result.holds
        assert result.tallies[0].failed == 0 and result.tallies[1].failed >= 1
        readings += 1
    assert readings == 8


def test_counts_follow_the_stored_value_in_both_orders():
    shlr = model("shlr")
    flipped = Circuit(shlr.name, shlr.nodes, shlr.matrix, shlr.complement().values, shlr.types, shlr.outputs,
                      contention=shlr.contention)
    ahead = check(shlr, (1, 2))
    behind = check(flipped, (1, 2))
    assert [tally.failed for tally in ahead[0].tallies] == [0, 1]
    assert [tally.failed for tally in ahead[1].tallies] == [1, 8]
    assert [tally.failed for tally in behind[0].tallies] == [1, 8]
    assert [tally.failed for tally in behind[1].tallies] == [0, 1]


@pytest.mark.parametrize("name, contention", [
    ("sf_module", None), ("celement_pair", None), ("ring1", None), ("ring3", None), ("floating", None),
    ("order", None), ("clock_strike", None), ("gate_only", None), ("sf_drawn", None), ("shlr", None),
    ("shlr", "x"), ("hqnut", None),
])
def test_matches_a_full_scan(name, contention):
    base = model(name)
    if contention:
        base.contention = contention
    for circuit in (base, base.complement()):
        checker = Checker(circuit)
        for size in range(1, 6):
            for indices in combinations(checker.upset, size):
                outcome = checker.run(indices)
                verdict, passes = reference(circuit, indices)
                assert outcome.verdict == verdict, outcome.flipped
                if verdict != UNDECIDED:
                    assert outcome.passes == passes, outcome.flipped


def test_recovery_beyond_the_list_changes_no_paper_verdict():
    # the paper re-evaluates only the false list while recovering; we also follow the fan-out of every change
    for name in ("shlr", "hqnut"):
        base = model(name)
        for circuit in (base, base.complement()):
            checker = Checker(circuit)
            for size in range(1, 6):
                for indices in combinations(checker.upset, size):
                    assert checker.run(indices).verdict == reference(circuit, indices, list_only=True)[0]
    # on a ring the paper's reading would report recovery where the ring never settles
    assert reference(model("ring3"), [0], list_only=True)[0] == TOLERATED


def test_section_3_3_cases():
    hqnut = model("hqnut")
    lists = {names: stages(hqnut, names.split())[0] for names in (
        "n10 n11 n14 Q", "n1 n10 n11 n12", "n1 n8 n11 n12", "n1 n5 n8 n11", "n1 n7 n8 n11", "n1 n2 n4 n8",
    )}
    # Case Q1: the paper also names n12, which none of the flipped nodes reaches
    assert lists["n10 n11 n14 Q"] == ["n10", "n11", "n13", "n14", "n15", "Q"]
    assert lists["n1 n10 n11 n12"] == ["n1", "n10", "n11", "n12", "n13", "n14", "n15", "Q"]
    # Case Q4: the paper's list is that of <n1, n7, n8, n11>
    assert lists["n1 n5 n8 n11"] == ["n1", "n5", "n8", "n10", "n11", "n13"]
    assert lists["n1 n7 n8 n11"] == ["n1", "n7", "n8", "n9", "n10", "n11", "n13"]
    # Case Q5: the paper leaves out n3, the C-element of the two flipped nodes n1 and n2
    assert lists["n1 n2 n4 n8"] == ["n1", "n2", "n3", "n4", "n8", "n10", "n11", "n13"]


def test_held_inputs_cannot_be_flipped():
    checker = Checker(model("hqnut"))
    assert checker.limit == 32
    with pytest.raises(ModelError, match="D is a held input or a floating net"):
        checker.run_named(["n1", "D"])


def test_clock_strike_against_a_driving_pull_up():
    # with n1 at 1 and D at 0, the opened PMOS of the gate fights n1's enabled pull-up
    circuit = model("clock_strike").complement()
    outcome = Checker(circuit).run_named(["clkb"])
    assert outcome.propagated == ("n1", "clkb")
    assert outcome.verdict == TOLERATED and outcome.recovered
    checker = Checker(circuit)
    values = list(checker.compiled.stored)
    values[circuit.index("clkb")] = 0
    assert checker.compiled.evaluate(circuit.index("n1"), values) == X


def test_paper_figures_read_the_right_stored_values():
    shlr_results = check(model("shlr"), (1, 2, 3, 4))
    tolerated = Checker(model("hqnut")).run_named(["n1", "n8", "n11", "n12"])
    changed = Checker(model("hqnut")).run_named(["n1", "n2", "n8", "n11", "n12"])
    unknown = Checker(model("floating")).run_named(["a"])
    # SHLR's counts stand in for HQNUT's, so that the two stored values differ
    figures = model_figures(shlr_results, shlr_results, changed)
    assert figures["shlr_snu_failures"] == 0 and figures["shlr_dnu_failures"] == 1
    assert figures["hqnut_failures"] == (0 + 1 + 6 + 5) + (1 + 8 + 10 + 5)
    assert figures["hqnut_five_node_example_fails"] == 1
    assert model_figures(shlr_results, shlr_results, tolerated)["hqnut_five_node_example_fails"] == 0
    assert model_figures(shlr_results, shlr_results, unknown)["hqnut_five_node_example_fails"] == 0


# NODE ORDER

def test_order_changes_are_reported_in_both_directions():
    circuit = model("order")
    assert stages(circuit, ["x"]) == (["x", "a", "b"], ["y"], CHANGED)
    reverse = circuit.reordered(circuit.nodes[::-1])
    assert stages(reverse, ["x"]) == (["b", "y", "a", "x"], [], TOLERATED)

    ahead = order_changes(circuit, reverse.nodes, (1,))
    behind = order_changes(reverse, circuit.nodes, (1,))
    assert ("y 0", ("x",), CHANGED, TOLERATED) in ahead
    assert ("y 0", ("x",), TOLERATED, CHANGED) in behind
    assert len(ahead) == len(behind) == 2
    assert order_changes(model("hqnut"), model("hqnut").nodes[::-1]) == []


# MODEL FILES

def test_round_trip():
    for name in ("shlr", "hqnut", "clock_strike"):
        circuit = model(name)
        again = parse(format_model(circuit), name)
        assert again == circuit


SF = (CASES / "sf_module.txt").read_text()


@pytest.mark.parametrize("old, new, message", [
    ("type  4   4   1", "type  4   4   7", "unknown type 7"),
    ("type  4   4   1", "type  4   4   c", "unknown type c"),
    ("n3    1   1   0", "n3    0   1   0", "n1 (modified C-element) has a missing input"),
    ("n3    1   1   0", "n3    1   1   1", "n3 (C-element) has too many inputs"),
    ("n1    0   2   1", "n1    0   2   2", "n3 (C-element) has wrong input numbers"),
    ("n3    1   1   0", "n3    3   1   0", "n1 (modified C-element) has wrong input numbers"),
    ("n3    1   1   0", "n3    1   1", "matrix row n3 has 2 entries for 3 columns"),
    ("n3    1   1   0", "n3    1   1   0   0", "matrix row n3 has 4 entries for 3 columns"),
    ("n3    1   1   0\n", "", "matrix row state where row n3 is expected"),
    ("n2    2   0   2", "n2    2   o   2", "not an input number"),
    ("n2    2   0   2", "n2    2   -1  2", "matrix row n2 holds -1, which is not an input number"),
    ("n2    2   0   2", "n2    0_2 0   2", "matrix row n2 holds 0_2, which is not an input number"),
    ("n2    2   0   2", "n2    +2  0   2", "matrix row n2 holds +2, which is not an input number"),
    ("type  4   4   1", "type  04  4   1", "unknown type 04"),
    ("outputs n3", "outputs n3 n3", "an output is named twice"),
    ("outputs n3", "outputs n3\ncontention x\ncontention paper", "one 'contention x' or 'contention paper' line"),
    ("outputs n3", "outputs n3\nenable n1 n=n2\nenable n1 p=n3", "node n1 has a second enable"),
    ("outputs n3", "outputs n3\ngate n1 data=n2 n=n3 p=n2\ngate n1 data=n2 n=n3 p=n2", "node n1 has a second gate"),
    ("outputs n3", "outputs n3\nenable n1 n=n2 p=n2", "the enable of node n1 takes n and p from one node, n2"),
    ("      n1  n2  n3", "      n1  n3  n2", "matrix row n2 where row n3 is expected"),
    ("value 0   0   1", "value 0   0   2", "value 2 is not 0, 1 or X"),
    ("value 0   0   1", "value 0   0", "the value row has 2 entries for 3 nodes"),
    ("node  n1  n2  n3", "node  n1  n3  n2", "unlike the matrix header"),
    ("outputs n3", "outputs n4", "unknown node n4"),
    ("outputs n3", "output n3", "unknown line 'output'"),
    ("model sf_module", "", "no 'model NAME' line"),
    ("outputs n3", "", "no outputs line"),
    ("outputs n3", "outputs n3\ncontention maybe", "contention must be one of"),
    ("outputs n3", "outputs n3\nenable n1 q=n2", "an enable takes n= and p="),
    ("outputs n3", "outputs n3\ngate n1 data=n2 n=n3", "a gate takes data=, n= and p="),
    ("outputs n3", "outputs n3\ngate n1 data=n2 n=n3 p=n9", "unknown node n9"),
])
def test_broken_model_fails_clearly(old, new, message):
    assert old in SF
    with pytest.raises(ModelError, match=re.escape(message)):
        parse(SF.replace(old, new, 1), "broken")


@pytest.mark.parametrize("end, message", [
    ("n2    2   0   2", "the matrix ends before row n3"),
    ("      n1  n2  n3", "the matrix ends before row n1"),
    ("matrix", "the matrix has no header row"),
    ("value 0   0   1", "the state array needs node, value and type rows"),
])
def test_truncated_model_fails(end, message):
    text = SF[: SF.index(end) + len(end)]
    with pytest.raises(ModelError, match=re.escape(message)):
        parse(text, "truncated")


def test_shape_and_driver_errors_in_the_circuit():
    sf = model("sf_module")
    wide = Circuit("wide", sf.nodes, [row + [0] for row in sf.matrix], sf.values, sf.types, sf.outputs)
    with pytest.raises(ModelError, match=r"the matrix is 3 x 4,4,4, not 3 x 3"):
        wide.validate()
    short = Circuit("short", sf.nodes, sf.matrix[:2], sf.values, sf.types, sf.outputs)
    with pytest.raises(ModelError, match=r"the matrix is 2 x 3,3, not 3 x 3"):
        short.validate()
    gated = Circuit("gated", sf.nodes, sf.matrix, sf.values, [4, 4, 5], sf.outputs)
    with pytest.raises(ModelError, match="n3 .* has too many inputs"):
        gated.validate()
    alone = Circuit("alone", sf.nodes, [[0, 2, 0], [2, 0, 0], [1, 1, 0]], sf.values, [4, 4, 6], sf.outputs)
    with pytest.raises(ModelError, match=r"n3 \(transmission gate\) needs a gate line"):
        alone.validate()
    doubled = Circuit("doubled", ["n1", "n1", "n3"], sf.matrix, sf.values, sf.types, sf.outputs)
    with pytest.raises(ModelError, match="node listed twice: n1"):
        doubled.validate()


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="No such file"):
        read(tmp_path / "none.txt")


# THE BENCH COMMAND

def figures(text):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_models_bench_prints_the_four_figures(capsys):
    assert main(["models"]) == 0
    output = capsys.readouterr().out
    assert figures(output) == {
        "shlr_snu_failures": 0, "shlr_dnu_failures": 1, "hqnut_failures": 0, "hqnut_five_node_example_fails": 1,
    }
    assert tuple(figures(output)) == FIGURES
    assert "failing sets: none" in output
    assert "size 2, stored Q 1: <Q, Qa> changed" in output


def test_models_bench_runs_from_another_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["models"]) == 0
    assert figures(capsys.readouterr().out)["hqnut_failures"] == 0


def test_models_bench_figures_follow_the_stored_state_as_written(tmp_path, capsys):
    shlr = model("shlr")
    flipped = Circuit(shlr.name, shlr.nodes, shlr.matrix, shlr.complement().values, shlr.types, shlr.outputs,
                      contention=shlr.contention)
    (tmp_path / "shlr.txt").write_text(format_model(flipped))
    (tmp_path / "hqnut.txt").write_text((CASES / "hqnut.txt").read_text())
    assert main(["models", "--models", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    found = figures(output)
    assert (found["shlr_snu_failures"], found["shlr_dnu_failures"]) == (1, 8)
    assert "  shlr_snu: shlr_snu_failures 1, max 0, not met" in output


@pytest.mark.parametrize("damage", ["missing", "garbled", "unsettled"])
def test_models_bench_fails_on_a_bad_model(tmp_path, capsys, damage):
    (tmp_path / "shlr.txt").write_text((CASES / "shlr.txt").read_text())
    hqnut = (CASES / "hqnut.txt").read_text()
    if damage == "garbled":
        (tmp_path / "hqnut.txt").write_text(hqnut.replace("type   4    4    1", "type   4    4    9"))
    elif damage == "unsettled":
        (tmp_path / "hqnut.txt").write_text(hqnut.replace("value  0    0    1", "value  0    0    0"))
    assert main(["models", "--models", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "error:" in captured.err


def test_check_command_fails_on_a_state_that_does_not_hold(capsys):
    assert main(["check", str(CASES / "ring3.txt")]) == 1
    assert main(["check", str(CASES / "sf_module.txt"), "--reverse"]) == 0
    assert "reverse node order: no set changes its verdict" in capsys.readouterr().out


def test_report_lists_failing_sets_per_size_and_stored_value():
    shlr = model("shlr")
    lines = report.summary(shlr, check(shlr, (1, 2)), "shlr.txt")
    assert "1     Q 1             5          5       0        100.0          5" in lines
    assert "1     Q 0             5          4       1         80.0          4" in lines
    assert "2     Q 0            10          2       8         20.0          2" in lines
    assert "  size 2, stored Q 1: <Q, Qa> changed" in lines
    assert "  size 1, stored Q 0: <Qa> changed" in lines
    assert "  size 1, stored Q 1: <Qa> changed" not in lines
    # a size with no sets has no percentage
    sf = model("sf_module")
    assert "4     n3 1            0          0       0            -          0" in report.summary(sf, check(sf), "sf")


# BENCHMARK

def test_synthetic_circuit():
    circuit = benchmark.synthetic()
    assert len(circuit.nodes) == 60
    assert Checker(circuit).is_settled
    sets, seconds, rate = benchmark.sets_per_second(circuit, 4, 50)
    assert sets == 50 and rate > 0
    sets, seconds, rate = benchmark.sets_per_second(circuit, 1, 1000)
    assert sets == 60


# THE LOCKED TABLE OF PAPER RESULTS

LIMITS = Path(__file__).resolve().parents[1] / "tests" / "fixtures" / "hqnut_paper_results.toml"
MET = {"shlr_snu_failures": 0, "shlr_dnu_failures": 1, "hqnut_failures": 0, "hqnut_five_node_example_fails": 1}


def test_locked_rows_are_read():
    rows = judge.read_rows(LIMITS, "upset_models", FIGURES)
    assert [row["name"] for row in rows] == ["shlr_snu", "shlr_dnu", "hqnut_model", "hqnut_five_node_example"]
    lines, met = judge.judge(MET, rows)
    assert met
    assert "hqnut_five_node_example: hqnut_five_node_example_fails 1, min 1, max 1, met" in lines


@pytest.mark.parametrize("figure, value", [
    ("shlr_snu_failures", 1), ("shlr_dnu_failures", 0), ("hqnut_failures", 1),
    ("hqnut_five_node_example_fails", 0), ("hqnut_five_node_example_fails", 2),
])
def test_just_past_each_locked_limit(figure, value):
    lines, met = judge.judge({**MET, figure: value}, judge.read_rows(LIMITS, "upset_models", FIGURES))
    assert not met
    assert sum(line.endswith("not met") for line in lines) == 1


def test_a_figure_not_printed_is_not_met():
    figures = dict(MET)
    del figures["hqnut_failures"]
    lines, met = judge.judge(figures, judge.read_rows(LIMITS, "upset_models", FIGURES))
    assert not met
    assert "hqnut_model: hqnut_failures none, max 0, not met, no figure printed" in lines


def row(name="a", figure="upset_models.shlr_snu_failures", extra="max = 0"):
    return f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\n{extra}\n'


ALL_FIGURES = "".join(row(f"row{number}", f"upset_models.{figure}") for number, figure in enumerate(FIGURES))


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = 1", "hqnut_paper_results.toml: "),
    ("", "no spec row reads a figure of bench upset_models"),
    ("spec = 1\n", "spec must be an array of tables"),
    ("[spec]\nname = \"a\"\n", "spec must be an array of tables"),
    ("limit = 1\n" + ALL_FIGURES, "unknown key limit"),
    (ALL_FIGURES + row(figure="other.x"), "spec row a: figure 'other.x' is not a figure of bench upset_models"),
    (ALL_FIGURES + row(figure="upset_model.hqnut_failures"), "is not a figure of bench upset_models"),
    (ALL_FIGURES + row(figure="upset_models"), "prints no figure ''"),
    (ALL_FIGURES + row(figure="upset_models.x"), "spec row a: bench upset_models prints no figure 'x'"),
    (ALL_FIGURES + '[[spec]]\nname = "a"\nmax = 0\n', "spec row a: figure None is not a figure"),
    (ALL_FIGURES + '[[spec]]\nfigure = "upset_models.hqnut_failures"\nmax = 0\n', "spec row 5 has no name"),
    (ALL_FIGURES + row(extra="unit = \"sets\""), "spec row a has neither min nor max"),
    (ALL_FIGURES + row(extra="maxi = 0\nmin = 1"), "spec row a: unknown key maxi"),
    (ALL_FIGURES + row(extra="max = true"), "spec row a: max must be a finite number, not True"),
    (ALL_FIGURES + row(extra="max = nan"), "spec row a: max must be a finite number, not nan"),
    (ALL_FIGURES + row(extra="min = \"0\""), "spec row a: min must be a finite number, not '0'"),
    (ALL_FIGURES + row(extra="max = [0]"), "spec row a: max must be a finite number, not [0]"),
    (ALL_FIGURES + row("row1"), "spec row row1 is listed twice"),
    ("".join(row(figure, f"upset_models.{figure}") for figure in FIGURES if figure != "shlr_dnu_failures"),
     "no spec row judges figure upset_models.shlr_dnu_failures"),
])
def test_bad_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "hqnut_paper_results.toml"
    path.write_text(text)
    with pytest.raises(ModelError, match=re.escape(message)):
        judge.read_rows(path, "upset_models", FIGURES)


def test_well_formed_table_and_a_missing_one(tmp_path):
    path = tmp_path / "hqnut_paper_results.toml"
    path.write_text(ALL_FIGURES + row("both", extra="min = 1\nmax = 1.5\nunit = \"sets\"\nabout = \"b\""))
    rows = judge.read_rows(path, "upset_models", FIGURES)
    assert [entry["name"] for entry in rows] == ["row0", "row1", "row2", "row3", "both"]
    with pytest.raises(ModelError, match="No such file"):
        judge.read_rows(tmp_path / "none.toml", "upset_models", FIGURES)


def test_models_command_judges_the_locked_rows(tmp_path, capsys):
    assert main(["models", "--limits", str(LIMITS)]) == 0
    assert "  shlr_dnu: shlr_dnu_failures 1, min 1, met" in capsys.readouterr().out
    tighter = tmp_path / "hqnut_paper_results.toml"
    tighter.write_text(LIMITS.read_text().replace("min = 1\nunit = \"node sets\"", "min = 2\nunit = \"node sets\""))
    assert main(["models", "--limits", str(tighter)]) == 1
    assert "  shlr_dnu: shlr_dnu_failures 1, min 2, not met" in capsys.readouterr().out


def test_benchmark_command(capsys):
    assert main(["benchmark", "--all", "--modules", "3"]) == 0
    assert "both stored values: 1586 sets in" in capsys.readouterr().out
    assert main(["benchmark", "--modules", "3", "--sets", "100"]) == 0
    output = capsys.readouterr().out
    assert "size 4: 100 of 495 sets" in output and "projected" in output


def test_models_command_judges_the_locked_table_by_default(capsys):
    assert main(["models"]) == 0
    output = capsys.readouterr().out
    assert f"locked rows of {LIMITS}" in output
    assert sum(line.endswith(", met") for line in output.splitlines()) == 4


@pytest.mark.parametrize("damage", ["missing", "garbled", "other bench"])
def test_models_command_fails_without_a_readable_table(tmp_path, capsys, damage):
    path = tmp_path / "hqnut_paper_results.toml"
    if damage == "garbled":
        path.write_text(LIMITS.read_text().replace("[[spec]]", "[[spec]", 1))
    elif damage == "other bench":
        path.write_text(LIMITS.read_text().replace("upset_models.", "upset_hqlat."))
    assert main(["models", "--limits", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"error: {path}: ")
