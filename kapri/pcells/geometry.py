"""Placement arithmetic shared by the PCells and the cell generators, in nm."""

from dataclasses import dataclass, field

from . import rules


@dataclass
class Diffusion:
    x0: int
    x1: int
    contact: int | None = None  # left edge of the contact column

    @property
    def centre(self):
        if self.contact is not None:
            return self.contact + rules.CNT_SIZE // 2
        return (self.x0 + self.x1) // 2


@dataclass
class Stack:
    width: int
    length: int
    gates: list = field(default_factory=list)        # (x0, x1) of each gate
    diffusions: list = field(default_factory=list)   # Diffusion between and around gates


def parse_pattern(pattern):
    """Split 'c g u g s260 c' into diffusion groups and count gates."""
    tokens = pattern.split()
    if not tokens:
        raise ValueError("empty stack pattern")
    groups = [[]]
    for token in tokens:
        if token == "g":
            groups.append([])
        elif token in ("c", "u"):
            groups[-1].append(token)
        elif token.startswith("s") and token[1:].isdigit():
            groups[-1].append(int(token[1:]))
        else:
            raise ValueError(f"unknown stack token {token!r} in {pattern!r}")
    if len(groups) < 2:
        raise ValueError(f"stack {pattern!r} has no gate")
    for index, group in enumerate(groups):
        kinds = [item for item in group if isinstance(item, str)]
        if len(kinds) != 1:
            raise ValueError(f"diffusion {index} of {pattern!r} needs exactly one of c or u")
        if index in (0, len(groups) - 1) and kinds[0] != "c":
            raise ValueError(f"stack {pattern!r} must end in contacted diffusion")
    return groups


def contact_rows(width):
    """Bottom edges of the contacts that fit across a diffusion of this width."""
    span = width - 2 * rules.CNT_ACT_ENC
    if span < rules.CNT_SIZE:
        raise ValueError(f"device width {width} nm is too narrow for a contact")
    count = (span - rules.CNT_SIZE) // rules.CNT_PITCH + 1
    used = rules.CNT_SIZE + (count - 1) * rules.CNT_PITCH
    start = rules.CNT_ACT_ENC + (span - used) // 2
    return [start + index * rules.CNT_PITCH for index in range(count)]


def stack(pattern, width):
    """Gate and diffusion positions of a stack whose Activ starts at x = 0."""
    if width < rules.ACT_WIDTH:
        raise ValueError(f"device width {width} nm is below Act.a")
    groups = parse_pattern(pattern)
    last = len(groups) - 1
    result = Stack(width=width, length=0)
    x = 0
    for index, group in enumerate(groups):
        start = x
        contact = None
        if "c" in group:
            x += rules.CNT_ACT_ENC if index == 0 else rules.CNT_GATE_SPACE
            for item in group:
                if item == "c":
                    contact = x
                    x += rules.CNT_SIZE
                else:
                    x += item
            x += rules.CNT_ACT_ENC if index == last else rules.CNT_GATE_SPACE
        else:
            x += rules.SERIES_DIFF + sum(item for item in group if isinstance(item, int))
        result.diffusions.append(Diffusion(start, x, contact))
        if index < last:
            result.gates.append((x, x + rules.GAT_LENGTH))
            x += rules.GAT_LENGTH
    result.length = x
    return result
