import re

import pytest

from altbeam import bench, spice
from altbeam.checks import copies, metrics
from conftest import CASES

STEPPED = CASES / "copies_stepped.txt"


def verdict(first, second):
    return copies.verdict((CASES / first).read_text(), (CASES / second).read_text(), first, second)


def figure(report, name):
    values = dict(line.split(" = ") for line in report)
    return float(values[name])


@pytest.mark.parametrize("case, name, state, difference", [
    ("copies_phase_past.txt", "phase", 6, 0.0102),
    ("copies_gain_past.txt", "gain", 9, 0.0102),
])
@pytest.mark.parametrize("swapped", [False, True])
def test_just_past_a_limit_fails_in_both_orders(case, name, state, difference, swapped):
    first, second = (case, STEPPED.name) if swapped else (STEPPED.name, case)
    report, passed = verdict(first, second)
    unit = "deg" if name == "phase" else "db"
    assert not passed
    assert figure(report, f"{name}_difference_worst_{unit}") == pytest.approx(-difference if swapped else difference,
                                                                               abs=1e-6)
    assert figure(report, f"{name}_difference_worst_state") == state


@pytest.mark.parametrize("case", ["copies_phase_within.txt", "copies_gain_within.txt"])
@pytest.mark.parametrize("swapped", [False, True])
def test_just_within_the_limits_passes(case, swapped):
    first, second = (case, STEPPED.name) if swapped else (STEPPED.name, case)
    assert verdict(first, second)[1]


@pytest.mark.parametrize("case, phase_state, gain_state", [
    ("copies_two_states.txt", 12, 2),
    ("copies_two_states_swapped.txt", 3, 13),
])
def test_worst_state_in_both_orders(case, phase_state, gain_state):
    report, passed = verdict(STEPPED.name, case)
    assert passed
    assert figure(report, "phase_difference_worst_state") == phase_state
    assert figure(report, "phase_difference_worst_deg") == pytest.approx(-0.007, abs=1e-6)
    assert figure(report, "gain_difference_worst_state") == gain_state
    assert figure(report, "gain_difference_worst_db") == pytest.approx(-0.006, abs=1e-6)


def test_identical_logs_pass():
    report, passed = verdict(STEPPED.name, STEPPED.name)
    assert passed
    assert figure(report, "phase_difference_worst_deg") == 0
    assert figure(report, "gain_difference_worst_db") == 0


@pytest.mark.parametrize("case, message", [
    ("copies_missing_state.txt", "state 7: no gain_real"),
    ("copies_garbled.txt", "unreadable value '1.2.3' for gain_imag"),
])
@pytest.mark.parametrize("swapped", [False, True])
def test_bad_log_fails(case, message, swapped):
    first, second = (case, STEPPED.name) if swapped else (STEPPED.name, case)
    with pytest.raises(copies.CopiesError, match=re.escape(message)):
        verdict(first, second)


@pytest.mark.parametrize("case, code", [
    ("copies_phase_past.txt", 1), ("copies_gain_past.txt", 1), ("copies_phase_within.txt", 0),
    ("copies_missing_state.txt", 1), ("copies_garbled.txt", 1),
])
def test_exit_status(case, code, capsys):
    assert copies.main(["--stepped", str(STEPPED), "--copies", str(CASES / case)]) == code
    if code:
        assert "copies:" in capsys.readouterr().err


@pytest.mark.parametrize("missing, what", [("--copies", "copies log"), ("--stepped", "stepped bench log")])
def test_missing_log_fails(missing, what, tmp_path, capsys):
    paths = {"--stepped": str(STEPPED), "--copies": str(STEPPED), missing: str(tmp_path / "absent.log")}
    assert copies.main([word for pair in paths.items() for word in pair]) == 1
    assert f"cannot read the {what}" in capsys.readouterr().err


def test_load_inductance_of_the_stepped_log():
    assert copies.load_inductance_ph(STEPPED.read_text()) == 505.01


@pytest.mark.parametrize("text, message", [
    ((CASES / "copies_load_garbled.txt").read_text(), "unreadable value '5o5.01'"),
    ((CASES / "states_ideal.txt").read_text(), "no load_inductance_ph"),
    (STEPPED.read_text() * 2, "printed 2 times"),
    ("load_inductance_ph = -505.01\n", "not a positive inductance"),
])
def test_bad_load_inductance_fails(text, message):
    with pytest.raises(copies.CopiesError, match=re.escape(message)):
        copies.load_inductance_ph(text)


def test_deck_of_sixteen_copies():
    made = copies.deck((CASES / "copies_bench.spice").read_text(), 549.703)
    lines = made.splitlines()
    assert lines[0] == "** sch_path: tests/cases/copies_bench.sch"
    assert lines[1] == f".subckt {copies.COPY} params: code=0"
    assert [line for line in lines if line.startswith("xstate")] == [
        f"xstate{state} {copies.COPY} code={state}" for state in range(16)]
    assert ".param code=0 tuned=1 load_l=549.703p load_ohm=200" in lines
    assert "Xvga_q qp qn outp outn vcc vss" in lines and "+ vga weight={code/5}" in lines
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert [line.strip() for line in control if line.strip().split()[:1] in (["op"], ["ac"])] == [
        "op", "ac lin 1 $&frequency $&frequency"]
    assert not any("alterparam" in line or "reset" in line for line in lines)
    assert lines[-2:] == [".GLOBAL GND", ".end"]


@pytest.mark.parametrize("case, message", [
    ("copies_bench_no_marker.spice", "0 lines '**** begin user architecture code'"),
    ("copies_bench_no_load.spice", "0 parameter lines set tuned and load_l"),
    ("copies_bench_option.spice", "unexpected '.option noacct' among the bench's elements"),
])
def test_bad_bench_fails(case, message):
    with pytest.raises(copies.CopiesError, match=re.escape(message)):
        copies.deck((CASES / case).read_text(), 549.703, case)


def test_copies_print_what_the_stepped_run_prints(tmp_path):
    cells = [CASES / "copies_cells.spice"]
    spice.run(bench.compose(CASES / "copies_bench.spice", [], cells), tmp_path / "stepped", "stepped")
    stepped = (tmp_path / "stepped" / "stepped.log").read_text()
    made = tmp_path / "copies.spice"
    made.write_text(copies.deck((CASES / "copies_bench.spice").read_text(), copies.load_inductance_ph(stepped)))
    spice.run(bench.compose(made, [], cells), tmp_path / "copies", "copies")
    copied = (tmp_path / "copies" / "copies.log").read_text()

    def readings(text):
        return sorted(line.split(" = ")[0] for line in text.splitlines() if line.startswith("state"))

    assert readings(copied) == readings(stepped)
    assert len(readings(stepped)) == 16 * 9
    gains = [state.gain for state in metrics.states(stepped)]
    assert len({round(abs(gain), 3) for gain in gains}) > 8
    report, passed = copies.verdict(stepped, copied, "stepped", "copies")
    assert passed
    assert abs(figure(report, "phase_difference_worst_deg")) < 1e-3
    assert abs(figure(report, "gain_difference_worst_db")) < 1e-4
