import json

import pytest

from altbeam import kit
from altbeam.blocks import vga
from altbeam.checks import startup
from conftest import CASES

OP = CASES / "startup_op.txt"
SIZES = json.loads((CASES / "startup_sizes.json").read_text())
# clean-case tail currents
CURRENTS = {"i_tail1": 1010e-6, "i_tail2": 1005e-6, "i_tail3": 998e-6, "q_tail1": 1012e-6, "q_tail2": 1003e-6,
            "q_tail3": 995e-6, "combiner_tail": 2540e-6}
VCC = 2.5
VDD = 1.2
ON = 2.2
OFF = 1.0

# timeline of the hand-made transient
RAMP_END = 100e-6
HOLD = (110e-6, 120e-6)
CODE_START = 130e-6
DWELL = 1e-6


def point(time, code=0, hold=0.0, scale=1.0, supply=1.0, bits_level=None):
    row = {"time": time, "hold": hold, "vcc": VCC * supply, "vdd": VDD * supply,
           "vcc_current": 12e-3 * scale, "vdd_current": 0.1e-3 * supply}
    for number, bit in enumerate(startup.BITS):
        high = bool(code >> number & 1)
        row[bit] = VDD * supply * (bits_level if bits_level is not None else high)
    for tail, value in CURRENTS.items():
        row[tail] = value * scale
    wanted = vga.selects(code)
    for line in vga.select_lines():
        row[f"{line}_rail"] = supply * (ON if wanted[line] else OFF)
    return row


def clean():
    rows = [point(1e-9, supply=0.0, scale=0.0), point(RAMP_END), point(HOLD[0], hold=1.0),
            point(HOLD[1], hold=1.0, scale=1e-3), point(HOLD[1] + 1e-6, scale=0.5), point(CODE_START)]
    for step, code in enumerate(startup.SEQUENCE[1:], 1):
        time = CODE_START + step * DWELL
        if code == 8:
            rows.append(point(time - DWELL / 2, code=7, bits_level=0.5))
        rows.append(point(time, code=code))
    return rows


def text(rows):
    names = list(rows[0])
    body = [" ".join(names)]
    body += [" ".join(f"{row[name]:.8e}" for name in names) for row in rows]
    return "\n".join(body) + "\n"


def report(rows, op_text=None, corner="typical", sizes=SIZES):
    found = startup.lines(op_text or OP.read_text(), text(rows), sizes, corner)
    return {name: float(value) for name, value in (line.split(" = ") for line in found)}


def end_of_step(rows, step):
    """The row that ends a step of the code sequence after the release."""
    time = CODE_START + step * DWELL
    return next(index for index, row in enumerate(rows) if row["time"] == time)


def limit(row, side):
    return kit.bound(kit.SHIFTER, row, side)


def test_clean_run_reads_no_error():
    found = report(clean())
    assert found["bias_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["select_errors"] == 0
    assert found["hold_change_pct"] == pytest.approx(99.9)
    assert found["op_design_error_pct"] == pytest.approx(1.6)


def test_design_current_takes_twice_the_collector_current_through_the_factor():
    designed = startup.design_currents(SIZES, "slow_hot")
    assert designed["i_tail1"] == pytest.approx(2 * 0.5e-3 * 1.1)
    assert designed["combiner_tail"] == pytest.approx(2.5e-3 * 1.1)


def test_missing_op_log_fails(tmp_path, capsys):
    (tmp_path / startup.DATA).write_text(text(clean()))
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(SIZES))
    assert startup.main([str(tmp_path / "run.log"), "--sizes", str(sizes), "--corner", "typical"]) == 1
    assert "cannot read the bench log" in capsys.readouterr().err


def test_op_log_without_a_tail_fails():
    with pytest.raises(startup.StartupError, match="no op_combiner_tail_ua"):
        report(clean(), (CASES / "startup_op_missing.txt").read_text())


def test_garbled_op_log_fails():
    with pytest.raises(startup.StartupError, match="unreadable value '1.00.3' for op_q_tail2_ua"):
        report(clean(), (CASES / "startup_op_garbled.txt").read_text())


def test_operating_point_and_transient_both_at_zero_fail():
    rows = [{**row, **{tail: 1e-10 for tail in startup.TAILS}} for row in clean()]
    with pytest.raises(startup.StartupError, match="operating point reads zero"):
        report(rows, (CASES / "startup_op_zero.txt").read_text())


def test_transient_at_zero_after_the_release_fails_the_row():
    rows = clean()
    for row in rows:
        if row["time"] > HOLD[1]:
            row.update({tail: 1e-10 for tail in startup.TAILS})
    found = report(rows)
    assert found["bias_error_pct"] == pytest.approx(100, abs=1e-3)
    assert found["bias_error_pct"] > limit("startup_bias", "max")


@pytest.mark.parametrize("error, holds", [(0.0999, True), (0.1001, False)])
def test_operating_point_just_inside_and_past_the_design_tolerance(error, holds):
    op = OP.read_text().replace("op_q_tail3_ua = 995", f"op_q_tail3_ua = {1000 * (1 + error):.6f}")
    if holds:
        report(clean(), op)
    else:
        with pytest.raises(startup.StartupError, match="q_tail3 sits at .* off its design current"):
            report(clean(), op)


def test_operating_point_follows_the_corner_factor():
    sizes = json.loads(json.dumps(SIZES))
    sizes["bias"]["ptat_factor"]["slow_hot"] = 1.2
    with pytest.raises(startup.StartupError, match="i_tail1 sits at 1010 uA .* design current of 1200 uA"):
        report(clean(), corner="slow_hot", sizes=sizes)


def test_missing_corner_factor_fails():
    with pytest.raises(startup.StartupError, match="no fast_cold for the design current at fast_cold"):
        report(clean(), corner="fast_cold")


@pytest.mark.parametrize("scale, holds", [(1.0499, True), (1.0501, False)])
def test_end_current_just_inside_and_past_the_row(scale, holds):
    rows = clean()
    rows[-1]["q_tail2"] *= scale
    found = report(rows)
    assert found["bias_error_pct"] == pytest.approx(100 * (scale - 1), rel=1e-3)
    assert (found["bias_error_pct"] <= limit("startup_bias", "max")) is holds


@pytest.mark.parametrize("first, second", [(1.02, 1.04), (1.04, 1.02)])
def test_largest_tail_error_in_both_orders(first, second):
    rows = clean()
    rows[-1]["i_tail1"] *= first
    rows[-1]["combiner_tail"] *= second
    assert report(rows)["end_error_pct"] == pytest.approx(4, rel=1e-3)


@pytest.mark.parametrize("ramp, end", [(1.03, 1.01), (1.01, 1.03)])
def test_bias_error_takes_the_larger_of_ramp_and_end(ramp, end):
    rows = clean()
    rows[1]["i_tail2"] *= ramp
    rows[-1]["i_tail2"] *= end
    found = report(rows)
    assert found["bias_error_pct"] == pytest.approx(3, rel=1e-3)


@pytest.mark.parametrize("scale, holds", [(0.51, False), (0.49, True), (1.49, False), (1.51, True), (4.6, True)])
def test_hold_must_move_the_tails(scale, holds):
    rows = clean()
    rows[3].update({tail: value * scale for tail, value in CURRENTS.items()})
    if holds:
        assert report(rows)["hold_change_pct"] == pytest.approx(100 * abs(scale - 1), rel=1e-6)
    else:
        with pytest.raises(startup.StartupError, match="the switch does not reach the core"):
            report(rows)


def test_point_on_the_hold_edge_is_not_the_ramp_sample():
    rows = clean()
    rows.insert(2, point(HOLD[0] - 0.5e-9, hold=0.5, scale=0.8))
    assert report(rows)["ramp_error_pct"] == pytest.approx(0, abs=1e-6)


def test_run_without_a_hold_fails():
    rows = [{**row, "hold": 0.0} for row in clean()]
    with pytest.raises(startup.StartupError, match="never holds the core"):
        report(rows)


def test_select_line_one_step_off_its_rail_is_counted():
    rows = clean()
    line = next(name for name in vga.select_lines() if vga.selects(8)[name])
    rows[end_of_step(rows, 8)][f"{line}_rail"] = OFF
    assert report(rows)["select_errors"] == 1


@pytest.mark.parametrize("offset, counted", [(0.0999, 0), (0.1001, 1)])
def test_select_line_just_inside_and_past_the_rail_tolerance(offset, counted):
    rows = clean()
    line = next(name for name in vga.select_lines() if not vga.selects(startup.SEQUENCE[18])[name])
    rows[end_of_step(rows, 18)][f"{line}_rail"] = OFF + offset
    found = report(rows)["select_errors"]
    assert found == counted
    assert (found <= limit("code_switching", "max")) is (counted == 0)


def test_select_errors_add_over_steps():
    rows = clean()
    for step in (3, 15):
        rows[end_of_step(rows, step)]["q_sel_dump3_rail"] = 1.6
    assert report(rows)["select_errors"] == 2


def test_on_rail_follows_the_supply():
    rows = [{**row, "vcc": row["vcc"] - 0.125} for row in clean()]
    assert report(rows)["select_errors"] > 0
    for row in rows:
        for line in vga.select_lines():
            if row[f"{line}_rail"] == ON:
                row[f"{line}_rail"] = ON - 0.125
    assert report(rows)["select_errors"] == 0


def test_sequence_without_the_step_from_7_to_8_fails():
    rows = [row for row in clean() if not CODE_START + 7.5 * DWELL < row["time"] <= CODE_START + 8 * DWELL]
    with pytest.raises(startup.StartupError, match="the code runs 0, 1, 2, 3, 4, 5, 6, 7, 9"):
        report(rows)


def test_data_without_a_column_fails():
    rows = [{name: value for name, value in row.items() if name != "q_sel_neg2_rail"} for row in clean()]
    with pytest.raises(startup.StartupError, match="no column q_sel_neg2_rail"):
        report(rows)


def test_garbled_data_fails():
    garbled = text(clean()).replace("1.20000000e+00", "1.2.0", 1)
    with pytest.raises(startup.StartupError, match="unreadable value"):
        startup.lines(OP.read_text(), garbled, SIZES, "typical")


def test_missing_data_file_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(OP.read_text())
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(SIZES))
    assert startup.main([str(tmp_path / "run.log"), "--sizes", str(sizes), "--corner", "typical"]) == 1
    assert "cannot read the transient data" in capsys.readouterr().err


def test_main_reads_the_signoff_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(OP.read_text())
    (tmp_path / startup.DATA).write_text(text(clean()))
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(SIZES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    assert startup.main(["--sizes", str(sizes)]) == 0
    output = capsys.readouterr().out
    found = dict(line.split(" = ") for line in output.splitlines())
    assert float(found["bias_error_pct"]) == pytest.approx(0, abs=1e-6)
    assert found["select_errors"] == "0"
