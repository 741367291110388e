import pytest

from altbeam import bench, spice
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
    text = bench.assemble(deck, "slow_hot", [])
    assert f".include {ROOT}/build/k24/bench_params.spice" in text
    assert ".temp 85" in text and ".param vdd=2.375" in text and ".param vdd_logic=1.08" in text
    assert text.splitlines()[0] == "* bench"
    with pytest.raises(spice.SpiceError, match="no such netlist"):
        bench.assemble(deck, "typical", [tmp_path / "missing.spice"])
    with pytest.raises(Exception, match="unknown corner nokit_corner"):
        bench.assemble(deck, "nokit_corner", [])
