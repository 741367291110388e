import os
import shutil
import subprocess
import sys

import pytest

from altbeam import headroom
from conftest import CASES, ROOT


def figures(report):
    return dict(line.split(" = ") for line in report if " = " in line)


@pytest.mark.parametrize("case, largest, least", [
    ("headroom_rising.txt", ("q8", "dump"), ("q1", "positive")),
    ("headroom_falling.txt", ("q1", "positive"), ("q8", "dump")),
])
def test_picks_largest_and_least(case, largest, least):
    report = headroom.lines(headroom.read(CASES / case))
    assert figures(report) == {"vce_largest_v": "1.275", "vce_least_v": "0.7"}
    assert f"largest Vce at {largest[0]} in the {largest[1]} state, 1 of 24" in report[1]
    assert f"least Vce at {least[0]} in the {least[1]} state, 1 of 24" in report[3]


@pytest.mark.parametrize("case, message", [
    ("headroom_missing_device.txt", "the negative state has no Vce for q5"),
    ("headroom_missing_state.txt", "no Vce readings for the dump state"),
    ("headroom_garbled.txt", "unreadable value '1.0x6e\\+00' for vce_q4_neg_v"),
    ("headroom_not_finite.txt", "vce_q2_dump_v is not finite"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(headroom.HeadroomError, match=message):
        headroom.lines(headroom.read(CASES / case))


def test_post_script_reads_run_log(tmp_path):
    shutil.copy(CASES / "headroom_rising.txt", tmp_path / "run.log")
    result = subprocess.run([sys.executable, "-m", "altbeam.headroom"], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert "vce_largest_v = 1.275" in result.stdout.splitlines()


def test_post_script_fails_without_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert headroom.main([]) == 1
    assert "run.log: cannot read the bench log" in capsys.readouterr().err
