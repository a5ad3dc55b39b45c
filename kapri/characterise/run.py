import json
import time
from functools import partial
from pathlib import Path

from .. import spice
from . import decks, search
from .cells import CELLS, CONSTRAINT_SLEWS, CORNERS, LOADS, SLEWS
from .constraint import ConstraintError
from .liberty import when_state

TIMEOUT = 1800  # seconds a process, a hang guard only
TABLE_NAMES = {table.name for table in search.TABLES}
PICO = 1e12


class CharacteriseError(spice.SpiceError):
    pass


def grid(values, name):
    return [[values[f"{name}_{i}_{j}"] for j in range(len(LOADS))] for i in range(len(SLEWS))]


def lef_area(path: Path) -> float:
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            return round(float(words[1]) * float(words[3]), 6)
    raise CharacteriseError(f"{path}: no SIZE line")


# RUNS
def run_arc(ngspice, cell, corner, netlist, folder, arc):
    deck = decks.arc_deck(cell, corner, netlist, arc)
    names = decks.arc_names()
    if arc.kind == "three_state_disable":
        names += [f"on_{i}_{j}" for i in range(len(SLEWS)) for j in range(len(LOADS))]
    output = spice.Measurements(tuple(names), decks.DONE)
    return ngspice.measure(deck, folder / "deck.sp", output, f"{cell.name} {corner.name} {arc.name}")


def run_pins(ngspice, cell, corner, netlist, folder, select=None, leakage=True):
    deck, copies, quiet, leak = decks.pin_deck(cell, corner, netlist, select, leakage)
    output = spice.Measurements(tuple(decks.pin_names(cell, select, leakage)), decks.DONE)
    values = ngspice.measure(deck, folder / "deck.sp", output, f"{cell.name} {corner.name} {folder.name}")
    return values, copies, quiet, leak


def pin_runs(ngspice, cell, corner, netlist, folder):
    """{name: run} of the pin decks. A cell with many devices runs leakage and each pin copy apart."""
    if not cell.split_pins:
        return {"pins": partial(run_pins, ngspice, cell, corner, netlist, folder / "pins")}
    runs = {"pins_leakage": partial(run_pins, ngspice, cell, corner, netlist, folder / "pins_leakage", [], True)}
    for index in range(len(decks.pin_copies(cell))):
        runs[f"pins_{index}"] = partial(run_pins, ngspice, cell, corner, netlist, folder / f"pins_{index}", [index], False)
    return runs


def merge_pins(parts):
    """One (values, copies, quiet, leak) from the parts of a split pin run."""
    values = {}
    for part_values, *_ in parts:
        repeated = set(values) & set(part_values)
        if repeated:
            raise CharacteriseError(f"pin decks measure {', '.join(sorted(repeated))} twice")
        values.update(part_values)
    return (values, *parts[0][1:])


def run_table(ngspice, cell, corner, netlist, folder, table):
    label = f"{cell.name} {corner.name} {table.name}"
    text = ngspice.run(search.deck(cell, corner, netlist, table), folder / "deck.sp", label)
    try:
        return search.replay(cell, corner, table, text, folder)
    except ConstraintError as error:
        raise CharacteriseError(f"{label}: {error} (log in {folder})") from None


# RESULTS
def arc_result(cell, corner, arc, values):
    load_energy = [corner.vdd**2 * load * 1e-12 if arc.output == "rise" and arc.kind != "three_state_disable" else 0.0 for load in LOADS]
    delay = grid(values, "delay")
    slew = grid(values, "slew")
    # a delay may be negative where a slow input turns the driver on early
    if min(min(row) for row in slew) <= 0:
        raise CharacteriseError(f"{cell.name} {corner.name} {arc.name}: a slew is not positive")
    energy = grid(values, "energy")
    # seconds to ns, joules to pJ, less the load's CV2 where the supply charges it
    return {
        "delay": [[value * 1e9 for value in row] for row in delay],
        "slew": [[value * 1e9 for value in row] for row in slew],
        "energy": [[(value - load_energy[j]) * PICO for j, value in enumerate(row)] for row in energy],
    }


def pin_result(cell, corner, values, copies, quiet, leak):
    capacitance = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for index, copy in enumerate(copies):
        edge = "fall" if copy.state[copy.pin] else "rise"
        # the source's current flows out of its plus node into the pin
        charge = abs(values[f"pin_{index}"])
        capacitance[copy.pin][edge].append(charge / corner.vdd * PICO)
    pins = {pin: {edge: sum(items) / len(items) for edge, items in edges.items()} for pin, edges in capacitance.items()}

    leakage = {}
    for index, copy in enumerate(leak):
        inputs = {pin: copy.state[pin] for pin in cell.inputs}
        leakage[when_state(cell, inputs, copy.state["Y"])] = values[f"leakage_{index}"] * PICO

    quiet_energy = {
        arc.name: [values[f"energy_{arc.name.lower()}_{i}"] * PICO for i in range(len(SLEWS))] for arc in cell.quiet
    }
    result = {"pins": pins, "leakage": leakage, "quiet": quiet_energy}
    if cell.three_state:
        result["output_capacitance"] = abs(values["output_charge"]) / corner.vdd * PICO
    return result


def constraint_result(tables):
    """Liberty's constraint tables in ns from the searches, {table name: [Point]}.

    A setup or hold table holds [D slew][CLK slew]. The pulse width serves for
    writing either value, so each CLK slew takes the larger of the two searches.
    """
    def grid(points):
        values = [[None] * len(CONSTRAINT_SLEWS) for _ in CONSTRAINT_SLEWS]
        for point in points:
            i, j = (CONSTRAINT_SLEWS.index(slew) for slew in point.slews)
            values[i][j] = point.value * 1e9
        return values

    result = {kind: {edge: grid(tables[f"{kind}_{edge}"]) for edge in ("rise", "fall")}
              for kind in ("setup_falling", "hold_falling")}
    widths = {edge: {point.slews[1]: point.value * 1e9 for point in tables[f"min_pulse_width_{edge}"]}
              for edge in ("rise", "fall")}
    result["min_pulse_width"] = [max(widths["rise"][slew], widths["fall"][slew]) for slew in CONSTRAINT_SLEWS]
    return result


def search_record(tables):
    """Every run of every search, for results.json and the constraint study."""
    return {name: [{"slews": list(point.slews), "value_ns": point.value * 1e9, "failing_ns": point.failing * 1e9,
                    "runs": [{"separation_ns": run.separation * 1e9, "failed": run.failed, "late": list(run.late),
                              "kicked": list(run.kicked)}
                             for run in point.runs]} for point in points]
            for name, points in tables.items()}


def timed(run, seconds, key):
    # one ngspice thread a process, so its wall time stands for its CPU time
    def wrapper():
        started = time.monotonic()
        try:
            return run()
        finally:
            seconds[key] = time.monotonic() - started

    return wrapper


def characterise(names, corner_names, netlists: Path, lef: Path, build: Path, ngspice, jobs, seconds=None):
    runs = {}
    for corner_name in corner_names:
        corner = CORNERS[corner_name]
        for name in names:
            cell = CELLS[name]
            netlist = (netlists / f"{name}.spice").resolve()
            if not netlist.is_file():
                raise CharacteriseError(f"{netlist} not found; run signoff extract first")
            folder = build / corner_name / name
            for key, pin_run in pin_runs(ngspice, cell, corner, netlist, folder).items():
                runs[(corner_name, name, key)] = pin_run
            for arc in cell.arcs:
                runs[(corner_name, name, arc.name)] = partial(run_arc, ngspice, cell, corner, netlist, folder / arc.name, arc)
            if cell.latch:
                for table in search.TABLES:
                    runs[(corner_name, name, table.name)] = partial(run_table, ngspice, cell, corner, netlist,
                                                                   folder / table.name, table)

    # the constraint searches are the longest processes, so they start first
    runs = dict(sorted(runs.items(), key=lambda item: item[0][2] not in TABLE_NAMES))
    if seconds is not None:
        runs = {key: timed(run_, seconds, key) for key, run_ in runs.items()}
    results, errors = spice.run_pool(runs, jobs)
    if errors:
        raise CharacteriseError("\n".join(errors))

    libraries = {}
    for corner_name in corner_names:
        corner = CORNERS[corner_name]
        cells = {}
        for name in names:
            cell = CELLS[name]
            parts = [result for key, result in results.items() if key[:2] == (corner_name, name) and key[2].startswith("pins")]
            values, copies, quiet, leak = merge_pins(parts)
            entry = pin_result(cell, corner, values, copies, quiet, leak)
            entry["area"] = lef_area(lef / f"{name}.lef")
            entry["arcs"] = {arc.name: arc_result(cell, corner, arc, results[(corner_name, name, arc.name)]) for arc in cell.arcs}
            if cell.latch:
                tables = {table.name: results[(corner_name, name, table.name)] for table in search.TABLES}
                entry["constraints"] = constraint_result(tables)
                entry["searches"] = search_record(tables)
            cells[name] = entry
        libraries[corner_name] = cells
    return libraries


def time_table(seconds) -> str:
    totals = {}
    for (corner, cell, _), value in seconds.items():
        count, total = totals.get((cell, corner), (0, 0.0))
        totals[(cell, corner)] = (count + 1, total + value)
    lines = [f"{'cell':16} {'corner':18} {'processes':>9} {'seconds':>8}"]
    for (cell, corner), (count, total) in sorted(totals.items()):
        lines.append(f"{cell:16} {corner:18} {count:9d} {total:8.1f}")
    lines.append(f"{'total':16} {'':18} {len(seconds):9d} {sum(seconds.values()):8.1f}")
    return "\n".join(lines) + "\n"


def save(libraries, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(libraries, indent=1, sort_keys=True))
