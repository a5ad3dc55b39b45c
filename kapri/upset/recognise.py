"""Recogniser of drawn storage cells: transmission gates, channel-connected stages and their types."""

import re
from dataclasses import dataclass, field
from itertools import combinations, permutations, product

from .checker import TOLERATED, Checker, stored_label
from .circuit import PIN, TIE, TYPES, X, Circuit, Compiled, Enable, Gate, ModelError, _networks

# Strongest keeper path against the weakest main path of the other polarity, in W/L, as kapri_c2_1 draws
# it (two 0.42/0.13 PMOS against two 0.74/0.13 NMOS, two 0.30/0.13 NMOS against two 1.12/0.13 PMOS). The
# keeper bench holds that ratio at 21 corners, and the checker takes a keeper as too weak to fight.
KEEPER_RATIO = {"p": 0.42 / 0.74, "n": 0.30 / 1.12}
BASES = (3, 0, 1, 2)       # inverter, input-split inverter, C-element, three-input C-element
MOST_ROLES = max(TYPES[base][1] for base in BASES) + 3    # with two enables and a keeper; more match nothing


def natural(name):
    return tuple((1, int(part)) if part.isdigit() else (0, part.lower()) for part in re.split(r"(\d+)", name) if part), name


@dataclass(frozen=True)
class Transistor:
    names: tuple      # parallel devices merged into one
    polarity: str
    gate: str
    ends: tuple       # the two channel nets, sorted
    strength: float   # W/L, summed over the merged devices


@dataclass(frozen=True)
class PassGate:
    node: str
    data: str
    n: str
    p: str
    devices: tuple


@dataclass
class Stage:
    output: str
    kind: int
    inputs: tuple                 # data inputs in input-number order
    enable: Enable | None
    keeper: str | None            # sense net of a weak keeper
    devices: tuple
    series: tuple                 # nets inside its stacks

    def describe(self):
        name = TYPES[self.kind][0]
        if self.kind == 3 and self.enable and self.enable.n and self.enable.p:
            name = TYPES[5][0]
        text = f"{name} of {', '.join(self.inputs)}"
        if self.enable:
            parts = [f"n {self.enable.n}" if self.enable.n else "", f"p {self.enable.p}" if self.enable.p else ""]
            text += ", enable " + " ".join(part for part in parts if part)
        if self.keeper:
            text += f", keeper sensing {self.keeper}"
        return text

    def signature(self):
        return (self.output, self.kind, self.inputs, self.enable, self.keeper, self.series)


@dataclass
class Drawn:
    cell: str
    ports: tuple
    supply: str
    ground: str
    inputs: tuple                 # input ports, neither driven nor rails
    outputs: tuple                # ports that a stage or a gate drives
    stages: dict                  # output -> Stage
    gates: dict                   # node -> PassGate
    merged: list = field(default_factory=list)    # names of parallel devices taken as one
    parasitics: int = 0
    transistors: int = 0

    def rails(self):
        return (self.supply, self.ground)

    def driven(self):
        return sorted(set(self.stages) | set(self.gates), key=natural)

    def series(self):
        return sorted((net for stage in self.stages.values() for net in stage.series), key=natural)

    def charge_only(self):
        """Nodes without a keeper whose drivers can all be off: a C-element's hold, an enable or a gate."""
        nodes = []
        for node in self.driven():
            stage = self.stages.get(node)
            if stage is None or (stage.keeper is None and (stage.kind in (0, 1, 2) or stage.enable)):
                nodes.append(node)
        return nodes

    def signature(self):
        stages = tuple(self.stages[node].signature() for node in sorted(self.stages, key=natural))
        gates = tuple((gate.node, gate.data, gate.n, gate.p) for gate in sorted(self.gates.values(),
                                                                              key=lambda gate: natural(gate.node)))
        return (self.ports, self.inputs, self.outputs, stages, gates)

    def differences(self, other):
        """Lines naming what differs from another reading, node by node."""
        lines = []
        for label, mine, theirs in (("ports", self.ports, other.ports), ("inputs", self.inputs, other.inputs),
                                    ("outputs", self.outputs, other.outputs)):
            if mine != theirs:
                lines.append(f"{label}: {' '.join(mine)} against {' '.join(theirs)}")
        for node in sorted(set(self.stages) | set(other.stages), key=natural):
            mine, theirs = self.stages.get(node), other.stages.get(node)
            if mine is None or theirs is None:
                lines.append(f"{node}: a stage in only one of them")
            elif mine.signature() != theirs.signature():
                lines.append(f"{node}: {mine.describe()} (series {', '.join(mine.series) or 'none'}) against "
                             f"{theirs.describe()} (series {', '.join(theirs.series) or 'none'})")
        for node in sorted(set(self.gates) | set(other.gates), key=natural):
            mine, theirs = self.gates.get(node), other.gates.get(node)
            if mine is None or theirs is None:
                lines.append(f"{node}: a transmission gate in only one of them")
            elif (mine.data, mine.n, mine.p) != (theirs.data, theirs.n, theirs.p):
                lines.append(f"{node}: gate from {mine.data} against gate from {theirs.data}")
        return lines

    # CIRCUIT MODEL
    def circuit(self, held, values=None):
        """The checker's model: driven nodes in natural order, then the inputs, then rails that feed a gate.

        held: input -> level for the held inputs; the rest are data inputs. values: node -> level.
        """
        unknown = sorted(set(held) - set(self.inputs), key=natural)
        if unknown:
            raise ModelError(f"{self.cell}: {', '.join(unknown)} is not an input port "
                             f"(inputs: {', '.join(self.inputs) or 'none'})")
        used = {net for stage in self.stages.values() for net in list(stage.inputs) + _controls(stage)}
        used |= {net for gate in self.gates.values() for net in (gate.data, gate.n, gate.p)}
        rails = [rail for rail in self.rails() if rail in used]
        nodes = self.driven() + list(self.inputs) + rails
        index = {node: i for i, node in enumerate(nodes)}
        count = len(nodes)
        matrix = [[0] * count for _ in range(count)]
        types = []
        enables, gates, keepers = {}, {}, {}
        for node in nodes:
            stage = self.stages.get(node)
            if stage is not None:
                for number, net in enumerate(stage.inputs, start=1):
                    matrix[index[net]][index[node]] = number
                types.append(5 if stage.kind == 3 and stage.enable and stage.enable.n and stage.enable.p
                             else stage.kind)
                if stage.enable:
                    enables[node] = stage.enable
                if stage.keeper:
                    keepers[node] = stage.keeper
            elif node in self.gates:
                types.append(6)
            elif node in rails:
                types.append(TIE)
            else:
                types.append(TIE if node in held else PIN)
            gate = self.gates.get(node)
            if gate is not None:
                gates[node] = Gate(gate.data, gate.n, gate.p)
        levels = dict(values or {})
        levels.update(held)
        levels.update({self.supply: 1, self.ground: 0})
        state = [levels.get(node, X) for node in nodes]
        return Circuit(self.cell, nodes, matrix, state, types, list(self.outputs), enables, gates, "x", keepers)


def _controls(stage):
    controls = [stage.enable.n, stage.enable.p] if stage.enable else []
    return [net for net in controls + [stage.keeper] if net]


# RECOGNITION

def _merge_parallel(devices):
    groups = {}
    for device in devices:
        key = (device.polarity, device.gate, tuple(sorted((device.drain, device.source))))
        groups.setdefault(key, []).append(device)
    transistors = [Transistor(tuple(device.name for device in group), polarity, gate, ends,
                              sum(device.width / device.length for device in group))
                   for (polarity, gate, ends), group in groups.items()]
    merged = [tuple(device.name for device in group) for group in groups.values() if len(group) > 1]
    return transistors, merged


def _paths(transistors, start, output, rails):
    """W/L of every simple path from start to output, series devices combined."""
    strengths = []

    def walk(net, seen, inverse):
        for transistor in transistors:
            if net not in transistor.ends or transistor in seen:
                continue
            other = transistor.ends[1] if transistor.ends[0] == net else transistor.ends[0]
            total = inverse + 1 / transistor.strength
            if other == output:
                strengths.append(1 / total)
            elif other not in rails:
                walk(other, seen | {transistor}, total)

    walk(start, frozenset(), 0.0)
    return strengths


def _check_keeper(cell, group, output, sense, supply, ground):
    """A keeper may be no stronger against the main stack than the one that the keeper bench holds."""
    rails = (supply, ground)
    keeper = [t for t in group if t.gate == sense]
    main = [t for t in group if t.gate != sense]
    for polarity, rail, other_rail in (("p", supply, ground), ("n", ground, supply)):
        weak = _paths([t for t in keeper if t.polarity == polarity], rail, output, rails)
        strong = _paths([t for t in main if t.polarity != polarity], other_rail, output, rails)
        if not weak or not strong:
            continue
        ratio = max(weak) / min(strong)
        if ratio > KEEPER_RATIO[polarity] * (1 + 1e-9):
            devices = ", ".join(name for t in keeper if t.polarity == polarity for name in t.names)
            raise ModelError(f"{cell}: the keeper of {output} ({devices}) drives {ratio:.3f} of its main "
                             f"stack's weakest opposite path in W/L, more than {KEEPER_RATIO[polarity]:.3f}, "
                             "so the checker can't take it as weak")


def _inverts(transistors, inverse, source, supply, ground):
    """True when a PMOS from the supply and an NMOS from ground, both gated by source, drive inverse."""
    pull_up = any(t.polarity == "p" and t.gate == source and t.ends == tuple(sorted((inverse, supply)))
                  for t in transistors)
    pull_down = any(t.polarity == "n" and t.gate == source and t.ends == tuple(sorted((inverse, ground)))
                    for t in transistors)
    return pull_up and pull_down


def _pass_gates(transistors, supply, ground):
    """NMOS and PMOS pairs across the same two nets with complementary gates."""
    pairs = []
    used = set()
    rails = (supply, ground)
    for nmos in transistors:
        if nmos.polarity != "n" or all(end in rails for end in nmos.ends):
            continue
        for pmos in transistors:
            if pmos.polarity != "p" or pmos.ends != nmos.ends or pmos in used or nmos in used:
                continue
            if pmos.gate == nmos.gate:
                continue
            if _inverts(transistors, pmos.gate, nmos.gate, supply, ground) or \
                    _inverts(transistors, nmos.gate, pmos.gate, supply, ground):
                pairs.append((nmos, pmos))
                used.update((nmos, pmos))
    return pairs


def _groups(transistors, rails):
    """Channel-connected groups: transistors that share a channel net other than a rail."""
    parent = list(range(len(transistors)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    owner = {}
    for i, transistor in enumerate(transistors):
        for net in transistor.ends:
            if net in rails:
                continue
            if net in owner:
                parent[find(i)] = find(owner[net])
            else:
                owner[net] = i
    groups = {}
    for i in range(len(transistors)):
        groups.setdefault(find(i), []).append(transistors[i])
    return list(groups.values())


def _conducts(transistors, start, output, levels, rails):
    reached = {start}
    frontier = [start]
    while frontier:
        net = frontier.pop()
        for transistor in transistors:
            if net not in transistor.ends:
                continue
            on = levels[transistor.gate] == (1 if transistor.polarity == "n" else 0)
            if not on:
                continue
            other = transistor.ends[1] if transistor.ends[0] == net else transistor.ends[0]
            if other == output:
                return True
            if other not in reached and other not in rails:
                reached.add(other)
                frontier.append(other)
    return False


def _template(base, keeper, enable_n, enable_p):
    """Pull-up and pull-down of a type for role values: data inputs, then enable n, enable p and keeper."""
    arity = TYPES[base][1]

    def networks(values):
        up, down = _networks(base, values[:arity])
        position = arity
        if enable_n:
            down = down and values[position] == 1
            position += 1
        if enable_p:
            up = up and values[position] == 0
            position += 1
        if keeper:
            up = up or values[position] == 0
            down = down or values[position] == 1
        return up, down

    return arity + enable_n + enable_p + keeper, networks


def _match(transistors, output, inputs, supply, ground):
    """Every reading of the group as a type: (kind, data inputs, enable, keeper)."""
    rails = (supply, ground)
    table = {}
    for bits in product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, bits))
        table[bits] = (_conducts(transistors, supply, output, levels, rails),
                       _conducts(transistors, ground, output, levels, rails))
    readings = set()
    for base in BASES:
        for enable_n, enable_p, keeper in product((False, True), repeat=3):
            roles, networks = _template(base, keeper, enable_n, enable_p)
            if roles != len(inputs):
                continue
            for order in permutations(range(len(inputs))):
                if all(networks([bits[k] for k in order]) == result for bits, result in table.items()):
                    names = [inputs[k] for k in order]
                    arity = TYPES[base][1]
                    data = names[:arity]
                    if TYPES[base][2]:
                        data = sorted(data, key=natural)
                    rest = names[arity:]
                    n = rest.pop(0) if enable_n else None
                    p = rest.pop(0) if enable_p else None
                    sense = rest.pop(0) if keeper else None
                    readings.add((base, tuple(data), Enable(n, p) if n or p else None, sense))
    return sorted(readings, key=repr)


def recognise(netlist, supply="VDD", ground="VSS"):
    cell = netlist.cell
    rails = (supply, ground)
    for rail in rails:
        if rail not in netlist.ports:
            raise ModelError(f"{cell}: no port {rail}; name the rails with --supply and --ground")
    transistors, merged = _merge_parallel(netlist.devices)

    def named(group):
        return ", ".join(name for transistor in group for name in transistor.names)

    # TRANSMISSION GATES FIRST
    pairs = _pass_gates(transistors, supply, ground)
    in_pairs = {transistor for pair in pairs for transistor in pair}
    rest = [transistor for transistor in transistors if transistor not in in_pairs]

    # CHANNEL-CONNECTED STAGES
    groups = _groups(rest, rails)
    gate_nets = {transistor.gate for transistor in transistors}
    gate_ends = {end for pair in pairs for end in pair[0].ends}
    read = gate_nets | gate_ends | set(netlist.ports)
    stages = {}
    for group in groups:
        nets = sorted({end for transistor in group for end in transistor.ends if end not in rails}, key=natural)
        if not nets:
            raise ModelError(f"{cell}: {named(group)} connect the rails only")
        outputs = [net for net in nets if net in read]
        if not outputs:
            raise ModelError(f"{cell}: the stage of {named(group)} drives no node that anything reads")
        if len(outputs) > 1:
            raise ModelError(f"{cell}: the stage of {named(group)} has {len(outputs)} outputs "
                             f"({', '.join(outputs)}) and matches no type")
        output = outputs[0]
        series = [net for net in nets if net != output]
        for net in series:
            touching = sum(transistor.ends.count(net) for transistor in group)
            if touching < 2:
                raise ModelError(f"{cell}: net {net} inside the stage of {output} touches one device only")
        inputs = sorted({transistor.gate for transistor in group}, key=natural)
        if output in inputs:
            raise ModelError(f"{cell}: the stage of {output} ({named(group)}) reads its own output at a gate")
        readings = _match(group, output, inputs, supply, ground) if len(inputs) <= MOST_ROLES else []
        if not readings:
            raise ModelError(f"{cell}: the stage of {output} ({named(group)}) with inputs {', '.join(inputs)} "
                             "matches no type")
        if len(readings) > 1:
            raise ModelError(f"{cell}: the stage of {output} ({named(group)}) matches more than one type")
        kind, data, enable, keeper = readings[0]
        stages[output] = Stage(output, kind, data, enable, keeper, tuple(name for t in group for name in t.names),
                               tuple(series))

    # KEEPERS: WEAK, AND SENSING THEIR NODE THROUGH AN INVERTER
    for group in groups:
        stage = next(stage for stage in stages.values() if stage.devices[0] in group[0].names)
        if stage.keeper is None:
            continue
        sense = stages.get(stage.keeper)
        if sense is None or sense.kind != 3 or sense.enable or sense.keeper or sense.inputs != (stage.output,):
            raise ModelError(f"{cell}: the stage of {stage.output} has a keeper on {stage.keeper}, "
                             f"which is not an inverter of {stage.output}")
        _check_keeper(cell, group, stage.output, stage.keeper, supply, ground)

    # PORTS
    driven = set(stages)
    inputs = []
    for port in netlist.ports:
        if port in rails or port in driven:
            continue
        if port in gate_nets or port in gate_ends:
            inputs.append(port)

    # GATE ORIENTATION: FROM A STATIC DRIVER, A PIN OR A RAIL ONTO A CLOCK-GATED OR UNDRIVEN NODE
    gates = {}
    for nmos, pmos in pairs:
        devices = nmos.names + pmos.names
        sides = []
        for net in nmos.ends:
            stage = stages.get(net)
            if net in rails or net in inputs or (stage is not None and stage.enable is None):
                sides.append("data")
            elif stage is not None or net not in netlist.ports:
                sides.append("node")
            else:
                sides.append("unknown")
        if sorted(sides) != ["data", "node"]:
            raise ModelError(f"{cell}: the transmission gate {', '.join(devices)} between {nmos.ends[0]} and "
                             f"{nmos.ends[1]} has no static driver on exactly one side")
        data, node = nmos.ends if sides[0] == "data" else nmos.ends[::-1]
        if node in gates:
            raise ModelError(f"{cell}: node {node} has two transmission gates")
        gates[node] = PassGate(node, data, nmos.gate, pmos.gate, devices)

    # EVERY GATE INPUT IS DRIVEN
    known = set(rails) | set(inputs) | driven | set(gates)
    for net in sorted(gate_nets - known, key=natural):
        readers = [name for transistor in transistors if transistor.gate == net for name in transistor.names]
        raise ModelError(f"{cell}: net {net} at the gate of {', '.join(readers)} is driven by nothing")
    outputs = tuple(port for port in netlist.ports if port in driven or port in gates)

    return Drawn(cell, netlist.ports, supply, ground, tuple(inputs), outputs, stages, gates, merged,
                 netlist.parasitics, len(netlist.devices))


# STORED STATE

def settle(circuit, limit=None):
    """Node values after evaluating in node order, pass after pass, until nothing changes."""
    compiled = Compiled(circuit)
    values = list(compiled.stored)
    limit = limit or 2 * compiled.count + 2
    for _ in range(limit):
        changed = False
        for j in range(compiled.count):
            if compiled.evaluated[j]:
                new = compiled.evaluate(j, values)
                if new != values[j]:
                    values[j] = new
                    changed = True
        if not changed:
            return dict(zip(circuit.nodes, values))
    raise ModelError(f"{circuit.name}: the levels do not settle in {limit} passes")


def stored_states(drawn, held, write=None):
    """The two stored states: each data input written at 0 and at 1, then held at the other level.

    write: levels of the held inputs while writing; by default each at the level opposite to its hold. The
    held inputs change first and the data after them, so the result does not hang on the node order.
    """
    data = [pin for pin in drawn.inputs if pin not in held]
    if not data:
        raise ModelError(f"{drawn.cell}: every input is held, so no data input writes a value")
    write = dict(write) if write else {pin: 1 - level for pin, level in held.items()}
    if set(write) != set(held):
        raise ModelError(f"{drawn.cell}: the write levels must name the held inputs {', '.join(sorted(held))}")

    def inner(levels):
        return {node: level for node, level in levels.items() if node not in drawn.inputs}

    states = []
    for value in (0, 1):
        written = settle(drawn.circuit({**write, **{pin: value for pin in data}}))
        outputs = [written[node] for node in drawn.outputs]
        if X in outputs:
            raise ModelError(f"{drawn.cell}: writing {value} leaves an output at X, so the write levels "
                             f"{', '.join(f'{pin} {level}' for pin, level in write.items())} do not write")
        closed = settle(drawn.circuit({**held, **{pin: value for pin in data}}, inner(written)))
        hold = {**held, **{pin: 1 - value for pin in data}}
        state = settle(drawn.circuit(hold, inner(closed)))
        undefined = [node for node in drawn.driven() if state[node] == X]
        if undefined:
            raise ModelError(f"{drawn.cell}: after writing {value} the held state leaves "
                             f"{', '.join(undefined)} at X")
        if [state[node] for node in drawn.outputs] != outputs:
            raise ModelError(f"{drawn.cell}: the outputs written with {value} change when the data changes in "
                             "the hold, so the hold levels do not hold")
        states.append(drawn.circuit(held, state))
    outputs = [tuple(circuit.values[circuit.index(node)] for node in drawn.outputs) for circuit in states]
    if outputs[0] == outputs[1]:
        raise ModelError(f"{drawn.cell}: writing 0 and 1 leaves the outputs at the same levels")
    return states


# FOLDING

def fold(circuit):
    """Each C-element with exactly one data input from an inverter that nothing else reads becomes a modified
    C-element: In1 the other input, In2 the inverter's input. The inverters are removed."""
    readers = {node: [] for node in circuit.nodes}
    for node in circuit.nodes:
        for role, source in enumerate(circuit.sources(node)):
            if source is not None:
                readers[source].append((node, role))
    folds = {}
    for node, kind in zip(circuit.nodes, circuit.types):
        if kind != 1:
            continue
        inputs = circuit.inputs(node)
        candidates = []
        for net in inputs:
            j = circuit.index(net)
            plain = (circuit.types[j] == 3 and net not in circuit.enables and net not in circuit.gates
                     and net not in circuit.keepers and net not in circuit.outputs)
            if plain and [reader for reader, _ in readers[net]] == [node] and readers[net][0][1] < 2:
                candidates.append(net)
        if len(candidates) == 1:
            inverter = candidates[0]
            first = next(net for net in inputs if net != inverter)
            second = circuit.inputs(inverter)[0]
            if second != first:
                folds[node] = (first, second, inverter)
    removed = {inverter for _, _, inverter in folds.values()}
    nodes = [node for node in circuit.nodes if node not in removed]
    index = {node: i for i, node in enumerate(nodes)}
    old = {node: i for i, node in enumerate(circuit.nodes)}
    matrix = [[circuit.matrix[old[a]][old[b]] for b in nodes] for a in nodes]
    types = [circuit.types[old[node]] for node in nodes]
    for node, (first, second, _) in folds.items():
        column = index[node]
        for row in range(len(nodes)):
            matrix[row][column] = 0
        matrix[index[first]][column] = 1
        matrix[index[second]][column] = 2
        types[column] = 4
    values = [circuit.values[old[node]] for node in nodes]
    return Circuit(circuit.name, nodes, matrix, values, types, list(circuit.outputs), dict(circuit.enables),
                   dict(circuit.gates), circuit.contention, dict(circuit.keepers)), sorted(folds, key=natural)



# COMPARISON WITH A HAND MODEL

def compare(states, model, rename, sizes):
    """Verdicts of a folded drawn cell against a hand model, set by set over the model's upset nodes.

    states: the folded drawn circuit in both stored states; rename: drawn node -> model node. In the drawn
    circuit the model's nodes come first, in the model's order, and the other nodes stay but are never flipped.
    Returns one row a size and stored value (size, stored, sets, failing in the model, failing in the drawn cell,
    differing) and the differing sets.
    """
    to_drawn = {model_node: drawn_node for drawn_node, model_node in rename.items()}
    paper = model.upset_nodes()
    mapped = [to_drawn.get(node, node) for node in paper]
    for node, drawn_node in zip(paper, mapped):
        if drawn_node not in states[0].nodes:
            raise ModelError(f"{states[0].name}: no node {drawn_node} for node {node} of model {model.name}")
    rows, differing = [], []
    for hand in (model, model.complement()):
        wanted = [hand.values[hand.index(node)] for node in paper]
        match = [state for state in states if [state.values[state.index(node)] for node in mapped] == wanted]
        if not match:
            raise ModelError(f"{states[0].name}: no stored state of the drawn cell has the values of model "
                             f"{model.name} with {stored_label(hand)}")
        drawn = match[0]
        drawn = drawn.reordered(mapped + [node for node in drawn.nodes if node not in mapped])
        ahead, behind = Checker(hand), Checker(drawn)
        label = stored_label(hand)
        for size in sizes:
            sets = count = model_failed = drawn_failed = 0
            for names in combinations(range(len(paper)), size):
                verdict = ahead.run([hand.index(paper[k]) for k in names]).verdict
                other = behind.run(list(names)).verdict
                sets += 1
                model_failed += verdict != TOLERATED
                drawn_failed += other != TOLERATED
                if verdict != other:
                    count += 1
                    differing.append((label, tuple(paper[k] for k in names), verdict, other))
            rows.append((size, label, sets, model_failed, drawn_failed, count))
    return rows, differing
