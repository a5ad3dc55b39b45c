import argparse
import os
import sys
from pathlib import Path

from ..verilog import VerilogError, parse

OURS = "kapri_hqlat_1"
KIT = "sg13g2_dlhq_1"
KIT_LIBERTY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# (our related pin, kit related pin, timing type), each with rise and fall
ARCS = (("CLK", "GATE", "rising_edge"), ("D", "D", "combinational"))
# points of both grids, as input slew (ns) and load (pF)
POINTS = ((0.0186, 0.001), (0.174, 0.0234), (0.174, 0.108), (1.263, 0.0234))
# constrained and related slew (ns), both on both grids
CONSTRAINT_POINTS = ((0.0186, 0.0186), (1.263, 1.263))


class CompareError(ValueError):
    pass


# TABLES
def numbers(text) -> list:
    return [float(value) for value in text.split(",")]


def lookup(table, first, second=None) -> float:
    """The entry of a table at index values that lie on its grid; no interpolation."""
    index_1 = numbers(table.attributes["index_1"][0])
    rows = [numbers(row) for row in table.attributes["values"]]
    try:
        i = next(position for position, value in enumerate(index_1) if abs(value - first) < 1e-6)
        if second is None:
            return rows[0][i] if len(rows) == 1 else rows[i][0]
        index_2 = numbers(table.attributes["index_2"][0])
        j = next(position for position, value in enumerate(index_2) if abs(value - second) < 1e-6)
    except StopIteration:
        raise CompareError(f"{table.kind}: {first}, {second} is not a point of its grid") from None
    return rows[i][j]


def cell_group(library, name):
    found = [group for group in library.find("cell") if group.args[:1] == [name]]
    if len(found) != 1:
        raise CompareError(f"{library.args[0]}: expected one cell {name}, found {len(found)}")
    return found[0]


def timing(cell, pin, related, kind):
    groups = [group for group in cell.one("pin", pin).find("timing")
              if group.attributes.get("related_pin") == related and group.attributes.get("timing_type", "combinational") == kind]
    if not groups:
        raise CompareError(f"{cell.args[0]}: no {kind} timing of {pin} from {related}")
    return groups


def delay(cell, pin, related, kind, edge, slew, load) -> float:
    """The slowest of the timing groups' cell_rise or cell_fall at one point, in ns."""
    tables = [table for group in timing(cell, pin, related, kind) for table in group.find(f"cell_{edge}")]
    if not tables:
        raise CompareError(f"{cell.args[0]}: no cell_{edge} from {related}")
    return max(lookup(table, slew, load) for table in tables)


def constraint(cell, pin, related, kind, edge, constrained, related_slew) -> float:
    tables = [table for group in timing(cell, pin, related, kind) for table in group.find(f"{edge}_constraint")]
    if len(tables) != 1:
        raise CompareError(f"{cell.args[0]}: expected one {edge}_constraint of {kind}, found {len(tables)}")
    # both libraries' constraint templates put the constrained pin's slew first
    table = tables[0]
    if "index_2" not in table.attributes:
        return lookup(table, constrained)
    return lookup(table, constrained, related_slew)


# COMPARISON
def rows(ours, kit):
    ours_cell, kit_cell = cell_group(ours, OURS), cell_group(kit, KIT)
    lines = []
    for (pin, kit_pin, kind) in ARCS:
        for edge in ("rise", "fall"):
            for slew, load in POINTS:
                mine = delay(ours_cell, "Q", pin, kind, edge, slew, load)
                theirs = delay(kit_cell, "Q", kit_pin, kind, edge, slew, load)
                lines.append((f"{pin} to Q {edge}", f"{slew:g} ns, {load * 1e3:g} fF", mine, theirs))
    for kind in ("setup_falling", "hold_falling"):
        for edge in ("rise", "fall"):
            for constrained, related in CONSTRAINT_POINTS:
                mine = constraint(ours_cell, "D", "CLK", kind, edge, constrained, related)
                theirs = constraint(kit_cell, "D", "GATE", kind, edge, constrained, related)
                lines.append((f"{kind.split('_')[0]} D {edge}", f"{constrained:g} / {related:g} ns", mine, theirs))
    for constrained, _ in CONSTRAINT_POINTS:
        mine = constraint(ours_cell, "CLK", "CLK", "min_pulse_width", "rise", constrained, None)
        theirs = constraint(kit_cell, "GATE", "GATE", "min_pulse_width", "rise", constrained, None)
        lines.append(("CLK high width", f"{constrained:g} ns", mine, theirs))
    return lines


def text(corner, lines) -> str:
    out = [f"{corner}: {OURS} against {KIT} (ns)", f"{'figure':18} {'point':20} {OURS:>14} {KIT:>14} {'ratio':>7}"]
    for figure, point, mine, theirs in lines:
        ratio = f"{mine / theirs:7.2f}" if theirs > 0 and mine > 0 else f"{'-':>7}"
        out.append(f"{figure:18} {point:20} {mine:14.4f} {theirs:14.4f} {ratio}")
    return "\n".join(out)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m kapri.characterise.compare")
    parser.add_argument("--lib", type=Path, default=Path("lib"), help="folder of our Liberty files")
    args = parser.parse_args(argv)
    try:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CompareError("PDK_ROOT is not set")
        blocks = []
        for corner in CORNERS:
            ours = parse((args.lib / f"kapri_{corner}.lib").read_text())
            kit = parse((Path(root) / KIT_LIBERTY / f"sg13g2_stdcell_{corner}.lib").read_text())
            blocks.append(text(corner, rows(ours, kit)))
    except (OSError, CompareError, VerilogError, KeyError, IndexError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(blocks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
