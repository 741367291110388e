import json
import os
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

import pytest

from altbeam import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FOLDER = ROOT / "build" / "k24"
SIZES = FOLDER / "sizes.json"
CONFIG = ROOT / "signoff" / "phase_shifter.toml"


def pytest_configure(config):
    # The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and
    # removes them after loading, so two workers starting KLayout at once can lose each other's files. Each
    # worker and the tools that it starts therefore take a temporary folder of their own.
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    if worker:
        os.environ["TMPDIR"] = tempfile.mkdtemp(prefix=f"altbeam-{worker}-")
        tempfile.tempdir = None


@pytest.fixture(scope="session")
def sizes():
    # make test builds this first; a missing file is a failure, not a skip
    assert SIZES.is_file(), f"{SIZES} is missing; run make test, which sizes the design first"
    return json.loads(SIZES.read_text())


@pytest.fixture
def design_copy(tmp_path):
    target = tmp_path / "k24.toml"
    shutil.copy(ROOT / "designs" / "k24.toml", target)
    return target


def planted(folder, patch, sizes, cell="vga_unit"):
    """Renders a cell from a copy of the templates with a fault patch of tests/faults applied."""
    templates = folder / "altbeam" / "templates"
    shutil.copytree(ROOT / "altbeam" / "templates", templates)
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(ROOT / "tests" / "faults" / patch)], check=True)
    path = folder / f"{cell}.spice"
    path.write_text(netlist.render(cell, sizes, templates))
    return path


def row(name):
    rows = [spec for spec in tomllib.loads(CONFIG.read_text())["spec"] if spec["name"] == name]
    assert len(rows) == 1, f"{CONFIG} has {len(rows)} rows named {name}"
    return rows[0]


def holds(spec, value):
    return spec.get("min", value) <= value <= spec.get("max", value)
