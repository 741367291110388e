import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "build" / "k24" / "sizes.json"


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
