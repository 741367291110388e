import shutil
import subprocess
import sys

import numpy
import pytest

from altbeam import bench, kit, spice
from altbeam.blocks import vga
from altbeam.checks import stability
from conftest import CASES, FOLDER, ROOT, planted

DECK = FOLDER / "benches" / "vga_unit_tb_stability.spice"
CELL = FOLDER / "netlists" / "vga_unit.spice"
UNIT = stability.describe("vga_unit")
VGA = stability.describe("vga")
DECODER = stability.describe("decoder")
COMMON_FIGURES = [f"input_own_{figure}" for figure in stability.COMMON_FIGURES.values()]
FREQUENCY = numpy.array([1e9, 1e10, 1e11])


def run(header, cell, folder):
    stability.simulate(DECK, header, cell, folder, UNIT)
    return stability.judge(folder, UNIT)


def diagonal(*conductances):
    return numpy.diag(conductances).astype(complex)


def spread(matrix):
    return numpy.repeat(matrix[numpy.newaxis], len(FREQUENCY), axis=0)


def write_runs(folder, matrix, scale=1, description=UNIT):
    """The data files that the bench would write for a cell of this admittance at every frequency."""
    for state in description["states"]:
        for column, port in enumerate(description["ports"]):
            lines = [" ".join(description["header"])]
            for frequency in FREQUENCY:
                currents = -matrix[:, column]
                lines.append(" ".join(f"{value:.8e}" for value in [frequency, *numpy.column_stack([currents.real, currents.imag]).ravel()]))
            (folder / f"stability_{state}_{scale}_{port}.data").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("first", [True, False])
def test_least_wins_wherever_it_lies(first):
    low = spread(diagonal(50e-6, 60e-6, 70e-6, 80e-6))
    high = spread(diagonal(90e-6, 90e-6, 90e-6, 90e-6))
    point = 0 if first else -1
    low[point, 3, 3] = -20e-6
    matrices = {"positive": low, "negative": high} if first else {"positive": high, "negative": low}
    value, name, state, frequency = stability.least(FREQUENCY, matrices, UNIT)
    assert value == pytest.approx(-20e-6)
    assert name == "outn"
    assert state == ("positive" if first else "negative")
    assert frequency == FREQUENCY[point]


def test_modes_against_hand_matrix():
    # the input pair is cross-coupled: positive on each base, negative between them
    matrix = numpy.array([
        [100, 150, 0, 0],
        [150, 100, 0, 0],
        [0, 0, 200, -50],
        [0, 0, -30, 100],
    ], dtype=complex) * 1e-6
    table = {name: value[0].real for name, value in stability.quantities(spread(matrix), UNIT).items()}
    assert table["inp"] == pytest.approx(100e-6) and table["inn"] == pytest.approx(100e-6)
    assert table["input differential mode"] == pytest.approx(-25e-6)
    assert table["input common mode"] == pytest.approx(500e-6)
    assert table["output differential mode"] == pytest.approx(95e-6)
    assert table["output common mode"] == pytest.approx(220e-6)
    value, name, _, _ = stability.least(FREQUENCY, {"positive": spread(matrix)}, UNIT)
    assert (value, name) == (pytest.approx(-25e-6), "input differential mode")
    value, name, _, _ = stability.least(FREQUENCY, {"positive": spread(matrix)}, UNIT, ["inp", "output common mode"])
    assert (value, name) == (pytest.approx(100e-6), "inp")
    with pytest.raises(stability.StabilityError, match="no admittance named input mode"):
        stability.least(FREQUENCY, {"positive": spread(matrix)}, UNIT, ["input mode"])


def test_branches_on_pieces_and_continued_lines():
    lines = stability.insert_branches((CASES / "stability_cell_pieces.spice").read_text(), UNIT["branches"]).splitlines()
    assert "LXC1 sel_pos__1 XC1_branch {branch_scale*bypass_branch_l}" in lines
    assert "XC1 XC1_branch vss cap_cmim w=17.2u l=17.2u m=1" in lines
    assert "LXC5 damp_neg__2 XC5_branch {branch_scale*damper_branch_l}" in lines
    assert "LXC4 tail_bias__label3xt0 XC4_branch {branch_scale*tail_branch_l}" in lines
    assert "C1 sel_pos__1 vss 1.5f" in lines
    assert not any(line.startswith("+") for line in lines)


@pytest.mark.parametrize("case, message", [
    ("stability_cell_unknown_net.spice", "XC8 is a cap_cmim on tail"),
    ("stability_cell_no_cap.spice", "no cap_cmim instance"),
])
def test_cell_without_known_branches_fails(case, message):
    with pytest.raises(stability.StabilityError, match=message):
        stability.insert_branches((CASES / case).read_text(), UNIT["branches"], case)


def test_data_round_trip_then_garbled_and_missing_fail(tmp_path):
    matrix = diagonal(10e-6, 20e-6, 30e-6, 40e-6)
    write_runs(tmp_path, matrix)
    frequency, matrices = stability.admittances(tmp_path, 1, UNIT)
    assert numpy.allclose(matrices["dump"][1], matrix)

    target = tmp_path / "stability_negative_1_outp.data"
    shutil.copy(CASES / "stability_garbled.data", target)
    with pytest.raises(stability.StabilityError, match="stability_negative_1_outp.data"):
        stability.admittances(tmp_path, 1, UNIT)
    target.unlink()
    with pytest.raises(stability.StabilityError, match="cannot read"):
        stability.admittances(tmp_path, 1, UNIT)


def test_passive_cell_reads_its_hand_conductances(tmp_path):
    assert DECK.is_file(), f"{DECK} is missing; run make benches"
    results = run(bench.header("typical", kit.SHIFTER), CASES / "stability_cell_passive.spice", tmp_path)

    # a floating source across the inputs sees the two 4 kohm in series
    for figure in stability.FIGURES.values():
        value, name, _, _ = results[figure]
        assert value == pytest.approx(125e-6, rel=0.01)
        assert name == "input differential mode"
    # both bases driven together see the two 4 kohm in parallel
    for figure in COMMON_FIGURES:
        value, name, _, _ = results[figure]
        assert value == pytest.approx(500e-6, rel=0.01)
        assert name == "input common mode"
    _, matrices = stability.admittances(tmp_path, 2, UNIT)
    for index, resistance in enumerate((4e3, 4e3, 2e3, 3e3)):
        conductance = matrices["dump"][:, index, index].real
        assert conductance == pytest.approx(numpy.full_like(conductance, 1 / resistance), rel=0.01)


def test_input_admittance_against_the_sizing_run(tmp_path, sizes):
    # a second simulation of the sizing's per-base admittance: the differential mode is half of it, the
    # common mode twice it, and the grid point nearest f0 lies within 1% of it
    run(bench.header("typical", kit.SHIFTER), CELL, tmp_path)
    frequency, matrices = stability.admittances(tmp_path, 1, UNIT)
    index = int(numpy.argmin(abs(frequency - sizes["f0_hz"])))
    table = stability.quantities(matrices["positive"], UNIT)
    omega = 2 * numpy.pi * frequency[index]
    for mode, scale, drive in (("input differential mode", 2, "differential"), ("input common mode", 0.5, "common_mode")):
        admittance = table[mode][index] * scale
        recorded = sizes["unit"]["ac"]["input"][drive]
        assert admittance.imag / omega == pytest.approx(recorded["capacitance_f"], rel=0.05, abs=0), mode
        assert admittance.real == pytest.approx(recorded["conductance_s"], rel=0.1), mode


def test_cell_without_dampers_fails_at_twice_the_inductance(tmp_path, sizes):
    cell = planted(tmp_path, "vga_unit_dampers_removed.patch", sizes)
    header = bench.header("fast_cold", kit.SHIFTER)
    clean = run(header, CELL, tmp_path / "clean")
    faulty = run(header, cell, tmp_path / "planted")
    assert clean["least_conductance_double_us"][0] >= 0
    assert faulty["least_conductance_double_us"][0] < 0
    assert faulty["least_conductance_double_us"][1] == "output common mode"


def test_command_without_its_bench_writes_nothing(tmp_path):
    missing = tmp_path / "benches" / "vga_unit_tb_stability.spice"
    with pytest.raises(stability.StabilityError, match="no such bench"):
        stability.simulate(missing, [], CELL, tmp_path / "work", UNIT)
    assert not (tmp_path / "work").exists()
    with pytest.raises(stability.StabilityError, match="cannot read the cell netlist"):
        stability.simulate(DECK, [], tmp_path / "absent.spice", tmp_path / "work", UNIT)
    assert not (tmp_path / "work").exists()


def test_command_for_a_design_that_was_not_built_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "altbeam.checks.stability", "--cell", "vga_unit", "--design",
                             "nokit"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such bench" in result.stderr
    assert not (ROOT / "build" / "nokit").exists()


def test_vga_bench_sets_the_thermometer_code(tmp_path, sizes):
    # Each stand-in unit loads outp, outn and inp with 100 uS per volt on its sel_pos, sel_neg and sel_dump.
    cell = stability.gather([CASES / "stability_vga_unit_selects.spice", FOLDER / "netlists" / "vga.spice"], tmp_path)
    deck = FOLDER / "benches" / "vga_tb_stability.spice"
    stability.simulate(deck, bench.header("typical", kit.SHIFTER), cell, tmp_path, VGA)
    _, matrices = stability.admittances(tmp_path, 1, VGA)
    on, off = sizes["unit"]["select"]["on_v"]["typical"], sizes["unit"]["select"]["off_v"]
    for weight, state in zip(vga.WEIGHTS, VGA["states"]):
        states = vga.unit_states(weight)
        table = stability.quantities(matrices[state], VGA)
        for port, select in (("outp", "pos"), ("outn", "neg"), ("inp", "dump")):
            expected = sum(100e-6 * (on if unit == select else off) for unit in states)
            assert table[port][0].real == pytest.approx(expected, rel=1e-3), (state, port)


def test_vga_bench_holds_the_loop_voltages(tmp_path, sizes):
    # Each stand-in unit reads its tail gate at inp and its base at outp, 100 uS per volt.
    cell = stability.gather([CASES / "stability_vga_unit_bias.spice", FOLDER / "netlists" / "vga.spice"], tmp_path)
    deck = FOLDER / "benches" / "vga_tb_stability.spice"
    header = bench.header("typical", kit.SHIFTER)
    base, gate = spice.need(stability.simulate(deck, header, cell, tmp_path, VGA), ["base", "gate"], deck)

    # conductances read the held voltages
    _, matrices = stability.admittances(tmp_path, 1, VGA)
    for state in VGA["states"]:
        table = stability.quantities(matrices[state], VGA)
        assert table["inp"][0].real == pytest.approx(3e-4 * gate, rel=2e-5), state
        assert table["outp"][0].real == pytest.approx(3e-4 * base, rel=2e-5), state

    # rerun the reference leg
    tail = sizes["unit"]["tail"]
    leg = [
        "* reference leg at the servo gate", *header,
        f"XMleg drain gate 0 0 sg13_lv_nmos w={tail['width_um']}u l={tail['length_um']}u ng={tail['fingers']} m=1",
        f"Vdrain drain 0 {tail['vds_v']}",
        f"Vgate gate 0 {gate!r}",
        ".control", "op", "let leg_current = -i(vdrain)", "print leg_current", ".endc", ".end",
    ]
    current, = spice.need(spice.run("\n".join(leg) + "\n", tmp_path / "leg"), ["leg_current"], "reference leg")
    assert current == pytest.approx(sizes["unit"]["tail_current_a"], rel=1e-3)


def test_decoder_bench_reads_passive_ports(tmp_path):
    cell = CASES / "stability_decoder_passive.spice"
    deck = FOLDER / "benches" / "decoder_tb_stability.spice"
    stability.simulate(deck, bench.header("typical", kit.SHIFTER), cell, tmp_path, DECODER)
    results = stability.judge(tmp_path, DECODER)
    assert list(results) == ["least_conductance_us"]
    _, matrices = stability.admittances(tmp_path, 1, DECODER)
    for state in DECODER["states"]:
        for index, port in enumerate(DECODER["ports"]):
            conductance = matrices[state][:, index, index].real
            assert conductance == pytest.approx(numpy.full_like(conductance, 1 / (1000 + 100 * index)), rel=0.01), port
    value, name, _, _ = results["least_conductance_us"]
    assert (value, name) == (pytest.approx(1 / 3100, rel=0.01), "q_sel_dump3")


def test_stability_codes_set_every_input_and_select_both_ways():
    for bit in range(4):
        assert {code >> bit & 1 for code in vga.STABILITY_CODES} == {0, 1}, f"code{bit}"
    for line in vga.select_lines():
        assert {vga.selects(code)[line] for code in vga.STABILITY_CODES} == {0, 1}, line
    assert DECODER["states"] == tuple(f"code{code}" for code in vga.STABILITY_CODES)


def test_decoder_needs_no_second_scale_but_its_first(tmp_path):
    matrix = numpy.diag(numpy.linspace(10e-6, 20e-6, len(DECODER["ports"]))).astype(complex)
    matrix[5, 5] = -1e-12
    write_runs(tmp_path, matrix, description=DECODER)
    value, name, _, _ = stability.judge(tmp_path, DECODER)["least_conductance_us"]
    assert (value, name) == (pytest.approx(-1e-12), DECODER["ports"][5])
    (tmp_path / "stability_code8_1_i_sel_neg2.data").unlink()
    with pytest.raises(stability.StabilityError, match="stability_code8_1_i_sel_neg2.data: cannot read"):
        stability.judge(tmp_path, DECODER)


def test_unknown_branch_scale_fails(monkeypatch):
    monkeypatch.setitem(vga.STABILITY["decoder"], "scales", (3,))
    with pytest.raises(stability.StabilityError, match="asks for branch scales"):
        stability.describe("decoder")


def test_gathered_netlists_keep_their_order_and_need_every_file(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text("* first")
    second.write_text("* second\n")
    assert stability.gather([second, first], tmp_path / "run").read_text() == "* second\n* first\n"
    with pytest.raises(stability.StabilityError, match="absent.spice: cannot read the cell netlist"):
        stability.gather([first, tmp_path / "absent.spice"], tmp_path / "run")


def test_branches_only_in_the_named_cells():
    text = (CASES / "stability_qaf_and_unit.spice").read_text()
    lines = stability.insert_branches(text, UNIT["branches"], "case", ("vga_unit",)).splitlines()
    assert "XC1 ip inp cap_cmim w=14.09u l=14.09u m=1" in lines
    assert "LXC1 sel_pos XC1_branch {branch_scale*bypass_branch_l}" in lines
    assert sum(line.startswith("LXC1 ") for line in lines) == 1
    with pytest.raises(stability.StabilityError, match="XC1 is a cap_cmim on ip"):
        stability.insert_branches(text, UNIT["branches"], "case")
    with pytest.raises(stability.StabilityError, match="no cap_cmim instance in decoder"):
        stability.insert_branches(text, UNIT["branches"], "case", ("decoder",))


@pytest.mark.parametrize("missing", ["input_common_mode_us", "input_common_mode_double_us_ghz"])
def test_printed_figure_missing_fails(missing):
    source = complete_source()
    figures = {name: 1.0 for figure in source["printed"] for name in (figure, f"{figure}_ghz")}
    results = stability.printed(figures, source, "deck")
    assert results["input_common_mode_us"] == (1e-6, "whole input common mode", "positive", 1e9)
    del figures[missing]
    with pytest.raises(stability.StabilityError, match=f"printed no {missing}"):
        stability.printed(figures, source, "deck")


def complete_source():
    return stability.complete("vga_unit", UNIT["source"])


def test_whole_common_mode_against_the_bases_and_feeds(tmp_path, sizes):
    # Stand-in units of 2 kohm from each base to vss, read at 1 GHz alone. There the spirals tie the Q bases to
    # the inputs, and the I bases reach them through the two R_I in parallel, while the capacitors are open.
    deck = tmp_path / "vga_unit_tb_common_mode.spice"
    text = (FOLDER / "benches" / "vga_unit_tb_common_mode.spice").read_text()
    assert text.count("ac dec 40 1g 300g") == 2
    deck.write_text(text.replace("ac dec 40 1g 300g", "ac lin 1 1g 1g"))
    cells = [FOLDER / "netlists" / "qaf.spice", CASES / "vga_unit_loss.spice"]
    figures = spice.run(bench.compose(deck, bench.header("typical", kit.SHIFTER), cells), tmp_path, "whole")
    bases = 6 / 2000
    inputs = 2 / sizes["feeds"]["resistance_ohm"]["typical"]
    series = sizes["qaf"]["resistor_i"]["resistance_ohm"] / 2
    hand = {"i": bases + 1 / (series + 1 / (inputs + bases)), "q": bases + inputs + 1 / (series + 1 / bases)}
    for node, value in hand.items():
        assert figures[f"{node}_common_mode_us"] == pytest.approx(value * 1e6, rel=0.02), node
    assert figures["input_common_mode_us"] == min(figures["i_common_mode_us"], figures["q_common_mode_us"])


@pytest.mark.parametrize("i_ohm, q_ohm", [(1000.0, 4000.0), (4000.0, 1000.0)])
def test_whole_common_mode_takes_the_lesser_node_in_either_order(tmp_path, i_ohm, q_ohm):
    # bench control script on resistors
    control = (ROOT / "xschem" / "tb" / "vga_unit_tb_common_mode.ctl").read_text()
    sources = "\n".join(f"I{node} 0 {node} dc 0 ac {{ac_{node}}}" for node in ("inp", "inn", "ip", "in", "qp", "qn"))
    deck = "\n".join([
        "whole common mode on resistors",
        ".param branch_scale=1 ac_inp=0 ac_inn=0 ac_ip=0 ac_in=0 ac_qp=0 ac_qn=0",
        sources,
        "Rinp inp 0 1k", "Rinn inn 0 1k",
        f"Rip ip 0 {i_ohm}", f"Rin in 0 {i_ohm}", f"Rqp qp 0 {q_ohm}", f"Rqn qn 0 {q_ohm}",
        control, ".end", ""])
    figures = spice.run(deck, tmp_path, "lesser")
    # pair bases in parallel
    lesser = 2 / max(i_ohm, q_ohm) * 1e6
    assert figures["input_common_mode_us"] == pytest.approx(lesser, rel=1e-4)
    assert figures["input_common_mode_double_us"] == pytest.approx(lesser, rel=1e-4)
