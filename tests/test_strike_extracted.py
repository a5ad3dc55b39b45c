import os
from pathlib import Path

import pytest

from kapri import spice
from kapri.strike import bench, qcrit
from kapri.strike.cells import Hold
from kapri.strike.deck import own_header
from kapri.strike.pulse import Pulse

NETLIST = Path(__file__).resolve().parents[1] / "build" / "extracted" / "kapri_hqlat_1.spice"
CORNER = "typ_1p20V_25C"
VDD = 1.2

# The driver of the node takes some of the charge while the pulse lasts, so
# the critical charge sits above C * VDD / 2. A factor of 2 in the charge, or a
# crossing judged on the wrong side, falls outside these bounds.
LEAST_RATIO = 1.0
GREATEST_RATIO = 1.6


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} not found, run make extract first")
    folder = tmp_path_factory.mktemp("strike")
    header = own_header(CORNER, os.environ["PDK_ROOT"], folder / "header.spice")
    setting = bench.Setting(CORNER, VDD, header, NETLIST, folder, 2, spice.find_ngspice("ngspice", 600))
    latch, levels = bench.latch_cell(NETLIST, ("n3",))
    hold = Hold(1, 0)
    states = bench.prepare(setting, latch, NETLIST, {hold: bench.open_levels(levels[1], 1)})
    return setting, latch, hold, states[hold]


@pytest.mark.extracted
def test_critical_charge_against_node_capacitance(held):
    setting, latch, hold, (voltages, levels) = held
    capacitance = bench.node_capacitance(setting, latch, hold, NETLIST, voltages, "n3")
    wiring = bench.wiring_capacitance(NETLIST, "n3")
    assert 0 < wiring < capacitance

    job = bench.Job(latch, hold, NETLIST, (qcrit.Search("n3", levels["n3"]),), 0)
    (result,) = bench.run_qcrit_job(setting, job, voltages, Pulse())
    assert not result.problems
    ratio = result.least * 1e-15 / (capacitance * VDD / 2)
    assert LEAST_RATIO <= ratio <= GREATEST_RATIO, (result.least, capacitance)
