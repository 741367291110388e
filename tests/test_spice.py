import pytest

from altbeam import bench, kit, spice
from conftest import ROOT

GOOD = """* divider
V1 top 0 2.0
R1 top mid 1k
R2 mid 0 3k
.control
set num_threads=1
op
let ratio = v(mid)/v(top)
echo "ratio = $&ratio"
.endc
.end
"""


def test_figures_are_read(tmp_path):
    assert spice.run(GOOD, tmp_path)["ratio"] == pytest.approx(0.75)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(GOOD.replace("R2 mid 0 3k", "R2 mid 0 nosuchmodel"), tmp_path)


def test_failed_measure_fails(tmp_path):
    deck = GOOD.replace('echo "ratio = $&ratio"', "meas dc missing find v(mid) when v(top)=5")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


def test_parse_skips_garbled_lines_and_need_names_the_gap():
    figures = spice.parse("ratio = 0.5\nratio_text = half\ngain = nan\n  ft =  3.4e+11\n")
    assert figures == {"ratio": 0.5, "ft": 3.4e11}
    with pytest.raises(spice.SpiceError, match="no value for gain"):
        spice.need(figures, ["ratio", "gain"], "deck")


def test_plain_bench_needs_its_netlists(tmp_path):
    deck = tmp_path / "tb.spice"
    deck.write_text("* bench\n.include $ROOT/build/k24/bench_params.spice\n.end\n")
    text = bench.compose(deck, bench.header("slow_hot", kit.SHIFTER), [])
    assert f".include {ROOT}/build/k24/bench_params.spice" in text
    assert ".temp 85" in text and ".param vdd=2.375" in text and ".param vdd_logic=1.08" in text
    assert text.splitlines()[0] == "* bench"
    with pytest.raises(spice.SpiceError, match="no such netlist"):
        bench.compose(deck, bench.header("typical", kit.SHIFTER), [tmp_path / "missing.spice"])
    with pytest.raises(kit.KitError, match="unknown corner nokit_corner"):
        bench.header("nokit_corner", kit.SHIFTER)


def test_each_block_takes_the_corners_of_its_own_limits_file():
    shifter = "\n".join(bench.header("slow_hot", kit.SHIFTER))
    fuses = "\n".join(bench.header("slow_hot", kit.FUSES))
    assert ".param vdd=2.375" in shifter and ".param vdd_logic=1.08" in shifter
    assert ".param vdd=1.08" in fuses and "vdd_logic" not in fuses
    assert ".temp 85" in shifter and ".temp 85" in fuses


def test_bench_takes_its_limits_from_the_block_of_its_cell():
    from altbeam import blocks
    assert blocks.bench_cell("vga_unit_tb_states") == "vga_unit"
    assert blocks.owner(blocks.bench_cell("qaf_tb_ac")).LIMITS == kit.SHIFTER
    for name in ("nokit_tb_ac", "vga_unit_states", "_tb_ac"):
        with pytest.raises(blocks.BlockError):
            blocks.bench_cell(name)


@pytest.mark.parametrize("text, message", [
    ("+ a b\n", "continuation line with nothing to continue"),
    ("R1 a b 1k\n1R2 a b 1k\n", "2: unreadable line"),
])
def test_garbled_netlist_lines_fail(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.logical_lines(text, "case")


def test_logical_lines_join_continuations_past_comments():
    text = "* title\nX1 a b\n* note\n+ c sub\n\nC1 a 0 2.5f\n"
    assert spice.logical_lines(text) == ["X1 a b c sub", "C1 a 0 2.5f"]
    assert spice.value("2.5f", "case") == pytest.approx(2.5e-15, rel=1e-9, abs=0)
    assert spice.value("3k", "case") == pytest.approx(3e3)
    with pytest.raises(spice.SpiceError, match="unreadable value"):
        spice.value("2.5x", "case")
