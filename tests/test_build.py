import hashlib
import json
import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, FOLDER, ROOT, SIZES

SECOND = CASES / "k24_second.toml"


def digest(folder):
    files = sorted(path for path in folder.rglob("*") if path.is_file())
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest() for path in files}


def without_paths(sizes):
    # fields of the renamed copy
    sizes = dict(sizes)
    sizes.pop("design")
    sizes["runs"] = [{key: value for key, value in run.items() if key != "deck"} for run in sizes["runs"]]
    return sizes


def test_second_design_is_the_first_under_another_name():
    first = (ROOT / "designs" / "k24.toml").read_text()
    assert SECOND.read_text() == first.replace('name = "k24"', 'name = "k24_second"', 1)


def test_second_design_sizes_beside_the_first(sizes):
    folder = ROOT / "build" / "k24_second"
    shutil.rmtree(folder, ignore_errors=True)
    result = subprocess.run(["make", "-s", f"DESIGN_FILE={SECOND.relative_to(ROOT)}", "size"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    second = json.loads((folder / "sizes.json").read_text())
    assert second["design"] == "k24_second"
    assert all(run["deck"].startswith("build/k24_second/runs/") for run in second["runs"])
    assert without_paths(second) == without_paths(sizes)
    for cell in ("vga_unit", "qaf"):
        assert (folder / "netlists" / f"{cell}.spice").read_text() == (FOLDER / "netlists" / f"{cell}.spice").read_text()
    assert f"design {second['design']}" in (folder / "bench_params.spice").read_text()
    assert SIZES.is_file()

    # nothing left to size
    again = subprocess.run(["make", "-n", f"DESIGN_FILE={SECOND.relative_to(ROOT)}", "size"], cwd=ROOT,
                           capture_output=True, text=True)
    assert again.returncode == 0, again.stderr
    assert "altbeam size" not in again.stdout


def test_failed_sizing_keeps_the_last_good_sizes_and_runs(tmp_path):
    # Two turns cannot balance the extracted load at any capacitance of the scan.
    build = tmp_path / "build"
    shutil.copytree(FOLDER / "runs", build / "k24" / "runs")
    shutil.copy(SIZES, build / "k24" / "sizes.json")
    before = digest(build / "k24")
    design = tmp_path / "k24.toml"
    design.write_text((ROOT / "designs" / "k24.toml").read_text().replace("turns = 1", "turns = 2"))
    result = subprocess.run([sys.executable, "-m", "altbeam", "size", str(design), "--build", str(build)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "qaf.spiral.turns = 2" in result.stderr
    assert "qaf.resistance_least_ohm" in result.stderr
    after = digest(build / "k24")
    assert {key: value for key, value in after.items() if not key.startswith("runs.partial/")} == before


@pytest.mark.parametrize("bench, rows", [
    ("qaf_tb_ac", {"ratio_difference_db": 0.2, "quadrature_difference_deg": 1.0}),
])
def test_main_command_runs_the_netlists_that_signoff_judges(bench, rows):
    result = subprocess.run([sys.executable, "-m", "altbeam", "bench", bench], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert f"{bench}: qaf, extracted, build/k24/extracted/qaf.spice" in lines
    assert f"{bench}: vga_unit, extracted, build/k24/extracted/vga_unit.spice" in lines
    figures = dict(line.split(f"{bench} typical extracted ", 1)[1].split(" = ") for line in lines
                   if line.startswith(f"{bench} typical extracted ") and " = " in line)
    for name, bound in rows.items():
        assert abs(float(figures[name])) <= bound, f"{name} = {figures[name]}"
