"""Reader of flat SPICE netlists for the recogniser: the kit's MOS devices of one subcircuit, nets joined."""

import re
from dataclasses import dataclass
from pathlib import Path

from .circuit import ModelError

MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
PIECE = "__"          # signoff's extraction names the other pieces of net NET as NET__1, NET__2
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk]?)[a-z]*", re.IGNORECASE)


def value(text):
    """A SPICE number with its scale suffix, or None."""
    match = NUMBER.fullmatch(text)
    if match is None:
        return None
    return float(match.group(1)) * SCALE[match.group(2).lower()]


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str     # n or p
    drain: str
    gate: str
    source: str
    width: float      # um, times m
    length: float     # um


@dataclass
class Netlist:
    cell: str
    ports: tuple
    devices: list
    parasitics: int   # capacitors and resistors dropped
    pieces: dict      # net piece -> the net it was joined to


class _Nets:
    """Union of net pieces; a net keeps a port's name, else the plainest of its pieces."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, net):
        self.parent.setdefault(net, net)
        root = net
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[net] != root:
            self.parent[net], net = root, self.parent[net]
        return root

    def rank(self, net):
        return (net not in self.ports, PIECE in net, len(net), net)

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            keep, drop = sorted((first, second), key=self.rank)
            self.parent[drop] = keep


def _cards(text, source):
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ModelError(f"{source}:{number}: a continuation line with no card before it")
            cards[-1][1].extend(line[1:].split())
            continue
        cards.append((number, line.split()))
    return cards


def parse_netlist(text, cell, source="netlist"):
    def fail(number, message):
        raise ModelError(f"{source}:{number}: {message}")

    found = []
    body = None
    ports = None
    inside = None
    for number, words in _cards(text, source):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                fail(number, f".subckt inside subcircuit {inside}, which a flat netlist does not have")
            if len(words) < 2:
                fail(number, ".subckt without a name")
            inside = words[1]
            found.append(inside)
            if inside == cell:
                if body is not None:
                    fail(number, f"subcircuit {cell} is defined twice")
                body = []
                ports = tuple(word for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            if inside is None:
                fail(number, ".ends with no .subckt open")
            if inside == cell:
                body.append((number, None))
            inside = None
        elif inside == cell:
            body.append((number, words))
    if body is None:
        names = ", ".join(found) or "none"
        raise ModelError(f"{source}: no subcircuit {cell} (subcircuits found: {names})")
    if not body or body[-1][1] is not None:
        raise ModelError(f"{source}: subcircuit {cell} has no .ends, so the netlist is cut short")

    nets = _Nets(ports)
    raw = []
    parasitics = 0
    for number, words in body[:-1]:
        name = words[0]
        letter = name[0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        if letter in "xm":
            if len(positional) != 5:
                fail(number, f"{name} has {len(positional)} nets and model names, not four nets and a model")
            model = positional[4]
            if model not in MOS:
                fail(number, f"{name} is an instance of {model}, which is not a MOS device of the kit; "
                             "the netlist must be flat")
            drain, gate, source_net, _ = positional[:4]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            sizes = {key: value(params.get(key, "")) for key in ("w", "l")}
            multiplier = value(params.get("m", "1"))
            if None in sizes.values() or multiplier is None or min(sizes.values()) <= 0 or multiplier <= 0:
                fail(number, f"{name} needs a positive w, l and m, not w={params.get('w')} l={params.get('l')} "
                             f"m={params.get('m', '1')}")
            raw.append((name, MOS[model], drain, gate, source_net,
                        sizes["w"] * 1e6 * multiplier, sizes["l"] * 1e6))
        elif letter in "rc":
            if len(positional) < 3:
                fail(number, f"{name} needs two nets and a value")
            parasitics += 1
            if letter == "r":
                nets.join(positional[0], positional[1])
        elif letter == ".":
            fail(number, f"card {name} inside subcircuit {cell} is not read")
        else:
            fail(number, f"element {name} is neither a MOS device nor a parasitic capacitor or resistor")
    if not raw:
        raise ModelError(f"{source}: subcircuit {cell} has no transistor")

    # a piece must reach its net through the extraction's resistors
    every = {net for _, _, drain, gate, source_net, *_ in raw for net in (drain, gate, source_net)} | set(nets.parent)
    for net in sorted(every):
        stem = net.partition(PIECE)[0]
        if stem and stem != net and stem in every and nets.find(net) != nets.find(stem):
            raise ModelError(f"{source}: {net} looks like a piece of net {stem}, but no resistor joins them")
    names = [name for name, *_ in raw]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise ModelError(f"{source}: device {doubled[0]} is listed twice")

    devices = [Device(name, polarity, nets.find(drain), nets.find(gate), nets.find(source_net), width, length)
               for name, polarity, drain, gate, source_net, width, length in raw]
    pieces = {net: nets.find(net) for net in nets.parent if nets.find(net) != net}
    return Netlist(cell, ports, devices, parasitics, pieces)


def read_netlist(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    return parse_netlist(text, cell, str(path))
