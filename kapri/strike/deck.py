"""Strike decks: a cell in a saved state, one current source a struck node, and the run's own folder."""

import re
from dataclasses import dataclass
from pathlib import Path

from kapri.characterise.cells import CORNERS
from kapri.spice import SpiceError

from .cells import Cell, initial_conditions, number, probe
from .pulse import Pulse

OPTIONS = ".option klu method=gear"
STEP = 1e-12
MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


@dataclass(frozen=True)
class Target:
    """A struck node and the level it holds: charge is drawn out of a 1 and driven into a 0."""

    node: str
    level: int


def corner(name: str):
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name}, expected one of {', '.join(CORNERS)}")
    return CORNERS[name]


def own_header(corner_name: str, pdk_root: str, path: Path) -> Path:
    """The models, temperature and supply of a corner, as signoff's $SIGNOFF_HEADER gives them."""
    found = corner(corner_name)
    models = Path(pdk_root) / MODELS
    if not models.is_file():
        raise SpiceError(f"{models} not found")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f".lib {models} mos_{found.process}\n.temp {number(found.temp)}\n.param vdd={number(found.vdd)}\n")
    return path


def header_vdd(path: Path) -> float:
    """The supply that a header sets, which must be the corner's."""
    if not path.is_file():
        raise SpiceError(f"header {path} not found")
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", path.read_text())
    if len(found) != 1:
        raise SpiceError(f"header {path} sets vdd {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise SpiceError(f"header {path} sets vdd to {found[0]!r}") from None


def checked_vdd(corner_name: str, header: Path) -> float:
    vdd = corner(corner_name).vdd
    given = header_vdd(header)
    if abs(given - vdd) > 1e-9:
        raise SpiceError(f"header {header} sets vdd = {given:g}, while corner {corner_name} has {vdd:g}")
    return vdd


def strike_lines(cell: Cell, targets: tuple, pulse: Pulse, start: float) -> list[str]:
    """A shape source of one femtocoulomb and a switched-off source for each target, each with a sense source."""
    lines = [f"vshape shape 0 {pulse.pwl(start)}"]
    for index, target in enumerate(targets):
        node = probe(cell, target.node)[2:-1]
        if target.level:
            lines += [f"g{index} {node} s{index} shape 0 0", f"v{index} s{index} 0 0"]
        else:
            lines += [f"g{index} s{index} {node} shape 0 0", f"v{index} 0 s{index} 0"]
    return lines


def rest_lines(name: str, others: list, stop: str, indent: str = "") -> list[str]:
    """Charge of the sources that a run does not strike, which must be nothing."""
    if not others:
        return [f"{indent}echo \"{name} = 0\""]
    return [
        f"{indent}let rest = " + " + ".join(f"i(v{k})" for k in others),
        f"{indent}meas tran {name} integ rest from=0 to={stop}",
    ]


def preamble(title: str, cell: Cell, header: Path, netlists: tuple, clock: str, data: str) -> list[str]:
    lines = [title, f'.include "{header}"']
    lines += [f'.include "{path}"' for path in netlists]
    return lines + [OPTIONS, "vdd vdd 0 {vdd}", "vss vss 0 0", f"vclk clk 0 {clock}", f"vd d 0 {data}", *cell.lines()]


def start_lines(cell: Cell, voltages: dict, vdd: float) -> list[str]:
    return [initial_conditions(cell, voltages, vdd)]
