"""Spec rows of one bench, judged on the figures it prints outside signoff's spec table."""

import math
import tomllib
from pathlib import Path

from .circuit import ModelError

ROW_KEYS = {"name", "figure", "min", "max", "unit", "about"}


def check_bound(row, key, where):
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} must be a finite number, not {value!r}")


def read_rows(path, bench, figures):
    """The table's rows, each of which must judge one of the bench's figures, and every figure judged."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    other = sorted(set(table) - {"spec"})
    if other:
        raise ModelError(f"{path}: unknown key {other[0]}")
    rows = table.get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise ModelError(f"{path}: spec must be an array of tables ([[spec]])")
    if not rows:
        raise ModelError(f"{path}: no spec row reads a figure of bench {bench}")

    names = set()
    judged = set()
    for number, row in enumerate(rows, 1):
        name = row.get("name")
        if not isinstance(name, str) or not name:
            raise ModelError(f"{path}: spec row {number} has no name")
        where = f"{path}: spec row {name}"
        if name in names:
            raise ModelError(f"{where} is listed twice")
        names.add(name)
        unknown = sorted(set(row) - ROW_KEYS)
        if unknown:
            raise ModelError(f"{where}: unknown key {unknown[0]}")
        figure = row.get("figure")
        prefix, _, figure_name = figure.partition(".") if isinstance(figure, str) else (None, "", "")
        if prefix != bench:
            raise ModelError(f"{where}: figure {figure!r} is not a figure of bench {bench}")
        if figure_name not in figures:
            raise ModelError(f"{where}: bench {bench} prints no figure {figure_name!r}")
        judged.add(figure_name)
        if "min" not in row and "max" not in row:
            raise ModelError(f"{where} has neither min nor max")
        for key in ("min", "max"):
            if key in row:
                check_bound(row, key, where)

    for figure in figures:
        if figure not in judged:
            raise ModelError(f"{path}: no spec row judges figure {bench}.{figure}")
    return rows


def judge(figures, rows):
    """One line per row and whether every row is met; a figure not printed is not met."""
    lines = []
    met = True
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        bounds = ", ".join(f"{key} {row[key]}" for key in ("min", "max") if key in row)
        value = figures.get(figure)
        if value is None:
            verdict = "not met, no figure printed"
        elif ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
            verdict = "not met"
        else:
            verdict = "met"
        met = met and verdict == "met"
        lines.append(f"{row['name']}: {figure} {'none' if value is None else value}, {bounds}, {verdict}")
    return lines, met
