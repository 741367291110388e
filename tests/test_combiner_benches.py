import json
import math
import os
import subprocess
import sys

import numpy
import pytest

from altbeam import bench, devices, kit, spice, spiral
from altbeam.blocks import combiner
from altbeam.checks import gain, stability, tank
from conftest import CASES, FOLDER, ROOT, holds, row

SIZES = {"f0_hz": 24e9,
         "combiner": {"prediction": {"typical": {"tank_peak_hz": 24.3e9, "tank_impedance_ohm": 250.0, "gain_db": 9.0},
                                     "slow_hot": {"tank_peak_hz": 23.2e9, "tank_impedance_ohm": 210.0, "gain_db": 7.5}}}}
CELL = CASES / "combiner_cell.spice"
COMBINER = stability.describe("combiner")
SCHEMATIC = FOLDER / "netlists" / "combiner.spice"
# The sizing puts the tank at f0 on the extracted units, whose wiring doubles the schematic's node capacitance.
UNITS = FOLDER / "extracted" / "vga_unit.spice"
TYPICAL = kit.corner("typical", kit.SHIFTER)


def tank_log(peak, impedance=250.0):
    return f"vcc_ma = 8.1\ntank_peak_hz = {peak!r}\ntank_peak_impedance_ohm = 260.0\ntank_impedance_ohm = {impedance!r}\n"


def tank_figures(text, corner="typical", sizes=SIZES):
    return {name: float(value) for name, value in (line.split(" = ") for line in tank.lines(text, sizes, "combiner", corner))}


def gain_log(vce=(1.0, 1.1, 1.2, 1.25), gain_db=9.5):
    readings = "".join(f"vce_q{number}_bias_v = {value!r}\n" for number, value in enumerate(vce, 1))
    return f"vcc_ma = 2.0\n{readings}gain_db = {gain_db!r}\ninput_conductance_us = 900\n"


def gain_report(text, corner="typical"):
    return gain.lines(text, CELL.read_text(), SIZES, "combiner", corner)


def gain_figures(report):
    return {name: float(value) for name, value in (line.split(" = ") for line in report if " = " in line)}


def test_tank_figures_against_hand_values():
    figures = tank_figures(tank_log(24.6e9, 275.0))
    assert figures["predicted_tank_peak_hz"] == 24.3e9
    assert figures["tank_peak_offset_pct"] == pytest.approx(2.5, rel=1e-5)
    assert figures["tank_peak_prediction_pct"] == pytest.approx(100 * 0.3 / 24.3, rel=1e-5)
    assert figures["tank_impedance_ratio"] == pytest.approx(1.1, rel=1e-5)


def test_other_corner_takes_its_own_prediction():
    figures = tank_figures(tank_log(23.2e9, 210.0), "slow_hot")
    assert figures["tank_peak_prediction_pct"] == 0
    assert figures["tank_impedance_ratio"] == 1
    assert figures["tank_peak_offset_pct"] == pytest.approx(100 * 0.8 / 24, rel=1e-5)


@pytest.mark.parametrize("peak, inside", [(24e9 * 1.0299, True), (24e9 * 1.0301, False), (24e9 * 0.9701, True),
                                          (24e9 * 0.9699, False)])
def test_peak_offset_just_inside_and_past_the_row(peak, inside):
    figure = tank_figures(tank_log(peak))["tank_peak_offset_pct"]
    assert holds(row("combiner_tank_centre"), figure) == inside


@pytest.mark.parametrize("ratio, inside", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)])
def test_peak_against_prediction_just_inside_and_past_the_row(ratio, inside):
    figure = tank_figures(tank_log(24.3e9 * ratio))["tank_peak_prediction_pct"]
    assert holds(row("combiner_tank_prediction"), figure) == inside


@pytest.mark.parametrize("ratio, inside", [(1.2499, True), (1.2501, False), (0.8001, True), (0.7999, False)])
def test_impedance_just_inside_and_past_the_row(ratio, inside):
    figure = tank_figures(tank_log(24.3e9, 250.0 * ratio))["tank_impedance_ratio"]
    assert holds(row("combiner_tank_impedance"), figure) == inside


@pytest.mark.parametrize("text, message", [
    ("tank_peak_hz = 24.1e9\n", "no tank_impedance_ohm"),
    ("tank_impedance_ohm = 250\n", "no tank_peak_hz"),
    ("tank_peak_hz = 24.1e9x\ntank_impedance_ohm = 250\n", "unreadable value '24.1e9x' for tank_peak_hz"),
    ("tank_peak_hz = nan\ntank_impedance_ohm = 250\n", "tank_peak_hz is not finite"),
    ("tank_peak_hz = 24.1e9\ntank_impedance_ohm = 250\ntank_peak_hz = 24.2e9\n", "tank_peak_hz is printed twice"),
    ("tank_peak_hz = 0\ntank_impedance_ohm = 250\n", "tank_peak_hz is 0, not positive"),
    ("tank_peak_hz = 24.1e9\ntank_impedance_ohm = -250\n", "tank_impedance_ohm is -250, not positive"),
    ("", "no tank_peak_hz, tank_impedance_ohm"),
])
def test_short_or_garbled_tank_log_fails(text, message):
    with pytest.raises(tank.TankError, match=message):
        tank.lines(text, SIZES, "combiner", "typical")


@pytest.mark.parametrize("sizes, message", [
    ({"combiner": SIZES["combiner"]}, "no f0_hz"),
    ({**SIZES, "f0_hz": "24 GHz"}, "no f0_hz"),
    ({**SIZES, "f0_hz": 0.0}, "not a finite positive frequency"),
    ({"f0_hz": 24e9}, "no combiner prediction for the fast_cold corner"),
    ({**SIZES, "combiner": {"prediction": {"fast_cold": {"tank_peak_hz": 24e9}}}},
     "no combiner prediction for the fast_cold corner"),
    ({**SIZES, "combiner": {"prediction": {"fast_cold": {"tank_peak_hz": 24e9, "tank_impedance_ohm": 0.0}}}},
     "the predicted tank_impedance_ohm of combiner at fast_cold is 0, not positive"),
])
def test_missing_or_garbled_tank_prediction_fails(sizes, message):
    with pytest.raises(tank.TankError, match=message):
        tank.lines(tank_log(24e9), sizes, "combiner", "fast_cold")


def test_tank_of_a_cell_without_a_block_fails():
    with pytest.raises(tank.TankError, match="no block draws a cell named tank"):
        tank.lines(tank_log(24e9), SIZES, "tank", "typical")


def run_post(module, folder, *arguments, netlist=None):
    sizes = folder / "sizes.json"
    sizes.write_text(json.dumps(SIZES))
    environment = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "typical"}
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, "-m", module, "--cell", "combiner", "--sizes", str(sizes), *arguments],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def test_tank_command_reads_the_signoff_folder(tmp_path):
    (tmp_path / "run.log").write_text(tank_log(24.6e9, 275.0))
    result = run_post("altbeam.checks.tank", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "tank_peak_offset_pct = 2.5" in result.stdout.splitlines()


def test_tank_command_without_its_log_fails(tmp_path):
    result = run_post("altbeam.checks.tank", tmp_path)
    assert result.returncode == 1
    assert "cannot read the bench log" in result.stderr


@pytest.mark.parametrize("vce, largest, least", [
    ((1.0, 1.1, 1.2, 1.25), "q4", "q1"),
    ((1.25, 1.2, 1.1, 1.0), "q1", "q4"),
])
def test_gain_post_picks_the_extremes_in_either_order(vce, largest, least):
    report = gain_report(gain_log(vce))
    figures = gain_figures(report)
    assert figures["vce_largest_v"] == 1.25 and figures["vce_least_v"] == 1.0
    assert f"largest Vce at {largest} in the biased state, 1 of 4" in report[1]
    assert f"least Vce at {least} in the biased state, 1 of 4" in report[3]
    assert figures["predicted_gain_db"] == 9.0
    assert figures["gain_over_prediction_db"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("vce, name, inside", [
    ((1.0, 1.1, 1.2, 1.299), "combiner_vce_largest", True),
    ((1.0, 1.1, 1.2, 1.301), "combiner_vce_largest", False),
    ((0.601, 1.1, 1.2, 1.25), "combiner_vce_least", True),
    ((0.599, 1.1, 1.2, 1.25), "combiner_vce_least", False),
])
def test_vce_just_inside_and_past_the_rows(vce, name, inside):
    spec = row(name)
    figure = gain_figures(gain_report(gain_log(vce)))[spec["figure"].split(".")[1]]
    assert holds(spec, figure) == inside


@pytest.mark.parametrize("gain_db, corner, inside", [(10.49, "typical", True), (10.51, "typical", False),
                                                     (7.51, "typical", True), (7.49, "typical", False),
                                                     (8.99, "slow_hot", True), (9.01, "slow_hot", False)])
def test_gain_just_inside_and_past_the_row(gain_db, corner, inside):
    figure = gain_figures(gain_report(gain_log(gain_db=gain_db), corner))["gain_over_prediction_db"]
    assert holds(row("combiner_gain_prediction"), figure) == inside


@pytest.mark.parametrize("text, message", [
    (gain_log().replace("vce_q3_bias_v = 1.2\n", ""), "the biased state has no Vce for q3"),
    (gain_log().replace("1.25", "1.2.5"), "unreadable value '1.2.5' for vce_q4_bias_v"),
    (gain_log().replace("gain_db = 9.5\n", ""), "no gain_db"),
    (gain_log().replace("gain_db = 9.5", "gain_db = inf"), "gain_db is not finite"),
    (gain_log() + "gain_db = 9.6\n", "gain_db is printed twice"),
    ("gain_db = 9.5\n", "no Vce readings for the biased state"),
])
def test_short_or_garbled_gain_log_fails(text, message):
    with pytest.raises(gain.GainError, match=message):
        gain_report(text)


def test_gain_without_a_prediction_at_the_corner_fails():
    with pytest.raises(gain.GainError, match="no combiner prediction for the fast_cold corner"):
        gain_report(gain_log(), "fast_cold")


def test_gain_command_reads_the_signoff_folder(tmp_path):
    (tmp_path / "run.log").write_text(gain_log())
    result = run_post("altbeam.checks.gain", tmp_path, netlist=CELL)
    assert result.returncode == 0, result.stderr
    assert "gain_over_prediction_db = 0.5" in result.stdout.splitlines()
    assert "vce_least_v = 1" in result.stdout.splitlines()


def test_gain_command_without_a_netlist_fails(tmp_path):
    (tmp_path / "run.log").write_text(gain_log())
    result = run_post("altbeam.checks.gain", tmp_path)
    assert result.returncode == 1
    assert "no netlist given and SIGNOFF_NETLIST is not set" in result.stderr


def test_stability_description_of_the_combiner():
    assert COMBINER["bench"] == "combiner_tb_stability"
    assert COMBINER["cells"] == ("combiner",)
    assert COMBINER["ports"] == ["tankp", "tankn", "outp", "outn"]
    assert COMBINER["pairs"] == [("tank", 0, 1), ("output", 2, 3)]
    assert COMBINER["common_mode"] is None
    assert COMBINER["scales"] == (1, 2)
    assert COMBINER["header"][:3] == ["frequency", "i(vtankp)", "i(vtankp)"]


def test_every_capacitor_of_the_combiner_takes_its_branch(sizes):
    text = (FOLDER / "netlists" / "combiner.spice").read_text()
    lines = stability.insert_branches(text, COMBINER["branches"]).splitlines()
    parameters = {line.split()[0]: line.split()[3] for line in lines if line.startswith("LXC")}
    assert parameters == {
        "LXC1": "{branch_scale*combiner_coupling_branch_l}", "LXC2": "{branch_scale*combiner_coupling_branch_l}",
        "LXC3": "{branch_scale*bypass_branch_l}", "LXC4": "{branch_scale*bypass_branch_l}",
        "LXC5": "{branch_scale*bypass_branch_l}", "LXC6": "{branch_scale*damper_branch_l}",
        "LXC7": "{branch_scale*combiner_load_branch_l}", "LXC8": "{branch_scale*combiner_load_branch_l}"}


def test_capacitor_on_a_net_without_a_branch_fails():
    text = CELL.read_text().replace("XC1 tankp base_p", "XC1 bottom_p base_p")
    with pytest.raises(stability.StabilityError, match="XC1 is a cap_cmim on bottom_p"):
        stability.insert_branches(text, COMBINER["branches"], "combiner_cell.spice")


def test_tank_and_output_modes_of_the_combiner():
    matrix = numpy.array([[400, -100, 0, 0], [-100, 300, 0, 0], [0, 0, 20000, 50], [0, 0, 50, 20000]],
                         dtype=complex)[numpy.newaxis] * 1e-6
    table = {name: value[0].real for name, value in stability.quantities(matrix, COMBINER).items()}
    assert table["tank differential mode"] == pytest.approx(225e-6)
    assert table["tank common mode"] == pytest.approx(500e-6)
    assert table["output differential mode"] == pytest.approx(9975e-6)
    assert table["output common mode"] == pytest.approx(40100e-6)


def coil(sizes, name):
    shape = sizes["combiner"][name]["spiral"]
    return spiral.Geometry(shape["width_um"], shape["space_um"], shape["diameter_um"], shape["turns"],
                           model=shape["model"])


@pytest.fixture(scope="module")
def tank_run(tmp_path_factory):
    return bench.run("combiner_tb_tank", "typical", FOLDER, [UNITS, SCHEMATIC], tmp_path_factory.mktemp("tank"))


@pytest.fixture(scope="module")
def gain_run(tmp_path_factory):
    return bench.run("combiner_tb_gain", "typical", FOLDER, [SCHEMATIC], tmp_path_factory.mktemp("gain"))


@pytest.fixture(scope="module")
def stability_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stability")
    stability.simulate(FOLDER / "benches" / "combiner_tb_stability.spice", bench.header("typical", kit.SHIFTER),
                       SCHEMATIC, folder, COMBINER)
    return folder


def test_tank_peak_against_the_node_capacitance_and_the_model(tank_run, sizes):
    # The node figure leaves out the spiral, whose own capacitance per side the model gives.
    geometry = coil(sizes, "tank")
    side = spiral.inductance(geometry) / 2
    capacitance = tank_run["node_capacitance_ff"] * 1e-15 + combiner.spiral_capacitance(geometry, sizes["f0_hz"])
    hand = 1 / (2 * math.pi * math.sqrt(side * capacitance))
    assert tank_run["tank_peak_hz"] == pytest.approx(hand, rel=0.03)


def test_gain_against_transconductance_times_load(gain_run, sizes):
    # gain by hand
    section = sizes["combiner"]
    omega = 2 * math.pi * sizes["f0_hz"]
    collector = gain_run["vcc_ma"] * 1e-3 / 2
    bare = collector / kit.thermal_voltage(TYPICAL["temp"])
    resistance = section["degeneration"]["resistance_ohm"] + devices.emitter_resistance(section["emitter_fingers"])
    transconductance = bare / (1 + bare * resistance)
    base = 1 / (1 / section["feed"]["resistance_ohm"] + 1j * omega * section["prediction"]["typical"]["input_capacitance_f"])
    share = abs(base / (base + 1 / (1j * omega * section["coupling"]["capacitance_f"])))
    geometry = coil(sizes, "load")
    loss = spiral.quality(geometry, sizes["f0_hz"], sizes["f0_hz"]) * omega * spiral.inductance(geometry) / 2
    load = 1 / (1 / section["load"]["collector_ohm"] + 1 / loss)
    side = sizes["port_ohm"] / 2
    divider = abs(side / (side + 1 / (1j * omega * section["load"]["capacitor"]["capacitance_f"])))
    hand = 20 * math.log10(share * transconductance * load * divider)
    assert gain_run["gain_db"] == pytest.approx(hand, abs=1.5)


def test_tank_inductance_in_the_stability_data(stability_run, sizes):
    # At 1 GHz the tank's differential mode is the spiral alone, whose skin branches raise it above the figure at f0.
    frequency, matrices = stability.admittances(stability_run, 1, COMBINER)
    assert frequency[0] == pytest.approx(1e9)
    mode = stability.quantities(matrices["biased"], COMBINER)["tank differential mode"][0]
    model = spiral.admittance(coil(sizes, "tank"), frequency[0], sizes["f0_hz"])
    hand = (model[0, 0] - model[0, 2] - model[2, 0] + model[2, 2]) / 4
    omega = 2 * math.pi * frequency[0]
    assert (1 / mode).imag / omega == pytest.approx((1 / hand).imag / omega, rel=0.05)


def test_tank_without_a_peak_in_the_sweep_fails(tmp_path):
    # The schematic units carry half the extracted node capacitance, which puts the peak above 30 GHz.
    with pytest.raises(spice.SpiceError, match="argument out of range for divide"):
        bench.run("combiner_tb_tank", "typical", FOLDER, [FOLDER / "netlists" / "vga_unit.spice", SCHEMATIC], tmp_path)


def test_plain_run_prints_the_post_figures():
    # Run at slow_hot because the main command's test runs this bench at typical in the same run folder.
    result = subprocess.run([sys.executable, "-m", "altbeam", "bench", "combiner_tb_gain", "--schematic", "--corner",
                             "slow_hot"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = {line.split()[3] for line in result.stdout.splitlines() if line.startswith("combiner_tb_gain slow_hot")}
    assert {"gain_db", "vce_largest_v", "vce_least_v", "gain_over_prediction_db"} <= names


def write_runs(folder, matrix, scale):
    """The data files that the stability bench would write for a combiner of this admittance at 1, 10 and 100 GHz."""
    for column, port in enumerate(COMBINER["ports"]):
        lines = [" ".join(COMBINER["header"])]
        for frequency in (1e9, 1e10, 1e11):
            currents = -matrix[:, column]
            lines.append(" ".join(f"{value:.9e}" for value in
                                  [frequency, *numpy.column_stack([currents.real, currents.imag]).ravel()]))
        (folder / f"stability_biased_{scale}_{port}.data").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("weak, conductance, inside", [(0, 1e-9, True), (0, -1e-9, False), (2, 1e-9, True),
                                                       (2, -1e-9, False)])
def test_stability_just_inside_and_past_the_rows(tmp_path, weak, conductance, inside):
    # weak port of each pair
    matrix = numpy.diag([500e-6, 400e-6, 300e-6, 200e-6]).astype(complex)
    matrix[weak, weak] = conductance
    for scale in (1, 2):
        write_runs(tmp_path, matrix, scale)
    results = stability.judge(tmp_path, COMBINER)
    for name in ("combiner_stability", "combiner_stability_double"):
        figure = row(name)["figure"].split(".")[1]
        value, where, _, _ = results[figure]
        assert holds(row(name), value * 1e6) == inside
        assert where == COMBINER["ports"][weak]


def test_stability_data_of_a_missing_port_fails(tmp_path):
    write_runs(tmp_path, numpy.diag([500e-6, 400e-6, 300e-6, 200e-6]).astype(complex), 1)
    (tmp_path / "stability_biased_1_outn.data").unlink()
    with pytest.raises(stability.StabilityError, match="stability_biased_1_outn.data: cannot read"):
        stability.judge(tmp_path, COMBINER)
