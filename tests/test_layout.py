import copy
import json
import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from altbeam import kit
from altbeam.layout import drawing
from altbeam.layout.combiner import COMBINER_KEYS, LEAD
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
    lines = (ROOT / "altbeam" / "templates" / f"{cell}.spice.j2").read_text().splitlines()
    return next(line for line in lines if line.startswith(".subckt")).split()[2:]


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


def pinned_labels(layout):
    """The labels on metal that lie on a pin of their metal, the ports, and those that lie on none, the net names."""
    top = layout.top_cell()
    ports, names = set(), set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS or info.datatype != drawing.NAME:
            continue
        pins = db.Region(top.begin_shapes_rec(layout.layer(info.layer, drawing.PIN)))
        for text in top.shapes(index).each(db.Shapes.STexts):
            where = text.text.trans.disp
            pinned = pins.interacting(db.Region(db.Box(where, where).enlarged(1, 1))).count()
            (ports if pinned else names).add(text.text.string)
    return ports, names


def capacitor_nets(cell):
    """The nets of the cell template's cap_cmim instances."""
    lines = (ROOT / "altbeam" / "templates" / f"{cell}.spice.j2").read_text().splitlines()
    return {net for line in lines if line.startswith("X") and "cap_cmim" in line.split() for net in line.split()[1:3]}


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


COMBINER_SCRIPT = ROOT / "altbeam" / "layout" / "combiner.py"
COMBINER_SIZES = CASES / "combiner_sizes.json"
SUBSTRATE = (40, 0)


def combiner_sizes(folder, change):
    """A copy of the combiner case with change applied to its combiner block."""
    sizes = json.loads(COMBINER_SIZES.read_text())
    change(sizes["combiner"])
    path = folder / "sizes.json"
    path.write_text(json.dumps(sizes))
    return path


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def spirals(layout):
    """The inductor3 instances of the top cell, lowest first."""
    found = [instance for instance in layout.top_cell().each_inst() if instance.cell.name.startswith("inductor3")]
    return sorted(found, key=lambda instance: instance.bbox().bottom)


def drawn_layers(layout):
    """Each drawing layer of the top cell as one region, without the spirals' own shapes but with their keep-outs.
    Pins and labels are left out, because a port sits on one side only."""
    coils = {instance.cell_index for instance in spirals(layout)}
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (drawing.PIN, drawing.NAME):
            continue
        region = db.Region()
        shapes = layout.top_cell().begin_shapes_rec(index)
        while not shapes.at_end():
            inside = any(element.cell_inst().cell_index in coils for element in shapes.path())
            if (not inside or info.layer == drawing.LAYERS["IND"]) and not shapes.shape().is_text():
                region.insert(shapes.shape().polygon.transformed(shapes.trans()))
            shapes.next()
        regions[(info.layer, info.datatype)] = region
    return regions


def asymmetric_layers(layout):
    return sorted(layer for layer, region in drawn_layers(layout).items()
                  if not (region ^ region.transformed(db.Trans(db.Trans.M90))).is_empty())


def ring_encloses(layout):
    """Whether the merged ptap1 pieces hold every spiral and the bypass column inside one of their holes."""
    index = layout.find_layer(*SUBSTRATE)
    ring = db.Region(layout.top_cell().begin_shapes_rec(index)).merged() if index is not None else db.Region()
    holes = db.Region()
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            holes.insert(db.Polygon([point for point in polygon.each_point_hole(hole)]))
    centres = [instance.bbox().center() for instance in spirals(layout)] + [db.Point(0, layout.top_cell().bbox().center().y)]
    return all(holes.interacting(db.Region(db.Box(centre, centre).enlarged(1, 1))).count() == 1 for centre in centres)


def tank_terminals(layout):
    """For each pin of the tank spiral, its name, the TopVia2 cuts of the top cell on its lead, and whether the other
    top metal of the top cell touches the pin's box, where the kit's LVS deck would join it without cuts."""
    tank = spirals(layout)[0]
    top = layout.top_cell()

    def own(name, datatype=0):
        index = layout.find_layer(drawing.LAYERS[name], datatype)
        return db.Region(top.shapes(index)) if index is not None else db.Region()

    def in_tank(name, datatype):
        return db.Region(tank.cell.shapes(layout.find_layer(drawing.LAYERS[name], datatype))).transformed(tank.trans)

    cuts = own("TopVia2")
    texts = {shape.text.string: tank.trans * (db.Point() + shape.text.trans.disp)
             for shape in tank.cell.shapes(layout.find_layer(drawing.LAYERS["IND"], drawing.NAME)).each(db.Shapes.STexts)}
    found = {}
    for polygon in in_tank("IND", drawing.PIN).each():
        pin = polygon.bbox()
        name = next(text for text, point in texts.items() if pin.contains(point))
        lead = db.Box(pin.left, pin.center().y, pin.right, pin.center().y + LEAD)
        other = "TopMetal1" if name == "LC" else "TopMetal2"
        found[name] = (cuts.inside(db.Region(lead)).count(), not own(other).interacting(db.Region(pin)).is_empty())
    return found


@pytest.fixture(scope="module")
def combiner_layout():
    output = OUTPUT / "combiner.gds"
    run = draw(output, KIT, COMBINER_SIZES, COMBINER_SCRIPT)
    assert run.returncode == 0, run.stderr
    return read(output)


def test_combiner_labels_every_port_on_its_metal(combiner_layout):
    assert combiner_layout.top_cell().name == "combiner"
    assert pinned_labels(combiner_layout)[0] == set(ports("combiner"))


# The stability bench picks each capacitor's branch inductance by the name of its net in the extraction.
def test_combiner_names_each_capacitor_net_and_probed_net_without_a_pin(combiner_layout):
    names = pinned_labels(combiner_layout)[1]
    probed = set(re.findall(r"v\(xdut\.(\w+)\)", (ROOT / "xschem" / "tb" / "combiner_tb_gain.ctl").read_text()))
    assert probed == {"tail", "bottom_p", "bottom_n", "emitter_p", "emitter_n", "collector_p", "collector_n"}
    assert names == (capacitor_nets("combiner") - set(ports("combiner"))) | probed
    assert names == {"damp", "base_p", "base_n", "collector_p", "collector_n", "tail", "bottom_p", "bottom_n",
                     "emitter_p", "emitter_n"}
    assert labelled_on_metal(combiner_layout) == set(ports("combiner")) | names


def test_name_needs_its_metal_under_it():
    sheet = drawing.Sheet.__new__(drawing.Sheet)
    sheet.layout = db.Layout()
    sheet.top = sheet.layout.create_cell("named")
    sheet.rect("Metal1", db.Box(0, 0, 1000, 1000))
    sheet.name("damp", "Metal1", db.Point(1000, 500))
    with pytest.raises(drawing.LayoutError, match=r"no Metal1 lies under the name damp at \(1002, 500\) nm"):
        sheet.name("damp", "Metal1", db.Point(1002, 500))
    with pytest.raises(drawing.LayoutError, match="no Metal2 lies under the name damp"):
        sheet.name("damp", "Metal2", db.Point(500, 500))


def test_combiner_halves_mirror_each_other(combiner_layout):
    assert len(spirals(combiner_layout)) == 2
    assert asymmetric_layers(combiner_layout) == []


def test_symmetry_check_finds_a_planted_difference(combiner_layout):
    planted = read(OUTPUT / "combiner.gds")
    planted.top_cell().shapes(planted.layer(drawing.LAYERS["Metal3"], 0)).insert(db.Box(-20000, 0, -19000, 5))
    assert asymmetric_layers(planted) == [(drawing.LAYERS["Metal3"], 0)]


def test_combiner_ring_encloses_the_cell(combiner_layout):
    assert ring_encloses(combiner_layout)


def test_ring_check_finds_a_missing_side(combiner_layout):
    planted = read(OUTPUT / "combiner.gds")
    top = planted.top_cell()
    side = next(instance for instance in top.each_inst()
                if instance.cell.name.startswith("ptap1") and instance.bbox().left == top.bbox().left
                and instance.bbox().height() > instance.bbox().width())
    side.delete()
    assert not ring_encloses(planted)


def test_combiner_tank_terminals_reach_the_circuit_through_cuts_alone(combiner_layout):
    terminals = tank_terminals(combiner_layout)
    assert sorted(terminals) == ["LA", "LB", "LC"]
    for name, (cuts, touched) in terminals.items():
        assert cuts >= 4, name
        assert not touched, name


def test_planted_via_fault_leaves_the_centre_tap_without_cuts(tmp_path):
    shutil.copytree(ROOT / "altbeam", tmp_path / "altbeam", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "l0_topvia2_removed.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    run = draw(tmp_path / "combiner.gds", KIT, COMBINER_SIZES, tmp_path / "altbeam" / "layout" / "combiner.py")
    assert run.returncode == 0, run.stderr
    terminals = tank_terminals(read(tmp_path / "combiner.gds"))
    assert terminals["LC"][0] == 0
    assert terminals["LA"][0] >= 4 and terminals["LB"][0] >= 4


@pytest.mark.parametrize("key", COMBINER_KEYS)
def test_combiner_missing_sizes_key_fails_without_gds(tmp_path, key):
    *parents, last = key.split(".")

    def drop(block):
        for part in parents:
            block = block[part]
        del block[last]

    path = combiner_sizes(tmp_path, drop)
    run = draw(tmp_path / "combiner.gds", KIT, path, COMBINER_SCRIPT)
    assert run.returncode != 0
    assert f"combiner layout failed: LayoutError: {path} has no combiner.{key}" in run.stderr
    assert list(tmp_path.glob("combiner.gds*")) == []


@pytest.mark.parametrize("case, message", [
    (CASES / "sizes_garbled.json", "is not valid JSON"),
    (OUTPUT / "absent" / "sizes.json", "cannot read the sizes file"),
])
def test_combiner_unreadable_sizes_fail_without_gds(tmp_path, case, message):
    run = draw(tmp_path / "combiner.gds", KIT, case, COMBINER_SCRIPT)
    assert run.returncode != 0
    assert message in run.stderr and str(case) in run.stderr
    assert list(tmp_path.glob("combiner.gds*")) == []


# Odd turn counts break TM2.b and the kit's LVS deck misreads them. d = 100 um clears the least for each count.
@pytest.mark.parametrize("spiral", ["tank", "load"])
@pytest.mark.parametrize("turns, drawn", [(2, True), (3, False), (4, True), (5, False), (6, False)])
def test_combiner_takes_two_or_four_turns(tmp_path, spiral, turns, drawn):
    path = combiner_sizes(tmp_path, lambda block: block[spiral]["spiral"].update(turns=turns, diameter_um=100.0))
    run = draw(tmp_path / "combiner.gds", KIT, path, COMBINER_SCRIPT)
    assert (run.returncode == 0) == drawn, run.stderr
    assert (tmp_path / "combiner.gds").exists() == drawn
    if not drawn:
        assert f"combiner.{spiral}.spiral.turns = {turns}; the combiner draws inductor3 spirals of 2 or 4 turns" \
            in run.stderr


@pytest.mark.parametrize("turns", [1.5, "2", True])
def test_combiner_garbled_turns_fail_without_gds(tmp_path, turns):
    path = combiner_sizes(tmp_path, lambda block: block["tank"]["spiral"].update(turns=turns))
    run = draw(tmp_path / "combiner.gds", KIT, path, COMBINER_SCRIPT)
    assert run.returncode != 0
    assert f"combiner.tank.spiral.turns = {turns!r}; the combiner draws inductor3 spirals of 2 or 4 turns" in run.stderr
    assert list(tmp_path.glob("combiner.gds*")) == []


def test_combiner_refuses_another_spiral_model(tmp_path):
    path = combiner_sizes(tmp_path, lambda block: block["load"]["spiral"].update(model="inductor2"))
    run = draw(tmp_path / "combiner.gds", KIT, path, COMBINER_SCRIPT)
    assert run.returncode != 0
    assert "combiner.load.spiral.model = 'inductor2'; the combiner draws inductor3 spirals" in run.stderr
    assert list(tmp_path.glob("combiner.gds*")) == []


# The kit's least diameter for two turns of 5 um at 2.1 um is 50.585 um, as for inductor2.
@pytest.mark.parametrize("diameter, drawn", [(50.55, False), (50.6, True)])
def test_combiner_spirals_need_the_kit_least_diameter(tmp_path, diameter, drawn):
    path = combiner_sizes(tmp_path, lambda block: block["tank"]["spiral"].update(diameter_um=diameter))
    run = draw(tmp_path / "combiner.gds", KIT, path, COMBINER_SCRIPT)
    assert (run.returncode == 0) == drawn, run.stderr
    assert (tmp_path / "combiner.gds").exists() == drawn
    if not drawn:
        assert "the diameter is below the kit's least" in run.stderr


# The case's stopper lies 1.948 um above the degeneration at 4 um wide, and each 0.01 um of width takes 5 nm.
@pytest.mark.parametrize("width, drawn", [(7.05, True), (7.06, False)])
def test_combiner_stopper_keeps_sal_b_from_the_degeneration(tmp_path, width, drawn):
    path = combiner_sizes(tmp_path, lambda block: block["stopper"].update(width_um=width))
    run = draw(tmp_path / "combiner.gds", KIT, path, COMBINER_SCRIPT)
    assert (run.returncode == 0) == drawn, run.stderr
    if not drawn:
        assert "the cascode's stopper comes 0.418 um from the degeneration below it, under Sal.b" in run.stderr


@pytest.mark.parametrize("fingers, drawn", [(11, False), (12, True)])
def test_combiner_tail_takes_an_even_number_of_fingers(tmp_path, fingers, drawn):
    path = combiner_sizes(tmp_path, lambda block: block["tail"].update(fingers=fingers))
    run = draw(tmp_path / "combiner.gds", KIT, path, COMBINER_SCRIPT)
    assert (run.returncode == 0) == drawn, run.stderr
    if not drawn:
        assert "combiner.tail.fingers = 11; the tail leg stands on the centre line" in run.stderr


@pytest.mark.parametrize("key, value", [("emitter_fingers", 0), ("emitter_fingers", 1.5), ("emitter_fingers", "1")])
def test_combiner_garbled_fingers_fail_without_gds(tmp_path, key, value):
    path = combiner_sizes(tmp_path, lambda block: block.update({key: value}))
    run = draw(tmp_path / "combiner.gds", KIT, path, COMBINER_SCRIPT)
    assert run.returncode != 0
    assert f"combiner.{key} = {value!r}, not a whole number" in run.stderr
    assert list(tmp_path.glob("combiner.gds*")) == []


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

    # each lead changes metal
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


# The tank's LA landing on TopMetal2 stands one coil space from the centre tap's TopMetal2 lead.
@pytest.mark.parametrize("space, drawn", [(1.995, False), (2.0, True)])
def test_combiner_tank_space_keeps_tm2_spacing_beside_the_tap(tmp_path, space, drawn):
    path = combiner_sizes(tmp_path, lambda block: block["tank"]["spiral"].update(space_um=space))
    run = draw(tmp_path / "combiner.gds", KIT, path, COMBINER_SCRIPT)
    assert (run.returncode == 0) == drawn, run.stderr
    if not drawn:
        assert "the tank spiral's leads stand closer than TM2.b beside its centre tap" in run.stderr
