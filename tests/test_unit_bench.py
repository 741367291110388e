import json
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from altbeam import bench, design, devices, kit, netlist
from altbeam.blocks import unit_cell
from altbeam.checks import headroom, recorded
from conftest import CONFIG, FOLDER, ROOT, SIZES, holds, planted, row

PARAMS = FOLDER / "bench_params.spice"
CELL = FOLDER / "netlists" / "vga_unit.spice"
EXTRACTED = FOLDER / "extracted" / "vga_unit.spice"
TYPICAL = kit.corner("typical", kit.SHIFTER)
KIT_KLAYOUT = kit.pdk_root() / "libs.tech" / "klayout"
RECORDED_ROWS = ("unit_gm_recorded", "unit_output_conductance_recorded")


def bench_param(name):
    match = re.search(rf"^\.param {name}=(\S+)$", PARAMS.read_text(), re.MULTILINE)
    assert match, f"{PARAMS} has no parameter {name}"
    return float(match.group(1))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return bench.run("vga_unit_tb_states", "typical", FOLDER, [CELL], tmp_path_factory.mktemp("unit"))


def test_transconductance_against_degenerated_hand_value(typical, sizes):
    collector = typical["collector_ma"] * 1e-3
    resistance = devices.emitter_resistance(sizes["unit"]["emitter_fingers"])
    _, hand = unit_cell.hand_transconductance(collector, TYPICAL["temp"], resistance)
    assert typical["gm_pos_ms"] * 1e-3 == pytest.approx(hand, rel=0.2)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses.md: one finger's 28.5 ohm emitter resistance")
def test_transconductance_against_ic_over_vt(typical):
    collector = typical["collector_ma"] * 1e-3
    hand = collector / kit.thermal_voltage(TYPICAL["temp"])
    assert typical["gm_pos_ms"] * 1e-3 == pytest.approx(hand, rel=0.2)


def test_headroom_against_hand_values(typical, sizes):
    vcc = TYPICAL["vdd"]
    select_on = vcc - bench_param("select_on_drop")
    vbe = typical["vbe_replica_v"]
    cascode = vcc - (select_on - vbe)
    pair = select_on - vbe - bench_param("unit_tail_vds")
    # an on signal cascode also drops its collector current across its output stopper
    drop = typical["collector_ma"] * 1e-3 * sizes["unit"]["output_stopper"]["resistance_ohm"]
    on = {"pos": ("q3", "q4"), "neg": ("q5", "q6"), "dump": ()}
    for state in unit_cell.HEADROOM["vga_unit"]:
        for device in headroom.devices(CELL.read_text(), "vga_unit"):
            hand = pair if device in ("q1", "q2") else cascode - (drop if device in on[state] else 0)
            assert typical[f"vce_{device}_{state}_v"] == pytest.approx(hand, abs=0.01), f"{device} {state}"


def test_clean_cell_holds_its_rows(typical):
    for name in ("unit_transconductance", "unit_negative_state", "unit_dump_rejection"):
        spec = row(name)
        figure = spec["figure"].split(".")[1]
        assert holds(spec, typical[figure]), f"{figure} = {typical[figure]}"


def test_output_admittance_as_the_sizing_measures_it(typical, sizes):
    output = sizes["unit"]["ac"]["output"]
    assert typical["output_conductance_us"] == pytest.approx(output["conductance_s"] * 1e6, rel=0.01)
    assert typical["output_capacitance_ff"] == pytest.approx(output["capacitance_f"] * 1e15, rel=0.01)
    assert typical["gm_pos_ms"] == pytest.approx(sizes["unit"]["ac"]["gm_s"] * 1e3, rel=1e-4)


def test_swapped_negative_sign_fails_its_row(tmp_path, sizes):
    cell = planted(tmp_path, "vga_unit_negative_swapped.patch", sizes)
    figures = bench.run("vga_unit_tb_states", "typical", FOLDER, [cell], tmp_path / "runs")
    assert figures["negative_ratio"] == pytest.approx(-1.0, abs=0.05)
    assert not holds(row("unit_negative_state"), figures["negative_ratio"])
    assert holds(row("unit_transconductance"), figures["gm_pos_ms"])


def test_headroom_rows_follow_the_card_and_the_swing_budget(sizes):
    budget = design.load(ROOT / "designs" / "k24.toml")["unit"]
    ceiling = devices.card_vce_max() - budget["output_swing_v"]
    floor = budget["trough_vce_v"] + budget["output_swing_v"]
    for name in ("unit_vce_largest", "unit_vce_largest_crossings"):
        assert row(name)["max"] == pytest.approx(ceiling)
    for name in ("unit_vce_least", "unit_vce_least_crossings"):
        assert row(name)["min"] == pytest.approx(floor)
    assert sizes["unit"]["headroom"]["ceiling_v"] == pytest.approx(ceiling)
    assert sizes["unit"]["headroom"]["floor_v"] == pytest.approx(floor)


def extracted_copy(folder, patch):
    """vga_unit drawn and netlisted from a copy of the package with a fault patch applied, and extracted by
    signoff in that copy."""
    shutil.copytree(ROOT / "altbeam", folder / "altbeam", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(ROOT / "tests" / "faults" / patch)], check=True)
    sizes = json.loads(SIZES.read_text())
    (folder / "vga_unit.spice").write_text(netlist.render("vga_unit", sizes, folder / "altbeam" / "templates"))
    draw = subprocess.run(["klayout", "-zz", "-r", str(folder / "altbeam" / "layout" / "vga_unit.py"),
                           "-rd", f"sizes={SIZES}", "-rd", f"output={folder / 'vga_unit.gds'}"],
                          env=os.environ | {"KLAYOUT_PATH": str(KIT_KLAYOUT)}, capture_output=True, text=True)
    assert draw.returncode == 0, draw.stderr

    # signoff's extraction of the cell
    cell = next(cell for cell in tomllib.loads(CONFIG.read_text())["cell"] if cell["name"] == "vga_unit")
    (folder / "signoff.toml").write_text(
        f'include = "{ROOT / "signoff" / "phase_shifter.limits.toml"}"\nname = "planted"\n\n[[cell]]\n'
        f'name = "vga_unit"\nlayout = "vga_unit.gds"\nschematic = "vga_unit.spice"\nports = "{cell["ports"]}"\n'
        f'parasitics = "{cell["parasitics"]}"\n')
    run = subprocess.run(["signoff", "extract", "signoff.toml", "vga_unit"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    extracted = folder / "build" / "extracted" / "vga_unit.spice"
    assert extracted.is_file(), run.stdout
    return extracted


def corner_figures(cell, folder, sizes):
    """The states bench and its recorded ratios at each corner of the AC runs."""
    found = {}
    for corner in unit_cell.AC_CORNERS:
        work = folder / corner
        figures = bench.run("vga_unit_tb_states", corner, FOLDER, [cell], work)
        report = recorded.lines((work / "vga_unit_tb_states.log").read_text(), sizes, "vga_unit", corner)
        figures.update((name, float(value)) for name, _, value in (line.partition(" = ") for line in report))
        found[corner] = figures
    return found


def failing(found, name):
    spec = row(name)
    figure = spec["figure"].split(".")[1]
    return [corner for corner, figures in found.items() if not holds(spec, figures[figure])]


def test_extracted_cell_holds_the_recorded_rows(tmp_path, sizes):
    found = corner_figures(EXTRACTED, tmp_path, sizes)
    for name in RECORDED_ROWS:
        assert failing(found, name) == [], found


# The extraction's output conductance is 1.5 to 1.8 times the schematic's, so only an extracted copy tests the
# bounds. Each fault goes into the layout script and the template, so that the copy passes signoff's match.
def test_doubled_output_stopper_fails_its_row(tmp_path, sizes):
    found = corner_figures(extracted_copy(tmp_path, "vga_unit_output_stopper_doubled.patch"), tmp_path, sizes)
    assert failing(found, "unit_output_conductance_recorded"), found
    assert failing(found, "unit_gm_recorded") == []


def test_doubled_tail_length_fails_its_row(tmp_path, sizes):
    found = corner_figures(extracted_copy(tmp_path, "vga_unit_tail_doubled.patch"), tmp_path, sizes)
    assert failing(found, "unit_gm_recorded"), found
    assert failing(found, "unit_output_conductance_recorded") == []
    assert failing(found, "unit_transconductance") == []
