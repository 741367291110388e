import math

import numpy as np
import pytest

from altbeam import blocks, devices, kit, spice
from altbeam.blocks import bias, qaf, unit_cell
from altbeam.design import load as load_design
from conftest import CASES, ROOT

# fT read from the -20 dB/decade line of |h21|, fitted over these frequencies
FIT_FREQUENCIES_HZ = np.geomspace(10e9, 60e9, 7)
# The most current the tail leg may lose to its knee at unit.tail_vds_min_v. The pair's gm follows the
# tail current at most in proportion, so 5% costs the unit at most 0.45 dB of gain.
KNEE_LOSS = 0.05


@pytest.fixture(scope="module")
def design(sizes):
    return load_design(ROOT / "designs" / f"{sizes['design']}.toml")


class RecordedRunner:
    def __init__(self, figures):
        self.figures = figures
        self.names = []

    def run(self, name, template, corner, purpose, **values):
        self.names.append(name)
        return self.figures[name]


def test_collector_current_against_hand_value(sizes, design):
    # gm = Ic/VT at 27 C, raised in 5% steps until fT at slow_hot is met
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert vt == pytest.approx(0.025865, abs=1e-5)
    steps = math.log(sizes["unit"]["collector_current_a"] / (design["unit"]["gm_ms"] * 1e-3 * vt)) / math.log(1.05)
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
    assert blocks.cells() == ["vga_unit", "qaf", "base_feed", "vga", "decoder", "select_rails", "select_driver",
                              "select_bank", "combiner", "bias", "phase_shifter"]
    assert sizes["kit"]["name"] == "ihp-sg13g2"
    assert sizes["kit"]["release"] and sizes["kit"]["date"]


def test_bypass_target_against_hand_value(sizes, design):
    hand = 1 / (2 * math.pi * design["design"]["f0_ghz"] * 1e9 * design["unit"]["bypass_ohm"])
    assert sizes["unit"]["bypass"]["target_f"] == pytest.approx(hand, rel=1e-3, abs=0)
    assert sizes["unit"]["bypass"]["capacitance_f"] >= sizes["unit"]["bypass"]["target_f"]


def h21_deck(corner, fingers, vce, current):
    lines = ["* npn13G2 |h21| at one collector current", *kit.model_lines(corner),
             "Vb b 0 dc 0.8 ac 1", f"Vc c 0 dc {vce}", f"XQ1 c b 0 0 npn13G2 Nx={fingers}",
             ".control", "set num_threads=1"]

    # base voltage for the current
    lines += ["dc vb 0.6 1.0 0.0002", "let ic = -i(vc)", f"meas dc vbe find v(b) when ic={current}",
              'set vbe_value = "$&vbe"', "alter vb dc = $vbe_value", "op", "let collector = -i(vc)",
              'echo "collector = $&collector"']

    # |h21| at each fit frequency
    for index, frequency in enumerate(FIT_FREQUENCIES_HZ):
        lines += [f"ac lin 1 {frequency:.6e} {frequency:.6e}", f"let h21_{index} = mag(i(vc)/i(vb))",
                  f'echo "h21_{index} = $&h21_{index}"']
    return "\n".join([*lines, ".endc", ".end", ""])


def extrapolated_ft(folder, sizes, design, current):
    """fT where the line fitted to log |h21| against log f crosses |h21| = 1, with the fitted slope."""
    unit = sizes["unit"]
    vce = unit["select"]["on_v"]["slow_hot"] - unit_cell.VBE_NOMINAL - design["unit"]["tail_vds_v"]
    deck = h21_deck(kit.corner("slow_hot", kit.SHIFTER), unit["emitter_fingers"], vce, current)
    figures = spice.run(deck, folder, "h21")
    assert figures["collector"] == pytest.approx(current, rel=1e-3)
    gains = spice.need(figures, [f"h21_{index}" for index in range(len(FIT_FREQUENCIES_HZ))], "h21")
    slope, intercept = np.polyfit(np.log10(FIT_FREQUENCIES_HZ), np.log10(gains), 1)
    return 10 ** (-intercept / slope), slope


def slow_hot_collector_current(sizes):
    return sizes["unit"]["collector_current_a"] * sizes["bias"]["ptat_factor"]["slow_hot"]


def test_slow_hot_ft_by_extrapolation(sizes, design, tmp_path):
    # The fitted line reads about 2% above the sizing's |h21|·f at 20 GHz, as |h21|·f creeps up
    # from 10 to 60 GHz.
    ft, slope = extrapolated_ft(tmp_path, sizes, design, slow_hot_collector_current(sizes))
    assert slope == pytest.approx(-1, abs=0.02)
    assert ft == pytest.approx(sizes["unit"]["ft_slow_hot_hz"], rel=0.03)
    assert ft >= design["unit"]["ft_ratio_min"] * design["design"]["f0_ghz"] * 1e9


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed in tests/misses.md")
def test_one_current_step_less_misses_ft_at_slow_hot(sizes, design, tmp_path):
    current = slow_hot_collector_current(sizes) / unit_cell.CURRENT_STEP
    ft, _ = extrapolated_ft(tmp_path, sizes, design, current)
    assert ft < design["unit"]["ft_ratio_min"] * design["design"]["f0_ghz"] * 1e9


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


def test_stoppers_and_damper_against_their_targets(sizes, design):
    unit = sizes["unit"]
    targets = design["unit"]
    for resistor, target in ((unit["input_stopper"], targets["input_stopper_ohm"]),
                             (unit["output_stopper"], targets["output_stopper_ohm"]),
                             (unit["damper"]["resistor"], targets["damper_ohm"])):
        assert resistor["target_ohm"] == target
        assert resistor["resistance_ohm"] <= target
        assert resistor["resistance_ohm"] == pytest.approx(target, rel=0.05)
    assert unit["damper"]["capacitance_f"] == pytest.approx(targets["damper_ff"] * 1e-15, rel=0.05, abs=0)


def test_card_vce_max():
    assert devices.card_vce_max() == 1.6
    with pytest.raises(devices.SizingError, match="no vce_max"):
        devices.card_vce_max(CASES / "hbt_card_garbled.lib")
    with pytest.raises(devices.SizingError, match="absent.lib: cannot read the HBT card"):
        devices.card_vce_max(CASES / "absent.lib")


def test_select_on_rail_tracks_vcc(sizes, design):
    supply = design["supply"]
    drop = supply["vcc_v"] - supply["select_on_v"]
    for name, level in sizes["unit"]["select"]["on_v"].items():
        vcc = kit.corner(name, kit.SHIFTER)["vdd"]
        assert level == pytest.approx(vcc - drop)
        assert unit_cell.select_levels(supply, vcc) == (pytest.approx(vcc - drop), supply["select_off_v"])
    assert sizes["unit"]["select"]["off_v"] == supply["select_off_v"]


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


def test_each_corner_records_its_output_admittance(sizes):
    names = [record["name"] for record in sizes["runs"]]
    for corner in unit_cell.AC_CORNERS:
        ac = sizes["unit"][unit_cell.ac_key(corner)]
        assert names.count(f"unit_{unit_cell.ac_key(corner)}") == 1
        assert ac["gm_s"] > 0
        assert ac["output"]["conductance_s"] > 0
        # two collectors per output
        assert ac["output"]["capacitance_f"] == pytest.approx(2 * ac["output_capacitance_f"], rel=1e-5)


def test_qaf_loads_take_the_unit_record_of_each_corner(sizes, design):
    count = design["qaf"]["units_per_output"]
    table = qaf.loads(sizes, design)
    for corner in unit_cell.AC_CORNERS:
        base = sizes["unit"][unit_cell.ac_key(corner)]["input"]["differential"]
        wiring = design["qaf"]["base_wiring_ff"] * 1e-15
        assert table[corner]["capacitance_f"] == pytest.approx(count * (base["capacitance_f"] + wiring))


def test_unit_record_of_an_unknown_corner_fails():
    with pytest.raises(unit_cell.SizingError, match="no AC run at the slow_cold corner"):
        unit_cell.ac_key("slow_cold")


def tail_deck(corner, fingers, tail, current, vds_min):
    lines = ["* tail leg drain current against Vds", *kit.model_lines(corner),
             f"Vd d 0 {2 * vds_min}", "Vg g 0 0.7",
             f"XM1 d g 0 0 sg13_lv_nmos w={fingers * tail['finger_um']}u l={tail['length_um']}u ng={fingers} m=1",
             ".control", "set num_threads=1"]

    # gate for the current at twice the least Vds
    lines += ["dc vg 0.2 1.5 0.0005", "let id = -i(vd)", f"meas dc vgs find v(g) when id={current}",
              'set vgs_value = "$&vgs"', "alter vg dc = $vgs_value"]

    # drain current at one, two and three times the least Vds
    for multiple in (1, 2, 3):
        lines += [f"alter vd dc = {multiple * vds_min}", "op", f"let drain_{multiple} = -i(vd)",
                  f'echo "drain_{multiple} = $&drain_{multiple}"']
    return "\n".join([*lines, ".endc", ".end", ""])


def knee_loss(folder, sizes, design, fingers):
    """How far the current at the least Vds falls below the saturation line through the currents at
    two and three times it. The line carries the channel-length modulation, about 9% of the current of
    this 0.3 um leg between 0.5 V and 0.25 V, so that only the knee is left."""
    vds_min = design["unit"]["tail_vds_min_v"]
    current = 2 * sizes["unit"]["collector_current_a"] * sizes["bias"]["ptat_factor"]["slow_hot"]
    deck = tail_deck(kit.corner("slow_hot", kit.SHIFTER), fingers, sizes["unit"]["tail"], current, vds_min)
    low, middle, high = spice.need(spice.run(deck, folder, "tail"), ["drain_1", "drain_2", "drain_3"], "tail")
    assert middle == pytest.approx(current, rel=1e-3)
    return 1 - low / (2 * middle - high)


def test_tail_leg_holds_its_current_at_the_least_vds(sizes, design, tmp_path):
    tail = sizes["unit"]["tail"]
    assert tail["width_um"] == pytest.approx(tail["fingers"] * tail["finger_um"])
    assert knee_loss(tmp_path, sizes, design, tail["fingers"]) <= KNEE_LOSS


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed in tests/misses.md")
def test_next_smaller_tail_leg_loses_its_current(sizes, design, tmp_path):
    fingers = sizes["unit"]["tail"]["fingers"]
    smaller = max(count for count in unit_cell.TAIL_FINGER_COUNTS if count < fingers)
    assert knee_loss(tmp_path, sizes, design, smaller) > KNEE_LOSS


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
