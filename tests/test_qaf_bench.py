import pytest

from altbeam import bench, kit, spice
from conftest import CASES, FOLDER

DECK = FOLDER / "benches" / "qaf_tb_stability.spice"
QAF = FOLDER / "netlists" / "qaf.spice"
# twelve bases hang on the QAF, and at 1 GHz its branches tie every output to the inputs in common mode
BASES = 12


@pytest.mark.parametrize("case, resistance", [("vga_unit_loss.spice", 2000.0), ("vga_unit_gain.spice", -2000.0)])
def test_common_mode_figure_against_the_bases_it_carries(tmp_path, case, resistance):
    figures = spice.run(bench.compose(DECK, bench.header("typical", kit.SHIFTER), [QAF, CASES / case]), tmp_path, "qaf_tb_stability")
    hand = BASES / resistance * 1e6
    assert figures["least_common_mode_us"] == pytest.approx(hand, rel=0.05)


def test_negative_bases_turn_the_differential_figure_negative(tmp_path):
    figures = spice.run(bench.compose(DECK, bench.header("typical", kit.SHIFTER), [QAF, CASES / "vga_unit_gain.spice"]), tmp_path, "gain")
    assert figures["least_differential_us"] < 0
