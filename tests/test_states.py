import json

import pytest

from altbeam.checks import metrics, states
from conftest import CASES

LOG = CASES / "states_headroom.txt"
PREDICTED = {"phase_rms_deg": 2.88, "gain_rms_db": 0.40, "quadrature_error_deg": 0.3, "iq_ratio_db": 0.0}


def sizes_with(prediction, corner="typical"):
    return {"vga": {"prediction": {corner: prediction}}}


def test_headroom_takes_the_extremes_over_the_states():
    found = states.headroom(LOG.read_text())
    assert found == {"vce_largest_v": pytest.approx(1.14), "vce_least_v": pytest.approx(0.94)}


@pytest.mark.parametrize("order", [(1.2, 1.3), (1.3, 1.2)])
def test_headroom_largest_in_both_orders(order):
    text = "\n".join(f"state{k}_vce_largest_v = {order[k % 2]}\nstate{k}_vce_least_v = {order[1 - k % 2]}"
                     for k in range(16))
    assert states.headroom(text) == {"vce_largest_v": 1.3, "vce_least_v": 1.2}


def test_headroom_names_the_missing_state():
    text = LOG.read_text().replace("state9_vce_least_v", "state9_vce_lost_v")
    with pytest.raises(states.StatesError, match="state 9: no vce_least_v"):
        states.headroom(text)


def test_headroom_refuses_a_garbled_value():
    text = LOG.read_text().replace("state3_vce_largest_v = 1.130", "state3_vce_largest_v = 1.1.3")
    with pytest.raises(states.StatesError, match="state 3: unreadable"):
        states.headroom(text)


@pytest.mark.parametrize("ratio, holds", [(1.999, True), (2.001, False)])
@pytest.mark.parametrize("larger", ["simulated", "predicted"])
def test_disagreement_just_inside_and_past_a_factor_of_two(ratio, holds, larger):
    simulated = {"phase_rms_deg": 3.0, "gain_rms_db": 0.5}
    tool = {"phase_rms_deg": 3.0, "gain_rms_db": 0.5}
    (simulated if larger == "simulated" else tool)["gain_rms_db"] = 0.5 * ratio
    worst = states.disagreement(simulated, tool)
    assert worst == pytest.approx(ratio)
    assert (worst <= states.AGREEMENT) is holds


def test_disagreement_refuses_a_zero_figure():
    with pytest.raises(states.StatesError, match="phase_rms_deg must be positive"):
        states.disagreement({"phase_rms_deg": 0.0, "gain_rms_db": 0.4}, {"phase_rms_deg": 2.9, "gain_rms_db": 0.4})


def test_lines_print_figures_headroom_and_prediction():
    report = dict(line.split(" = ") for line in states.lines(LOG.read_text(), sizes_with(PREDICTED), "typical"))
    figures = metrics.figures(metrics.states(LOG.read_text()))
    assert float(report["phase_rms_deg"]) == pytest.approx(figures["phase_rms_deg"], rel=1e-5)
    assert float(report["vce_largest_v"]) == pytest.approx(1.14)
    assert float(report["predicted_phase_rms_deg"]) == pytest.approx(2.88)
    expected = max(figures["phase_rms_deg"] / 2.88, 2.88 / figures["phase_rms_deg"],
                   figures["gain_rms_db"] / 0.40, 0.40 / figures["gain_rms_db"])
    assert float(report["prediction_ratio_worst"]) == pytest.approx(expected, rel=1e-5)


def test_missing_corner_prediction_fails():
    with pytest.raises(states.StatesError, match="no vga prediction for the slow_hot corner"):
        states.lines(LOG.read_text(), sizes_with(PREDICTED), "slow_hot")


def test_main_reads_signoff_run_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LOG.read_text())
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(sizes_with(PREDICTED)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    assert states.main(["--sizes", str(sizes)]) == 0
    assert "prediction_ratio_worst = " in capsys.readouterr().out


def test_main_fails_on_a_log_without_headroom(tmp_path, capsys):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(sizes_with(PREDICTED)))
    assert states.main([str(CASES / "states_ideal.txt"), "--sizes", str(sizes), "--corner", "typical"]) == 1
    assert "state 0: no vce_largest_v" in capsys.readouterr().err


def test_sizing_predicts_every_corner(sizes):
    prediction = sizes["vga"]["prediction"]
    assert set(prediction) == {"typical", "slow_hot", "fast_cold"}
    assert prediction["typical"]["phase_rms_deg"] == pytest.approx(2.87, abs=0.05)


@pytest.mark.parametrize("corner", ["typical", "slow_hot", "fast_cold"])
def test_prediction_carries_the_qaf_balance(sizes, corner):
    # Q lags I and takes the negative weight, so the states read the QAF's quadrature error with its sign turned
    balance = sizes["qaf"]["prediction"][corner]
    predicted = sizes["vga"]["prediction"][corner]
    assert predicted["quadrature_error_deg"] == pytest.approx(-balance["quadrature_error_deg"], abs=1e-9)
    assert predicted["iq_ratio_db"] == pytest.approx(balance["ratio_db"], abs=1e-9)
