"""Reader and writer of circuit models laid out as Figure 4 of the HQNUT paper: adjacency matrix, then state array."""

import re
from pathlib import Path

from .circuit import KINDS, VALUE_TEXT, Circuit, Enable, Gate, ModelError

VALUES = {"0": 0, "1": 1, "x": 2, "X": 2}
NUMBER = re.compile(r"0|[1-9][0-9]*")


def _kind(word):
    return int(word) if NUMBER.fullmatch(word) else word


def parse(text, source="model"):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].split()
        if line:
            lines.append((number, line))

    def fail(number, message):
        raise ModelError(f"{source}:{number}: {message}")

    name = None
    outputs = None
    contention = "x"
    contention_line = None
    header = None
    matrix = None
    state = None
    enables = {}
    gates = {}
    keepers = {}
    position = 0
    while position < len(lines):
        number, words = lines[position]
        keyword = words[0]
        position += 1

        if keyword == "model":
            if name is not None or len(words) != 2:
                fail(number, "one 'model NAME' line is expected")
            name = words[1]

        elif keyword == "outputs":
            if outputs is not None or len(words) < 2:
                fail(number, "one 'outputs NODE ...' line is expected")
            outputs = words[1:]

        elif keyword == "contention":
            if contention_line is not None or len(words) != 2:
                fail(number, "one 'contention x' or 'contention paper' line is expected")
            contention_line = number
            contention = words[1]

        elif keyword == "matrix":
            if matrix is not None or len(words) != 1:
                fail(number, "one 'matrix' section is expected")
            if position >= len(lines):
                fail(number, "the matrix has no header row")
            number, header = lines[position]
            position += 1
            matrix = []
            for row_name in header:
                if position >= len(lines):
                    fail(number, f"the matrix ends before row {row_name}")
                number, row = lines[position]
                position += 1
                if row[0] != row_name:
                    fail(number, f"matrix row {row[0]} where row {row_name} is expected")
                if len(row) != len(header) + 1:
                    fail(number, f"matrix row {row_name} has {len(row) - 1} entries for {len(header)} columns")
                bad = [entry for entry in row[1:] if not NUMBER.fullmatch(entry)]
                if bad:
                    fail(number, f"matrix row {row_name} holds {bad[0]}, which is not an input number")
                matrix.append([int(entry) for entry in row[1:]])

        elif keyword == "state":
            if state is not None or len(words) != 1:
                fail(number, "one 'state' section is expected")
            if position + 3 > len(lines):
                fail(number, "the state array needs node, value and type rows")
            rows = {}
            for label in ("node", "value", "type"):
                number, row = lines[position]
                position += 1
                if row[0] != label:
                    fail(number, f"state row '{row[0]}' where '{label}' is expected")
                rows[label] = (number, row[1:])
            number, state_nodes = rows["node"]
            for label in ("value", "type"):
                line_number, row = rows[label]
                if len(row) != len(state_nodes):
                    fail(line_number, f"the {label} row has {len(row)} entries for {len(state_nodes)} nodes")
            bad = [word for word in rows["value"][1] if word not in VALUES]
            if bad:
                fail(rows["value"][0], f"value {bad[0]} is not 0, 1 or X")
            bad = [word for word in rows["type"][1] if _kind(word) not in KINDS]
            if bad:
                fail(rows["type"][0], f"unknown type {bad[0]} (types are 0 to 6, in, tie and -)")
            state = (number, state_nodes, [VALUES[word] for word in rows["value"][1]],
                     [_kind(word) for word in rows["type"][1]])

        elif keyword == "keeper":
            role, _, sense = words[2].partition("=") if len(words) == 3 else ("", "", "")
            if role != "sense" or not sense:
                fail(number, "'keeper NODE sense=NODE' is expected")
            if words[1] in keepers:
                fail(number, f"node {words[1]} has a second keeper")
            keepers[words[1]] = sense

        elif keyword in ("enable", "gate"):
            if len(words) < 3:
                fail(number, f"'{keyword} NODE role=NODE ...' is expected")
            roles = {}
            for word in words[2:]:
                role, _, node = word.partition("=")
                if not node or role in roles:
                    fail(number, f"'{word}' is not a role=NODE pair, or its role is given twice")
                roles[role] = node
            node = words[1]
            if keyword == "enable":
                if not roles.keys() <= {"n", "p"}:
                    fail(number, "an enable takes n= and p=")
                if node in enables:
                    fail(number, f"node {node} has a second enable")
                enables[node] = Enable(roles.get("n"), roles.get("p"))
            else:
                if roles.keys() != {"data", "n", "p"}:
                    fail(number, "a gate takes data=, n= and p=")
                if node in gates:
                    fail(number, f"node {node} has a second gate")
                gates[node] = Gate(roles["data"], roles["n"], roles["p"])

        else:
            fail(number, f"unknown line '{keyword}'")

    if name is None:
        raise ModelError(f"{source}: no 'model NAME' line")
    if matrix is None:
        raise ModelError(f"{source}: no matrix section")
    if state is None:
        raise ModelError(f"{source}: no state section")
    if outputs is None:
        raise ModelError(f"{source}: no outputs line")
    number, state_nodes, values, types = state
    if state_nodes != header:
        fail(number, "the state array lists its nodes unlike the matrix header")
    circuit = Circuit(name, list(header), matrix, values, types, outputs, enables, gates, contention, keepers)
    try:
        circuit.validate()
    except ModelError as error:
        raise ModelError(f"{source}: {error}") from None
    return circuit


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    return parse(text, str(path))


def format_model(circuit):
    """The model in the file's layout, the matrix and state array aligned in columns."""
    width = max(len(node) for node in circuit.nodes + ["value", "type"]) + 2
    column = max(max(len(node) for node in circuit.nodes), 3) + 1

    def row(label, entries):
        return (label.ljust(width) + "".join(str(entry).ljust(column) for entry in entries)).rstrip()

    lines = [f"model {circuit.name}", f"outputs {' '.join(circuit.outputs)}", f"contention {circuit.contention}", ""]
    lines.append("matrix")
    lines.append(row("", circuit.nodes))
    for node, entries in zip(circuit.nodes, circuit.matrix):
        lines.append(row(node, entries))
    lines += ["", "state", row("node", circuit.nodes)]
    lines.append(row("value", [VALUE_TEXT[value] for value in circuit.values]))
    lines.append(row("type", circuit.types))
    extra = []
    for node, enable in circuit.enables.items():
        roles = [f"{role}={other}" for role, other in (("n", enable.n), ("p", enable.p)) if other]
        extra.append(f"enable {node} {' '.join(roles)}")
    for node, gate in circuit.gates.items():
        extra.append(f"gate {node} data={gate.data} n={gate.n} p={gate.p}")
    for node, sense in circuit.keepers.items():
        extra.append(f"keeper {node} sense={sense}")
    if extra:
        lines += [""] + extra
    return "\n".join(lines) + "\n"
