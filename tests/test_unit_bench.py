import re

import pytest

from altbeam import bench, design, devices, kit
from altbeam.blocks import unit_cell
from altbeam.checks import headroom
from conftest import FOLDER, ROOT, holds, planted, row

PARAMS = FOLDER / "bench_params.spice"
CELL = FOLDER / "netlists" / "vga_unit.spice"
TYPICAL = kit.corner("typical", kit.SHIFTER)


def bench_param(name):
    match = re.search(rf"^\.param {name}=(\S+)$", PARAMS.read_text(), re.MULTILINE)
    assert match, f"{PARAMS} has no parameter {name}"
    return float(match.group(1))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return bench.run("vga_unit_tb_states", "typical", FOLDER, [CELL], tmp_path_factory.mktemp("unit"))


def test_transconductance_against_degenerated_hand_value(typical, sizes):
    collector = typical["collector_ma"] * 1e-3
    resistance = devices.emitter_resistance(sizes["unit"]["emitter_fingers"])
    _, hand = unit_cell.hand_transconductance(collector, TYPICAL["temp"], resistance)
    assert typical["gm_pos_ms"] * 1e-3 == pytest.approx(hand, rel=0.2)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses.md: one finger's 28.5 ohm emitter resistance")
def test_transconductance_against_ic_over_vt(typical):
    collector = typical["collector_ma"] * 1e-3
    hand = collector / kit.thermal_voltage(TYPICAL["temp"])
    assert typical["gm_pos_ms"] * 1e-3 == pytest.approx(hand, rel=0.2)


def test_headroom_against_hand_values(typical, sizes):
    vcc = TYPICAL["vdd"]
    select_on = vcc - bench_param("select_on_drop")
    vbe = typical["vbe_replica_v"]
    cascode = vcc - (select_on - vbe)
    pair = select_on - vbe - bench_param("unit_tail_vds")
    # an on signal cascode also drops its collector current across its output stopper
    drop = typical["collector_ma"] * 1e-3 * sizes["unit"]["output_stopper"]["resistance_ohm"]
    on = {"pos": ("q3", "q4"), "neg": ("q5", "q6"), "dump": ()}
    for state in unit_cell.HEADROOM["vga_unit"]:
        for device in headroom.devices(CELL.read_text(), "vga_unit"):
            hand = pair if device in ("q1", "q2") else cascode - (drop if device in on[state] else 0)
            assert typical[f"vce_{device}_{state}_v"] == pytest.approx(hand, abs=0.01), f"{device} {state}"


def test_clean_cell_holds_its_rows(typical):
    for name in ("unit_transconductance", "unit_negative_state", "unit_dump_rejection"):
        spec = row(name)
        figure = spec["figure"].split(".")[1]
        assert holds(spec, typical[figure]), f"{figure} = {typical[figure]}"


def test_output_admittance_as_the_sizing_measures_it(typical, sizes):
    output = sizes["unit"]["ac"]["output"]
    assert typical["output_conductance_us"] == pytest.approx(output["conductance_s"] * 1e6, rel=0.01)
    assert typical["output_capacitance_ff"] == pytest.approx(output["capacitance_f"] * 1e15, rel=0.01)
    assert typical["gm_pos_ms"] == pytest.approx(sizes["unit"]["ac"]["gm_s"] * 1e3, rel=1e-4)


def test_swapped_negative_sign_fails_its_row(tmp_path, sizes):
    cell = planted(tmp_path, "vga_unit_negative_swapped.patch", sizes)
    figures = bench.run("vga_unit_tb_states", "typical", FOLDER, [cell], tmp_path / "runs")
    assert figures["negative_ratio"] == pytest.approx(-1.0, abs=0.05)
    assert not holds(row("unit_negative_state"), figures["negative_ratio"])
    assert holds(row("unit_transconductance"), figures["gm_pos_ms"])


def test_headroom_rows_follow_the_card_and_the_swing_budget(sizes):
    budget = design.load(ROOT / "designs" / "k24.toml")["unit"]
    ceiling = devices.card_vce_max() - budget["output_swing_v"]
    floor = budget["trough_vce_v"] + budget["output_swing_v"]
    for name in ("unit_vce_largest", "unit_vce_largest_crossings"):
        assert row(name)["max"] == pytest.approx(ceiling)
    for name in ("unit_vce_least", "unit_vce_least_crossings"):
        assert row(name)["min"] == pytest.approx(floor)
    assert sizes["unit"]["headroom"]["ceiling_v"] == pytest.approx(ceiling)
    assert sizes["unit"]["headroom"]["floor_v"] == pytest.approx(floor)
