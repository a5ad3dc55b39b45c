"""Tables and figures of the strike benches."""

from kapri import hqlat

from . import qcrit, sets
from .cells import DFRBP, RAIL_LIMIT


def femto(value) -> str:
    return "-" if value is None else f"{value:.3g}"


# CRITICAL CHARGE
def qcrit_table(results: dict, setting) -> list[str]:
    lines = [
        f"Critical charge at {setting.corner}, {setting.vdd:g} V: least charge in fC that takes a node across"
        f" VDD/2 ({qcrit.STEPS} geometric steps from {qcrit.LOW:g} to {qcrit.HIGH:g} fC; the greatest charge"
        " that did not is given beside it)",
        f"lost: least charge at which the output is more than {RAIL_LIMIT:.0%} of VDD from its value"
        f" {qcrit.LOST_AFTER * 1e9:g} to {(qcrit.LOST_AFTER + qcrit.LOST_WINDOW) * 1e9:g} ns after the strike",
    ]
    for cell, found in results.items():
        lines += ["", cell, f"{'node':8} {'stored':>6} {'clk':>3} {'holds':>5} {'qcrit':>7} {'below':>7}"
                  f" {'lost':>7}  problems"]
        lost = {(hold, result.search.node): result for hold, result in found if result.search.criterion == qcrit.LOST}
        for hold, result in sorted(((hold, result) for hold, result in found if result.search.criterion == qcrit.CROSS),
                                   key=lambda pair: (order(pair[1].search.node), pair[0].clock, pair[0].stored)):
            other = lost.get((hold, result.search.node))
            problems = "; ".join(result.problems + (other.problems if other else ()))
            lines.append(
                f"{result.search.node:8} {hold.stored:>6} {hold.clock:>3} {result.search.level:>5}"
                f" {femto(result.least):>7} {femto(result.greatest_held):>7}"
                f" {lost_text(other):>7}  {problems}".rstrip()
            )
        least = qcrit.least_of(result for _, result in found if result.search.criterion == qcrit.CROSS)
        if least:
            lines.append(f"least {least[0]:.3g} fC ({least[1].search.node} holding {least[1].search.level})")
    return lines


def lost_text(result) -> str:
    if result is None:
        return ""
    if result.least is None and not result.problems:
        return f">{max(charge for charge, _, _ in result.runs):.4g}"
    return femto(result.least)


def order(node: str):
    """Nodes in the order of the latch's node table, then the rest by name."""
    named = hqlat.STORAGE + ("qn", "q")
    return (0, named.index(node), "") if node in named else (1, 0, node)


def qcrit_figures(results: dict) -> tuple[dict, list]:
    """The figures the spec rows read, and every problem of a search."""
    figures, problems = {}, []
    crossing = []
    for cell, found in results.items():
        cross = [result for _, result in found if result.search.criterion == qcrit.CROSS]
        crossing += cross
        least = qcrit.least_of(cross)
        if least is None:
            problems.append(f"{cell}: no node has a critical charge")
        else:
            figures[f"{cell}_min_fc"] = least[0]
        if cell == DFRBP:
            lost = qcrit.least_of(result for _, result in found if result.search.criterion == qcrit.LOST)
            if lost is None:
                problems.append(f"{cell}: no strike lost its state")
            else:
                figures[f"{cell}_lost_fc"] = lost[0]
        problems += [f"{cell} {hold.name} {result.search.node} {result.search.criterion}: {problem}"
                     for hold, result in found for problem in result.problems]
    greatest = qcrit.greatest_of(crossing)
    if greatest is not None:
        figures["largest_fc"] = greatest[0]
    return figures, problems


# NODE SETS
def sets_table(outcome, setting) -> list[str]:
    lines = [
        f"Node sets of kapri_hqlat_1 at {setting.corner}, {setting.vdd:g} V, each node struck with"
        f" {outcome.charge:g} fC",
        f"Q is judged from {sets.JUDGED_AFTER * 1e9:g} to {(sets.JUDGED_AFTER + sets.JUDGED_FOR) * 1e9:g} ns after"
        f" the strike and must stay within {RAIL_LIMIT:.0%} of VDD of the stored value",
        "checker: the node-upset checker on the same extracted netlist, hold state",
        "",
        f"{'set':28} {'Q':>1} {'Q low':>6} {'Q high':>6} {'result':9} {'checker':9}  list",
    ]
    for strike in outcome.runs:
        result = "tolerated" if strike.tolerated else "FAIL"
        checker = strike.checker or "-"
        lines.append(f"{strike.node_set.label:28} {strike.hold.stored:>1} {strike.low:6.3f} {strike.high:6.3f}"
                     f" {result:9} {checker:9}  {'; '.join(strike.node_set.groups)}")
    widths = [strike for strike in outcome.runs if strike.width is not None]
    if widths:
        lines.append("")
        for strike in widths:
            lines.append(f"output transient of {strike.node_set.label} with Q = {strike.hold.stored}: Q reaches"
                         f" {strike.peak:.3f} V and is {strike.width * 1e12:.1f} ps more than {RAIL_LIMIT:.0%} of"
                         " VDD from its rail")
    differing = sets.disagreements(outcome)
    lines += ["", f"sets of one to four nodes that change Q: {sets.size_failures(outcome)}",
              f"five-node set changes Q: {'yes' if sets.five_node_fails(outcome) else 'no'}",
              f"sets where the strike and the checker differ: {len(differing) or 'none'}"]
    lines += [f"  {strike.node_set.label} with Q = {strike.hold.stored}: strike"
              f" {'tolerated' if strike.tolerated else 'changes Q'}, checker {strike.checker}" for strike in differing]
    return lines


def sets_figures(outcome) -> dict:
    figures = {
        "failures": sets.size_failures(outcome),
        "five_node_fails": sets.five_node_fails(outcome),
        "charge_fc": outcome.charge,
        "disagreements": len(sets.disagreements(outcome)),
    }
    widths = [strike.width for strike in outcome.runs if strike.width is not None]
    if widths:
        figures["tg7_transient_ps"] = max(widths) * 1e12
    return figures
