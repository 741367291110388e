import pytest

from altbeam import bench, kit, spice
from conftest import CASES, FOLDER

DECK = FOLDER / "benches" / "qaf_tb_stability.spice"
QAF = FOLDER / "netlists" / "qaf.spice"
# twelve bases hang on the QAF, and at 1 GHz its branches tie every output to the inputs in common mode
BASES = 12
# parallel common-mode feeds
FEEDS = 2


@pytest.mark.parametrize("case, resistance", [("vga_unit_loss.spice", 2000.0), ("vga_unit_gain.spice", -2000.0)])
def test_common_mode_figures_against_the_bases_and_feeds(tmp_path, sizes, case, resistance):
    figures = spice.run(bench.compose(DECK, bench.header("typical", kit.SHIFTER), [QAF, CASES / case]), tmp_path, "qaf_tb_stability")
    bases = BASES / resistance * 1e6
    feeds = FEEDS / sizes["feeds"]["resistance_ohm"]["typical"] * 1e6
    for suffix in ("us", "double_us"):
        assert figures[f"loaded_common_mode_{suffix}"] == pytest.approx(bases, rel=0.05)
        assert figures[f"least_common_mode_{suffix}"] == pytest.approx(bases + feeds, rel=0.05)


def test_negative_bases_pull_the_differential_figure_below_the_feeds(tmp_path, sizes):
    # two feeds in series differentially
    figures = spice.run(bench.compose(DECK, bench.header("typical", kit.SHIFTER), [QAF, CASES / "vga_unit_gain.spice"]), tmp_path, "gain")
    feeds = 1 / (FEEDS * sizes["feeds"]["resistance_ohm"]["typical"]) * 1e6
    for suffix in ("us", "double_us"):
        assert figures[f"least_differential_{suffix}"] < feeds
