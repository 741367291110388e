import cmath
import math
import os
import shutil
import subprocess
import sys

import pytest

from altbeam.blocks import vga
from altbeam.checks import metrics
from conftest import CASES, ROOT

# parts of every code
TABLE = [(3, 0), (3, 1), (2, 2), (1, 3),
         (0, 3), (-1, 3), (-2, 2), (-3, 1),
         (-3, 0), (-3, -1), (-2, -2), (-1, -3),
         (0, -3), (1, -3), (2, -2), (3, -1)]
TABLE_PHASES = (0, 18.43, 45, 71.57)
NAMES = ["phase_rms_deg", "gain_rms_db", "gain_mean_db", "zin_rms_pct", "power_mw", "monotonic_states",
         "quadrature_error_deg", "iq_ratio_db"]


def turned(degrees):
    return cmath.exp(1j * math.radians(degrees))


def stepped(step, at=3):
    """Unit gains whose step at one state is the one given and whose other steps share the rest of the turn."""
    angles = [0.0]
    for state in range(metrics.STATES - 1):
        angles.append(angles[-1] + (step if state == at else (360 - step) / (metrics.STATES - 1)))
    return [turned(angle) for angle in angles]


@pytest.mark.parametrize("degrees, wrapped", [
    (180, 180), (-180, 180), (181, -179), (-181, 179), (179, 179), (-179, -179), (540, 180), (360, 0),
])
def test_wrap(degrees, wrapped):
    assert metrics.wrap(degrees) == wrapped


@pytest.mark.xfail(strict=True, reason="listed in tests/misses.md")
def test_ideal_weight_table_phase():
    assert round(metrics.phase_rms_deg(vga.vectors()), 2) == 2.88


def test_ideal_weight_table_gain():
    gains = vga.vectors()
    assert round(metrics.gain_rms_db(gains), 2) == 0.40
    assert metrics.monotonic_states(gains) == 16


@pytest.mark.parametrize("step, count", [(5.62, 15), (5.63, 16), (179.99, 16), (180.01, 15)])
def test_step_limits(step, count):
    assert metrics.monotonic_states(stepped(step)) == count


def test_last_step_wraps_to_the_first_state():
    gains = stepped(5.62, at=metrics.STATES - 1)
    assert metrics.monotonic_states(gains) == 15


@pytest.mark.parametrize("powers", [[17 + 0.1 * state for state in range(16)],
                                    [18.5 - 0.1 * state for state in range(16)]])
def test_largest_power_in_both_orders(powers):
    assert metrics.power_mw(powers) == 18.5


@pytest.mark.parametrize("turn", [3.5, -3.5])
def test_quadrature_error_reads_the_whole_rotation(turn):
    # 86.5 degrees reads +3.5
    gains = vga.vectors(q_over_i=-1j * turned(turn))
    assert metrics.quadrature_error_deg(gains) == pytest.approx(turn)
    assert metrics.phase_errors(gains)[2] == pytest.approx(turn / 2)


@pytest.mark.parametrize("level_db", [1, -1])
def test_imbalance_reads_as_ratio_not_quadrature(level_db):
    gains = vga.vectors(q_over_i=-1j * 10 ** (-level_db / 20))
    assert metrics.quadrature_error_deg(gains) == pytest.approx(0, abs=1e-9)
    assert metrics.iq_ratio_db(gains) == pytest.approx(level_db)
    assert abs(metrics.phase_errors(gains)[2]) > 3
    assert round(metrics.gain_rms_db(gains), 2) == 0.55


def test_input_impedance_variation():
    impedances = [complex(7.5, -10), complex(5, -12)] * 8
    assert metrics.zin_rms_pct(impedances) == pytest.approx(100 * 0.25 / 12.75)


@pytest.mark.parametrize("function", [metrics.phase_rms_deg, metrics.gain_rms_db, metrics.iq_ratio_db])
def test_zero_gain_fails(function):
    gains = vga.vectors()
    gains[3] = 0
    with pytest.raises(metrics.MetricsError, match="state 3: the gain is zero"):
        function(gains)


def test_fifteen_gains_fail():
    with pytest.raises(metrics.MetricsError, match="15 gains, not 16"):
        metrics.phase_rms_deg(vga.vectors()[:15])


def test_weight_set_against_the_table():
    vectors = vga.vectors()
    errors = metrics.phase_errors(vectors)
    for code, (in_phase, quadrature) in enumerate(TABLE):
        quadrant, step = divmod(code, 4)
        assert vga.parts(code) == (in_phase, quadrature)
        assert vga.weights(code) == (in_phase, -quadrature)
        assert vectors[code] == complex(in_phase, quadrature)
        phase = math.degrees(cmath.phase(vectors[code]))
        assert phase == pytest.approx(metrics.wrap(90 * quadrant + TABLE_PHASES[step]), abs=0.005)
        assert errors[code] == pytest.approx(TABLE_PHASES[step] - 22.5 * step, abs=0.005)


def test_opposite_q_sign_is_not_monotonic():
    assert metrics.monotonic_states(vga.vectors(q_sign=1)) == 0


def test_doubled_weight_one_unit_of_the_q_vga():
    rms = metrics.phase_rms_deg(vga.vectors(q_scales=(2, 1, 1)))
    assert round(rms, 2) == 9.01
    assert round(rms, 1) == 9.0


def test_unit_doubled_in_both_vgas_mirrors_the_errors():
    gains = vga.vectors(i_scales=(2, 1, 1), q_scales=(2, 1, 1))
    assert gains[1] == 4 + 2j
    assert gains[3] == 2 + 4j
    rms = metrics.phase_rms_deg(gains)
    assert round(rms, 2) == 2.87
    assert rms == pytest.approx(metrics.phase_rms_deg(vga.vectors()))


@pytest.mark.parametrize("call", [
    lambda: vga.unit_states(4), lambda: vga.unit_states(-4), lambda: vga.unit_states(1.5),
    lambda: vga.unit_states(True), lambda: vga.selects(16), lambda: vga.selects(-1), lambda: vga.selects(2.5),
    lambda: vga.selects(True), lambda: vga.selects(1, q_sign=0), lambda: vga.vectors(q_scales=(1, 1)),
    lambda: vga.selects(2.0), lambda: vga.unit_states(2.0),
])
def test_bad_codes_and_weights_are_refused(call):
    with pytest.raises(vga.WeightError):
        call()


def test_figures_of_the_ideal_log():
    states = metrics.states((CASES / "states_ideal.txt").read_text())
    figures = metrics.figures(states)
    assert list(figures) == NAMES
    assert figures["phase_rms_deg"] == pytest.approx(2.8744, abs=1e-4)
    assert figures["gain_rms_db"] == pytest.approx(0.3999, abs=1e-4)
    assert figures["gain_mean_db"] == pytest.approx(metrics.gain_mean_db(vga.vectors()) + 20 * math.log10(2.1))
    assert figures["zin_rms_pct"] == pytest.approx(100 * 0.25 / 12.75)
    assert figures["power_mw"] == 17.61
    assert figures["monotonic_states"] == 16
    assert figures["quadrature_error_deg"] == pytest.approx(0, abs=1e-4)
    assert figures["iq_ratio_db"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("states_missing.txt", "state 7: no zin_imag$"),
    ("states_short.txt", "state 15: no gain_real, gain_imag, zin_real, zin_imag, power_mw"),
    ("states_duplicated.txt", "state 3: gain_imag is printed twice"),
    ("states_garbled.txt", "state 11: unreadable value '1.0x6e\\+00' for gain_real"),
    ("states_not_finite.txt", "state 5: power_mw is not finite"),
    ("states_no_state.txt", "state16_gain_real names no state of 0 to 15"),
    ("states_unknown_reading.txt", "state 2: unknown reading gain_imaginary"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(metrics.MetricsError, match=message):
        metrics.states((CASES / case).read_text())


def test_post_script_reads_run_log(tmp_path):
    shutil.copy(CASES / "states_ideal.txt", tmp_path / "run.log")
    result = subprocess.run([sys.executable, "-m", "altbeam.checks.metrics"], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    assert "phase_rms_deg = 2.87443" in lines
    assert "monotonic_states = 16" in lines


def test_main_fails_on_missing_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert metrics.main([]) == 1
    assert "run.log: cannot read the bench log" in capsys.readouterr().err
    assert metrics.main([str(tmp_path / "absent.log")]) == 1
    assert capsys.readouterr().err.startswith("metrics: ")


def test_main_fails_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert metrics.main([]) == 1
    assert "metrics: no log given and SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_main_fails_on_a_bad_log(capsys):
    assert metrics.main([str(CASES / "states_missing.txt")]) == 1
    assert "state 7: no zin_imag" in capsys.readouterr().err
