import copy
import json
import os
import shutil
import subprocess

import klayout.db as db
import pytest

from altbeam import kit
from altbeam.layout import drawing
from altbeam.layout.qaf import QAF_KEYS
from altbeam.layout.vga_unit import UNIT_KEYS
from conftest import CASES, ROOT, SIZES

SCRIPT = ROOT / "altbeam" / "layout" / "vga_unit.py"
QAF_SCRIPT = ROOT / "altbeam" / "layout" / "qaf.py"
QAF_SIZES = CASES / "qaf_sizes.json"
OUTPUT = ROOT / "build" / "tests" / "layout"
METALS = {drawing.LAYERS[name] for name in drawing.METALS}
KIT = kit.pdk_root() / "libs.tech" / "klayout"


def ports(cell="vga_unit"):
    line = (ROOT / "altbeam" / "templates" / f"{cell}.spice.j2").read_text().splitlines()[0]
    return line.split()[2:]


def draw(output, kit_klayout, sizes=SIZES, script=SCRIPT):
    for old in output.parent.glob(output.name + "*"):
        old.unlink()
    return subprocess.run(
        ["klayout", "-zz", "-r", str(script), "-rd", f"sizes={sizes}", "-rd", f"output={output}"],
        env=os.environ | {"KLAYOUT_PATH": str(kit_klayout)}, capture_output=True, text=True)


def labelled_on_metal(layout):
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in METALS:
            metal = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 0)))
            for text in top.shapes(index).each(db.Shapes.STexts):
                where = text.text.trans.disp
                if metal.interacting(db.Region(db.Box(where, where).enlarged(1, 1))).count():
                    found.add(text.text.string)
    return found


def qaf_sizes(folder, change):
    """A copy of the qaf case with change applied to its qaf block."""
    sizes = json.loads(QAF_SIZES.read_text())
    change(sizes["qaf"])
    path = folder / "sizes.json"
    path.write_text(json.dumps(sizes))
    return path


@pytest.fixture(scope="module")
def layout():
    output = OUTPUT / "vga_unit.gds"
    run = draw(output, KIT)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(output))
    return layout


def test_top_cell_labels_every_port_on_its_metal(sizes, layout):
    assert layout.top_cell().name == "vga_unit"
    assert labelled_on_metal(layout) == set(ports())


def test_missing_library_fails_without_gds(sizes, tmp_path):
    # an empty KLAYOUT_PATH, so that SG13_dev is never registered
    output = OUTPUT / "missing_kit" / "vga_unit.gds"
    run = draw(output, tmp_path)
    assert run.returncode != 0
    assert "SG13_dev" in run.stderr
    assert list(output.parent.glob("vga_unit.gds*")) == []


@pytest.mark.parametrize("key", UNIT_KEYS)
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


@pytest.fixture(scope="module")
def qaf_layout():
    output = OUTPUT / "qaf.gds"
    run = draw(output, KIT, QAF_SIZES, QAF_SCRIPT)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(output))
    return layout


def test_qaf_labels_every_port_on_its_metal(qaf_layout):
    assert qaf_layout.top_cell().name == "qaf"
    assert labelled_on_metal(qaf_layout) == set(ports("qaf"))


@pytest.mark.parametrize("key", QAF_KEYS)
def test_qaf_missing_sizes_key_fails_without_gds(tmp_path, key):
    *parents, last = key.split(".")

    def drop(block):
        for part in parents:
            block = block[part]
        del block[last]

    path = qaf_sizes(tmp_path, drop)
    run = draw(tmp_path / "qaf.gds", KIT, path, QAF_SCRIPT)
    assert run.returncode != 0
    assert f"qaf layout failed: LayoutError: {path} has no qaf.{key}" in run.stderr
    assert list(tmp_path.glob("qaf.gds*")) == []


# The kit's least diameter for two turns of 5 um at 2.1 um is 50.585 um.
@pytest.mark.parametrize("diameter, drawn", [(50.55, False), (50.6, True)])
def test_qaf_two_turns_need_the_kit_least_diameter(tmp_path, diameter, drawn):
    path = qaf_sizes(tmp_path, lambda block: block["spiral"].update(diameter_um=diameter))
    run = draw(tmp_path / "qaf.gds", KIT, path, QAF_SCRIPT)
    assert (run.returncode == 0) == drawn, run.stderr
    assert (tmp_path / "qaf.gds").exists() == drawn
    if not drawn:
        assert "the diameter is below the kit's least" in run.stderr


@pytest.mark.parametrize("turns", [1.5, "2", 0])
def test_qaf_garbled_turns_fail_without_gds(tmp_path, turns):
    path = qaf_sizes(tmp_path, lambda block: block["spiral"].update(turns=turns))
    run = draw(tmp_path / "qaf.gds", KIT, path, QAF_SCRIPT)
    assert run.returncode != 0
    assert "not a whole number of turns" in run.stderr
    assert list(tmp_path.glob("qaf.gds*")) == []


@pytest.mark.parametrize("patch, message", [
    ("qaf_keep_out_crossed.patch", "a spiral's keep-out holds other shapes"),
    ("qaf_room_crossed.patch", "a fine-tune room holds other shapes"),
])
def test_qaf_planted_crossing_fails_without_gds(tmp_path, patch, message):
    shutil.copytree(ROOT / "altbeam", tmp_path / "altbeam", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests" / "faults" / patch)], check=True)
    run = draw(tmp_path / "qaf.gds", KIT, QAF_SIZES, tmp_path / "altbeam" / "layout" / "qaf.py")
    assert run.returncode != 0
    assert message in run.stderr
    assert list(tmp_path.glob("qaf.gds*")) == []


TAPPED_SCRIPT = CASES / "tapped_spiral.py"


def draw_tapped(output, **values):
    defines = [word for key, value in values.items() for word in ("-rd", f"{key}={value}")]
    return subprocess.run(["klayout", "-zz", "-r", str(TAPPED_SCRIPT), *defines, "-rd", f"output={output}"],
                          env=os.environ | {"KLAYOUT_PATH": str(KIT)}, capture_output=True, text=True)


# The kit's least diameter for two turns of 5 um at 2.1 um draws a coil of d = 50.59 um, as for inductor2.
@pytest.mark.parametrize("diameter, drawn", [(50.55, False), (50.6, True)])
def test_inductor3_needs_the_kit_least_diameter(tmp_path, diameter, drawn):
    run = draw_tapped(tmp_path / "tapped_spiral.gds", diameter=diameter)
    assert (run.returncode == 0) == drawn, run.stderr
    assert (tmp_path / "tapped_spiral.gds").exists() == drawn
    if not drawn:
        assert "inductor3 drew a coil" in run.stderr
        assert "the diameter is below the kit's least" in run.stderr


def test_inductor3_leads_land_on_cuts_clear_of_the_pins(tmp_path):
    output = tmp_path / "tapped_spiral.gds"
    run = draw_tapped(output)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(output))
    assert labelled_on_metal(layout) == {"la", "lb", "vcc", "vss"}

    # the leads leave LA and LB on TopMetal1 and LC on TopMetal2, and land on the other metal
    top = layout.top_cell()
    cuts = db.Region(top.shapes(layout.find_layer(drawing.LAYERS["TopVia2"], 0)))
    for name, left, right in (("LA", -9600, -4600), ("LC", -2500, 2500), ("LB", 4600, 9600)):
        column = cuts & db.Region(db.Box(left, -20000, right, 0))
        assert column.count() == 4, name
        assert column.bbox().top < -1000, name


# A landing that reaches the pin's box, which ends 1 um out of the octagon, would join the route without the cuts.
@pytest.mark.parametrize("landing, drawn", [(8995, True), (9000, False)])
def test_inductor3_landing_keeps_off_its_pin(tmp_path, landing, drawn):
    run = draw_tapped(tmp_path / "tapped_spiral.gds", landing=landing)
    assert (run.returncode == 0) == drawn, run.stderr
    if not drawn:
        assert "the LA landing of inductor3 reaches its IND pin" in run.stderr
