"""Text report of the node-upset checker: counts per set size and stored value, failing sets, order changes."""


def brackets(names):
    return "<" + ", ".join(names) + ">"


def summary(circuit, results, source, order="node order as written"):
    lines = [
        f"{circuit.name} ({source}): {len(circuit.nodes)} nodes, {len(circuit.upset_nodes())} of them upset nodes, "
        f"output {', '.join(circuit.outputs)}, {order}"
    ]
    for result in results:
        state = "holds" if result.settled and result.holds else "does not hold"
        lines.append(f"stored {result.stored}: the stored state {state}")
    lines.append("")
    lines.append(f"{'size':<6}{'stored':<10}{'tried':>7}{'tolerated':>11}{'failed':>8}{'tolerated %':>13}{'recovered':>11}")
    for tallies in zip(*(result.tallies for result in results)):
        for tally in tallies:
            percentage = f"{tally.percentage:.1f}" if tally.tried else "-"
            lines.append(
                f"{tally.size:<6}{tally.stored:<10}{tally.tried:>7}{tally.tolerated:>11}{tally.failed:>8}"
                f"{percentage:>13}{tally.recovered:>11}"
            )
    lines.append("")
    failing = [(tally, outcome) for result in results for tally in result.tallies for outcome in tally.failing]
    if failing:
        lines.append("failing sets")
        for tally, outcome in failing:
            where = f" in {outcome.stage}" if outcome.stage else ""
            lines.append(f"  size {tally.size}, stored {tally.stored}: {brackets(outcome.flipped)} {outcome.verdict}{where}")
    else:
        lines.append("failing sets: none")
    return lines


def order_lines(changes, order):
    if not changes:
        return [f"{order}: no set changes its verdict"]
    lines = [f"{order}: {len(changes)} sets change their verdict"]
    for stored, names, ahead, behind in changes:
        lines.append(f"  stored {stored}: {brackets(names)} {ahead} in node order, {behind} in {order}")
    return lines


def drawn_lines(drawn, source):
    groups = "; ".join(" ".join(names) for names in drawn.merged) or "none"
    lines = [
        f"{drawn.cell} ({source}): {drawn.transistors} transistors, {drawn.parasitics} parasitic elements dropped, "
        f"parallel devices taken as one: {groups}",
        f"inputs {', '.join(drawn.inputs) or 'none'}, outputs {', '.join(drawn.outputs) or 'none'}, "
        f"{len(drawn.gates)} transmission gates taken out, {len(drawn.stages)} stages",
        "",
    ]
    rows = []
    for node in drawn.driven():
        stage = drawn.stages.get(node)
        gate = drawn.gates.get(node)
        driver = stage.describe() if stage else "none"
        passing = f"from {gate.data}, n {gate.n}, p {gate.p}" if gate else ""
        rows.append((node, driver, passing))
    width = max(len(row[1]) for row in rows) + 2
    lines.append(f"{'node':<8}{'driver':<{width}}transmission gate")
    lines += [f"{node:<8}{driver:<{width}}{passing}".rstrip() for node, driver, passing in rows]
    series = drawn.series()
    charge = drawn.charge_only()
    lines += [
        "",
        f"nets inside series stacks, not nodes ({len(series)}): {', '.join(series) or 'none'}",
        f"nodes without a keeper that hold by their charge while their drivers are off ({len(charge)}): "
        f"{', '.join(charge) or 'none'}",
    ]
    return lines


def comparison_lines(rows, differing):
    lines = [f"{'size':<6}{'stored':<10}{'sets':>7}{'model fails':>13}{'drawn fails':>13}{'differ':>8}"]
    for size, stored, sets, model_failed, drawn_failed, differ in rows:
        lines.append(f"{size:<6}{stored:<10}{sets:>7}{model_failed:>13}{drawn_failed:>13}{differ:>8}")
    lines.append("")
    if differing:
        lines.append(f"sets whose verdict differs ({len(differing)})")
        for stored, names, model, drawn in differing:
            lines.append(f"  stored {stored}: {brackets(names)} {model} in the model, {drawn} in the drawn cell")
    else:
        lines.append("sets whose verdict differs: none")
    return lines
