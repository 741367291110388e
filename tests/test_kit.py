import os
import shutil
import subprocess
import sys

import pytest

from altbeam import kit
from conftest import CASES, ROOT

KIT_ROOT = kit.pdk_root()


@pytest.fixture
def copied_kit(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    copy = root / kit.KIT
    (copy / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    for name in ("versions.txt", "CHANGELOG.md"):
        shutil.copy(KIT_ROOT / name, copy / name)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return copy


def test_version_of_the_installed_kit():
    version = kit.version()
    assert version["name"] == "ihp-sg13g2"
    assert version["release"] == "Unreleased"
    assert version["date"] == "2024-10-14"
    assert version["tested_with"]["ngspice"] == "43"


def test_copied_kit_reads_the_same(copied_kit, monkeypatch):
    copied = kit.version()
    monkeypatch.setenv("PDK_ROOT", str(KIT_ROOT.parent))
    assert kit.version() == copied


@pytest.mark.parametrize("name, case, message", [
    ("versions.txt", None, "versions.txt: cannot read the kit's version file"),
    ("versions.txt", "kit_versions_garbled.txt", "unreadable line 'klayout'"),
    ("versions.txt", "kit_versions_empty.txt", "no tool versions"),
    ("CHANGELOG.md", "kit_changelog_no_release.md", "CHANGELOG.md: no release heading"),
])
def test_broken_kit_files_fail(copied_kit, name, case, message):
    (copied_kit / name).unlink()
    if case:
        shutil.copy(CASES / case, copied_kit / name)
    with pytest.raises(kit.KitError, match=message):
        kit.version()


def test_sizing_stops_without_the_version_file(copied_kit, tmp_path):
    (copied_kit / "versions.txt").unlink()
    build = tmp_path / "build"
    result = subprocess.run(
        [sys.executable, "-m", "altbeam", "size", str(ROOT / "designs" / "k24.toml"), "--build", str(build)],
        cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))
    assert result.returncode != 0
    assert "versions.txt" in result.stderr
    assert not build.exists()


def test_unknown_kit_folder_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="no ngspice models of ihp-sg13g2"):
        kit.version()
