import copy
import json
import os
import subprocess

import klayout.db as db
import pytest

from altbeam import kit
from conftest import CASES, ROOT, SIZES

SCRIPT = ROOT / "altbeam" / "layout" / "vga_unit.py"
OUTPUT = ROOT / "build" / "tests" / "layout"
METALS = {8, 10, 30, 50, 67, 126}
KIT = kit.pdk_root() / "libs.tech" / "klayout"


def ports():
    line = (ROOT / "altbeam" / "templates" / "vga_unit.spice.j2").read_text().splitlines()[0]
    return line.split()[2:]


def draw(output, kit_klayout, sizes=SIZES):
    for old in output.parent.glob(output.name + "*"):
        old.unlink()
    return subprocess.run(
        ["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"sizes={sizes}", "-rd", f"output={output}"],
        env=os.environ | {"KLAYOUT_PATH": str(kit_klayout)}, capture_output=True, text=True)


@pytest.fixture(scope="module")
def layout():
    output = OUTPUT / "vga_unit.gds"
    run = draw(output, KIT)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(output))
    return layout


def test_top_cell_labels_every_port_on_its_metal(sizes, layout):
    top = layout.top_cell()
    assert top.name == "vga_unit"
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in METALS:
            metal = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 0)))
            for text in top.shapes(index).each(db.Shapes.STexts):
                where = text.text.trans.disp
                if metal.interacting(db.Region(db.Box(where, where).enlarged(1, 1))).count():
                    found.add(text.text.string)
    assert found == set(ports())


def test_missing_library_fails_without_gds(sizes, tmp_path):
    # an empty KLAYOUT_PATH, so that SG13_dev is never registered
    output = OUTPUT / "missing_kit" / "vga_unit.gds"
    run = draw(output, tmp_path)
    assert run.returncode != 0
    assert "SG13_dev" in run.stderr
    assert list(output.parent.glob("vga_unit.gds*")) == []


@pytest.mark.parametrize("key", ["emitter_um", "emitter_fingers", "tail.width_um", "tail.length_um", "tail.fingers",
                                 "bypass.side_um", "input_stopper.width_um", "input_stopper.length_um",
                                 "damper.resistor.width_um", "damper.resistor.length_um", "damper.side_um",
                                 "output_stopper.width_um", "output_stopper.length_um"])
def test_missing_sizes_key_fails_without_gds(sizes, tmp_path, key):
    broken = copy.deepcopy(sizes)
    *parents, last = key.split(".")
    block = broken["unit"]
    for part in parents:
        block = block[part]
    del block[last]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(broken))

    run = draw(tmp_path / "vga_unit.gds", KIT, path)
    assert run.returncode != 0
    assert f"vga_unit layout failed: LayoutError: {path} has no unit.{key}" in run.stderr
    assert list(tmp_path.glob("vga_unit.gds*")) == []


@pytest.mark.parametrize("case, message", [
    (CASES / "sizes_garbled.json", "is not valid JSON"),
    (OUTPUT / "absent" / "sizes.json", "cannot read the sizes file"),
])
def test_unreadable_sizes_fail_without_gds(tmp_path, case, message):
    run = draw(tmp_path / "vga_unit.gds", KIT, case)
    assert run.returncode != 0
    assert message in run.stderr and str(case) in run.stderr
    assert list(tmp_path.glob("vga_unit.gds*")) == []
