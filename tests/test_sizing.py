import pytest

from altbeam import bias, cli, kit, spice, unit_cell
from conftest import CASES


class RecordedRunner:
    def __init__(self, figures):
        self.figures = figures
        self.names = []

    def run(self, name, template, corner, purpose, **values):
        self.names.append(name)
        return self.figures[name]


def test_collector_current_against_hand_value(sizes):
    # gm = Ic/VT at 27 C: 19.3 mS x 25.85 mV
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert vt == pytest.approx(0.025865, abs=1e-5)
    assert sizes["unit"]["collector_current_a"] == pytest.approx(19.3e-3 * vt, rel=1e-9)
    assert sizes["unit"]["tail_current_a"] == pytest.approx(2 * 19.3e-3 * vt, rel=1e-9)


def test_ptat_factor_against_hand_value(sizes):
    resistance = sizes["bias"]["rppd_ohm"]
    hand = 358.15 / 300.15 * resistance["typical"] / resistance["slow_hot"]
    assert sizes["bias"]["ptat_factor"]["slow_hot"] == pytest.approx(hand, rel=1e-9)
    assert sizes["bias"]["ptat_factor"]["slow_hot"] > 1 > sizes["bias"]["ptat_factor"]["fast_cold"]


def test_bias_block_scales_each_corner_by_its_own_run():
    runner = RecordedRunner({"resistor_typical": {"resistance": 2000.0},
                             "resistor_slow_hot": {"resistance": 2200.0},
                             "resistor_fast_cold": {"resistance": 1800.0}})
    section = bias.size({}, runner, {})
    assert runner.names == ["resistor_typical", "resistor_slow_hot", "resistor_fast_cold"]
    assert section["rppd_ohm"] == {"typical": 2000.0, "slow_hot": 2200.0, "fast_cold": 1800.0}
    assert section["ptat_factor"]["typical"] == 1.0
    assert section["ptat_factor"]["slow_hot"] == pytest.approx(358.15 / 300.15 * 2000 / 2200)
    assert section["ptat_factor"]["fast_cold"] == pytest.approx(233.15 / 300.15 * 2000 / 1800)


def test_bias_block_fails_on_a_run_without_its_figure():
    runner = RecordedRunner({"resistor_typical": {"resistance": 2000.0},
                             "resistor_slow_hot": {"current": 1e-3},
                             "resistor_fast_cold": {"resistance": 1800.0}})
    with pytest.raises(spice.SpiceError, match="resistor_slow_hot: ngspice printed no value for resistance"):
        bias.size({}, runner, {})


def test_sizes_hold_one_section_per_block(sizes):
    for block in cli.BLOCKS:
        assert block.SECTION in sizes
    assert "ptat_factor" not in sizes["unit"]
    assert cli.cells() == ["vga_unit"]
    assert sizes["kit"]["name"] == "ihp-sg13g2"
    assert sizes["kit"]["release"] and sizes["kit"]["date"]


def test_bypass_target_against_hand_value(sizes):
    # 1/(2 pi 24 GHz 15 ohm) = 442 fF
    assert sizes["unit"]["bypass"]["target_f"] == pytest.approx(442.1e-15, rel=1e-3)
    assert sizes["unit"]["bypass"]["capacitance_f"] >= sizes["unit"]["bypass"]["target_f"]


def test_slow_hot_ft_clears_eight_f0(sizes):
    assert sizes["unit"]["ft_slow_hot_hz"] > 8 * sizes["f0_hz"]


def test_tail_saturates_at_slow_hot(sizes):
    tail = sizes["unit"]["tail"]
    assert tail["vdss_slow_hot_v"] <= 0.25
    assert tail["width_um"] == pytest.approx(tail["fingers"] * tail["finger_um"])


def test_peak_current_picks_highest_ft_in_both_orders():
    rising = [(1e-3, 300e9, 0.9), (2e-3, 420e9, 0.95), (3e-3, 400e9, 1.0)]
    assert unit_cell.peak_current(rising) == 2e-3
    shuffled = [rising[2], rising[0], rising[1], (0.5e-3, 200e9, 0.85)]
    assert unit_cell.peak_current(shuffled) == 2e-3
    assert unit_cell.peak_current([(1e-3, 400e9, 0.9), (2e-3, 399e9, 0.95), (3e-3, 300e9, 1.0)]) == 1e-3


def test_peak_current_at_the_sweep_end_fails():
    with pytest.raises(unit_cell.SizingError, match="still rises"):
        unit_cell.peak_current([(1e-3, 300e9, 0.9), (2e-3, 420e9, 0.95)])
    with pytest.raises(unit_cell.SizingError, match="no transit-frequency points"):
        unit_cell.peak_current([])


def test_largest_current_takes_the_highest_corner_in_both_orders():
    assert unit_cell.largest_current(1e-3, {"slow_hot": 1.08, "fast_cold": 0.87, "typical": 1.0}) == 1.08e-3
    assert unit_cell.largest_current(1e-3, {"typical": 1.0, "fast_cold": 0.87, "slow_hot": 1.08}) == 1.08e-3
    with pytest.raises(unit_cell.SizingError, match="no corner factors"):
        unit_cell.largest_current(1e-3, {})


def test_emitter_fingers_at_half_peak_density():
    assert unit_cell.emitter_fingers(1.0e-3, 2.0e-3) == 1
    assert unit_cell.emitter_fingers(1.0001e-3, 2.0e-3) == 2
    with pytest.raises(unit_cell.SizingError, match="more than"):
        unit_cell.emitter_fingers(11e-3, 2.0e-3)


def test_tail_fingers_takes_the_fewest_that_saturate():
    assert unit_cell.tail_fingers({8: 0.40, 16: 0.26, 24: 0.25, 32: 0.22}, 0.25) == 24
    assert unit_cell.tail_fingers({32: 0.22, 24: 0.25, 16: 0.26, 8: 0.40}, 0.25) == 24
    assert unit_cell.tail_fingers({8: 0.40, 16: 0.2501, 24: 0.24}, 0.25) == 24
    with pytest.raises(unit_cell.SizingError, match="saturates below"):
        unit_cell.tail_fingers({8: 0.40, 16: 0.26}, 0.25)


def test_bypass_side_recovers_a_known_capacitor():
    # C(s) = 1.5 fF/um2 s^2 + 4 x 0.04 fF/um s
    area, edge = 1.5e-15, 0.04e-15
    small = area * 100 + 4 * edge * 10
    large = area * 400 + 4 * edge * 20
    side, fitted_area, fitted_edge = unit_cell.bypass_side(small, large, area * 225 + 4 * edge * 15)
    assert fitted_area == pytest.approx(area)
    assert fitted_edge == pytest.approx(edge)
    assert side == pytest.approx(15.0)


def test_emitter_resistance_from_the_kit_card():
    assert unit_cell.emitter_resistance(1) == pytest.approx(28.52)
    assert unit_cell.emitter_resistance(2) == pytest.approx(14.26)


def test_garbled_kit_card_fails():
    with pytest.raises(unit_cell.SizingError, match="no emitter resistance"):
        unit_cell.emitter_resistance(1, CASES / "hbt_card_garbled.lib")


def test_hand_transconductance():
    bare, degenerated = unit_cell.hand_transconductance(0.5e-3, 27, 28.52)
    assert bare == pytest.approx(0.5e-3 / kit.thermal_voltage(27))
    assert degenerated == pytest.approx(1 / (1 / bare + 28.52))
