import re
import shutil
import subprocess
import sys

import pytest

from conftest import FOLDER, ROOT, row

CORNERS = ("typical", "slow_hot", "fast_cold")
FIGURE = re.compile(r"^vga_tb_states (\w+) extracted phase_rms_deg = (\S+)$", re.MULTILINE)


def phase_limit():
    return row("vga_phase_rms")["max"]


def planted_project(folder, patch):
    """A copy of the tracked project and its k24 build with a fault patch of tests/faults applied and
    rebuilt. Copies keep their times, so make remakes only what the patch touches."""
    # tracked files and the build
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, tracked.decode().split("\0")):
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    shutil.copytree(FOLDER, folder / "build" / FOLDER.name, symlinks=True,
                    ignore=shutil.ignore_patterns("runs.partial", "vga_tb_states_*", "qaf_tb_*_*"))

    # planted fault
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(ROOT / "tests" / "faults" / patch)], check=True)

    # rebuild what it touches
    build = subprocess.run(["make", "extracted", "benches"], cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, f"make failed on the planted copy:\n{build.stdout[-2000:]}\n{build.stderr[-2000:]}"
    return folder


def phase_rms(folder):
    """RMS phase error at each corner, the three runs side by side in their own folders."""
    # three corners side by side
    runs = {corner: subprocess.Popen([sys.executable, "-m", "altbeam", "bench", "vga_tb_states", "--corner", corner],
                                     cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for corner in CORNERS}

    # figures of each run
    found = {}
    for corner, run in runs.items():
        output, errors = run.communicate()
        assert run.returncode == 0, f"the states bench failed at {corner}:\n{errors[-2000:]}"
        figures = dict(FIGURE.findall(output))
        assert corner in figures, f"no phase_rms_deg at {corner} in:\n{output[-2000:]}"
        found[corner] = float(figures[corner])
    return found


@pytest.fixture(scope="module")
def weight1_doubled(tmp_path_factory):
    return planted_project(tmp_path_factory.mktemp("weight1"), "q_weight1_unit_doubled.patch")


@pytest.fixture(scope="module")
def capacitors_halved(tmp_path_factory):
    return planted_project(tmp_path_factory.mktemp("capacitors"), "qaf_cap_halved.patch")


@pytest.fixture(scope="module")
def weight1_phase(weight1_doubled):
    return phase_rms(weight1_doubled)


@pytest.fixture(scope="module")
def capacitors_phase(capacitors_halved):
    return phase_rms(capacitors_halved)


def test_weight1_patch_reaches_the_netlists(weight1_doubled):
    extracted = (weight1_doubled / "build" / "k24" / "extracted" / "vga_unit.spice").read_text()
    assert extracted.count("m={scale}") == 34, "28 tail fingers and 6 cascodes should carry the scale"
    deck = (weight1_doubled / "build" / "k24" / "benches" / "vga_tb_states.spice").read_text()
    assert re.search(r"^\+?.* vga weight1_scale=2$", deck, re.MULTILINE), "the Q VGA does not set the scale"


def test_capacitor_patch_reaches_the_extraction(capacitors_halved, sizes):
    side = sizes["qaf"]["capacitor"]["side_um"]
    extracted = (capacitors_halved / "build" / "k24" / "extracted" / "qaf.spice").read_text()
    sides = [float(value) for value in re.findall(r"cap_cmim l=([\d.]+)u", extracted)]
    assert len(sides) == 4
    assert all(value == pytest.approx(side / 2 ** 0.5, abs=0.01) for value in sides)


# The card's emitter resistance degenerates the pair, so the doubled unit weighs about 1.4, not 2.
MISSED = pytest.mark.xfail(strict=True, reason="listed miss: the doubled weight-1 unit reads 4.3 to 5.1 degrees")


@pytest.mark.parametrize("corner", [pytest.param(corner, marks=MISSED) for corner in CORNERS])
def test_weight1_doubled_fails_phase_rms(weight1_phase, corner):
    assert weight1_phase[corner] > phase_limit()


@pytest.mark.parametrize("corner", CORNERS)
def test_capacitors_halved_fail_phase_rms(capacitors_phase, corner):
    assert capacitors_phase[corner] > phase_limit()
