"""Inverting two-input C-element with a weak keeper."""

from kapri.cells import celement
from kapri.cells.builder import CellBuilder

SITES = 6
MAIN_X = 530


def build(path):
    cell = CellBuilder("kapri_c2_1", SITES)
    main = celement.main_stack(cell.lower, MAIN_X)
    keeper = celement.keeper(cell.upper, MAIN_X - celement.KEEPER_SHIFT)
    y_pin = celement.join_outputs(cell, main, keeper)

    # PINS
    run = celement.RUN
    first_x, first_level = main.first
    second_x, second_level = main.second
    cell.lower.pin("A", 90, first_level - run, first_x, first_level + run)
    cell.lower.pin("B", 90, second_level - run, second_x + 130, second_level + run)
    cell.lower.pin("Y", *y_pin)

    return cell.write(path)
