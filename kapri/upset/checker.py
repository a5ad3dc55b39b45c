"""Algorithm 1 of the HQNUT paper: flip a node set, propagate, recover and judge the outputs."""

import heapq
from dataclasses import dataclass
from itertools import combinations

from .circuit import X, Compiled, ModelError

TOLERATED = "tolerated"
CHANGED = "changed"
UNKNOWN = "x"
UNDECIDED = "undecided"


@dataclass(frozen=True)
class Outcome:
    flipped: tuple            # node names
    verdict: str              # TOLERATED, CHANGED (an output at its other value), UNKNOWN (an output at X), UNDECIDED
    stage: str                # where an undecided run stopped, else ""
    propagated: tuple         # the false list after propagation, in node order
    remaining: tuple          # the false list after recovery, in node order
    passes: tuple             # passes of propagation and of recovery
    values: tuple

    @property
    def tolerated(self):
        return self.verdict == TOLERATED

    @property
    def recovered(self):
        return self.verdict == TOLERATED and not self.remaining


class Checker:
    """One circuit in one stored state; `run` takes a set of node indices."""

    def __init__(self, circuit, limit=None, decay=False):
        self.compiled = Compiled(circuit)
        self.circuit = circuit
        self.count = self.compiled.count
        self.upset = [circuit.index(node) for node in circuit.upset_nodes()]
        self.limit = 2 * sum(self.compiled.evaluated) if limit is None else limit
        self.is_settled = self.compiled.settled()
        self.decay = decay          # a node that nothing drives at the end loses its charge, for drawn cells
        self.undriven = [j for j in range(self.count)
                         if decay and self.compiled.evaluated[j] and not self.compiled.driven(j, self.compiled.stored)]

    def _passes(self, values, wrong, first, recovering):
        """Passes in node order until one changes nothing, counted as a full scan would; None past the limit.

        Only nodes whose inputs changed are evaluated. A pass whose changes reach no earlier node stands for
        itself and the quiet pass a full scan would need after it.
        """
        compiled = self.compiled
        stored = compiled.stored
        evaluate = compiled.evaluate
        fanout = compiled.fanout
        dirty = sorted(first)
        passes = 0
        while True:
            passes += 1
            if passes > self.limit:
                return None
            changed = False
            queued = set(dirty)
            later = set()
            heapq.heapify(dirty)
            while dirty:
                j = heapq.heappop(dirty)
                if not compiled.evaluated[j] or (not recovering and wrong[j]):
                    continue
                new = evaluate(j, values)
                if new == values[j]:
                    continue
                changed = True
                values[j] = new
                wrong[j] = new != stored[j]
                for k in fanout[j]:
                    if k > j:
                        if k not in queued:
                            queued.add(k)
                            heapq.heappush(dirty, k)
                    else:
                        later.add(k)
            if not changed:
                return passes
            if not later:
                passes += 1
                return None if passes > self.limit else passes
            dirty = sorted(later)

    def run(self, flipped):
        compiled = self.compiled
        nodes = self.circuit.nodes
        values = list(compiled.stored)
        wrong = [False] * self.count
        for j in flipped:
            if values[j] == X:
                raise ModelError(f"{self.circuit.name}: node {nodes[j]} is X in the stored state and can't be flipped")
            values[j] = 1 - values[j]
            wrong[j] = True

        # propagation: the flipped and the failed nodes stay as they are
        if self.is_settled:
            first = {k for j in flipped for k in compiled.fanout[j]}
        else:
            first = range(self.count)
        propagation = self._passes(values, wrong, first, recovering=False)
        propagated = tuple(nodes[j] for j in range(self.count) if wrong[j])
        if propagation is None:
            return Outcome(tuple(nodes[j] for j in flipped), UNDECIDED, "propagation", propagated, propagated,
                           (self.limit, 0), tuple(values))

        # recovery: the false list, then whatever a change reaches
        first = [j for j in range(self.count) if wrong[j]]
        recovery = self._passes(values, wrong, first, recovering=True)
        remaining = tuple(nodes[j] for j in range(self.count) if wrong[j])
        if recovery is None:
            return Outcome(tuple(nodes[j] for j in flipped), UNDECIDED, "recovery", propagated, remaining,
                           (propagation, self.limit), tuple(values))

        if self.decay and self._decay(values, wrong) is None:
            remaining = tuple(nodes[j] for j in range(self.count) if wrong[j])
            return Outcome(tuple(nodes[j] for j in flipped), UNDECIDED, "decay", propagated, remaining,
                           (propagation, recovery), tuple(values))
        remaining = tuple(nodes[j] for j in range(self.count) if wrong[j])

        verdict = TOLERATED
        for j in compiled.outputs:
            if values[j] == X:
                verdict = UNKNOWN
                break
            if values[j] != compiled.stored[j]:
                verdict = CHANGED
        return Outcome(tuple(nodes[j] for j in flipped), verdict, "", propagated, remaining,
                       (propagation, recovery), tuple(values))

    def _decay(self, values, wrong):
        """Nodes left undriven after recovery go to X, and the change spreads; None past the pass limit.

        Only a node undriven in the stored state, a node in the false list or one that such a node feeds can
        be undriven.
        """
        compiled = self.compiled
        fanout = compiled.fanout
        while True:
            touched = {j for j, false in enumerate(wrong) if false}
            touched |= {k for j in list(touched) for k in fanout[j]} | set(self.undriven)
            undriven = [j for j in sorted(touched)
                        if compiled.evaluated[j] and values[j] != X and not compiled.driven(j, values)]
            if not undriven:
                return True
            for j in undriven:
                values[j] = X
                wrong[j] = True
            if self._passes(values, wrong, {k for j in undriven for k in fanout[j]}, recovering=True) is None:
                return None

    def run_named(self, names):
        indices = [self.circuit.index(name) for name in names]
        for name, j in zip(names, indices):
            if j not in self.upset:
                raise ModelError(f"{self.circuit.name}: {name} is a held input or a floating net, not an upset node")
        return self.run(indices)

    def sets(self, size):
        return combinations(self.upset, size)


def stored_label(circuit):
    """Names the stored state by the value of its outputs, for example Q 1."""
    return ", ".join(f"{node} {'01X'[circuit.values[circuit.index(node)]]}" for node in circuit.outputs)


@dataclass
class Tally:
    size: int
    stored: str
    tried: int = 0
    tolerated: int = 0
    recovered: int = 0
    failing: list = None

    @property
    def failed(self):
        return self.tried - self.tolerated

    @property
    def percentage(self):
        return 100.0 * self.tolerated / self.tried if self.tried else 0.0


@dataclass
class StateResult:
    stored: str
    settled: bool
    holds: bool            # the empty set leaves every output at its value
    tallies: list          # one Tally a size; only failing outcomes are kept


def check_state(circuit, sizes, limit=None, decay=False):
    checker = Checker(circuit, limit, decay)
    label = stored_label(circuit)
    baseline = checker.run([])
    tallies = []
    for size in sizes:
        tally = Tally(size, label, failing=[])
        for indices in checker.sets(size):
            outcome = checker.run(indices)
            tally.tried += 1
            if outcome.tolerated:
                tally.tolerated += 1
                tally.recovered += outcome.recovered
            else:
                tally.failing.append(outcome)
        tallies.append(tally)
    return StateResult(label, checker.is_settled, baseline.tolerated, tallies)


def check(circuit, sizes=(1, 2, 3, 4)):
    """Every set of the given sizes, for the stored state as written and for its complement."""
    return [check_state(circuit, sizes), check_state(circuit.complement(), sizes)]


def order_changes(circuit, order, sizes=(1, 2, 3, 4)):
    """Sets whose verdict differs between the node order as written and `order`, for both stored values."""
    changes = []
    other = circuit.reordered(order)
    for first, second in ((circuit, other), (circuit.complement(), other.complement())):
        ahead = Checker(first)
        behind = Checker(second)
        position = [second.index(node) for node in first.nodes]
        label = stored_label(first)
        for size in sizes:
            for indices in ahead.sets(size):
                verdict = ahead.run(indices).verdict
                again = behind.run(sorted(position[j] for j in indices)).verdict
                if verdict != again:
                    changes.append((label, tuple(first.nodes[j] for j in indices), verdict, again))
    return changes
