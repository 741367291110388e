import os
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from altbeam import extraction, kit, spice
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
    return extraction.Spiral(db.DBox(left, bottom, left + 91.02, bottom + 92.02), [], drawn, "inductor2")


def test_spiral_the_deck_does_not_report_fails():
    devices = extraction.read_report((CASES / "extraction_report_clean.cir").read_text(), "clean", "one_spiral")
    assert extraction.match_spirals([spiral(-45.51, -1)], devices) == [devices[0].geometry]
    with pytest.raises(extraction.ExtractionError, match="reports no inductor2 for the spiral inductor2 at .200"):
        extraction.match_spirals([spiral(-45.51, -1), spiral(200, 0)], devices)
    with pytest.raises(extraction.ExtractionError, match="reports an inductor at .-45.511, -0.001. um where"):
        extraction.match_spirals([], devices)


@pytest.mark.parametrize("near", ["m", "m.t0"])
def test_pin_takes_the_nearest_piece(near):
    pin = extraction.Pin(1, -1, 4, 1, "metal7,via6")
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
