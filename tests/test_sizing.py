import math

import pytest

from altbeam import blocks, devices, kit, spice
from altbeam.blocks import bias, unit_cell
from conftest import CASES


class RecordedRunner:
    def __init__(self, figures):
        self.figures = figures
        self.names = []

    def run(self, name, template, corner, purpose, **values):
        self.names.append(name)
        return self.figures[name]


def test_collector_current_against_hand_value(sizes):
    # gm = Ic/VT at 27 C: 19.3 mS x 25.85 mV, raised in 5% steps until fT at slow_hot is met
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert vt == pytest.approx(0.025865, abs=1e-5)
    steps = math.log(sizes["unit"]["collector_current_a"] / (19.3e-3 * vt)) / math.log(1.05)
    assert steps == pytest.approx(round(steps), abs=1e-6)
    assert 0 <= round(steps) < unit_cell.CURRENT_STEPS
    assert sizes["unit"]["tail_current_a"] == pytest.approx(2 * sizes["unit"]["collector_current_a"], rel=1e-9)


def test_ptat_factor_against_hand_value(sizes):
    resistance = sizes["bias"]["rppd_ohm"]
    hand = 358.15 / 300.15 * resistance["typical"] / resistance["slow_hot"]
    assert sizes["bias"]["ptat_factor"]["slow_hot"] == pytest.approx(hand, rel=1e-9)
    assert sizes["bias"]["ptat_factor"]["slow_hot"] > 1 > sizes["bias"]["ptat_factor"]["fast_cold"]


def test_bias_block_scales_each_corner_by_its_own_run():
    runner = RecordedRunner({"resistor_typical": {"resistance_0": 2000.0},
                             "resistor_slow_hot": {"resistance_0": 2200.0},
                             "resistor_fast_cold": {"resistance_0": 1800.0}})
    section = bias.size({}, runner, {})
    assert runner.names == ["resistor_typical", "resistor_slow_hot", "resistor_fast_cold"]
    assert section["rppd_ohm"] == {"typical": 2000.0, "slow_hot": 2200.0, "fast_cold": 1800.0}
    assert section["ptat_factor"]["typical"] == 1.0
    assert section["ptat_factor"]["slow_hot"] == pytest.approx(358.15 / 300.15 * 2000 / 2200)
    assert section["ptat_factor"]["fast_cold"] == pytest.approx(233.15 / 300.15 * 2000 / 1800)


def test_bias_block_fails_on_a_run_without_its_figure():
    runner = RecordedRunner({"resistor_typical": {"resistance_0": 2000.0},
                             "resistor_slow_hot": {"current": 1e-3},
                             "resistor_fast_cold": {"resistance_0": 1800.0}})
    with pytest.raises(spice.SpiceError, match="resistor_slow_hot: ngspice printed no value for resistance_0"):
        bias.size({}, runner, {})


def test_sizes_hold_one_section_per_block(sizes):
    for block in blocks.BLOCKS:
        assert block.SECTION in sizes
    assert "ptat_factor" not in sizes["unit"]
    assert blocks.cells() == ["vga_unit", "qaf"]
    assert sizes["kit"]["name"] == "ihp-sg13g2"
    assert sizes["kit"]["release"] and sizes["kit"]["date"]


def test_bypass_target_against_hand_value(sizes):
    # 1/(2 pi 24 GHz 15 ohm) = 442 fF
    assert sizes["unit"]["bypass"]["target_f"] == pytest.approx(442.1e-15, rel=1e-3, abs=0)
    assert sizes["unit"]["bypass"]["capacitance_f"] >= sizes["unit"]["bypass"]["target_f"]


def test_slow_hot_ft_clears_eight_f0(sizes):
    assert sizes["unit"]["ft_slow_hot_hz"] >= 8 * sizes["f0_hz"]


def test_ft_reading_against_a_second_frequency(sizes):
    # |h21|·f at 20 GHz and at 40 GHz, both inside the -20 dB/decade region
    unit = sizes["unit"]
    assert unit["ft_reading_hz"] == [20e9, 40e9]
    assert unit["ft_slow_hot_check_hz"] == pytest.approx(unit["ft_slow_hot_hz"], rel=0.03)


def test_least_current_meeting_ft_in_both_orders():
    points = [(0.5e-3, 180e9, 0.8, 181e9), (0.6e-3, 193e9, 0.81, 194e9), (0.7e-3, 203e9, 0.82, 204e9)]
    assert unit_cell.least_current(points, 192e9) == (0.6e-3, 193e9)
    assert unit_cell.least_current(list(reversed(points)), 192e9) == (0.6e-3, 193e9)
    assert unit_cell.least_current(points, 193e9) == (0.6e-3, 193e9)
    assert unit_cell.least_current(points, 193.001e9) == (0.7e-3, 203e9)
    with pytest.raises(unit_cell.SizingError, match="stays below 204 GHz up to 0.700 mA"):
        unit_cell.least_current(points, 203.5e9)


def test_narrowest_resistor_in_both_orders():
    table = {1.0: 200.0, 2.0: 100.0, 4.0: 50.2, 4.1: 49.0, 5.0: 40.0}
    assert devices.narrowest_width(table, 50.0) == 4.1
    assert devices.narrowest_width(dict(reversed(list(table.items()))), 50.0) == 4.1
    assert devices.narrowest_width(table, 50.2) == 4.0
    with pytest.raises(devices.SizingError, match="comes down to 39.9 ohm"):
        devices.narrowest_width(table, 39.9)


def test_stoppers_and_damper_against_their_targets(sizes):
    unit = sizes["unit"]
    for resistor in (unit["input_stopper"], unit["output_stopper"], unit["damper"]["resistor"]):
        assert resistor["resistance_ohm"] <= resistor["target_ohm"]
        assert resistor["resistance_ohm"] == pytest.approx(resistor["target_ohm"], rel=0.05)
    assert unit["damper"]["capacitance_f"] == pytest.approx(100e-15, rel=0.05, abs=0)


def test_card_vce_max():
    assert devices.card_vce_max() == 1.6
    with pytest.raises(devices.SizingError, match="no vce_max"):
        devices.card_vce_max(CASES / "hbt_card_garbled.lib")
    with pytest.raises(devices.SizingError, match="absent.lib: cannot read the HBT card"):
        devices.card_vce_max(CASES / "absent.lib")


def test_select_on_rail_tracks_vcc(sizes):
    supply = {"vcc_v": 2.5, "select_on_v": 2.2, "select_off_v": 1.0}
    assert unit_cell.select_levels(supply, 2.375) == (pytest.approx(2.075), 1.0)
    assert unit_cell.select_levels(supply, 2.625) == (pytest.approx(2.325), 1.0)
    assert sizes["unit"]["select"]["on_v"]["fast_cold"] == pytest.approx(2.325)


UNIT_HEADROOM = {"output_swing_v": 0.3, "trough_vce_v": 0.3, "tail_vds_v": 0.3}


@pytest.mark.parametrize("vcc, select_on, message", [
    (2.5, 2.099, "leave the cascodes 1.30 V of Vce, above"),
    (2.5, 2.801, "leave the cascodes 0.60 V of Vce, below"),
    (1.3, 1.599, "leave the input pair 0.40 V of Vce, below"),
    (2.8, 2.501, "leave the input pair 1.30 V of Vce, above"),
])
def test_headroom_estimate_just_past_each_limit(vcc, select_on, message):
    supply = {"vcc_v": vcc, "select_on_v": select_on}
    with pytest.raises(unit_cell.SizingError, match=message):
        unit_cell.headroom_estimate(supply, UNIT_HEADROOM, 1.6)


def test_headroom_estimate_names_the_supply_keys():
    with pytest.raises(unit_cell.SizingError, match=r"supply\.vcc_v and supply\.select_on_v"):
        unit_cell.headroom_estimate({"vcc_v": 2.5, "select_on_v": 1.9}, UNIT_HEADROOM, 1.6)
    with pytest.raises(unit_cell.SizingError, match=r"supply\.select_on_v and unit\.tail_vds_v"):
        unit_cell.headroom_estimate({"vcc_v": 1.2, "select_on_v": 1.1}, UNIT_HEADROOM, 1.6)
    inside = unit_cell.headroom_estimate({"vcc_v": 2.5, "select_on_v": 2.2}, UNIT_HEADROOM, 1.6)
    assert inside["cascode_vce_v"] == pytest.approx(1.2)
    assert inside["pair_vce_v"] == pytest.approx(1.0)


def test_common_mode_rejection_against_its_transconductances(sizes):
    ac = sizes["unit"]["ac"]
    assert ac["common_mode_rejection_db"] == pytest.approx(20 * math.log10(ac["gm_s"] / ac["common_mode_gm_s"]))
    for drive in ("differential", "common_mode"):
        assert set(ac["input"][drive]) == {"conductance_s", "capacitance_f"}


def test_tail_saturates_at_slow_hot(sizes):
    tail = sizes["unit"]["tail"]
    assert tail["vdss_slow_hot_v"] <= 0.25
    assert tail["width_um"] == pytest.approx(tail["fingers"] * tail["finger_um"])


def test_peak_current_picks_highest_ft_in_both_orders():
    rising = [(1e-3, 300e9, 0.9), (2e-3, 420e9, 0.95), (3e-3, 400e9, 1.0)]
    assert devices.peak_current(rising) == 2e-3
    shuffled = [rising[2], rising[0], rising[1], (0.5e-3, 200e9, 0.85)]
    assert devices.peak_current(shuffled) == 2e-3
    assert devices.peak_current([(1e-3, 400e9, 0.9), (2e-3, 399e9, 0.95), (3e-3, 300e9, 1.0)]) == 1e-3


def test_peak_current_at_the_sweep_end_fails():
    with pytest.raises(devices.SizingError, match="still rises"):
        devices.peak_current([(1e-3, 300e9, 0.9), (2e-3, 420e9, 0.95)])
    with pytest.raises(devices.SizingError, match="no transit-frequency points"):
        devices.peak_current([])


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
    fitted_area, fitted_edge = devices.cmim_fit(small, large)
    assert fitted_area == pytest.approx(area, rel=1e-9, abs=0)
    assert fitted_edge == pytest.approx(edge, rel=1e-9, abs=0)
    assert unit_cell.bypass_side((fitted_area, fitted_edge), area * 225 + 4 * edge * 15) == pytest.approx(15.0)
    assert unit_cell.bypass_side((fitted_area, fitted_edge), area * 225 + 4 * edge * 15.01) == pytest.approx(15.1)


def test_emitter_resistance_from_the_kit_card():
    assert devices.emitter_resistance(1) == pytest.approx(28.52)
    assert devices.emitter_resistance(2) == pytest.approx(14.26)


def test_garbled_kit_card_fails():
    with pytest.raises(devices.SizingError, match="no emitter resistance"):
        devices.emitter_resistance(1, CASES / "hbt_card_garbled.lib")


def test_hand_transconductance():
    bare, degenerated = unit_cell.hand_transconductance(0.5e-3, 27, 28.52)
    assert bare == pytest.approx(0.5e-3 / kit.thermal_voltage(27))
    assert degenerated == pytest.approx(1 / (1 / bare + 28.52))
