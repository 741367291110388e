import re
import shutil

import numpy
import pytest

from altbeam import bench, cli, kit
from altbeam.blocks import reference
from altbeam.checks import headroom, stability
from conftest import CASES, FOLDER, ROOT, holds, row

BIAS = stability.describe("bias")
DECK = FOLDER / "benches" / "bias_tb_stability.spice"
NETLIST = FOLDER / "netlists" / "bias.spice"
CONTROL = ROOT / "xschem" / "tb" / "bias_tb_op.ctl"
FREQUENCY = numpy.array([1e9, 1e10, 1e11, 3e11])
# stand-in bias and feed resistors
PASSIVE_OHM = {"i_tail1": 1000, "i_tail2": 1100, "i_tail3": 1200, "q_tail1": 1300, "q_tail2": 1400, "q_tail3": 1500,
               "combiner_tail": 1600, "combiner_cascode": 1700, "combiner_base": 1800, "unit_base": 1900, "core": 2000}
FEED_OHM = 4000
# made-up npn13G2 Vce
VCE = {"q1": 0.81, "q2": 0.79, "q3": 0.80, "q4": 0.80, "q5": 0.84, "q6": 0.62, "q7": 0.50, "q8": 0.78}


def write_point(folder, name, node, sense, admittance):
    """The data file that the bench writes for one driven port of this admittance at every frequency."""
    voltage = numpy.full(len(FREQUENCY), 0.4 + 0.3j)
    current = admittance * voltage
    lines = [f"frequency v({node}) v({node}) i({sense}) i({sense})"]
    for row_values in zip(FREQUENCY, voltage.real, voltage.imag, current.real, current.imag):
        lines.append(" ".join(f"{value:.10e}" for value in row_values))
    (folder / f"stability_biased_1_{name}.data").write_text("\n".join(lines) + "\n")


def write_runs(folder, conductances):
    for group in BIAS["driven"].values():
        for name, (node, sense) in group.items():
            value = conductances.get(name, 500e-6)
            admittance = numpy.full(len(FREQUENCY), value, dtype=complex) + 1j * 2 * numpy.pi * FREQUENCY * 1e-13
            write_point(folder, name, node, sense, admittance)


@pytest.mark.parametrize("low, high", [("i_tail2", "core"), ("core", "i_tail2")])
def test_least_port_wins_in_either_order(tmp_path, low, high):
    write_runs(tmp_path, {low: 120e-6, high: 130e-6})
    value, name, state, frequency = stability.judge_driven(tmp_path, BIAS)["least_conductance_us"]
    assert (value, name, state) == (pytest.approx(120e-6), low, "biased")


@pytest.mark.parametrize("point", [0, -1])
def test_least_frequency_wins_at_either_end(tmp_path, point):
    write_runs(tmp_path, {})
    admittance = numpy.full(len(FREQUENCY), 500e-6, dtype=complex)
    admittance[point] = 80e-6
    write_point(tmp_path, "feed", "unit_base", "vfeed", admittance)
    results = stability.judge_driven(tmp_path, BIAS)
    assert results["feed_conductance_us"] == (pytest.approx(80e-6), "feed", "biased", FREQUENCY[point])
    assert results["least_conductance_us"][0] == pytest.approx(500e-6)


@pytest.mark.parametrize("name, figure, port", [("bias_stability", "least_conductance_us", "unit_base"),
                                                 ("base_feed_stability", "feed_conductance_us", "feed")])
def test_just_below_zero_fails_the_row(tmp_path, name, figure, port):
    spec = row(name)
    for conductance, held in ((1e-9, True), (-1e-9, False)):
        write_runs(tmp_path, {port: conductance})
        value = stability.judge_driven(tmp_path, BIAS)[figure][0] * 1e6
        assert holds(spec, value) is held, conductance


def test_garbled_missing_and_dead_runs_fail(tmp_path):
    write_runs(tmp_path, {})
    target = tmp_path / "stability_biased_1_combiner_base.data"
    text = target.read_text()

    target.write_text(text.replace("frequency v(combiner_base)", "frequency v(combiner_tail)"))
    with pytest.raises(stability.StabilityError, match="the first line is not"):
        stability.judge_driven(tmp_path, BIAS)
    lines = text.splitlines()
    target.write_text("\n".join([*lines[:2], lines[2].replace("e", "x", 1), *lines[3:]]) + "\n")
    with pytest.raises(stability.StabilityError, match="unreadable row"):
        stability.judge_driven(tmp_path, BIAS)
    lines = text.splitlines()
    lines[2] = " ".join([lines[2].split()[0], "0", "0", "1e-3", "0"])
    target.write_text("\n".join(lines) + "\n")
    with pytest.raises(stability.StabilityError, match="combiner_base reads zero volts"):
        stability.judge_driven(tmp_path, BIAS)
    target.unlink()
    with pytest.raises(stability.StabilityError, match="cannot read the data file"):
        stability.judge_driven(tmp_path, BIAS)


def test_group_without_ports_fails():
    with pytest.raises(stability.StabilityError, match="drives no port in feed_conductance"):
        stability.complete("bias", {"bench": "bias_tb_stability", "states": ("biased",),
                                    "driven": {"least_conductance": {"core": ("core", "vcore")}, "feed_conductance": {}}})


def test_ports_are_the_cells_own():
    template = (ROOT / "altbeam" / "templates" / "bias.spice.j2").read_text()
    ports = re.search(r"^\.subckt bias (.*)$", template, re.MULTILINE).group(1).split()
    driven = BIAS["driven"]["least_conductance"]
    assert sorted(driven) == sorted(port for port in ports if port not in ("vcc", "vss"))
    assert all(driven[port] == (port, f"v{port}") for port in driven)


def test_subcircuits_that_signoff_supplies(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT Bias vcc vss\nR1 vcc vss 1k\n.ends\n.subckt base_feed bias inp inn vss\n.ends\n")
    assert stability.defined(netlist) == {"bias", "base_feed"}
    with pytest.raises(stability.StabilityError, match="cannot read the cell netlist"):
        stability.defined(tmp_path / "absent.spice")


@pytest.fixture(scope="module")
def passive(tmp_path_factory):
    """One run of the bench under a stand-in of signoff, on resistors in place of every cell."""
    assert DECK.is_file(), f"{DECK} is missing; run make benches"
    folder = tmp_path_factory.mktemp("passive")
    header = folder / "header.spice"
    header.write_text("\n".join(bench.header("typical", kit.SHIFTER)) + "\n")
    shutil.copy(kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder, header


def test_passive_cells_read_their_resistors(passive, monkeypatch, capsys):
    folder, header = passive
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "stability_bias_passive.spice"))
    assert stability.main(["--cell", "bias"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "least_conductance_us = 500" in printed
    assert "least_conductance_us lies at core, biased state, 1 GHz" in printed
    assert "feed_conductance_us = 250" in printed

    # own resistors and single cells
    for name, resistance in PASSIVE_OHM.items():
        _, admittance = stability.driving_point(folder / f"stability_biased_1_{name}.data", name, f"v{name}")
        assert admittance.real == pytest.approx(numpy.full(len(admittance), 1 / resistance), rel=1e-3), name
    gathered = (folder / "cells.spice").read_text().lower()
    assert gathered.count(".subckt bias ") == 1
    assert gathered.count(".subckt base_feed ") == 1


def log(values):
    return "".join(f"vce_{device}_op_v = {value}\n" for device, value in values.items())


def test_control_script_reads_every_bipolar():
    devices = headroom.devices(NETLIST.read_text(), "bias", str(NETLIST))
    readings = re.findall(r'^echo "(vce_\w+) = ', CONTROL.read_text(), re.MULTILINE)
    assert sorted(readings) == sorted(f"vce_{device}_op_v" for device in devices)
    assert sorted(devices) == sorted(reference.BIPOLARS)


@pytest.mark.parametrize("high, low", [("q5", "q6"), ("q6", "q5")])
def test_largest_vce_in_either_order(high, low):
    values = dict(VCE, **{high: 1.10, low: 1.05})
    report = headroom.lines(log(values), NETLIST.read_text(), "bias")
    assert report[0] == "vce_largest_v = 1.1"
    assert report[1].startswith(f"largest Vce at {high} in the operating point state")
    assert report[2] == "vce_least_v = 0.5"


def test_just_past_the_vce_row():
    spec = row("bias_vce_largest")
    for value, held in ((1.2999, True), (1.3001, False)):
        report = headroom.lines(log(dict(VCE, q5=value)), NETLIST.read_text(), "bias")
        assert holds(spec, float(report[0].split(" = ")[1])) is held


@pytest.mark.parametrize("text, message", [
    (log({device: value for device, value in VCE.items() if device != "q7"}), "has no Vce for q7"),
    (log(VCE).replace("vce_q3_op_v = 0.8", "vce_q3_op_v = 0.8.1"), "unreadable value '0.8.1' for vce_q3_op_v"),
    ("", "no Vce readings for the operating point state"),
])
def test_bad_operating_point_log_fails(text, message):
    with pytest.raises(headroom.HeadroomError, match=message):
        headroom.lines(text, NETLIST.read_text(), "bias")


def test_plain_run_reads_the_schematic_netlist(tmp_path):
    lines = cli.headroom_post("bias", log(VCE), "log", "typical", {}, FOLDER)
    assert lines[0] == "vce_largest_v = 0.84"


@pytest.fixture(scope="module")
def schematic_typical(tmp_path_factory):
    """One run of the bench at typical on the schematic netlists."""
    folder = tmp_path_factory.mktemp("typical")
    return folder, stability.measure(BIAS, FOLDER, folder, "typical", True)


def test_cascode_output_reads_its_divider(schematic_typical, sizes):
    # divider node at 1 GHz
    folder, _ = schematic_typical
    frequency, admittance = stability.driving_point(folder / "stability_biased_1_combiner_cascode.data",
                                                    "combiner_cascode", "vcombiner_cascode")
    resistors = sizes["reference"]["resistors"]
    hand = 1 / resistors["cascode_top"]["resistance_ohm"] + 1 / resistors["cascode_bottom"]["resistance_ohm"]
    assert frequency[0] == pytest.approx(1e9)
    assert admittance[0].real == pytest.approx(hand, rel=0.01)


def test_schematic_figures_hold_their_rows(schematic_typical):
    _, results = schematic_typical
    for name, figure in (("bias_stability", "least_conductance_us"), ("base_feed_stability", "feed_conductance_us")):
        assert holds(row(name), results[figure][0] * 1e6), name
