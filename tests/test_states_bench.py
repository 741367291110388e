import math

import pytest

from altbeam import bench
from altbeam.checks import states
from conftest import FOLDER, row

UNITS_PER_SIDE = 6
NETLISTS = bench.netlists(FOLDER, True).values()


@pytest.fixture(scope="module")
def states_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("states")
    figures = bench.run("vga_tb_states", "typical", FOLDER, NETLISTS, folder)
    return figures, (folder / "vga_tb_states.log").read_text()


@pytest.fixture(scope="module")
def unit_run(tmp_path_factory):
    return bench.run("vga_unit_tb_states", "typical", FOLDER, NETLISTS, tmp_path_factory.mktemp("unit"))


def test_node_capacitance_against_six_unit_outputs(states_run, unit_run):
    # The probe also counts the capacitance between the outputs, which the unit bench grounds.
    figures, _ = states_run
    six = UNITS_PER_SIDE * unit_run["output_capacitance_ff"]
    assert six <= figures["node_capacitance_ff"] <= 1.25 * six


def test_load_resonates_at_f0(states_run, sizes):
    figures, _ = states_run
    inductance = figures["load_inductance_ph"] * 1e-12
    capacitance = figures["node_capacitance_ff"] * 1e-15
    assert 1 / (2 * math.pi * math.sqrt(inductance * capacitance)) == pytest.approx(sizes["f0_hz"], rel=1e-4)


def test_power_against_the_tail_currents(states_run, sizes):
    # design tail currents at 27 C
    figures, text = states_run
    report = dict(line.split(" = ") for line in states.lines(text, sizes, "typical"))
    hand = 2 * 3 * sizes["unit"]["tail_current_a"] * 1e3 * 2.5
    assert float(report["power_mw"]) == pytest.approx(hand, rel=0.05)


def test_figures_meet_the_vga_rows_at_typical(states_run, sizes):
    _, text = states_run
    report = {name: float(value) for name, value in (line.split(" = ") for line in states.lines(text, sizes, "typical"))}
    assert report["phase_rms_deg"] <= row("vga_phase_rms")["max"]
    assert report["gain_rms_db"] <= row("vga_gain_rms")["max"]
    assert report["zin_rms_pct"] <= row("vga_zin_variation")["max"]
    assert report["monotonic_states"] >= row("vga_phase_states")["min"]
    assert report["prediction_ratio_worst"] <= row("vga_prediction")["max"]
