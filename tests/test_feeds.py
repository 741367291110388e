import math
import re

import pytest

from altbeam import bench, design, kit, spice
from altbeam.blocks import feeds
from altbeam.checks import stability
from altbeam.runner import SizingError
from conftest import FOLDER

DECK = FOLDER / "benches" / "qaf_tb_stability.spice"
NETLISTS = FOLDER / "netlists"


@pytest.mark.parametrize("loaded, expected", [
    ({"schematic": -5214.31e-6, "extracted": -1039.19e-6}, ("schematic", -5214.31e-6)),
    ({"extracted": -1039.19e-6, "schematic": -5214.31e-6}, ("schematic", -5214.31e-6)),
    ({"schematic": -1039.19e-6, "extracted": -5214.31e-6}, ("extracted", -5214.31e-6)),
    ({"extracted": -5214.31e-6, "schematic": -1039.19e-6}, ("extracted", -5214.31e-6)),
])
def test_sizing_takes_the_worse_netlist_in_either_order(loaded, expected):
    assert feeds.worse(loaded) == expected


@pytest.mark.parametrize("loaded", [
    {"schematic": "-5214.3", "extracted": -1039.19e-6},
    {"schematic": float("nan"), "extracted": -1039.19e-6},
    {"schematic": True, "extracted": -1039.19e-6},
    {},
])
def test_garbled_loaded_figure_fails(loaded):
    with pytest.raises(SizingError):
        feeds.worse(loaded)


def test_limit_holds_twice_the_worst_figure():
    # two feeds of 191.78 ohm in parallel give 10.43 mS, twice 5.214 mS
    assert feeds.resistance_limit(-5214.31e-6, 2.0) == pytest.approx(191.78, abs=0.01)
    with pytest.raises(SizingError, match="not negative"):
        feeds.resistance_limit(0.0, 2.0)


@pytest.mark.parametrize("scale, holds", [(0.999, True), (1.0, True), (1.001, False)])
def test_feeds_just_past_the_margin_fail(scale, holds):
    worst, margin = -5214.31e-6, 2.0
    resistances = {"typical": 150.0, "slow_hot": feeds.resistance_limit(worst, margin) * scale}
    if holds:
        assert min(feeds.termination(resistances, worst, margin).values()) >= margin * (1 - 1e-12)
    else:
        with pytest.raises(SizingError, match="slow_hot"):
            feeds.termination(resistances, worst, margin)


def test_sized_feeds_hold_the_margin_at_every_corner(sizes):
    section = sizes["feeds"]
    worst = section["worse"]["conductance_s"]
    assert worst == pytest.approx(min(section["loaded_us"].values()) * 1e-6, rel=1e-12)
    reached = feeds.termination(section["resistance_ohm"], worst, section["margin"])
    assert min(reached.values()) >= section["margin"]
    # widest corner at the margin
    assert min(reached.values()) < section["margin"] * 1.01


def test_loss_against_a_hand_calculation():
    # Two 198 ohm feeds across a real 12 ohm input stand in series across the pair, 396 ohm beside 12 ohm,
    # and take 12/396 of the power that the input takes, 10*log10(1 + 12/396) = 0.1297 dB.
    assert feeds.differential_loss_db(198.0, 12.0) == pytest.approx(0.1297, abs=0.0005)
    with pytest.raises(SizingError, match="no positive conductance"):
        feeds.differential_loss_db(198.0, -12.0)


def test_sized_loss_stays_under_its_limit(sizes, design_copy):
    limit = design.load(design_copy)["feeds"]["loss_most_db"]
    losses = sizes["feeds"]["differential_loss_db"]
    assert set(losses) == set(feeds.CORNERS)
    assert 0 < max(losses.values()) < limit


@pytest.mark.parametrize("text, message", [
    ("loaded_schematic_us = \"-5214.3\"", "must be a number"),
    ("loaded_schematic_us = 5214.3", "is not negative"),
    ("", "missing key feeds.loaded_schematic_us"),
])
def test_garbled_design_figure_fails(design_copy, text, message):
    source = design_copy.read_text()
    changed = re.sub(r"(?m)^loaded_schematic_us = .*$", text, source)
    assert changed != source
    design_copy.write_text(changed)
    with pytest.raises(design.DesignError, match=message):
        design.load(design_copy)


def test_bias_drop_against_the_bench_operating_point(tmp_path, sizes):
    # Hold the feed drop at slow_hot within 20%, since the QAF bench's reference currents follow absolute
    # temperature alone and run about 11% above the sizing's PTAT current there.
    text = DECK.read_text()
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    control = ".control\nset num_threads=1\nop\nlet drop = v(base) - v(inp)\necho \"drop = $&drop\"\n.endc"
    deck = tmp_path / "qaf_tb_drop.spice"
    deck.write_text(text[:start] + control + text[end:])
    cells = [NETLISTS / "qaf.spice", NETLISTS / "vga_unit.spice"]
    figures = spice.run(bench.compose(deck, bench.header("slow_hot", kit.SHIFTER), cells), tmp_path, "drop")
    assert figures["drop"] == pytest.approx(sizes["feeds"]["base_bias_drop_slow_hot_v"], rel=0.2)
    assert sizes["feeds"]["base_bias_drop_slow_hot_v"] == pytest.approx(
        sizes["feeds"]["bases_per_feed"] * sizes["feeds"]["base_current_slow_hot_a"]
        * sizes["feeds"]["resistance_ohm"]["slow_hot"], rel=1e-9)
    assert math.isfinite(figures["drop"]) and figures["drop"] > 0


def test_recorded_schematic_figure_against_the_bench(tmp_path, design_copy):
    # Check the schematic figure alone, since three schematic runs of the QAF bench take about 10 s while the
    # extracted ones take a minute and stay with signoff's printout.
    recorded = design.load(design_copy)["feeds"]["loaded_schematic_us"]
    description = stability.describe("qaf")
    least = min(value * 1e6
                 for corner in feeds.CORNERS
                 for figure, (value, _, _, _) in stability.measure(description, FOLDER, tmp_path / corner, corner,
                                                                   True).items()
                 if figure.startswith("loaded_common_mode"))
    assert least == pytest.approx(recorded, rel=0.01)
