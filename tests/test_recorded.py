import json
import os
import subprocess
import sys
import tomllib

import pytest

from altbeam import cli
from altbeam.blocks import unit_cell
from altbeam.checks import recorded, unit_states
from conftest import CASES, CONFIG, FOLDER, ROOT, holds, row

NETLIST = FOLDER / "netlists" / "vga_unit.spice"
LOG = (CASES / "states_rising.txt").read_text()
ROWS = {"unit_gm_recorded": "gm_pos_ms", "unit_output_conductance_recorded": "output_conductance_us"}


def case_sizes():
    return json.loads((CASES / "recorded_sizes.json").read_text())


def figures(report):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in report) if value}


def test_ratios_against_the_corner_record():
    report = figures(recorded.lines(LOG, case_sizes(), "vga_unit", "typical"))
    assert report["recorded_gm_pos_ms"] == pytest.approx(11.0)
    assert report["recorded_output_conductance_us"] == pytest.approx(44.0)
    assert report["recorded_output_capacitance_ff"] == pytest.approx(6.4)
    assert report["gm_over_recorded"] == pytest.approx(10.6866 / 11.0, rel=1e-5)
    assert report["output_conductance_over_recorded"] == pytest.approx(73.26 / 44.0, rel=1e-5)
    assert report["output_capacitance_over_recorded"] == pytest.approx(2.0, rel=1e-5)


def test_other_corner_takes_its_own_record():
    report = figures(recorded.lines(LOG, case_sizes(), "vga_unit", "slow_hot"))
    assert report["gm_over_recorded"] == pytest.approx(10.6866 / 9.4, rel=1e-5)
    assert report["output_conductance_over_recorded"] == pytest.approx(73.26 / 58.0, rel=1e-5)


@pytest.mark.parametrize("name", ROWS)
@pytest.mark.parametrize("bound, step, inside", [
    ("min", -1e-3, False), ("min", 1e-3, True), ("max", 1e-3, False), ("max", -1e-3, True),
])
def test_value_just_past_each_bound_fails_its_row(name, bound, step, inside):
    spec = row(name)
    figure = ROWS[name]
    ratio = spec["figure"].split(".")[1]
    assert unit_cell.RECORDED["vga_unit"][figure] == ratio
    sizes = case_sizes()
    value = unit_cell.recorded_figures(sizes["unit"], "typical")[figure] * spec[bound] * (1 + step)
    lines = [f"{figure} = {value:.9e}" if line.startswith(f"{figure} =") else line for line in LOG.splitlines()]
    report = figures(recorded.lines("\n".join(lines), sizes, "vga_unit", "typical"))
    assert holds(spec, report[ratio]) is inside, f"{ratio} = {report[ratio]}"


@pytest.mark.parametrize("case, message", [
    ("recorded_garbled.txt", "unreadable value '7.3.26e\\+01' for output_conductance_us"),
    ("recorded_not_finite.txt", "output_conductance_us is not finite"),
    ("recorded_missing.txt", "no output_conductance_us"),
    ("recorded_twice.txt", "gm_pos_ms is printed twice"),
])
def test_garbled_or_missing_reading_fails(case, message):
    with pytest.raises(recorded.RecordedError, match=message):
        recorded.lines((CASES / case).read_text(), case_sizes(), "vga_unit", "typical")


def test_missing_or_unusable_record_fails():
    sizes = case_sizes()
    del sizes["unit"]["ac_fast_cold"]
    with pytest.raises(recorded.RecordedError, match="no vga_unit record for the fast_cold corner"):
        recorded.lines(LOG, sizes, "vga_unit", "fast_cold")
    with pytest.raises(recorded.RecordedError, match="no AC run at the slow_cold corner"):
        recorded.lines(LOG, case_sizes(), "vga_unit", "slow_cold")
    sizes = case_sizes()
    sizes["unit"]["ac"]["output"]["conductance_s"] = 0.0
    with pytest.raises(recorded.RecordedError, match="recorded output_conductance_us of vga_unit at typical is 0"):
        recorded.lines(LOG, sizes, "vga_unit", "typical")
    sizes["unit"]["ac"]["output"] = {"capacitance_f": 6.4e-15}
    with pytest.raises(recorded.RecordedError, match="no vga_unit record for the typical corner"):
        recorded.lines(LOG, sizes, "vga_unit", "typical")


def test_cell_without_a_record_fails():
    with pytest.raises(recorded.RecordedError, match="gives it no recorded description"):
        recorded.lines(LOG, case_sizes(), "qaf", "typical")


def test_post_script_prints_both_checks(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    result = subprocess.run([sys.executable, "-m", "altbeam.checks.unit_states", "--cell", "vga_unit", "--sizes",
                             str(CASES / "recorded_sizes.json")], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(NETLIST),
                                     SIGNOFF_CORNER="fast_cold"))
    assert result.returncode == 0, result.stderr
    report = figures(result.stdout.splitlines())
    assert report["vce_largest_v"] == pytest.approx(1.275)
    assert report["gm_over_recorded"] == pytest.approx(10.6866 / 13.3, rel=1e-5)


@pytest.mark.parametrize("text, message", [
    ((CASES / "headroom_rising.txt").read_text(), "no output_conductance_us, output_capacitance_ff"),
    ("".join(line + "\n" for line in LOG.splitlines() if not line.startswith("vce_q3_neg")),
     "the negative state has no Vce for q3"),
])
def test_post_script_fails_when_either_check_fails(tmp_path, text, message, capsys):
    log = tmp_path / "run.log"
    log.write_text(text)
    arguments = [str(log), "--cell", "vga_unit", "--netlist", str(NETLIST), "--sizes", str(CASES / "recorded_sizes.json"),
                 "--corner", "typical"]
    assert unit_states.main(arguments) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_CORNER": "typical"}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_DIR": "/nonexistent", "SIGNOFF_CORNER": "typical"}, "SIGNOFF_NETLIST is not set"),
    ({"SIGNOFF_DIR": "/nonexistent", "SIGNOFF_NETLIST": str(NETLIST)}, "SIGNOFF_CORNER is not set"),
    ({"SIGNOFF_DIR": "/nonexistent", "SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_CORNER": "typical"},
     "cannot read run.log"),
])
def test_post_script_fails_without_its_inputs(environment, message):
    result = subprocess.run([sys.executable, "-m", "altbeam.checks.unit_states", "--cell", "vga_unit", "--sizes",
                             str(CASES / "recorded_sizes.json")], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", **environment})
    assert result.returncode != 0
    assert message in result.stderr


def test_unreadable_sizes_fail(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    arguments = [str(tmp_path / "run.log"), "--cell", "vga_unit", "--netlist", str(NETLIST), "--corner", "typical"]
    assert unit_states.main([*arguments, "--sizes", str(CASES / "sizes_garbled.json")]) == 1
    assert "not valid JSON" in capsys.readouterr().err
    assert unit_states.main([*arguments, "--sizes", str(tmp_path / "sizes.json")]) == 1
    assert "cannot read the sizes file" in capsys.readouterr().err


def test_signoff_and_plain_runs_take_the_same_post():
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    unit = next(bench for bench in benches if bench["name"] == "unit")
    assert unit["post"].startswith("python3 -m altbeam.checks.unit_states --cell vga_unit --sizes ")
    assert cli.POST["vga_unit_tb_states"] is cli.unit_states_post
