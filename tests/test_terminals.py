import subprocess
import sys

import pytest

from altbeam import bench, kit, spice
from altbeam.blocks import vga
from altbeam.checks import terminals
from conftest import CASES, FOLDER, ROOT

CELL = (CASES / "terminals_cell.spice").read_text()
BENCH = (CASES / "terminals_bench.spice").read_text()
DECK = FOLDER / "benches" / "decoder_tb_logic.spice"
NODES = ("vdd", "na", "nb", "ny", "xdut.xp1.inner")


def found():
    name, nodes = terminals.instance(BENCH, "cell")
    return terminals.devices(terminals.subcircuits(CELL), "cell", name, nodes)


def data(*values, names=NODES):
    return f" {'  '.join(names)}\n {'  '.join(f'{value:.8e}' for value in values)}\n"


def test_devices_through_the_hierarchy():
    assert found() == [
        ("xdut.xp1.xm1", ["ny", "na", "xdut.xp1.inner", "0"]),
        ("xdut.xp1.xm2", ["xdut.xp1.inner", "nb", "0", "0"]),
        ("xdut.xm3", ["ny", "na", "vdd", "vdd"]),
    ]


@pytest.mark.parametrize("first", [True, False])
def test_greatest_wins_in_either_order(first):
    # the pmos sees 1.1 V from source to gate in one state, the upper nmos 1.15 V from gate to bulk in the other
    low = terminals.voltages(data(1.1, 0.0, 1.0, 1.05, 0.02))
    high = terminals.voltages(data(1.0, 1.15, 0.0, 0.3, 0.05))
    assert terminals.largest(found()[2:], {"one": low}) == (pytest.approx(1.1), "xdut.xm3", ("s", "g"), "one")
    states = {"one": low, "two": high} if first else {"two": high, "one": low}
    devices = found() if first else found()[::-1]
    volts, device, pins, state = terminals.largest(devices, states)
    assert (volts, device, pins, state) == (pytest.approx(1.15), "xdut.xp1.xm1", ("g", "b"), "two")


@pytest.mark.parametrize("volts", [1.32 * (1 + 1e-7), 1.32 * (1 - 1e-7)])
def test_figure_just_past_the_limit_keeps_its_side(volts):
    line = terminals.report((volts, "xdut.xm3", ("d", "s"), "code 2"), 3, 16)[0]
    value = spice.parse(line)["terminal_largest_v"]
    assert (value > 1.32) == (volts > 1.32)


@pytest.mark.parametrize("text, message", [
    (data(1.2, 1.2, 0.0, 0.0, names=NODES[:4]), "no voltage for xdut.xp1.inner, a terminal of xdut.xp1.xm1"),
    ((CASES / "terminals_garbled.data").read_text(), "unreadable value '3.1x000000e-02' for ny"),
    (data(1.2, 1.2, 0.0, float("nan"), 0.0), "ny is not finite"),
    (" vdd na nb ny xdut.xp1.inner\n 1.2 1.2 0 0\n", "a line of names and a line of as many values"),
    ("", "a line of names and a line of as many values"),
])
def test_missing_or_garbled_voltages_fail(text, message):
    with pytest.raises(terminals.TerminalError, match=message):
        terminals.largest(found(), {"code 0": terminals.voltages(text)})


@pytest.mark.parametrize("bench, message", [
    (BENCH.replace("Xdut", "* Xdut"), "0 instances of cell at the top level, not one"),
    (BENCH + "Xsecond na nb ny vdd 0 cell\n", "2 instances of cell at the top level, not one"),
])
def test_bench_without_one_instance_fails(bench, message):
    with pytest.raises(terminals.TerminalError, match=message):
        terminals.instance(bench, "cell")


@pytest.mark.parametrize("cell, message", [
    (CELL.replace("sg13_lv_", "sg13_hv_"), "no .subckt sg13_hv_nmos under cell"),
    (CELL.replace("XM", "* XM").replace("sg13_hv_", ""), "cell holds no sg13_lv device"),
    (CELL.replace(".ends pair", ""), "unreadable subcircuit line"),
    (CELL.replace("XP1 a b y vss pair", "XP1 a b y pair"), "xdut.xp1 has 3 nodes for the 4 ports of pair"),
    (CELL.replace("XM3 y", "M3 y"), "an sg13_lv device outside a subcircuit instance"),
])
def test_unreadable_cell_fails(cell, message):
    name, nodes = terminals.instance(BENCH, "cell")
    with pytest.raises(terminals.TerminalError, match=message):
        terminals.devices(terminals.subcircuits(cell), "cell", name, nodes)


def test_decoder_run_reads_its_logic_supply(tmp_path):
    assert DECK.is_file(), f"{DECK} is missing; run make benches"
    netlist = FOLDER / "netlists" / "decoder.spice"
    bench.run("decoder_tb_logic", "typical", FOLDER, [netlist], tmp_path)
    figures = spice.parse("\n".join(terminals.lines("decoder", DECK.read_text(), netlist.read_text(), tmp_path)))
    supply = kit.corner("typical", kit.SHIFTER)["params"]["vdd_logic"]
    assert figures["terminal_largest_v"] == pytest.approx(supply, abs=1e-3)

    (tmp_path / vga.TERMINALS["decoder"]["code 7"]).unlink()
    with pytest.raises(terminals.TerminalError, match="logic_code7.data: cannot read the data file"):
        terminals.lines("decoder", DECK.read_text(), netlist.read_text(), tmp_path)


def test_command_without_a_run_folder_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin"}
    command = [sys.executable, "-m", "altbeam.checks.terminals", "--cell", "decoder", "--deck", str(DECK)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
