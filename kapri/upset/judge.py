"""Spec rows of one bench, judged on the figures it prints outside signoff's spec table."""

import tomllib
from pathlib import Path

from .circuit import ModelError


def read_rows(path, bench):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    rows = [row for row in limits.get("spec", []) if str(row.get("figure", "")).startswith(bench + ".")]
    if not rows:
        raise ModelError(f"{path}: no spec row reads a figure of bench {bench}")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise ModelError(f"{path}: spec row {row.get('name')} has neither min nor max")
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
