import math

import pytest

from altbeam import design, spice, spiral
from altbeam.blocks import combiner
from altbeam.runner import SizingError
from conftest import ROOT

THERMAL = 0.025852
WEIGHTS = [[3, 0], [3, -1], [2, -2], [1, -3], [0, -3], [-1, -3], [-2, -2], [-3, -1],
           [-3, 0], [-3, 1], [-2, 2], [-1, 3], [0, 3], [1, 3], [2, 2], [3, 1]]


def test_series_loading_against_hand_value():
    # The series branch of 20 fF and 10 fF is 6.667 fF, which resonates with 400 pH at 97.462 GHz.
    assert combiner.series_resonance(400e-12, 20e-15, 10e-15) == pytest.approx(97.4621e9, rel=1e-5)
    assert combiner.node_resonance(400e-12, 0.0, 20e-15, 10e-15) == pytest.approx(97.4621e9, rel=1e-5)


def test_whole_node_against_hand_value():
    # The same branch beside 80 fF of node capacitance makes 86.667 fF, which resonates at 27.031 GHz.
    assert combiner.node_resonance(400e-12, 80e-15, 20e-15, 10e-15) == pytest.approx(27.0311e9, rel=1e-5)


def test_centred_inductance_in_either_order():
    low, high = 100e-15, 120e-15
    first = combiner.centred_inductance([low, high], 24e9)
    assert combiner.centred_inductance([high, low], 24e9) == first
    peaks = [combiner.resonance(first, value) for value in (low, high)]
    assert (peaks[0] + peaks[1]) / 2 == pytest.approx(24e9, rel=1e-9)
    assert peaks[0] > 24e9 > peaks[1]


@pytest.mark.parametrize("capacitances", [[100e-15], [0.0, 100e-15], [-1e-15, 100e-15], []])
def test_centred_inductance_refuses_garbled_capacitances(capacitances):
    with pytest.raises(SizingError, match="two positive extreme capacitances"):
        combiner.centred_inductance(capacitances, 24e9)


def test_lossless_match_is_the_mismatch_loss():
    impedance = 12.0 + 2.4j
    reflection = (impedance - 100) / (impedance + 100)
    hand = 10 * math.log10(1 / (1 - abs(reflection) ** 2))
    assert hand == pytest.approx(4.1739, abs=1e-4)
    assert combiner.mismatch_gain_db(impedance, 100.0) == pytest.approx(hand, abs=1e-9)
    assert combiner.match_gain_db(impedance, 100.0, 1e12) == pytest.approx(hand, abs=0.1)


def match_deck(impedance, quality, matched):
    """The L-section of the spiral match, or none, from a 100 ohm source into the load at 24 GHz."""
    omega = 2 * math.pi * 24e9
    reactance, susceptance, _ = combiner.match_section(impedance, 100.0, quality)
    lines = ["* L-section", "Vs source 0 dc 0 ac 1", "Rs source a 100"]
    if matched:
        lines += [f"Cshunt a 0 {susceptance / omega:.9g}", f"Lseries a b {reactance / omega:.9g}",
                  f"Rloss b c {reactance / quality:.9g}"]
    else:
        lines += ["Vshort a c dc 0"]
    lines += [f"Rload c d {impedance.real:.9g}", f"Lload d 0 {impedance.imag / omega:.9g}",
              ".control", "ac lin 1 24e9 24e9", "let power = abs(i(vsource))", f"let watts = 0.5*mag(v(c) - v(d))^2/{impedance.real:.9g}",
              'echo "load_watts = $&watts"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_spiral_match_against_a_second_simulation(tmp_path):
    impedance = 12.0 + 2.4j
    delivered = {}
    for matched in (True, False):
        text = match_deck(impedance, 6.0, matched).replace("Vs source", "Vsource source")
        figures = spice.run(text, tmp_path / str(matched), "match")
        delivered[matched] = spice.need(figures, ["load_watts"], "match")[0]
    simulated = 10 * math.log10(delivered[True] / delivered[False])
    assert combiner.match_gain_db(impedance, 100.0, 6.0) == pytest.approx(simulated, abs=0.1)
    assert 2.0 < simulated < 3.0


@pytest.mark.parametrize("impedance, quality, message", [
    (120.0 + 0j, 6.0, "serves a load below"),
    (-1.0 + 0j, 6.0, "serves a load below"),
    (12.0 + 50j, 6.0, "needs no series inductance"),
    (60.0 + 0j, 0.6, "cannot match"),
])
def test_match_refuses_what_it_cannot_serve(impedance, quality, message):
    with pytest.raises(SizingError, match=message):
        combiner.match_section(impedance, 100.0, quality)


def test_l_section_raises_the_load():
    quality, series, parallel = combiner.l_section(50.0, 300.0, 24e9)
    omega = 2 * math.pi * 24e9
    assert quality == pytest.approx(math.sqrt(5))
    branch = 50.0 + 1 / (1j * omega * series)
    admittance = 1 / branch
    assert 1 / admittance.real == pytest.approx(300.0)
    assert admittance.imag / omega == pytest.approx(-parallel)


def test_l_section_refuses_a_lower_resistance():
    with pytest.raises(SizingError, match="raises 50 ohm only to more"):
        combiner.l_section(50.0, 50.0, 24e9)


def test_bare_pair_compression_against_the_cubic_term():
    # tanh(u) less u^3/3 gives U(1 - U^2/4), 1 dB down at U = 0.66 of 2VT. The higher terms raise it a little.
    amplitude = combiner.compression_amplitude(1e-3, 0.0, THERMAL)
    assert 0.66 * 2 * THERMAL < amplitude < 0.80 * 2 * THERMAL


def test_degeneration_widens_the_linear_range_in_either_order():
    plain = combiner.compression_amplitude(2e-3, 28.5, THERMAL)
    degenerated = combiner.compression_amplitude(2e-3, 128.5, THERMAL)
    assert degenerated > plain
    # The amplitude is mostly the resistor's drop at full steering.
    assert 0.5 * 2e-3 * 128.5 < degenerated < 2e-3 * 128.5 + 4 * THERMAL


def test_mean_weight_of_the_weight_set():
    gains = [20 * math.log10(math.hypot(a, b) / 3) for a, b in WEIGHTS]
    assert combiner.mean_weight(WEIGHTS, 3) == pytest.approx(sum(gains) / 16)
    assert combiner.mean_weight(WEIGHTS, 3) == pytest.approx(0.1009, abs=1e-4)


def test_available_source_at_minus_15_dbm():
    # 31.6 uW into 100 ohm is 79.5 mV peak
    assert combiner.available_source(-15.0, 100.0) == pytest.approx(0.07953, rel=1e-3)


def corner_values(tank_ohm):
    return {"source_ohm": 100.0, "input_dbm": -15.0, "qaf_impedance": 11.54 + 2.07j, "qaf_gain": 1.60,
            "unit_gm_s": 11.8e-3, "units": 3, "tank_ohm": tank_ohm, "tank_db": -3.5, "combiner_db": 0.0,
            "load_db": -4.0, "unit_compression_v": 0.064, "combiner_compression_v": 1.0, "swing_budget_v": 0.3,
            "match_db": combiner.mismatch_gain_db(11.54 + 2.07j, 100.0)}


def tank_swing(table):
    return next(row["swing_v"] for row in table["rows"] if row["stage"] == "vga")


def test_table_without_the_match_misses_the_swing_budget():
    trial = corner_values(1000.0)
    scale = trial["swing_budget_v"] / tank_swing(combiner.stage_table(trial, with_match=False))
    sized = corner_values(1000.0 * scale)
    without = combiner.stage_table(sized, with_match=False)
    assert without["loads"]["tank"] == pytest.approx(1.0)
    whole = combiner.stage_table(sized)
    assert whole["loads"]["tank"] == pytest.approx(10 ** (sized["match_db"] / 20))
    assert whole["loads"]["tank"] > 1.5
    assert whole["compresses_first"] == "tank"


def test_table_gain_is_the_sum_of_its_stages():
    table = combiner.stage_table(corner_values(500.0))
    assert table["gain_db"] == pytest.approx(sum(row["gain_db"] for row in table["rows"]))
    source = combiner.available_source(-15.0, 100.0)
    assert table["rows"][-1]["swing_v"] == pytest.approx(source / 2 * 10 ** (table["gain_db"] / 20))


@pytest.mark.parametrize("stage, key, value", [
    ("vga", "unit_compression_v", 0.001),
    ("combiner", "combiner_compression_v", 0.001),
])
def test_first_to_compress_is_the_worst_loaded_stage(stage, key, value):
    values = corner_values(300.0)
    values[key] = value
    assert combiner.stage_table(values)["compresses_first"] == stage


TANK = {"tank_spiral": {"width_um": 5.0, "space_um": 2.1, "turns": 2}}


def test_tank_pick_in_either_order_of_the_extremes():
    nodes = {"slow_hot": 90e-15, "fast_cold": 80e-15}
    coupling = {"slow_hot": 19e-15, "fast_cold": 16e-15}
    inputs = {"slow_hot": 10e-15, "fast_cold": 7e-15}
    first, own = combiner.pick_tank(TANK, nodes, coupling, inputs, 24e9)
    swapped = {"slow_hot": "fast_cold", "fast_cold": "slow_hot"}
    second, _ = combiner.pick_tank(TANK, {key: nodes[swapped[key]] for key in nodes},
                                   {key: coupling[swapped[key]] for key in coupling},
                                   {key: inputs[swapped[key]] for key in inputs}, 24e9)
    assert second == first
    assert first.model == "inductor3"
    side = spiral.inductance(first) / 2
    peaks = [combiner.node_resonance(side, nodes[corner] + own, coupling[corner], inputs[corner])
             for corner in ("slow_hot", "fast_cold")]
    assert sum(peaks) / 2 == pytest.approx(24e9, rel=0.005)


def test_tank_below_the_smallest_centre_tapped_spiral_is_refused():
    nodes = {"slow_hot": 900e-15, "fast_cold": 800e-15}
    with pytest.raises(SizingError, match=r"no inductor3 of combiner\.tank_spiral .*below the smallest inductor3"):
        combiner.pick_tank(TANK, nodes, {"slow_hot": 19e-15, "fast_cold": 16e-15},
                           {"slow_hot": 10e-15, "fast_cold": 7e-15}, 24e9)


def test_spiral_capacitance_is_what_the_side_admittance_adds():
    shape = spiral.Geometry(5.0, 2.1, 90.0, 2, model="inductor3")
    own = combiner.spiral_capacitance(shape, 24e9)
    assert 5e-15 < own < 30e-15
    omega = 2 * math.pi * 2.4e9
    side = combiner.side_admittance(spiral.admittance(shape, 2.4e9, 2.4e9))
    assert (1 / side).imag / omega == pytest.approx(spiral.inductance(shape) / 2, rel=0.02)


def test_power_plan_counts_six_units():
    # two VGAs of three units
    sizes = {"vga": {"units": 3}, "unit": {"tail_current_a": 1.1e-3}}
    inputs = {"trim_share": 0.15, "bias_allowance_mw": 2.0}
    plan = combiner.power_plan(inputs, sizes, {"tail_current_a": 2.5e-3},
                               {"typical": (2.5, 1.0), "fast_hot_high": (2.625, 1.31)}, 40)
    assert plan["typical"]["units_mw"] == pytest.approx(16.5)
    assert plan["typical"]["trim_mw"] == pytest.approx(2.475)
    assert plan["typical"]["combiner_mw"] == pytest.approx(6.25)
    assert plan["typical"]["total_mw"] == pytest.approx(27.225)
    assert plan["fast_hot_high"]["units_mw"] == pytest.approx(16.5 * 1.31 * 1.05)
    assert plan["fast_hot_high"]["margin_mw"] == pytest.approx(40 - plan["fast_hot_high"]["total_mw"])


def test_sized_plan_is_tight_at_fast_cold_and_breaks_without_the_match(sizes):
    inputs = design.load(ROOT / "designs" / "k24.toml")
    target, budget = inputs["combiner"]["tank_swing_v"], inputs["unit"]["output_swing_v"]
    plan = sizes["combiner"]["plan"]["fast_cold"]
    swing = plan["stages"][combiner.STAGES.index("vga")]["swing_v"]
    # the shunt puts the tank at its target with the lossless match
    assert swing == pytest.approx(target, rel=0.01)
    assert swing <= budget
    # a shunt sized on a table without the match would leave the tank higher by the match's gain
    assert target * 10 ** (plan["match_db"]["lossless"] / 20) > budget
