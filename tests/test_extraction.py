import json
import os
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from altbeam import extraction, kit, netlist, spice
from altbeam.checks import stability
from altbeam.layout import drawing
from conftest import CASES, FOLDER, ROOT, SIZES

OUTPUT = ROOT / "build" / "tests" / "extraction"
KIT = kit.pdk_root() / "libs.tech" / "klayout"
SPIRAL_CELL = CASES / "one_spiral.py"
SPIRAL_SCHEMATIC = CASES / "one_spiral.spice"
CONFIGURATION = ROOT / "signoff" / "phase_shifter.toml"
# the deck reads a one-turn spiral to the nm
ROUNDING_UM = 0.01


def draw(script, output, **values):
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    defines = [argument for key, text in values.items() for argument in ("-rd", f"{key}={text}")]
    run = subprocess.run(["klayout", "-zz", "-r", str(script), *defines, "-rd", f"output={output}"],
                         env=os.environ | {"KLAYOUT_PATH": str(KIT)}, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return output


def generate(cell, gds, schematic, output, *options, env=None):
    return subprocess.run(
        [sys.executable, "-m", "altbeam.extraction", cell, "--gds", str(gds), "--schematic", str(schematic),
         "--output", str(output), "--work", str(output.with_suffix(".work")), *options],
        cwd=ROOT, capture_output=True, text=True, env=env)


def spiral_lines(text):
    return [line.split() for line in text.splitlines() if not line.startswith("*") and "inductor2" in line.split()]


def geometry(words):
    return {key: value for key, _, value in (word.partition("=") for word in words[5:])}


def vga_ports():
    cells = tomllib.loads(CONFIGURATION.read_text())["cell"]
    return next(cell["ports"] for cell in cells if cell["name"] == "vga_unit")


@pytest.fixture(scope="module")
def signoff_vga(sizes):
    # the unit drawn into the test's own folder, and extracted by signoff through a configuration of its own
    folder = OUTPUT / "vga_unit"
    gds = draw(ROOT / "altbeam" / "layout" / "vga_unit.py", folder / "vga_unit.gds", sizes=SIZES)
    config = folder / "signoff.toml"
    config.write_text(f'include = "{ROOT / "signoff" / "phase_shifter.limits.toml"}"\n'
                      'name = "extraction_test"\n\n[[cell]]\nname = "vga_unit"\n'
                      f'layout = "{gds.relative_to(ROOT)}"\nschematic = "{(FOLDER / "netlists" / "vga_unit.spice").relative_to(ROOT)}"\n'
                      f'ports = "{vga_ports()}"\nparasitics = "rc"\n')
    run = subprocess.run(["signoff", "extract", str(config), "vga_unit"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return gds, ROOT / "build" / "extracted" / "vga_unit.spice"


@pytest.fixture(scope="module")
def one_spiral():
    return draw(SPIRAL_CELL, OUTPUT / "one_spiral" / "one_spiral.gds")


@pytest.mark.parametrize("parasitics", ["c", "rc"])
def test_wiring_capacitance_of_vga_unit_agrees_with_signoff(signoff_vga, parasitics):
    gds, reference = signoff_vga
    output = OUTPUT / "vga_unit" / f"vga_unit_{parasitics}.spice"
    run = generate("vga_unit", gds, FOLDER / "netlists" / "vga_unit.spice", output, "--parasitics", parasitics)
    assert run.returncode == 0, run.stderr
    text = output.read_text()
    assert text.splitlines()[1] == f".subckt vga_unit {vga_ports()}"
    assert spiral_lines(text) == []
    ours = extraction.wiring_capacitance(text, output)
    theirs = extraction.wiring_capacitance(reference.read_text(), reference)
    assert theirs > 0
    assert abs(ours / theirs - 1) <= 0.10, f"{ours * 1e15:.2f} fF against signoff's {theirs * 1e15:.2f} fF"


@pytest.mark.parametrize("parasitics", ["c", "rc"])
def test_one_spiral_gets_one_line_on_its_labelled_nets(one_spiral, parasitics):
    output = OUTPUT / "one_spiral" / f"one_spiral_{parasitics}.spice"
    run = generate("one_spiral", one_spiral, SPIRAL_SCHEMATIC, output, "--parasitics", parasitics)
    assert run.returncode == 0, run.stderr
    text = output.read_text()
    assert text.splitlines()[1] == ".subckt one_spiral p m vss"
    lines = spiral_lines(text)
    assert len(lines) == 1
    assert lines[0][1:4] == ["p", "m", "vss"]
    drawn = geometry(lines[0])
    for key, length in (("w", 3), ("s", 2.1), ("d", 25)):
        assert drawn[key].endswith("u")
        assert float(drawn[key][:-1]) == pytest.approx(length, abs=ROUNDING_UM)
    assert drawn["nr_r"] == "1"
    assert extraction.wiring_capacitance(text) > 0


def test_mirrored_spiral_keeps_the_schematic_order(tmp_path, one_spiral):
    layout = db.Layout()
    layout.read(str(one_spiral))
    layout.top_cell().transform(db.Trans(db.Trans.M90))
    gds = tmp_path / "one_spiral.gds"
    layout.write(str(gds))
    output = tmp_path / "one_spiral.spice"
    run = generate("one_spiral", gds, SPIRAL_SCHEMATIC, output)
    assert run.returncode == 0, run.stderr
    report = (tmp_path / "one_spiral.work" / "klayout" / "one_spiral_extracted.cir").read_text()
    assert [line.split()[1] for line in report.splitlines() if " inductor " in line] == ["LB|m"]
    assert [words[1:4] for words in spiral_lines(output.read_text())] == [["p", "m", "vss"]]


@pytest.mark.parametrize("pair, turned", [
    (("a_1_2#", "inn"), ("inn", "a_1_2#")),
    (("inn.t0", "a_1_2#"), ("inn.t0", "a_1_2#")),
    (("inn", "qn"), ("inn", "qn")),
    (("qn", "inn"), ("inn", "qn")),
    (("a_1_2#", "a_3_4#"), ("a_1_2#", "a_3_4#")),
])
def test_pair_follows_the_schematic_where_its_ports_tell(pair, turned):
    expected = [("inn", "i_pos_mid"), ("inn", "qn"), ("i_mid", "q_mid")]
    assert extraction.oriented(pair, expected, ["inp", "inn", "qn", "vss"]) == turned


def test_spiral_the_deck_misreads_fails(tmp_path):
    # the deck reads this two-turn spiral as d = 34.122 um
    gds = draw(SPIRAL_CELL, tmp_path / "one_spiral.gds", turns=2)
    run = generate("one_spiral", gds, SPIRAL_SCHEMATIC, tmp_path / "one_spiral.spice")
    assert run.returncode != 0
    assert "is drawn w=3.0 s=2.1 d=25.00 nr_r=2 but the KLayout LVS deck reads" in run.stderr
    assert not (tmp_path / "one_spiral.spice").exists()


def test_pin_without_net_fails(tmp_path):
    gds = draw(SPIRAL_CELL, tmp_path / "one_spiral.gds", gap=2000)
    run = generate("one_spiral", gds, SPIRAL_SCHEMATIC, tmp_path / "one_spiral.spice")
    assert run.returncode != 0
    assert "no net touches the P pin of the spiral" in run.stderr
    assert not (tmp_path / "one_spiral.spice").exists()


@pytest.mark.parametrize("missing, what", [("gds", "layout"), ("schematic", "schematic")])
def test_missing_input_fails_and_keeps_the_previous_output(tmp_path, one_spiral, missing, what):
    output = tmp_path / "one_spiral.spice"
    output.write_text("previous\n")
    paths = {"gds": one_spiral, "schematic": SPIRAL_SCHEMATIC, missing: tmp_path / f"absent.{missing}"}
    run = generate("one_spiral", paths["gds"], paths["schematic"], output)
    assert run.returncode != 0
    assert f"cannot read the {what} {paths[missing]}" in run.stderr
    assert output.read_text() == "previous\n"


def test_failed_tool_run_leaves_no_output(tmp_path, one_spiral):
    output = tmp_path / "one_spiral.spice"
    output.write_text("previous\n")
    run = generate("one_spiral", one_spiral, SPIRAL_SCHEMATIC, output, "--timeout", "0.5")
    assert run.returncode != 0
    assert not output.exists()


def test_substrate_that_is_no_port_fails(tmp_path, one_spiral):
    run = generate("one_spiral", one_spiral, SPIRAL_SCHEMATIC, tmp_path / "one_spiral.spice", "--substrate", "gnd")
    assert run.returncode != 0
    assert "the substrate net gnd is not a port of one_spiral" in run.stderr


def test_missing_magic_fails(tmp_path, one_spiral):
    # a PATH with klayout and without magic
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "klayout").symlink_to(shutil.which("klayout"))
    output = tmp_path / "one_spiral.spice"
    run = generate("one_spiral", one_spiral, SPIRAL_SCHEMATIC, output, env=os.environ | {"PATH": str(tools)})
    assert run.returncode != 0
    assert "magic is not on PATH" in run.stderr
    assert not output.exists()


@pytest.mark.parametrize("said, message", [
    ("Error: cell one_spiral was not read", "magic: Error: cell one_spiral was not read"),
    ("pin 0: p", "magic stopped before the end of"),
])
def test_magic_error_fails(tmp_path, one_spiral, said, message):
    # a stand-in magic that prints one line and exits cleanly
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "klayout").symlink_to(shutil.which("klayout"))
    (tools / "magic").write_text(f"#!/bin/sh\necho '{said}'\n")
    (tools / "magic").chmod(0o755)
    output = tmp_path / "one_spiral.spice"
    run = generate("one_spiral", one_spiral, SPIRAL_SCHEMATIC, output, env=os.environ | {"PATH": f"{tools}:/usr/bin:/bin"})
    assert run.returncode != 0
    assert message in run.stderr
    assert not output.exists()


def test_time_out_fails(tmp_path, one_spiral):
    output = tmp_path / "one_spiral.spice"
    run = generate("one_spiral", one_spiral, SPIRAL_SCHEMATIC, output, "--timeout", "0.5")
    assert run.returncode != 0
    assert "the KLayout LVS deck timed out after 0.5 s" in run.stderr
    assert not output.exists()


def test_clean_report_reads_the_spiral():
    devices = extraction.read_report((CASES / "extraction_report_clean.cir").read_text(), "clean", "one_spiral")
    assert len(devices) == 1
    assert devices[0].kind == "inductor"
    assert (devices[0].x, devices[0].y) == (-45.511, -0.001)
    assert devices[0].geometry == extraction.Geometry(3, 2.1, 25, 1)


@pytest.mark.parametrize("case, message", [
    ("extraction_report_garbled.cir", "inductor $2 has no d"),
    ("extraction_report_truncated.cir", "the netlist has no .ENDS"),
])
def test_garbled_report_fails(case, message):
    with pytest.raises(extraction.ExtractionError, match=f"{case}.*{message}".replace("$", r"\$")):
        extraction.read_report((CASES / case).read_text(), CASES / case, "one_spiral")


def spiral(left, bottom):
    drawn = extraction.Geometry("3.0", "2.1", "25.00", "1")
    return extraction.Spiral(db.DBox(left, bottom, left + 91.02, bottom + 92.02), [], drawn, "inductor2", "inductor2")


def test_spiral_the_deck_does_not_report_fails():
    devices = extraction.read_report((CASES / "extraction_report_clean.cir").read_text(), "clean", "one_spiral")
    assert extraction.match_spirals([spiral(-45.51, -1)], devices) == [devices[0].geometry]
    with pytest.raises(extraction.ExtractionError, match="reports no inductor2 for the spiral inductor2 at .200"):
        extraction.match_spirals([spiral(-45.51, -1), spiral(200, 0)], devices)
    with pytest.raises(extraction.ExtractionError, match="reports an inductor at .-45.511, -0.001. um where"):
        extraction.match_spirals([], devices)


@pytest.mark.parametrize("near", ["m", "m.t0"])
def test_pin_takes_the_nearest_piece(near):
    pin = extraction.Pin(1, -1, 4, 1, extraction.PIN_TYPES, "M")
    far = "m.t0" if near == "m" else "m"
    places = {near: (3.0, -5.0), far: (17.0, -21.0), "p": (2.5, 0.0)}
    assert extraction.pin_node("m", pin, places, {"m", "m.t0", "p"}) == near


def test_resistance_run_keeps_the_plain_pair_totals():
    plain = ["X0 m vss cap_cmim l=10u w=10u", "C0 p m 0.9f", "C1 p vss 2f", "C2 m vss 5f"]
    # extresist doubled the coupling of m onto its pieces
    resistive = ["X0 m.t0 vss cap_cmim l=10u w=10u", "R0 m m.t0 1.1", "C0 p m 0.9f", "C1 p vss 2f",
                 "C2 m vss 5f", "C3 m.t0 vss 0.9f"]
    settled = extraction.settle(resistive, plain, "case")
    assert extraction.wiring_capacitance("\n".join(settled)) == pytest.approx(7.9e-15, rel=1e-5, abs=0)
    piece = [line for line in settled if " m.t0 " in line and line.startswith("C")]
    assert extraction.wiring_capacitance("\n".join(piece)) == pytest.approx(0.9e-15 * 5 / 5.9, rel=1e-5, abs=0)


def test_pair_missing_from_the_resistance_run_is_put_back():
    plain = ["C0 p m 0.9f", "C1 p vss 2f"]
    settled = extraction.settle(["R0 p p.n0 1.1", "C1 p.n0 vss 2f", "R1 m m.t0 0.5"], plain, "case")
    assert "Csettled0 m p 0.9f" in settled
    assert extraction.wiring_capacitance("\n".join(settled)) == pytest.approx(2.9e-15, rel=1e-5, abs=0)


def test_unreadable_capacitor_fails():
    with pytest.raises(spice.SpiceError, match="unreadable value '2x'"):
        extraction.wiring_capacitance("C0 a b 2x\n", "case")


BODY_LINES = ["X0 ip mid vss rppd l=0.5u w=8u", "C0 body ip 0.4f", "C1 body vss 2f", "C2 mid vss 1f",
              "C3 body mid 0.2f"]


def test_resistor_body_goes_half_to_each_end():
    spread = extraction.spread_bodies(BODY_LINES, {"body": ("ip", "mid")}, ["ip", "vss"], "case")
    assert "X0 ip mid vss rppd l=0.5u w=8u" in spread
    assert "C0b mid ip 0.2f" in spread
    assert "C1a ip vss 1f" in spread and "C1b mid vss 1f" in spread
    assert "C3a ip mid 0.1f" in spread
    assert not any("body" in line for line in spread)


def test_node_only_capacitors_reach_fails_unless_a_body():
    with pytest.raises(extraction.ExtractionError, match="only capacitors reach body"):
        extraction.spread_bodies(BODY_LINES, {}, ["ip", "vss"], "case")


def test_bodies_read_from_magic(tmp_path):
    ext = tmp_path / "cell.ext"
    ext.write_text('device rsubckt rppd 16702 40355 16703 40356 w=294 l=100 "vss" "a_1#" 0 0 "inn" 294 25284,760 '
                   '"a_2#" 294 25284,760\n')
    assert extraction.resistor_bodies(ext) == {"a_1#": ("inn", "a_2#")}


TAPPED_CELL = CASES / "tapped_spiral.py"
TAPPED_SCHEMATIC = CASES / "tapped_spiral.spice"
MIXED_SCHEMATIC = CASES / "two_spirals.spice"


def model_lines(text, model):
    return [line.split() for line in text.splitlines() if not line.startswith("*") and model in line.split()]


def edited(gds, output, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout)
    layout.write(str(output))
    return output


def tapped_pin(layout, name):
    """The IND pin of the inductor3 that carries the IND text name, in the top cell."""
    top = layout.top_cell()
    instance = next(instance for instance in top.each_inst() if extraction.spiral_model(instance.cell.name) == "inductor3")
    cell = instance.cell
    texts = cell.shapes(layout.find_layer(*extraction.IND_TEXT)).each(db.Shapes.STexts)
    point = next(shape.text.trans.disp for shape in texts if shape.text.string == name)
    pins = db.Region(cell.shapes(layout.find_layer(*extraction.IND_PIN)))
    box = next(polygon.bbox() for polygon in pins.each() if polygon.bbox().contains(point))
    return box.transformed(instance.trans)


def without_cuts(name):
    """Removes every TopVia2 cut of the top cell in the lead of the pin name, which runs straight out of it."""
    def change(layout):
        pin = tapped_pin(layout, name)
        shapes = layout.top_cell().shapes(layout.find_layer(drawing.LAYERS["TopVia2"], 0))
        doomed = [shape for shape in shapes.each() if pin.left <= shape.bbox().center().x <= pin.right]
        assert doomed
        for shape in doomed:
            shapes.erase(shape)
    return change


@pytest.fixture(scope="module")
def tapped_spiral():
    return draw(TAPPED_CELL, OUTPUT / "tapped_spiral" / "tapped_spiral.gds")


@pytest.mark.parametrize("parasitics", ["c", "rc"])
def test_tapped_spiral_gets_one_inductor3_line_on_its_labelled_nets(tapped_spiral, parasitics):
    output = OUTPUT / "tapped_spiral" / f"tapped_spiral_{parasitics}.spice"
    run = generate("tapped_spiral", tapped_spiral, TAPPED_SCHEMATIC, output, "--parasitics", parasitics)
    assert run.returncode == 0, run.stderr
    assert "1 inductor3," in run.stdout
    text = output.read_text()
    assert text.splitlines()[1] == ".subckt tapped_spiral la lb vcc vss"
    assert model_lines(text, "inductor2") == []
    lines = model_lines(text, "inductor3")
    assert len(lines) == 1
    assert lines[0][1:6] == ["la", "vcc", "lb", "vss", "inductor3"]
    drawn = {key: value for key, _, value in (word.partition("=") for word in lines[0][6:])}
    for key, length in (("w", 5), ("s", 2.1), ("d", 60)):
        assert float(drawn[key].removesuffix("u")) == pytest.approx(length, abs=0.03)
    assert drawn["nr_r"] == "2"


def test_mirrored_tapped_spiral_keeps_la_and_lb(tmp_path, tapped_spiral):
    gds = edited(tapped_spiral, tmp_path / "tapped_spiral.gds",
                 lambda layout: layout.top_cell().transform(db.Trans(db.Trans.M90)))
    output = tmp_path / "tapped_spiral.spice"
    run = generate("tapped_spiral", gds, TAPPED_SCHEMATIC, output)
    assert run.returncode == 0, run.stderr
    assert [words[1:5] for words in model_lines(output.read_text(), "inductor3")] == [["la", "vcc", "lb", "vss"]]


def test_tapped_spiral_follows_a_schematic_with_la_and_lb_exchanged(tmp_path, tapped_spiral):
    schematic = tmp_path / "tapped_spiral.spice"
    schematic.write_text(TAPPED_SCHEMATIC.read_text().replace("XL1 la vcc lb", "XL1 lb vcc la"))
    output = tmp_path / "extracted.spice"
    run = generate("tapped_spiral", tapped_spiral, schematic, output)
    assert run.returncode == 0, run.stderr
    assert [words[1:5] for words in model_lines(output.read_text(), "inductor3")] == [["lb", "vcc", "la", "vss"]]


@pytest.mark.parametrize("terminal, port", [("LC", "vcc"), ("LA", "la"), ("LB", "lb")])
def test_terminal_without_its_cuts_floats(tmp_path, tapped_spiral, terminal, port):
    gds = edited(tapped_spiral, tmp_path / "tapped_spiral.gds", without_cuts(terminal))
    output = tmp_path / "tapped_spiral.spice"
    run = generate("tapped_spiral", gds, TAPPED_SCHEMATIC, output)
    assert run.returncode != 0
    assert f"the {terminal} pin of the spiral inductor3 at (-72.12, -1) um is on " in run.stderr
    assert "which reaches nothing but capacitors" in run.stderr
    assert not output.exists()

    # the kit deck's nets
    report = (tmp_path / "tapped_spiral.work" / "klayout" / "tapped_spiral_extracted.cir").read_text()
    words = next(line.split() for line in report.splitlines() if " inductor3 " in line)
    nets = dict(zip(("LA", "LC", "LB"), words[1:4]))
    assert nets[terminal] == terminal
    assert all(net == f"{name}|{wired}" for (name, net), wired in zip(nets.items(), ("la", "vcc", "lb"))
               if name != terminal)
    assert port not in nets[terminal]


def test_pin_without_lead_fails(tmp_path, tapped_spiral):
    def shorten(layout):
        pin = tapped_pin(layout, "LC")
        shapes = layout.top_cell().shapes(layout.find_layer(drawing.LAYERS["TopMetal2"], 0))
        lead = next(shape for shape in shapes.each() if shape.bbox().touches(pin))
        box = lead.bbox()
        shapes.erase(lead)
        shapes.insert(db.Box(box.left, box.bottom, box.right, pin.bottom - 2000))

    gds = edited(tapped_spiral, tmp_path / "tapped_spiral.gds", shorten)
    run = generate("tapped_spiral", gds, TAPPED_SCHEMATIC, tmp_path / "tapped_spiral.spice")
    assert run.returncode != 0
    assert "no net touches the LC pin of the spiral inductor3 at (-72.12, -1) um" in run.stderr


def test_pin_without_its_name_fails(tmp_path, tapped_spiral):
    def unname(layout):
        cell = next(cell for cell in layout.each_cell() if extraction.spiral_model(cell.name) == "inductor3")
        shapes = cell.shapes(layout.find_layer(*extraction.IND_TEXT))
        shapes.erase(next(shape for shape in shapes.each() if shape.text.string == "LC"))

    gds = edited(tapped_spiral, tmp_path / "tapped_spiral.gds", unname)
    output = tmp_path / "tapped_spiral.spice"
    run = generate("tapped_spiral", gds, TAPPED_SCHEMATIC, output)
    assert run.returncode != 0
    assert "carries the IND texts [], not one of LA, LC, LB" in run.stderr
    assert not output.exists()


def test_spiral_in_a_plain_cell_is_a_stray(tmp_path, tapped_spiral):
    # shapes under another name
    def rename(layout):
        top = layout.top_cell()
        instance = next(instance for instance in top.each_inst()
                        if extraction.spiral_model(instance.cell.name) == "inductor3")
        coil = layout.create_cell("coil")
        coil.copy_shapes(instance.cell)
        instance.cell_index = coil.cell_index()

    gds = edited(tapped_spiral, tmp_path / "tapped_spiral.gds", rename)
    output = tmp_path / "tapped_spiral.spice"
    run = generate("tapped_spiral", gds, TAPPED_SCHEMATIC, output)
    assert run.returncode != 0
    assert "the KLayout LVS deck reports an inductor3 at (-72.121, -0.001) um where the layout has no inductor3 cell" \
        in run.stderr
    assert not output.exists()


def test_three_turn_inductor3_is_refused(tmp_path):
    gds = draw(TAPPED_CELL, tmp_path / "tapped_spiral.gds", turns=3, diameter=100)
    schematic = tmp_path / "tapped_spiral.spice"
    schematic.write_text(TAPPED_SCHEMATIC.read_text().replace("d=60u nr_r=2", "d=100u nr_r=3"))
    output = tmp_path / "extracted.spice"
    run = generate("tapped_spiral", gds, schematic, output)
    assert run.returncode != 0
    assert ("the inductor3 at (-99.23, -1) um has 3 turns, and the kit's KLayout LVS deck reads an inductor3 right "
            "only with 2 or 4") in run.stderr
    assert not output.exists()


def test_inductor2_and_inductor3_in_one_cell(tmp_path):
    gds = draw(TAPPED_CELL, tmp_path / "two_spirals.gds", mixed=1)
    output = tmp_path / "two_spirals.spice"
    run = generate("two_spirals", gds, MIXED_SCHEMATIC, output)
    assert run.returncode == 0, run.stderr
    assert "1 inductor2, 1 inductor3," in run.stdout
    text = output.read_text()
    assert [words[1:5] for words in model_lines(text, "inductor3")] == [["la", "vcc", "lb", "vss"]]
    assert [words[1:4] for words in model_lines(text, "inductor2")] == [["p", "m", "vss"]]


def tapped(left, bottom, right, top, turns="2", diameter="60.00"):
    drawn = extraction.Geometry("5.0", "2.1", diameter, turns)
    return extraction.Spiral(db.DBox(left, bottom, right, top), [], drawn, "inductor3", "inductor3")


def test_inductor3_the_deck_reads_right_matches():
    devices = extraction.read_report((CASES / "extraction_report_inductor3.cir").read_text(), "clean", "tapped_spiral")
    assert [device.kind for device in devices] == ["inductor3"]
    assert extraction.match_spirals([tapped(-72.12, -1, 72.12, 144.24)], devices) == [
        extraction.Geometry(5, 2.097, 60.026, 2)]


# Labels on the load's collectors lengthen the net names, and the deck wraps the spiral's line.
def test_wrapped_device_line_reads_whole():
    devices = extraction.read_report((CASES / "extraction_report_wrapped.cir").read_text(), "wrapped", "tapped_spiral")
    assert [device.kind for device in devices] == ["inductor3"]
    assert devices[0].geometry == extraction.Geometry(5, 2.097, 60.026, 2)


def test_continuation_of_another_line_is_not_read():
    case = CASES / "extraction_report_wrap_lost.cir"
    with pytest.raises(extraction.ExtractionError, match=r"inductor \$2 has no d, nr_r"):
        extraction.read_report(case.read_text(), case, "tapped_spiral")


def test_inductor3_the_deck_misreads_fails():
    # deck report of three turns
    case = CASES / "extraction_report_inductor3_misread.cir"
    devices = extraction.read_report(case.read_text(), case, "tapped_spiral")
    with pytest.raises(extraction.ExtractionError, match="is drawn w=5.0 s=2.1 d=100.00 nr_r=3 but the KLayout LVS "
                                                         "deck reads w=4.158 s=0 d=113.492 nr_r=3"):
        extraction.match_spirals([tapped(-99.23, -1, 99.23, 197.46, "3", "100.00")], devices)


def test_deck_class_must_fit_the_model():
    devices = extraction.read_report((CASES / "extraction_report_inductor3.cir").read_text(), "clean", "tapped_spiral")
    inductor2 = tapped(-72.12, -1, 72.12, 144.24)._replace(cell="inductor2", model="inductor2")
    with pytest.raises(extraction.ExtractionError, match=r"reads the inductor2 inductor2 at \(-72.12, -1\) um as an "
                                                         r"inductor3, not an inductor$"):
        extraction.match_spirals([inductor2], devices)
    with pytest.raises(extraction.ExtractionError, match=r"reports an inductor3 at \(-72.121, -0.001\) um where the "
                                                         r"layout has no inductor3 cell"):
        extraction.match_spirals([], devices)


@pytest.mark.parametrize("nets, turned", [
    (("la", "vcc", "lb"), ("la", "vcc", "lb")),
    (("lb", "vcc", "la"), ("la", "vcc", "lb")),
    (("a_1_2#", "vcc", "lb"), ("lb", "vcc", "a_1_2#")),
    (("a_1_2#", "vcc", "a_3_4#"), ("a_1_2#", "vcc", "a_3_4#")),
])
def test_inductor3_follows_the_schematic_where_its_ports_tell(nets, turned):
    expected = [("la", "vcc", "lb"), ("lb", "vcc", "la_mid")]
    assert extraction.oriented(nets, expected, ["la", "lb", "vcc", "vss"]) == turned


def test_schematic_lists_inductor3_nets(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt cell a b c vss\nXL1 a c b vss inductor3 w=5u s=2.1u d=60u nr_r=2\n"
                         "XL2 a b vss inductor2 w=3u s=2.1u d=25u nr_r=1\n.ends cell\n")
    ports, spirals = extraction.read_schematic(schematic, "cell")
    assert ports == ["a", "b", "c", "vss"]
    assert spirals == {"inductor2": [("a", "b")], "inductor3": [("a", "c", "b")]}


@pytest.mark.parametrize("line, count", [("XL1 a c vss inductor3 w=5u", 3), ("XL1 a c b b2 vss inductor3", 5),
                                         ("XL1 a vss inductor2", 2)])
def test_spiral_instance_on_the_wrong_node_count_fails(tmp_path, line, count):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(f".subckt cell a b c vss\n{line}\n.ends cell\n")
    with pytest.raises(extraction.ExtractionError, match=f"XL1 is an inductor. on {count} nodes, not"):
        extraction.read_schematic(schematic, "cell")


@pytest.mark.parametrize("name, model", [("inductor3", "inductor3"), ("inductor3$2", "inductor3"),
                                         ("inductor2$1", "inductor2"), ("inductor2_probe", None), ("coil", None)])
def test_spiral_cells_are_known_by_name(name, model):
    assert extraction.spiral_model(name) == model


@pytest.mark.parametrize("pin_nets, floating", [
    (["p", "a_1#"], [1]),
    (["a_1#", "p"], [0]),
    (["a_1#", "a_1#"], []),
    (["p", "mid"], []),
    (["p", "vss"], []),
])
def test_pin_that_only_capacitors_reach_floats(pin_nets, floating):
    body = ["X0 mid vss cap_cmim l=10u w=10u", "C0 a_1# vss 0.2f", "C1 p vss 1f"]
    assert extraction.floating_pins(body, ["p", "vss"], pin_nets) == floating


def test_metal_inside_the_octagon_is_misread(tmp_path, tapped_spiral):
    # The deck counts TopMetal2 over the LA pin inside the IND octagon as coil.
    def intrude(layout):
        pin = tapped_pin(layout, "LA")
        layout.top_cell().shapes(layout.find_layer(drawing.LAYERS["TopMetal2"], 0)).insert(pin)

    gds = edited(tapped_spiral, tmp_path / "tapped_spiral.gds", intrude)
    output = tmp_path / "tapped_spiral.spice"
    run = generate("tapped_spiral", gds, TAPPED_SCHEMATIC, output)
    assert run.returncode != 0
    assert "is drawn w=5.0 s=2.1 d=60.00 nr_r=2 but the KLayout LVS deck reads" in run.stderr
    assert not output.exists()


# the combiner's placements
@pytest.mark.parametrize("placement", [db.Trans(db.Trans.M0, 0, 300000), db.Trans(db.Trans.R0, 0, 400000),
                                       db.Trans(db.Trans.M0, -150000, -250000)])
def test_tapped_spiral_away_from_the_origin_keeps_its_pins(tmp_path, tapped_spiral, placement):
    gds = edited(tapped_spiral, tmp_path / "tapped_spiral.gds", lambda layout: layout.top_cell().transform(placement))
    output = tmp_path / "tapped_spiral.spice"
    run = generate("tapped_spiral", gds, TAPPED_SCHEMATIC, output)
    assert run.returncode == 0, run.stderr
    assert [words[1:5] for words in model_lines(output.read_text(), "inductor3")] == [["la", "vcc", "lb", "vss"]]


BIPOLAR_CELL = CASES / "two_bipolars.py"
BIPOLAR_SCHEMATIC = CASES / "two_bipolars.spice"
BIPOLAR_PORTS = "c1 b1 e1 c2 b2 e2 vss"
LIMITS = ROOT / "signoff" / "phase_shifter.limits.toml"


def signoff_run(name, cell, gds, schematic, ports, extracted):
    """signoff's lvs and pex on one cell, through a configuration of the test's own beside extracted."""
    config = extracted.with_name(f"{name}.toml")
    config.write_text(f'include = "{LIMITS}"\nname = "{name}"\n\n[spice]\n'
                      f'include = ["{ROOT / "models" / "inductor2.lib"}"]\n\n[[cell]]\nname = "{cell}"\n'
                      f'layout = "{gds.relative_to(ROOT)}"\nschematic = "{schematic.relative_to(ROOT)}"\n'
                      f'ports = "{ports}"\n'
                      f'extracted = "{extracted.relative_to(ROOT)}"\n')
    return subprocess.run(["signoff", "run", str(config), "--only", "lvs,pex", "-v"], cwd=ROOT, capture_output=True,
                          text=True)


def bipolar_lines(text):
    return [line.split() for line in text.splitlines() if line[:1] in "Xx" and "npn13G2" in line.split()]


@pytest.fixture(scope="module")
def two_bipolars():
    return draw(BIPOLAR_CELL, OUTPUT / "two_bipolars" / "two_bipolars.gds")


@pytest.mark.parametrize("parasitics", ["c", "rc"])
def test_bipolars_get_their_emitters_and_counts(two_bipolars, parasitics):
    output = OUTPUT / "two_bipolars" / f"two_bipolars_{parasitics}.spice"
    run = generate("two_bipolars", two_bipolars, BIPOLAR_SCHEMATIC, output, "--parasitics", parasitics)
    assert run.returncode == 0, run.stderr
    assert "no spiral, 2 npn13G2," in run.stdout
    text = output.read_text()
    assert sorted(words[1:] for words in bipolar_lines(text)) == [
        ["c1", "b1", "e1", "vss", "npn13G2", "Nx=1"], ["c2", "b2", "e2", "vss", "npn13G2", "Nx=2"]]
    assert "npn13g2" not in text
    assert extraction.wiring_capacitance(text) > 0

    run = signoff_run(f"extraction_bipolars_{parasitics}", "two_bipolars", two_bipolars, BIPOLAR_SCHEMATIC,
                      BIPOLAR_PORTS, output)
    assert "PASS  lvs" in run.stdout and "PASS  pex" in run.stdout, run.stdout + run.stderr


def first_bipolar(layout):
    top = layout.top_cell()
    return min((instance for instance in top.each_inst() if instance.cell.name.startswith("npn13G2")),
               key=lambda instance: instance.bbox().left)


def cut_emitter_route(layout):
    """Keeps of the first npn13G2's emitter route only the far end, which holds the port e1."""
    instance = first_bipolar(layout)
    emitter = instance.cell.bbox_per_layer(layout.find_layer(drawing.LAYERS["Metal2"], 0)).transformed(instance.trans)
    shapes = layout.top_cell().shapes(layout.find_layer(drawing.LAYERS["Metal2"], 0))
    route = next(shape for shape in shapes.each() if shape.bbox().touches(emitter))
    box = route.bbox()
    shapes.erase(route)
    shapes.insert(db.Box(box.right - 1000, box.bottom, box.right, box.top))


def bare_emitter(layout):
    """Removes the PCell's Metal1 over the first npn13G2's emitter and the Via1 cuts on it."""
    cell = first_bipolar(layout).cell
    window = cell.bbox_per_layer(layout.find_layer(*extraction.EMITTER_WINDOW))
    for layer in (drawing.LAYERS["Metal1"], drawing.LAYERS["Via1"]):
        shapes = cell.shapes(layout.find_layer(layer, 0))
        for shape in [shape for shape in shapes.each() if shape.bbox().overlaps(window.enlarged(300, 320))]:
            shapes.erase(shape)


@pytest.mark.parametrize("change, message", [
    (cut_emitter_route, "the emitter of the npn13G2 at (-3.35, -3.33) um is on "),
    (bare_emitter, "no Metal1 covers the emitter window at (-0.035, -0.45) um of the npn13G2 at (-3.35, -3.33) um"),
])
def test_emitter_that_no_metal_reaches_fails(tmp_path, two_bipolars, change, message):
    gds = edited(two_bipolars, tmp_path / "two_bipolars.gds", change)
    output = tmp_path / "two_bipolars.spice"
    run = generate("two_bipolars", gds, BIPOLAR_SCHEMATIC, output)
    assert run.returncode != 0
    assert message in run.stderr
    assert not output.exists()


def relabelled(text):
    def change(layout):
        cell = first_bipolar(layout).cell
        shapes = cell.shapes(layout.find_layer(*extraction.TEXT))
        label = next(shape for shape in shapes.each() if shape.is_text() and shape.text.string.startswith("Ae="))
        if text is None:
            shapes.erase(label)
        else:
            label.text = db.Text(text, label.text.trans)
    return change


def stray_window(layout):
    layout.top_cell().shapes(layout.find_layer(*extraction.EMITTER_WINDOW)).insert(db.Box(-9000, 6000, -8930, 6900))


@pytest.mark.parametrize("change, message", [
    (relabelled(None), "the npn13G2 at (-3.35, -3.33) um has 0 PCell labels Ae=Nx*Ny*we*le, not one"),
    (relabelled("Ae=2*1*0.07*0.90"), "the npn13G2 at (-3.35, -3.33) um shows 1 emitter windows for Nx=2"),
    (relabelled("Ae=1*1*0.07*0.91"), "is drawn with Ny=1 we=0.07 le=0.91, and the extraction writes only"),
    (relabelled("Ae=1*2*0.07*0.90"), "is drawn with Ny=2 we=0.07 le=0.90"),
    (relabelled("Ae=1*1*0.08*0.90"), "is drawn with Ny=1 we=0.08 le=0.90"),
    (stray_window, "the emitter window at (-9, 6) um lies in no npn13G2 cell"),
])
def test_bipolar_the_extraction_cannot_write_fails_before_the_tools(tmp_path, two_bipolars, change, message):
    gds = edited(two_bipolars, tmp_path / "two_bipolars.gds", change)
    output = tmp_path / "two_bipolars.spice"
    run = generate("two_bipolars", gds, BIPOLAR_SCHEMATIC, output)
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "two_bipolars.work" / "klayout").exists()
    assert not output.exists()


def bipolar(*windows):
    return extraction.Bipolar("(0, 0) um", [db.DBox(left, -0.45, left + 0.07, 0.45) for left in windows])


def test_emitter_nets_take_the_metal_over_every_window():
    found = extraction.emitter_nets([bipolar(0, 1.85), bipolar(20)], [["e2"], ["a_1#"], ["e2"], ["a_2#"],
                                                                      ["tail"], ["a_3#"]])
    assert [(emitter.nodes, emitter.net) for emitter in found] == [(["a_1#", "a_2#"], "e2"), (["a_3#"], "tail")]


@pytest.mark.parametrize("answers, message", [
    ([["e2"], ["a_1#"], ["tail"], ["a_2#"]], "the emitters of the npn13G2 at .0, 0. um lie on 2 nets: e2, tail"),
    ([["tail"], ["a_1#"], ["e2"], ["a_2#"]], "the emitters of the npn13G2 at .0, 0. um lie on 2 nets: e2, tail"),
    ([[], ["a_1#"], ["e2"], ["a_2#"]], r"no Metal1 covers the emitter window at \(0, -0.45\) um"),
    ([["e2"], ["a_1#", "a_9#"], ["e2"], ["a_2#"]], "magic finds 2 emitter nodes under the emitter window"),
    ([["e2"], ["a_1#"], None, ["a_2#"]], "magic gave no answer for the emitter window at .1.85, -0.45. um"),
    ([["e2"], ["a_1#"], ["e2"]], "magic gave 3 answers for 2 emitter windows, not 4"),
])
def test_emitter_nets_that_disagree_or_are_missing_fail(answers, message):
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.emitter_nets([bipolar(0, 1.85)], answers)


MAGIC_BODY = ["X0 c1 b1 a_1# vss npn13g2 le=70n we=0.9u", "X1 c1 b1 a_2# vss npn13g2 le=70n we=0.9u",
              "X2 e2 tail vss rppd l=0.5u w=2u", "C0 a_1# e1 0.1f", "C1 a_1# vss 0.2f", "C2 a_3# c1 0.3f"]


def emitters():
    return [extraction.Emitter(bipolar(0), ["a_1#"], "e1"),
            extraction.Emitter(bipolar(20, 21.85), ["a_2#", "a_3#"], "e2")]


def test_mended_bipolars_take_their_nets_and_counts():
    mended = extraction.mend_emitters(MAGIC_BODY, emitters(), "case")
    assert mended == ["X0 c1 b1 e1 vss npn13G2 Nx=1", "X1 c1 b1 e2 vss npn13G2 Nx=2",
                      "X2 e2 tail vss rppd l=0.5u w=2u", "C1 e1 vss 0.2f", "C2 e2 c1 0.3f"]


@pytest.mark.parametrize("body, message", [
    (MAGIC_BODY[:1], r"magic finds 0 npn13g2 in the npn13G2 at \(0, 0\) um, not one"),
    (MAGIC_BODY + ["X3 c2 b2 a_3# vss npn13g2 le=70n we=0.9u"], "magic finds 2 npn13g2 in the npn13G2"),
    (MAGIC_BODY + ["X3 c2 b2 a_7# vss npn13g2 le=70n we=0.9u"],
     "the npn13g2 X3 has its emitter a_7# under no emitter window"),
    (MAGIC_BODY + ["R0 a_2# e2 12"], "R0 reaches the emitter node a_2# of the npn13G2"),
    (MAGIC_BODY + ["X3 c2 b2 vss npn13g2"], "X3 is an npn13g2 on 3 nodes, not 4"),
])
def test_bipolars_magic_does_not_find_as_drawn_fail(body, message):
    with pytest.raises(extraction.ExtractionError, match=f"case: {message}"):
        extraction.mend_emitters(body, emitters(), "case")


@pytest.mark.parametrize("body, ports, pins, open_ones", [
    (["X0 c b e1 vss npn13G2 Nx=1", "X1 c b e2 vss npn13G2 Nx=2", "C0 e1 vss 1f"], ["c", "b", "vss"], [], [0, 1]),
    (["X0 c b e1 vss npn13G2 Nx=1", "X1 c b e2 vss npn13G2 Nx=2", "R0 e2 vss 50"], ["c", "b", "vss"], [], [0]),
    (["X0 c b e1 vss npn13G2 Nx=1", "X1 c b e2 vss npn13G2 Nx=2", "R0 e1 vss 50"], ["c", "b", "vss"], [], [1]),
    (["X0 c b e1 vss npn13G2 Nx=1", "X1 c b e2 vss npn13G2 Nx=2"], ["c", "b", "e1", "vss"], ["e2"], []),
    (["X0 c b e1 vss npn13G2 Nx=1", "X1 c b e2 vss npn13G2 Nx=2", "R0 e1.n0 e2.t1 50"], ["c", "b", "vss"], [], []),
])
def test_emitter_that_only_its_own_device_reaches_is_open(body, ports, pins, open_ones):
    found = [extraction.Emitter(bipolar(0), ["a_1#"], "e1"), extraction.Emitter(bipolar(20), ["a_2#"], "e2")]
    assert extraction.open_emitters(body, ports, pins, found) == open_ones


COMBINER_SIZES = CASES / "combiner_sizes.json"
COMBINER_PORTS = "tankp tankn outp outn vcc cascode_bias base_bias tail_bias vss"


def test_combiner_extraction_passes_signoff():
    sizes = json.loads(COMBINER_SIZES.read_text())
    folder = OUTPUT / "combiner"
    schematic = folder / "combiner_schematic.spice"
    folder.mkdir(parents=True, exist_ok=True)
    schematic.write_text(netlist.render("combiner", sizes))
    gds = draw(ROOT / "altbeam" / "layout" / "combiner.py", folder / "combiner.gds", sizes=COMBINER_SIZES)
    output = folder / "combiner.spice"
    run = generate("combiner", gds, schematic, output)
    assert run.returncode == 0, run.stderr
    assert "2 inductor3, 4 npn13G2," in run.stdout
    text = output.read_text()
    fingers = sizes["combiner"]["emitter_fingers"]
    assert [words[-2:] for words in bipolar_lines(text)] == [["npn13G2", f"Nx={fingers}"]] * 4
    assert len(model_lines(text, "inductor3")) == 2

    # named nets make no ports
    assert f".subckt combiner {COMBINER_PORTS}\n" in text
    plates = [words[1:3] for words in model_lines(text, "cap_cmim")]
    assert sorted(plates) == sorted([["tankp", "base_p"], ["tankn", "base_n"], ["collector_p", "outp"],
                                     ["collector_n", "outn"], ["damp", "vss"], ["base_bias", "vss"],
                                     ["tail_bias", "vss"], ["cascode_bias", "vss"]])
    branched = stability.insert_branches(text, stability.describe("combiner")["branches"], output)
    assert len(model_lines(branched, "cap_cmim")) == 8

    run = signoff_run("extraction_combiner", "combiner", gds, schematic, COMBINER_PORTS, output)
    assert "PASS  lvs" in run.stdout and "PASS  pex" in run.stdout, run.stdout + run.stderr


SCHEMATIC_BIPOLARS = [("XQ1", ("bottom_p", "base_p", "emitter_p")), ("XQ3", ("collector_p", "cascode_p", "bottom_p"))]


def test_bipolars_take_the_schematic_names_where_one_fits():
    body = ["X7 collector_p w_1_2# bottom_p vss npn13G2 Nx=2", "X9 bottom_p base_p emitter_p vss npn13G2 Nx=2",
            "C1 bottom_p vss 1f"]
    named = extraction.named_bipolars(body, SCHEMATIC_BIPOLARS, "case")
    assert named == ["XQ3 collector_p w_1_2# bottom_p vss npn13G2 Nx=2",
                     "XQ1 bottom_p base_p emitter_p vss npn13G2 Nx=2", "C1 bottom_p vss 1f"]


def test_bipolar_on_a_wrong_net_keeps_its_name():
    body = ["X9 bottom_p base_p base_p vss npn13G2 Nx=2"]
    assert extraction.named_bipolars(body, SCHEMATIC_BIPOLARS, "case") == body


def test_bipolar_that_fits_two_keeps_its_name():
    body = ["X9 a_1# a_2# a_3# vss npn13G2 Nx=2"]
    assert extraction.named_bipolars(body, SCHEMATIC_BIPOLARS, "case") == body


def test_schematic_name_already_taken_fails():
    body = ["X9 bottom_p base_p emitter_p vss npn13G2 Nx=2", "XQ1 a b vss rppd w=1u l=1u"]
    with pytest.raises(extraction.ExtractionError, match="XQ1 is already an element"):
        extraction.named_bipolars(body, SCHEMATIC_BIPOLARS, "case")
