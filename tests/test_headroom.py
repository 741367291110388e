import os
import shutil
import subprocess
import sys

import pytest

from altbeam.checks import headroom
from conftest import CASES, FOLDER, ROOT


NETLIST = FOLDER / "netlists" / "vga_unit.spice"


def report(case):
    return headroom.lines(headroom.read(CASES / case), NETLIST.read_text(), "vga_unit")


def figures(report):
    return dict(line.split(" = ") for line in report if " = " in line)


@pytest.mark.parametrize("case, largest, least", [
    ("headroom_rising.txt", ("q8", "dump"), ("q1", "positive")),
    ("headroom_falling.txt", ("q1", "positive"), ("q8", "dump")),
])
def test_picks_largest_and_least(case, largest, least):
    lines = report(case)
    assert figures(lines) == {"vce_largest_v": "1.275", "vce_least_v": "0.7"}
    assert f"largest Vce at {largest[0]} in the {largest[1]} state, 1 of 24" in lines[1]
    assert f"least Vce at {least[0]} in the {least[1]} state, 1 of 24" in lines[3]


@pytest.mark.parametrize("case, message", [
    ("headroom_missing_device.txt", "the negative state has no Vce for q5"),
    ("headroom_missing_state.txt", "no Vce readings for the dump state"),
    ("headroom_garbled.txt", "unreadable value '1.0x6e\\+00' for vce_q4_neg_v"),
    ("headroom_not_finite.txt", "vce_q2_dump_v is not finite"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(headroom.HeadroomError, match=message):
        report(case)


def test_post_script_reads_run_log(tmp_path):
    shutil.copy(CASES / "headroom_rising.txt", tmp_path / "run.log")
    result = subprocess.run([sys.executable, "-m", "altbeam.checks.headroom", "--cell", "vga_unit"], cwd=ROOT,
                            capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(NETLIST)))
    assert result.returncode == 0, result.stderr
    assert "vce_largest_v = 1.275" in result.stdout.splitlines()


def test_post_script_fails_without_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    assert headroom.main(["--cell", "vga_unit"]) == 1
    assert "run.log: cannot read run.log" in capsys.readouterr().err


def test_every_npn13g2_of_the_netlist_needs_its_readings():
    # a ninth, unread device
    text = NETLIST.read_text().replace(".ends vga_unit", "XQ9 vcc sel_dump bottom_p vss npn13G2 Nx=1\n.ends vga_unit")
    with pytest.raises(headroom.HeadroomError, match="the positive state has no Vce for q9"):
        headroom.lines(headroom.read(CASES / "headroom_rising.txt"), text, "vga_unit")


def test_devices_are_found_in_the_named_cell_only():
    text = NETLIST.read_text()
    assert headroom.devices(text, "vga_unit") == [f"q{number}" for number in range(1, 9)]
    with pytest.raises(headroom.HeadroomError, match="no .subckt qaf"):
        headroom.devices(text, "qaf")
    with pytest.raises(headroom.HeadroomError, match="holds no npn13G2"):
        headroom.devices(".subckt vga_unit a b\nR1 a b 1k\n.ends vga_unit\n", "vga_unit")
