import math

import pytest

from altbeam import design, kit, spice
from altbeam.blocks import reference
from altbeam.runner import SizingError

from conftest import FOLDER, ROOT

CORNERS = ("typical", "slow_hot", "fast_cold")


@pytest.fixture(scope="module")
def inputs(sizes):
    return design.load(ROOT / "designs" / f"{sizes['design']}.toml")


@pytest.fixture(scope="module")
def core_run(tmp_path_factory):
    # bias cell alone at typical
    cell = FOLDER / "netlists" / "bias.spice"
    assert cell.is_file(), f"{cell} is missing; run make test, which sizes the design first"
    corner = kit.corner("typical", kit.SHIFTER)
    deck = "\n".join([
        "* bias cell alone at typical", *kit.model_lines(corner), f".include {cell}",
        f"Vvcc vcc 0 dc {corner['vdd']}",
        "Xbias vcc 0 core i1 i2 i3 q1 q2 q3 combiner_tail combiner_cascode combiner_base unit_base bias",
        ".control", "set num_threads=1", "op",
        "let core_current = @n.xbias.xmp1.nsg13_hv_pmos[ids]", 'echo "core_current = $&core_current"',
        "let right_current = @n.xbias.xmp2.nsg13_hv_pmos[ids]", 'echo "right_current = $&right_current"',
        ".endc", ".end"])
    return spice.run(deck, tmp_path_factory.mktemp("bias_core"), "bias_core")


def test_ptat_current_against_hand_calculation(core_run, sizes):
    core = sizes["reference"]["core"]
    resistance = core["resistance_ohm"]["typical"]
    hand = kit.thermal_voltage(27) * math.log(core["emitter_ratio"]) / resistance
    assert core_run["core_current"] == pytest.approx(hand, rel=0.03)
    assert core_run["right_current"] == pytest.approx(hand, rel=0.03)


def test_core_resistance_is_the_ptat_scaling_rppd_in_series(sizes):
    core = sizes["reference"]["core"]
    assert core["resistor"] == sizes["bias"]["resistor"]
    for corner in CORNERS:
        assert core["resistance_ohm"][corner] == pytest.approx(core["resistors"] * sizes["bias"]["rppd_ohm"][corner])


@pytest.mark.parametrize("corner", CORNERS)
def test_consumer_currents_near_design(sizes, inputs, corner):
    record = sizes["reference"]["corners"][corner]
    factor = sizes["bias"]["ptat_factor"][corner]
    tolerance = inputs["reference"]["current_tolerance_pct"]
    expected = {**{name: sizes["unit"]["tail_current_a"] * factor for name in reference.UNITS},
                "combiner_tail": sizes["combiner"]["tail_current_a"] * factor}
    assert set(record["consumers"]) == set(expected)
    for name, current in expected.items():
        assert record["consumers"][name]["current_a"] == pytest.approx(current, rel=tolerance / 100)


@pytest.mark.parametrize("corner", CORNERS)
def test_core_current_follows_the_ptat_law(sizes, corner):
    record = sizes["reference"]["corners"][corner]
    typical = sizes["reference"]["corners"]["typical"]["core_current_a"]
    assert record["core_current_a"] == pytest.approx(typical * sizes["bias"]["ptat_factor"][corner], rel=0.03)


def test_tail_legs_keep_their_vds_at_slow_hot(sizes, inputs):
    least = inputs["unit"]["tail_vds_min_v"]
    for name, entry in sizes["reference"]["corners"]["slow_hot"]["consumers"].items():
        assert entry["tail_vds_v"] >= least, name


def test_mirror_ratio_from_the_widths(sizes):
    section = sizes["reference"]
    assert section["mirror_ratio"]["i"] == pytest.approx(
        sizes["unit"]["tail"]["width_um"] / section["legs"]["i"]["width_um"])
    assert section["mirror_ratio"]["combiner"] == pytest.approx(
        sizes["combiner"]["tail"]["width_um"] / section["legs"]["combiner"]["width_um"])


def test_supply_current_against_the_legs(sizes):
    # hand sum of the legs
    section = sizes["reference"]
    resistors = section["resistors"]
    multipliers = 2 + 3 * section["legs"]["i"]["multiplier"] + section["legs"]["string"]["multiplier"] \
        + section["legs"]["base"]["multiplier"]
    for corner in CORNERS:
        record = section["corners"][corner]
        vcc = kit.corner(corner, kit.SHIFTER)["vdd"]
        hand = (multipliers * record["core_current_a"]
                + record["unit_base_v"] / resistors["unit_load"]["resistance_ohm"]
                + record["combiner_base_v"] / resistors["combiner_load"]["resistance_ohm"]
                + record["cascode_drop_v"] / resistors["cascode_top"]["resistance_ohm"])
        assert record["vcc_current_a"] == pytest.approx(hand, rel=0.1), corner


def test_start_up_device_is_one_instance():
    text = (FOLDER / "netlists" / "bias.spice").read_text()
    assert [line.split()[0] for line in text.splitlines() if line.startswith("XMstart")] == ["XMstart"]


def test_worst_error_in_both_orders():
    assert reference.worst_error({"a": 1.0, "b": -3.0}) == ("b", -3.0)
    assert reference.worst_error({"b": -3.0, "a": 1.0}) == ("b", -3.0)


def test_current_just_past_tolerance_fails():
    assert reference.check_currents({"i_tail1": 4.99, "q_tail1": -1.0}, 5.0, "typical") == ("i_tail1", 4.99)
    with pytest.raises(SizingError, match="i_tail1 draws -5.01%"):
        reference.check_currents({"i_tail1": -5.01, "q_tail1": 1.0}, 5.0, "typical")


def test_tail_vds_just_below_the_least_fails():
    assert reference.least_tail_vds({"a": 0.30, "b": 0.251}, 0.25, "slow_hot") == ("b", 0.251)
    assert reference.least_tail_vds({"b": 0.251, "a": 0.30}, 0.25, "slow_hot") == ("b", 0.251)
    with pytest.raises(SizingError, match="0.249 V of Vds"):
        reference.least_tail_vds({"a": 0.30, "b": 0.249}, 0.25, "slow_hot")


def test_vce_just_past_the_ceiling_fails():
    assert reference.largest_vce({"q1": 0.8, "q2": 1.29}, 1.3, "fast_cold") == ("q2", 1.29)
    assert reference.largest_vce({"q2": 1.29, "q1": 0.8}, 1.3, "fast_cold") == ("q2", 1.29)
    with pytest.raises(SizingError, match="q2 of the bias cell"):
        reference.largest_vce({"q1": 0.8, "q2": 1.31}, 1.3, "fast_cold")


@pytest.mark.parametrize("check", [reference.worst_error, lambda values: reference.least_tail_vds(values, 0.25, "x"),
                                   lambda values: reference.largest_vce(values, 1.3, "x")])
def test_empty_readings_fail(check):
    with pytest.raises(SizingError):
        check({})


def test_zero_design_current_fails():
    with pytest.raises(SizingError, match="design current"):
        reference.error_pct(1e-3, 0.0)


@pytest.mark.parametrize("old, new, message", [
    ("emitter_ratio = 8\n", "emitter_ratio = \"eight\"\n", r"reference\.emitter_ratio must be a whole number"),
    ("core_resistors = 2\n", "", r"missing key reference\.core_resistors"),
    ("emitter_ratio = 8\n", "emitter_ratio = 12\n", r"reference\.emitter_ratio = 12 lies outside"),
])
def test_garbled_reference_section_fails(design_copy, old, new, message):
    source = design_copy.read_text()
    assert old in source
    design_copy.write_text(source.replace(old, new, 1))
    with pytest.raises(design.DesignError, match=message):
        design.load(design_copy)


def test_tail_outputs_leave_through_one_rppd_each():
    text = (FOLDER / "netlists" / "bias.spice").read_text()
    elements = [line.split() for line in text.splitlines() if line.startswith("X")]
    for output in reference.CONSUMERS:
        touching = [words for words in elements if output in words[1:4]]
        assert len(touching) == 1, output
        words = touching[0]
        assert "rppd" in words and words[1].endswith("_gate") and words[2] == output, output
