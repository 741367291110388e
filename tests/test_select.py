import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from altbeam import kit
from altbeam.blocks import select, vga
from altbeam.checks import rails
from conftest import FOLDER, ROOT, row

BENCH = "select_bank_tb_switching"
CORNERS = ("typical", "slow_hot", "fast_cold")
# thick-oxide rating
HIGH_VOLTAGE_V = 3.3
FIGURE = re.compile(rf"^{BENCH} (\w+) schematic (\w+) = (\S+)$", re.MULTILINE)


def run(corner):
    try:
        return subprocess.run([sys.executable, "-m", "altbeam", "bench", BENCH, "--corner", corner, "--schematic"],
                              cwd=ROOT, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        return subprocess.CompletedProcess([], 1, "", f"{BENCH} reached the 600 s time-out at {corner}")


# Run the bench on the schematic netlists, two corners at a time, because the select cells are not drawn.
@pytest.fixture(scope="module")
def figures():
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(CORNERS, pool.map(run, CORNERS)))
    found = {}
    for corner, result in results.items():
        assert result.returncode == 0, f"{BENCH} failed at {corner}:\n{result.stderr[-2000:]}"
        values = {}
        for name, value in ((name, float(value)) for found_corner, name, value in FIGURE.findall(result.stdout)
                            if found_corner == corner):
            assert name not in values, f"{name} printed twice at {corner}"
            values[name] = value
        found[corner] = values
    return found


@pytest.fixture(scope="module")
def limits():
    return kit.corners(kit.SHIFTER)


# levels
@pytest.mark.parametrize("corner", CORNERS)
def test_rails_hold_their_levels(figures, sizes, limits, corner):
    supply, section = sizes["supply"], sizes["select"]
    on = limits[corner]["vdd"] - (supply["vcc_v"] - supply["select_on_v"])
    assert figures[corner]["rail_on_v"] == pytest.approx(on, abs=section["tolerance"]["on_v"])
    assert figures[corner]["rail_off_v"] == pytest.approx(supply["select_off_v"], abs=section["tolerance"]["off_v"])


@pytest.mark.parametrize("corner", CORNERS)
def test_rails_against_the_string_by_hand(figures, sizes, corner):
    levels = sizes["select"]["levels"][corner]
    assert figures[corner]["rail_on_v"] == pytest.approx(levels["on_v"], abs=0.005)
    assert figures[corner]["rail_off_v"] == pytest.approx(levels["off_v"], abs=0.005)


@pytest.mark.parametrize("corner", CORNERS)
def test_lines_sit_on_their_rails_after_every_step(figures, sizes, corner):
    tolerance = sizes["select"]["tolerance"]["line_v"]
    assert figures[corner]["steps"] == 4
    assert figures[corner]["wrong_lines"] == 0
    assert figures[corner]["driver_high_error_v"] <= tolerance
    assert figures[corner]["driver_low_error_v"] <= tolerance


# impedance and droop
def test_rail_resistance_against_the_string_by_hand(figures, sizes):
    output = sizes["select"]["rail"]["output"]
    assert figures["typical"]["rail_on_ohm"] == pytest.approx(output["on_ohm"], rel=0.01)
    assert figures["typical"]["rail_off_ohm"] == pytest.approx(output["off_ohm"], rel=0.01)


def test_driver_resistance_against_its_drop_under_the_base_current(figures, sizes):
    # A high line sits below its rail by the base current of its unit's cascodes times the driver's resistance.
    current = sizes["select"]["line_load"]["slow_hot"]["on_a"]
    dc = figures["slow_hot"]["driver_high_error_v"] / current
    assert figures["slow_hot"]["driver_high_ohm"] == pytest.approx(dc, rel=0.1)


@pytest.mark.parametrize("corner", CORNERS)
def test_drivers_stay_within_the_stability_benches_resistance(figures, sizes, corner):
    assert figures[corner]["driver_real_largest_ohm"] <= sizes["stability"]["driver_ohm"]


@pytest.mark.parametrize("corner", CORNERS)
def test_droop_against_shared_charge_by_hand(figures, sizes, corner):
    predicted = sizes["select"]["droop"]
    assert figures[corner]["droop_on_v"] / predicted["on_v"] == pytest.approx(1, abs=0.2)
    assert figures[corner]["droop_off_v"] / predicted["off_v"] == pytest.approx(1, abs=0.2)


# device voltages
@pytest.mark.parametrize("corner", CORNERS)
def test_thick_oxide_stays_within_its_rating(figures, corner):
    # seven in each driver and six in the VDD-low detector
    assert figures[corner]["hv_devices"] == 7 * len(vga.select_lines()) + 6
    assert figures[corner]["terminal_hv_largest_v"] <= HIGH_VOLTAGE_V


@pytest.mark.parametrize("corner", [
    "typical", "slow_hot",
    pytest.param("fast_cold", marks=pytest.mark.xfail(strict=True, reason="listed in tests/misses.md")),
])
def test_thin_oxide_stays_within_its_limit(figures, corner):
    assert figures[corner]["lv_devices"] == 2 * len(vga.select_lines())
    assert figures[corner]["terminal_lv_largest_v"] <= row("decoder_terminal_voltage")["max"]


def decoder_spread(values):
    return max(values["logic_highest_v"], 0.0) - min(values["logic_lowest_v"], 0.0)


@pytest.mark.parametrize("corner", [
    "typical", "slow_hot",
    pytest.param("fast_cold", marks=pytest.mark.xfail(strict=True, reason="listed in tests/misses.md")),
])
def test_decoder_outputs_stay_within_thin_oxide(figures, corner):
    assert decoder_spread(figures[corner]) <= row("decoder_terminal_voltage")["max"]


# wrong-rail line counts
EXPECTED = vga.selects(4)
BEFORE = vga.selects(0)


def levels(states, on=2.2, off=1.0):
    return {line: on if state else off for line, state in states.items()}


def test_line_one_step_behind_is_counted():
    found = levels(EXPECTED)
    moved = next(line for line in EXPECTED if EXPECTED[line] != BEFORE[line])
    found[moved] = levels(BEFORE)[moved]
    assert rails.wrong_lines(levels(EXPECTED), EXPECTED, 2.2, 1.0, 0.05) == 0
    assert rails.wrong_lines(found, EXPECTED, 2.2, 1.0, 0.05) == 1


@pytest.mark.parametrize("offset, wrong", [(0.05 * (1 + 1e-6), 1), (0.05 * (1 - 1e-6), 0)])
def test_line_just_past_the_tolerance_is_counted(offset, wrong):
    found = levels(EXPECTED)
    found["q_sel_dump3"] -= offset
    assert rails.wrong_lines(found, EXPECTED, 2.2, 1.0, 0.05) == wrong


def test_missing_line_fails_the_count():
    found = levels(EXPECTED)
    del found["i_sel_neg2"]
    with pytest.raises(rails.RailError, match="no level for the select line i_sel_neg2"):
        rails.wrong_lines(found, EXPECTED, 2.2, 1.0, 0.05)


@pytest.mark.parametrize("swap", [False, True])
def test_line_errors_take_the_greatest_in_either_order(swap):
    found = levels(EXPECTED)
    high = [line for line, state in EXPECTED.items() if state]
    low = [line for line, state in EXPECTED.items() if not state]
    found[high[0 if swap else 1]] -= 0.003
    found[high[1 if swap else 0]] -= 0.001
    found[low[0 if swap else -1]] += 0.002
    assert rails.line_errors(found, EXPECTED, 2.2, 1.0) == (pytest.approx(0.003), pytest.approx(0.002))


@pytest.mark.parametrize("swap", [False, True])
def test_largest_terminal_takes_the_greatest_in_either_order(swap):
    time = numpy.array([0.0, 1.0, 2.0])
    voltages = {"a": numpy.array([2.5, 2.5, 2.6]), "b": numpy.array([0.0, -0.1, 0.0]), "c": numpy.array([1.0, 1.0, 1.0])}
    devices = [("x1", ["a", "b", "0", "0"]), ("x2", ["c", "0", "0", "0"])]
    volts, device, moment = rails.largest_terminal(devices[::-1] if swap else devices, time, voltages)
    assert (volts, device, moment) == (pytest.approx(2.6), "x1", 1.0)


@pytest.mark.parametrize("swap", [False, True])
def test_droop_takes_the_worst_step_in_either_order(swap):
    time = numpy.linspace(0, 3, 301)
    on = numpy.full_like(time, 2.2)
    off = numpy.full_like(time, 1.0)
    dips = (0.04, 0.09) if swap else (0.09, 0.04)
    on[(time > 1.1) & (time < 1.2)] -= dips[0]
    on[(time > 2.1) & (time < 2.2)] -= dips[1]
    off[(time > 1.1) & (time < 1.2)] += dips[1]
    intervals = [(0.0, 0.99, 0), (1.0, 1.99, 4), (2.0, 3.0, 8)]
    assert rails.droop(time, on, off, intervals) == (pytest.approx(0.09), pytest.approx(dips[1]))


def test_steps_read_the_code_from_the_bits():
    time = numpy.array([0.0, 1e-7, 2e-7, 3e-7, 4e-7])
    bits = [numpy.zeros(5), numpy.zeros(5), numpy.array([0, 0, 1.2, 1.2, 0]), numpy.zeros(5)]
    found = rails.steps(time, bits, numpy.full(5, 1.2))
    assert [entry[2] for entry in found] == [0, 4, 0]
    with pytest.raises(rails.RailError, match="never steps"):
        rails.steps(time, [numpy.zeros(5)] * 4, numpy.full(5, 1.2))


# broken bench outputs
@pytest.fixture
def run_folder(figures, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(FOLDER / "benches" / f"{BENCH}_typical", folder)
    return folder


def post(folder):
    netlists = [FOLDER / "netlists" / f"{cell}.spice" for cell in select.CELLS]
    arguments = ["--deck", str(FOLDER / "benches" / f"{BENCH}.spice"), "--tolerance", "0.05", str(folder)]
    for path in netlists:
        arguments += ["--netlist", str(path)]
    return rails.main(arguments)


def test_copied_run_reads_clean(run_folder, capsys):
    assert post(run_folder) == 0
    assert "wrong_lines = 0" in capsys.readouterr().out


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / rails.RAILS).unlink(), "cannot read the data file"),
    (lambda folder: (folder / "switching_q_sel_pos2.data").unlink(), "switching_q_sel_pos2.data: cannot read"),
    (lambda folder: (folder / rails.DRIVER_LOW).write_text(""), "a line of names"),
    (lambda folder: (folder / rails.OPERATING_POINT).write_text(
        (folder / rails.OPERATING_POINT).read_text().replace("e+00", "x+00", 1)), "unreadable row"),
    (lambda folder: (folder / rails.RAIL_ON).write_text(
        "\n".join((folder / rails.RAIL_ON).read_text().splitlines()[:-3]) + "\n"), "does not span"),
    (lambda folder: (folder / rails.RAILS).write_text(
        (folder / rails.RAILS).read_text().replace("v(code2)", "v(bit2)")), "no code2"),
])
def test_broken_output_fails(run_folder, capsys, damage, message):
    damage(run_folder)
    assert post(run_folder) == 1
    assert message in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert post(tmp_path / "none") == 1
    assert "cannot read" in capsys.readouterr().err


# string formula
def test_string_holds_its_levels_under_its_load():
    top, middle, bottom = select.string_resistances(2.5, 2.2, 1.0, 150e-6, 10e-6)
    on, off = select.string_levels(2.5, top, middle, bottom, 10e-6)
    assert (on, off) == (pytest.approx(2.2), pytest.approx(1.0))
    unloaded = select.string_levels(2.625, top, middle, bottom, 0.0)
    assert unloaded[1] / 2.625 == pytest.approx(bottom / (top + middle + bottom))


def test_most_lines_switched_by_one_code_change():
    assert select.switched_lines() == (6, 6)


def test_decoupling_gives_back_its_droop():
    capacitance = select.decoupling(6, 0.55e-12, 1.2, 0.1)
    assert select.shared_droop(6, 0.55e-12, 1.2, capacitance) == pytest.approx(0.1)
