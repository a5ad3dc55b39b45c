"""Circuit model of the node-upset checker: node list, adjacency matrix and state array, with three-valued evaluation."""

from dataclasses import dataclass, field
from itertools import product

ZERO, ONE, X = 0, 1, 2
VALUE_TEXT = {ZERO: "0", ONE: "1", X: "X"}

# type code -> (name, data inputs, inputs interchangeable)
TYPES = {
    0: ("input-split inverter", 2, False),
    1: ("C-element", 2, True),
    2: ("three-input C-element", 3, True),
    3: ("inverter", 1, False),
    4: ("modified C-element", 2, False),
    5: ("clock-gated inverter", 1, False),
    6: ("transmission gate", 0, False),
}
PIN = "in"        # held input that follows the stored value (D, held opposite to it)
TIE = "tie"       # held input at one level for both stored values (CLK, a rail tie)
FLOATING = "-"    # a net that nothing drives
KINDS = tuple(TYPES) + (PIN, TIE, FLOATING)

CONTENTION = ("x", "paper")


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Enable:
    """Clock enable of a storage driver: an NMOS in the pull-down stack and a PMOS in the pull-up stack."""

    n: str | None  # pull-down conducts while this node is 1
    p: str | None  # pull-up conducts while this node is 0


@dataclass(frozen=True)
class Gate:
    """Transmission gate onto a node; it conducts while n is 1 or p is 0."""

    data: str
    n: str
    p: str


@dataclass
class Circuit:
    name: str
    nodes: list
    matrix: list                     # matrix[i][j]: input number of node i at the driver of node j
    values: list                     # stored state, ZERO, ONE or X
    types: list                      # entries of KINDS
    outputs: list
    enables: dict = field(default_factory=dict)   # node -> Enable
    gates: dict = field(default_factory=dict)     # node -> Gate
    contention: str = "x"            # type 0 with both devices on: X, or 0 as in the paper's table
    keepers: dict = field(default_factory=dict)   # node -> sense node of its weak keeper

    def index(self, name):
        try:
            return self.nodes.index(name)
        except ValueError:
            raise ModelError(f"{self.name}: unknown node {name}") from None

    def inputs(self, node):
        """The data inputs of a node's storage driver, ordered by input number."""
        j = self.index(node)
        entries = [(self.matrix[i][j], self.nodes[i]) for i in range(len(self.nodes)) if self.matrix[i][j]]
        return [name for _, name in sorted(entries, key=lambda entry: entry[0])]

    def sources(self, node):
        """Every input of a node by role: data inputs, enable n and p, gate data, n and p, keeper sense (None where absent)."""
        enable = self.enables.get(node) or Enable(None, None)
        gate = self.gates.get(node)
        data = self.inputs(node) if self.types[self.index(node)] in TYPES else []
        gate_roles = [gate.data, gate.n, gate.p] if gate else [None, None, None]
        return data + [enable.n, enable.p] + gate_roles + [self.keepers.get(node)]

    def upset_nodes(self):
        """Nodes a strike can flip: every driven node, held inputs and floating nets excepted."""
        return [node for node, kind in zip(self.nodes, self.types) if kind in TYPES]

    def validate(self):
        count = len(self.nodes)
        if count == 0:
            raise ModelError(f"{self.name}: no nodes")
        if len(set(self.nodes)) != count:
            doubled = sorted({node for node in self.nodes if self.nodes.count(node) > 1})
            raise ModelError(f"{self.name}: node listed twice: {', '.join(doubled)}")
        if len(self.matrix) != count or any(len(row) != count for row in self.matrix):
            shape = f"{len(self.matrix)} x {','.join(str(len(row)) for row in self.matrix) or 0}"
            raise ModelError(f"{self.name}: the matrix is {shape}, not {count} x {count} for {count} nodes")
        if len(self.values) != count or len(self.types) != count:
            raise ModelError(
                f"{self.name}: the state array has {len(self.values)} values and {len(self.types)} types for {count} nodes"
            )
        for node, value in zip(self.nodes, self.values):
            if value not in VALUE_TEXT:
                raise ModelError(f"{self.name}: node {node} has value {value!r}, not 0, 1 or X")
        if self.contention not in CONTENTION:
            raise ModelError(f"{self.name}: contention must be one of {', '.join(CONTENTION)}, not {self.contention}")
        if not self.outputs:
            raise ModelError(f"{self.name}: no output named")
        if len(set(self.outputs)) != len(self.outputs):
            raise ModelError(f"{self.name}: an output is named twice")
        for output in self.outputs:
            if self.types[self.index(output)] not in TYPES:
                raise ModelError(f"{self.name}: output {output} is not a driven node")
        for j, (node, kind) in enumerate(zip(self.nodes, self.types)):
            self._validate_node(j, node, kind)
        for node in list(self.enables) + list(self.gates) + list(self.keepers):
            self.index(node)

    def _validate_node(self, j, node, kind):
        if kind not in KINDS:
            raise ModelError(f"{self.name}: node {node} has unknown type {kind!r}")
        numbers = sorted(self.matrix[i][j] for i in range(len(self.nodes)) if self.matrix[i][j])
        for number in numbers:
            if not isinstance(number, int) or number < 0:
                raise ModelError(f"{self.name}: matrix column {node} holds {number!r}, not an input number")
        if kind not in TYPES:
            if numbers:
                raise ModelError(f"{self.name}: node {node} of type {kind} has inputs in the matrix")
            if node in self.enables or node in self.gates or node in self.keepers:
                raise ModelError(f"{self.name}: node {node} of type {kind} has an enable, a gate or a keeper")
            return
        name, arity, interchangeable = TYPES[kind]
        wanted = list(range(1, arity + 1))
        accepted = numbers == wanted or (interchangeable and numbers == [1] * arity)
        if not accepted:
            if len(numbers) < arity:
                problem = "a missing input"
            elif len(numbers) > arity:
                problem = "too many inputs"
            else:
                problem = "wrong input numbers"
            got = ", ".join(map(str, numbers)) or "none"
            raise ModelError(
                f"{self.name}: node {node} ({name}) has {problem}: matrix column {node} gives {got}, "
                f"it needs {', '.join(map(str, wanted)) or 'none'}"
            )
        enable = self.enables.get(node)
        if kind == 5 and (enable is None or enable.n is None or enable.p is None):
            raise ModelError(f"{self.name}: node {node} ({name}) needs an enable on both stacks")
        if kind == 6 and node not in self.gates:
            raise ModelError(f"{self.name}: node {node} ({name}) needs a gate line")
        if kind == 6 and enable is not None:
            raise ModelError(f"{self.name}: node {node} ({name}) has no driver for an enable to gate")
        if enable is not None:
            for other in (enable.n, enable.p):
                if other is not None:
                    self.index(other)
            if enable.n is not None and enable.n == enable.p:
                raise ModelError(f"{self.name}: the enable of node {node} takes n and p from one node, {enable.n}")
        gate = self.gates.get(node)
        if gate is not None:
            for other in (gate.data, gate.n, gate.p):
                self.index(other)
            if gate.n == gate.p:
                raise ModelError(f"{self.name}: the gate of node {node} takes n and p from one node, {gate.n}")
        sense = self.keepers.get(node)
        if sense is not None:
            self.index(sense)
            if sense == node:
                raise ModelError(f"{self.name}: the keeper of node {node} senses the node itself")

    def constant_nodes(self):
        """Tied inputs and every node driven from them alone, such as a local clock inverter."""
        constant = {node for node, kind in zip(self.nodes, self.types) if kind == TIE}
        grown = True
        while grown:
            grown = False
            for node, kind in zip(self.nodes, self.types):
                if node in constant or kind not in TYPES:
                    continue
                fanin = [other for other in self.sources(node) if other is not None]
                if fanin and all(other in constant for other in fanin):
                    constant.add(node)
                    grown = True
        return constant

    def complement(self):
        """The other stored value: every value flipped but X and those of constant nodes."""
        constant = self.constant_nodes()
        values = [
            value if node in constant or value == X else 1 - value for node, value in zip(self.nodes, self.values)
        ]
        return Circuit(
            self.name, list(self.nodes), [list(row) for row in self.matrix], values, list(self.types),
            list(self.outputs), dict(self.enables), dict(self.gates), self.contention, dict(self.keepers),
        )

    def reordered(self, order):
        """The same circuit with its nodes listed in another order."""
        if sorted(order) != sorted(self.nodes):
            raise ModelError(f"{self.name}: a new order must list every node once")
        position = [self.index(node) for node in order]
        return Circuit(
            self.name, list(order), [[self.matrix[i][j] for j in position] for i in position],
            [self.values[i] for i in position], [self.types[i] for i in position], list(self.outputs),
            dict(self.enables), dict(self.gates), self.contention, dict(self.keepers),
        )


# THREE-VALUED EVALUATION

def _networks(kind, inputs):
    """Pull-up and pull-down of a storage driver, on or off, for definite data inputs."""
    a, b, c = (tuple(inputs) + (0, 0, 0))[:3]
    if kind == 0:
        return a == 0, b == 1
    if kind == 1:
        return a == 0 and b == 0, a == 1 and b == 1
    if kind == 2:
        return a == 0 and b == 0 and c == 0, a == 1 and b == 1 and c == 1
    if kind in (3, 5):
        return a == 0, a == 1
    if kind == 4:
        return a == 0 and b == 1, a == 1 and b == 0
    return False, False


class Compiled:
    """Index form of a circuit: fan-in per node and fan-out lists, for repeated evaluation."""

    def __init__(self, circuit):
        circuit.validate()
        self.circuit = circuit
        self.count = len(circuit.nodes)
        index = {node: i for i, node in enumerate(circuit.nodes)}
        self.stored = list(circuit.values)
        self.kind = list(circuit.types)
        self.evaluated = [kind in TYPES or kind == FLOATING for kind in circuit.types]
        self.fanin = []      # distinct input nodes of each node
        self.roles = []      # positions in fanin: data inputs, enable n and p, gate data, n and p, keeper sense
        fanout = [set() for _ in range(self.count)]
        for j, node in enumerate(circuit.nodes):
            named = [None if name is None else index[name] for name in circuit.sources(node)]
            fanin = sorted({i for i in named if i is not None})
            position = [None if i is None else fanin.index(i) for i in named]
            count = len(named) - 6
            self.fanin.append(tuple(fanin))
            self.roles.append((tuple(position[:count]),) + tuple(position[count:]))
            for i in fanin:
                fanout[i].add(j)
        self.fanout = [tuple(sorted(nodes)) for nodes in fanout]
        self.outputs = [index[node] for node in circuit.outputs]
        self.fight = [ZERO if kind == 0 and circuit.contention == "paper" else X for kind in circuit.types]
        self._cache = [dict() for _ in range(self.count)]
        self._driven_cache = [dict() for _ in range(self.count)]

    def evaluate(self, j, values):
        if self.kind[j] == FLOATING:
            return X
        key = (tuple(values[i] for i in self.fanin[j]), values[j])
        cache = self._cache[j]
        result = cache.get(key)
        if result is None:
            result = cache[key] = self._evaluate(j, *key)
        return result

    def _evaluate(self, j, inputs, current):
        """Every 0 and 1 of the unknown input nodes is tried; the node takes the common result, else X."""
        unknown = [k for k, value in enumerate(inputs) if value == X]
        results = set()
        for levels in product((ZERO, ONE), repeat=len(unknown)):
            definite = list(inputs)
            for k, level in zip(unknown, levels):
                definite[k] = level
            results.add(self._definite(j, definite, current))
            if len(results) > 1:
                return X
        return results.pop()

    def _definite(self, j, inputs, current):
        """Both data networks off keeps the value (a C-element's hold state).

        A node that an enable or a shut gate leaves undriven keeps its charge while one of those controls is
        off its stored value, which lasts as long as a strike on it, and is X otherwise. A gate that meets a
        driver of the other value gives X. A weak keeper drives the inverse of its sense node, but only
        while no gate and no driver of the node conducts.
        """
        kind = self.kind[j]
        data, enable_n, enable_p, gate_data, gate_n, gate_p, sense = self.roles[j]
        up, down = _networks(kind, [inputs[k] for k in data])
        pulls_up = up and (enable_p is None or inputs[enable_p] == ZERO)
        pulls_down = down and (enable_n is None or inputs[enable_n] == ONE)
        if pulls_up and pulls_down:
            driven = self.fight[j]
        elif pulls_up:
            driven = ONE
        elif pulls_down:
            driven = ZERO
        else:
            driven = None

        if gate_data is not None and (inputs[gate_n] == ONE or inputs[gate_p] == ZERO):
            return inputs[gate_data] if driven in (None, inputs[gate_data]) else X
        if driven is not None:
            return driven
        if sense is not None:
            return 1 - inputs[sense]
        if kind != 6 and not up and not down:
            return current
        fanin = self.fanin[j]
        controls = [k for k in (enable_n, enable_p, gate_n, gate_p) if k is not None]
        if any(inputs[k] != self.stored[fanin[k]] for k in controls):
            return current
        return X

    def driven(self, j, values):
        """True when a gate, a network or a keeper drives node j for every level its unknown inputs can take."""
        if self.kind[j] == FLOATING:
            return False
        key = tuple(values[i] for i in self.fanin[j])
        cache = self._driven_cache[j]
        result = cache.get(key)
        if result is None:
            inputs = list(key)
            unknown = [k for k, value in enumerate(inputs) if value == X]
            result = True
            for levels in product((ZERO, ONE), repeat=len(unknown)):
                for k, level in zip(unknown, levels):
                    inputs[k] = level
                if not self._conducts(j, inputs):
                    result = False
                    break
            cache[key] = result
        return result

    def _conducts(self, j, inputs):
        data, enable_n, enable_p, gate_data, gate_n, gate_p, sense = self.roles[j]
        up, down = _networks(self.kind[j], [inputs[k] for k in data])
        pulls_up = up and (enable_p is None or inputs[enable_p] == ZERO)
        pulls_down = down and (enable_n is None or inputs[enable_n] == ONE)
        gate_open = gate_data is not None and (inputs[gate_n] == ONE or inputs[gate_p] == ZERO)
        return pulls_up or pulls_down or gate_open or sense is not None

    def settled(self):
        """True when every node of the stored state already has the value its driver gives."""
        return all(
            self.evaluate(j, self.stored) == self.stored[j] for j in range(self.count) if self.evaluated[j]
        )
