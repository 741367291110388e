import shutil
import subprocess
import tomllib

import pytest

from altbeam import bench, kit, netlist, unit_cell
from conftest import ROOT

CONFIG = ROOT / "signoff" / "phase_shifter.toml"


def row(figure):
    rows = [spec for spec in tomllib.loads(CONFIG.read_text())["spec"] if spec["figure"] == figure]
    assert len(rows) == 1, f"{CONFIG} has {len(rows)} rows on {figure}"
    return rows[0]


def holds(spec, value):
    return spec.get("min", value) <= value <= spec.get("max", value)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return bench.run("vga_unit_tb_states", "typical", tmp_path_factory.mktemp("unit"))


def test_transconductance_against_degenerated_hand_value(typical, sizes):
    collector = typical["collector_ma"] * 1e-3
    resistance = unit_cell.emitter_resistance(sizes["unit"]["emitter_fingers"])
    _, hand = unit_cell.hand_transconductance(collector, kit.corner("typical")["temp"], resistance)
    assert typical["gm_pos_ms"] * 1e-3 == pytest.approx(hand, rel=0.2)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses.md: one finger's 28.5 ohm emitter resistance")
def test_transconductance_against_ic_over_vt(typical):
    collector = typical["collector_ma"] * 1e-3
    hand = collector / kit.thermal_voltage(kit.corner("typical")["temp"])
    assert typical["gm_pos_ms"] * 1e-3 == pytest.approx(hand, rel=0.2)


def test_clean_cell_holds_its_rows(typical):
    for figure in ("gm_pos_ms", "negative_ratio", "dump_rejection_db"):
        assert holds(row(f"unit.{figure}"), typical[figure]), f"{figure} = {typical[figure]}"


def test_swapped_negative_sign_fails_its_row(tmp_path, sizes):
    templates = tmp_path / "altbeam" / "templates"
    shutil.copytree(ROOT / "altbeam" / "templates", templates)
    patch = ROOT / "tests" / "faults" / "vga_unit_negative_swapped.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    planted = tmp_path / "vga_unit.spice"
    planted.write_text(netlist.render("vga_unit", sizes, templates))

    figures = bench.run("vga_unit_tb_states", "typical", tmp_path / "runs", cells=[planted])
    assert figures["negative_ratio"] == pytest.approx(-1.0, abs=0.05)
    assert not holds(row("unit.negative_ratio"), figures["negative_ratio"])
    assert holds(row("unit.gm_pos_ms"), figures["gm_pos_ms"])
