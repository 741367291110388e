import math

import numpy as np
import pytest

from altbeam import devices, spice, spiral
from altbeam.blocks import qaf
from altbeam.design import load as load_design
from altbeam.runner import SizingError
from conftest import CASES, ROOT

# the hand cases' own frequency, at which tests/cases/qaf_bare.sp also runs
FREQUENCY = 24e9


@pytest.fixture(scope="module")
def design(sizes):
    return load_design(ROOT / "designs" / f"{sizes['design']}.toml")


def ideal_spiral(inductance, frequency=FREQUENCY):
    admittance = 1 / (2j * math.pi * frequency * inductance)
    return np.array([[admittance, -admittance], [-admittance, admittance]])


def bare(resistance, inductance, capacitance, load=0.0):
    return {"r_i": resistance, "r_q": resistance, "c": capacitance, "spiral": ideal_spiral(inductance), "load": load}


def test_bare_network_three_ways(tmp_path):
    # the plan's point: 141 pH, 204 fF and 52.6 ohm give 91.26 degrees and equal magnitudes
    nodal, closed = qaf.unloaded_phase_deg(52.6, 141e-12, 204e-15, FREQUENCY)
    figures = spice.run((CASES / "qaf_bare.sp").read_text(), tmp_path, "qaf_bare")
    ratio, error = qaf.balance(bare(52.6, 141e-12, 204e-15), FREQUENCY)
    assert closed == pytest.approx(91.26, abs=0.01)
    assert nodal == pytest.approx(closed, abs=0.5)
    assert figures["phase_deg"] == pytest.approx(closed, abs=0.5)
    assert error + 90 == pytest.approx(closed, abs=0.5)
    assert figures["ratio_db"] == pytest.approx(0, abs=1e-6)
    assert ratio == pytest.approx(0, abs=1e-9)


def test_starting_resistance_squares_the_bare_network():
    resistance = qaf.starting_resistance(300e-12, 400e-15, FREQUENCY)
    omega = 2 * math.pi * FREQUENCY
    assert resistance == pytest.approx(omega * 300e-12 + 1 / (omega * 400e-15), rel=1e-12)
    assert qaf.unloaded_phase_deg(resistance, 300e-12, 400e-15, FREQUENCY)[0] == pytest.approx(90, abs=1e-9)


def test_load_breaks_the_bare_balance():
    resistance = qaf.starting_resistance(300e-12, 400e-15, FREQUENCY)
    loaded = bare(resistance, 300e-12, 400e-15, 1e-3 + 2j * math.pi * FREQUENCY * 27e-15)
    ratio, error = qaf.balance(loaded, FREQUENCY)
    assert abs(ratio) > 0.1 or abs(error) > 1


def test_solve_of_the_bare_network_against_hand_value(sizes, design, monkeypatch):
    # lossless spiral, no load or wiring, every corner scale 1
    frequency = design["design"]["f0_ghz"] * 1e9
    shape = qaf.geometry(design["qaf"]["spiral"], sizes["qaf"]["spiral"]["diameter_um"])
    inductance = spiral.inductance(shape)
    capacitance = sizes["qaf"]["capacitance_f"]
    monkeypatch.setattr(qaf.spiral, "admittance",
                        lambda geometry, at, skin_frequency: ideal_spiral(spiral.inductance(geometry), at))
    ones = {corner: 1.0 for corner in qaf.CORNERS}
    values = {"c": capacitance, "r_i": 50.0, "r_q": 50.0, "resistance_scale": ones, "capacitance_scale": ones,
              "load": {corner: (lambda at: 0.0) for corner in qaf.CORNERS}, "wiring": {},
              "skin_frequency": frequency}

    solved, table, converged = qaf.solve_resistors(values, frequency, shape)

    # 2·atan((wL + 1/(wC))/R) is 90 degrees at R = wL + 1/(wC)
    omega = 2 * math.pi * frequency
    hand = omega * inductance + 1 / (omega * capacitance)
    assert converged
    assert solved["r_i"] == pytest.approx(hand, rel=1e-6)
    assert solved["r_q"] == pytest.approx(hand, rel=1e-6)
    for corner in qaf.CORNERS:
        assert table[corner] == pytest.approx((0.0, 0.0), abs=1e-6)


def test_schematic_run_balances_at_typical(sizes):
    typical = sizes["qaf"]["schematic"]["typical"]
    assert abs(typical["ratio_db"]) <= 0.1
    assert abs(typical["quadrature_error_deg"]) <= 1.0


def test_schematic_run_centres_the_extreme_corners(sizes):
    # Larger R and C at slow_hot both lower 2·atan((wL + 1/(wC))/R), so slow_hot lags and fast_cold leads.
    schematic = sizes["qaf"]["schematic"]
    slow = schematic["slow_hot"]["quadrature_error_deg"]
    fast = schematic["fast_cold"]["quadrature_error_deg"]
    assert slow < 0 < fast

    # The solve centres its own prediction, and ngspice may stray from the prediction by 0.5 degree at
    # each corner (test_prediction_against_the_schematic_run), so their mean by as much. A solve that
    # nulled one corner instead would leave half the spread, about 3.6 degrees.
    assert abs((slow + fast) / 2) <= 0.5


def test_prediction_against_the_schematic_run(sizes):
    # the nodal solve with ideal loads against ngspice on the rendered cell with the same loads
    for corner in qaf.CORNERS:
        tool = sizes["qaf"]["prediction"][corner]
        ngspice = sizes["qaf"]["schematic"][corner]
        assert ngspice["ratio_db"] == pytest.approx(tool["ratio_db"], abs=0.1)
        assert ngspice["quadrature_error_deg"] == pytest.approx(tool["quadrature_error_deg"], abs=0.5)


def entry(vector, r_i=40.0, r_q=80.0, band=5.0, converged=True):
    return {"vector_deg": vector, "values": {"r_i": r_i, "r_q": r_q}, "band_deg": band, "converged": converged}


def test_choose_takes_the_least_error_vector_in_both_orders():
    small, large = entry(2.0), entry(3.0)
    assert qaf.choose([small, large], 25.0, 10.0) is small
    assert qaf.choose([large, small], 25.0, 10.0) is small


def test_choose_drops_points_just_past_each_bound():
    drawable = entry(3.0)
    assert qaf.choose([entry(1.0, r_i=24.99), drawable], 25.0, 10.0) is drawable
    assert qaf.choose([entry(1.0, r_q=24.99), drawable], 25.0, 10.0) is drawable
    assert qaf.choose([entry(1.0, band=10.01), drawable], 25.0, 10.0) is drawable
    assert qaf.choose([entry(1.0, converged=False), drawable], 25.0, 10.0) is drawable
    assert qaf.choose([entry(3.0, r_i=25.0, band=10.0)], 25.0, 10.0)["vector_deg"] == 3.0


def test_choose_fails_when_no_point_is_usable():
    with pytest.raises(SizingError, match="no QAF point of 2"):
        qaf.choose([entry(1.0, r_i=20.0), entry(1.0, band=12.0)], 25.0, 10.0)


TABLE = {1.0: 200.0, 2.0: 100.0, 4.0: 50.0}


def test_error_vector_against_hand_values():
    # 1 dB alone is |1.122 - 1| = 0.122 rad, 2 degrees alone is 2 degrees
    assert qaf.vector_error_deg(1.0, 0.0) == pytest.approx(math.degrees(10 ** 0.05 - 1), rel=1e-9)
    assert qaf.vector_error_deg(0.0, 2.0) == pytest.approx(2.0, rel=1e-3)
    assert qaf.vector_error_deg(0.0, -2.0) == pytest.approx(qaf.vector_error_deg(0.0, 2.0), rel=1e-12)


def test_worst_vector_picks_either_extreme():
    quiet, loud = (0.1, 0.5), (0.5, 3.0)
    assert qaf.worst_vector({"slow_hot": quiet, "fast_cold": loud}) == pytest.approx(qaf.vector_error_deg(*loud))
    assert qaf.worst_vector({"slow_hot": loud, "fast_cold": quiet}) == pytest.approx(qaf.vector_error_deg(*loud))


def test_resistor_width_interpolates_in_conductance():
    assert devices.rppd_width(TABLE, 100.0) == pytest.approx(2.0)
    assert devices.rppd_width(TABLE, 66.6667) == pytest.approx(3.0, abs=devices.RPPD_GRID_UM)
    assert devices.rppd_value(TABLE, 3.0) == pytest.approx(66.6667, rel=1e-4)


def test_resistor_width_fails_just_outside_the_table():
    with pytest.raises(SizingError, match="gives 49.99 ohm"):
        devices.rppd_width(TABLE, 49.99)
    with pytest.raises(SizingError, match="gives 200.01 ohm"):
        devices.rppd_width(TABLE, 200.01)


def test_capacitor_side_round_trip():
    fit = (1.5e-15, 0.04e-15)
    side = devices.cmim_side_on_grid(fit, 400e-15)
    assert devices.cmim_capacitance(fit, side) == pytest.approx(400e-15, rel=2e-3, abs=0)


def test_wiring_to_vss_acts_as_load():
    farads = 10e-15
    omega = 2 * math.pi * FREQUENCY
    loaded = bare(40.0, 200e-12, 300e-15, 1e-3 + 1j * omega * (27e-15 + farads))
    wired = dict(bare(40.0, 200e-12, 300e-15, 1e-3 + 1j * omega * 27e-15),
                 wiring={(output, "vss"): farads for output in qaf.OUTPUTS})
    assert qaf.balance(wired, FREQUENCY) == pytest.approx(qaf.balance(loaded, FREQUENCY), abs=1e-9)


def test_bridge_between_outputs_counts_twice_in_differential_drive():
    farads = 5e-15
    to_vss = dict(bare(40.0, 200e-12, 300e-15, 1e-3), wiring={("in", "vss"): 2 * farads, ("ip", "vss"): 2 * farads})
    bridged = dict(bare(40.0, 200e-12, 300e-15, 1e-3), wiring={("in", "ip"): farads})
    assert qaf.balance(bridged, FREQUENCY) == pytest.approx(qaf.balance(to_vss, FREQUENCY), abs=1e-9)


def test_annotated_cell_carries_the_wiring():
    text = ".subckt qaf inp inn ip in qp qn vss\nXC1 ip inp cap_cmim w=14u l=14u m=1\n.ends qaf\n"
    lines = qaf.annotated(text, {"ip-vss": 10.24, "in-ip": 9.82}).splitlines()
    assert lines[-3:] == ["Cwiring0 in ip 9.82f", "Cwiring1 ip vss 10.24f", ".ends qaf"]
    with pytest.raises(SizingError, match="does not end with .ends qaf"):
        qaf.annotated(text.replace(".ends qaf", ".ends"), {})
