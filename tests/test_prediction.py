import json
import subprocess
import sys

import pytest

from altbeam.checks import prediction
from conftest import ROOT

SIZES = {"qaf": {"prediction": {"typical": {"ratio_db": 0.05, "quadrature_error_deg": -0.4},
                                "slow_hot": {"ratio_db": -0.2, "quadrature_error_deg": 1.5}}}}
LOG = "base_bias_v = 1.1\nratio_db = 0.25\nquadrature_error_deg = 1.1\n"


def test_differences_against_the_corner_prediction():
    report = prediction.lines(LOG, SIZES, "qaf", "slow_hot")
    assert "predicted_ratio_db = -0.2" in report
    assert "predicted_quadrature_error_deg = 1.5" in report
    assert "ratio_difference_db = 0.45" in report
    assert "quadrature_difference_deg = -0.4" in report


def test_other_corner_takes_its_own_prediction():
    report = prediction.lines(LOG, SIZES, "qaf", "typical")
    assert "quadrature_difference_deg = 1.5" in report


@pytest.mark.parametrize("text, message", [
    ("ratio_db = 0.25\n", "no quadrature_error_deg"),
    ("ratio_db = 0.25\nquadrature_error_deg = nan\n", "quadrature_error_deg is not finite"),
    ("ratio_db = 0.25\nquadrature_error_deg = 1.1\nratio_db = 0.3\n", "ratio_db is printed twice"),
    ("", "no ratio_db, quadrature_error_deg"),
])
def test_short_or_garbled_log_fails(text, message):
    with pytest.raises(prediction.PredictionError, match=message):
        prediction.lines(text, SIZES, "qaf", "typical")


@pytest.mark.parametrize("sizes", [{}, {"qaf": {"prediction": {"typical": {"ratio_db": 0.1}}}},
                                   {"qaf": {"prediction": {"typical": {"ratio_db": "x", "quadrature_error_deg": 0}}}}])
def test_missing_prediction_fails(sizes):
    with pytest.raises(prediction.PredictionError, match="no qaf prediction for the typical corner"):
        prediction.lines(LOG, sizes, "qaf", "typical")


def test_cell_without_a_prediction_fails():
    with pytest.raises(prediction.PredictionError, match="gives it no prediction description"):
        prediction.lines(LOG, SIZES, "vga_unit", "typical")


def test_command_reads_the_signoff_folder(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(SIZES))
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "slow_hot"}
    result = subprocess.run([sys.executable, "-m", "altbeam.checks.prediction", "--cell", "qaf", "--sizes", str(sizes)],
                            cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert "quadrature_difference_deg = -0.4" in result.stdout


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_CORNER": "typical"}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_DIR": "/nonexistent"}, "SIGNOFF_CORNER is not set"),
    ({"SIGNOFF_DIR": "/nonexistent", "SIGNOFF_CORNER": "typical"}, "cannot read the bench log"),
])
def test_command_fails_without_its_inputs(environment, message):
    result = subprocess.run([sys.executable, "-m", "altbeam.checks.prediction", "--cell", "qaf", "--sizes",
                             "/nonexistent/sizes.json"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", **environment})
    assert result.returncode != 0
    assert message in result.stderr
