import copy
import re

import jinja2
import pytest

from altbeam import netlist, spice
from altbeam.blocks import vga
from conftest import FOLDER, ROOT


def devices(text):
    table = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            parameters = dict(field.split("=") for field in fields if "=" in field)
            table[fields[0]] = (fields[1:-len(parameters) - 1], fields[-len(parameters) - 1], parameters)
    return table


def test_every_device_carries_its_size(sizes):
    unit = sizes["unit"]
    table = devices((FOLDER / "netlists" / "vga_unit.spice").read_text())
    assert sorted(table) == sorted([f"XQ{n}" for n in range(1, 9)] + ["XM1"] + [f"XC{n}" for n in range(1, 8)]
                                   + [f"XR{n}" for n in range(1, 10)])
    for n in range(1, 9):
        assert table[f"XQ{n}"][1] == "npn13G2"
        assert table[f"XQ{n}"][2]["Nx"] == str(unit["emitter_fingers"])
    tail = table["XM1"][2]
    assert tail["w"] == netlist.micrometres(unit["tail"]["width_um"])
    assert tail["l"] == netlist.micrometres(unit["tail"]["length_um"])
    assert tail["ng"] == str(unit["tail"]["fingers"])
    for name in ("XC1", "XC2", "XC3", "XC4"):
        assert table[name][2]["w"] == table[name][2]["l"] == netlist.micrometres(unit["bypass"]["side_um"])
    for name in ("XC5", "XC6", "XC7"):
        assert table[name][2]["w"] == table[name][2]["l"] == netlist.micrometres(unit["damper"]["side_um"])
    for name, resistor in (("XR1", unit["input_stopper"]), ("XR2", unit["input_stopper"]),
                           ("XR3", unit["damper"]["resistor"]), ("XR4", unit["damper"]["resistor"]),
                           ("XR5", unit["damper"]["resistor"]), ("XR6", unit["output_stopper"]),
                           ("XR7", unit["output_stopper"]), ("XR8", unit["output_stopper"]),
                           ("XR9", unit["output_stopper"])):
        assert table[name][1] == "rppd"
        assert table[name][2]["w"] == netlist.micrometres(resistor["width_um"])
        assert table[name][2]["l"] == netlist.micrometres(resistor["length_um"])


def test_sizes_reach_the_netlist_unchanged(sizes):
    altered = copy.deepcopy(sizes)
    altered["unit"]["emitter_fingers"] = 3
    altered["unit"]["tail"].update(width_um=37.5, length_um=0.45, fingers=15)
    altered["unit"]["bypass"]["side_um"] = 11.3
    table = devices(netlist.render("vga_unit", altered))
    assert {table[f"XQ{n}"][2]["Nx"] for n in range(1, 9)} == {"3"}
    assert table["XM1"][2] == {"w": "37.5u", "l": "0.45u", "ng": "15", "m": "1"}
    assert table["XC2"][2]["w"] == "11.3u"


def test_cascode_wiring_gives_the_three_states():
    resistor = {"width_um": 1, "length_um": 1}
    text = netlist.render("vga_unit", {"unit": {
        "emitter_fingers": 1, "tail": {"width_um": 1, "length_um": 1, "fingers": 1}, "bypass": {"side_um": 1},
        "input_stopper": resistor, "output_stopper": resistor, "damper": {"side_um": 1, "resistor": resistor}}})
    table = devices(text)
    # collector, base, emitter of each cascode; each signal collector reaches its port through a stopper
    assert table["XQ3"][0][:3] == ["collector_3", "sel_pos", "bottom_p"]
    assert table["XQ4"][0][:3] == ["collector_4", "sel_pos", "bottom_n"]
    assert table["XQ5"][0][:3] == ["collector_5", "sel_neg", "bottom_p"]
    assert table["XQ6"][0][:3] == ["collector_6", "sel_neg", "bottom_n"]
    assert table["XR6"][0][:2] == ["collector_3", "outp"] and table["XR9"][0][:2] == ["collector_6", "outp"]
    assert table["XR7"][0][:2] == ["collector_4", "outn"] and table["XR8"][0][:2] == ["collector_5", "outn"]
    assert table["XQ7"][0][:3] == ["vcc", "sel_dump", "bottom_p"]
    assert table["XQ8"][0][:3] == ["vcc", "sel_dump", "bottom_n"]
    # each select line has its damper, the inputs their stoppers, the tail gate its bypass
    assert table["XR3"][0][:2] == ["sel_pos", "damp_pos"] and table["XC5"][0][:2] == ["damp_pos", "vss"]
    assert table["XR4"][0][:2] == ["sel_neg", "damp_neg"] and table["XC6"][0][:2] == ["damp_neg", "vss"]
    assert table["XR5"][0][:2] == ["sel_dump", "damp_dump"] and table["XC7"][0][:2] == ["damp_dump", "vss"]
    assert table["XR1"][0][:2] == ["inp", "base_p"] and table["XQ1"][0][:3] == ["bottom_p", "base_p", "tail"]
    assert table["XR2"][0][:2] == ["inn", "base_n"] and table["XQ2"][0][:3] == ["bottom_n", "base_n", "tail"]
    assert table["XC4"][0][:2] == ["tail_bias", "vss"]


def test_missing_size_fails(sizes):
    broken = copy.deepcopy(sizes)
    del broken["unit"]["tail"]["length_um"]
    with pytest.raises(jinja2.UndefinedError):
        netlist.render("vga_unit", broken)


def subcircuits(text):
    """Each subcircuit's ports and the positional words of its elements."""
    table = {}
    for line in spice.logical_lines(text):
        words = spice.positional(line.split())
        if words[0].lower() == ".subckt":
            name = words[1]
            table[name] = (words[2:], [])
        elif words[0].lower().startswith(".ends"):
            name = None
        else:
            table[name][1].append(words)
    return table


def test_decoder_is_built_of_its_own_gates(sizes):
    size = sizes["vga"]["decoder"]
    width = {"sg13_lv_nmos": netlist.micrometres(size["nmos_width_um"]),
             "sg13_lv_pmos": netlist.micrometres(size["pmos_width_um"])}
    text = (FOLDER / "netlists" / "decoder.spice").read_text()
    table = subcircuits(text)
    assert table["decoder"][0] == ["code0", "code1", "code2", "code3", *vga.select_lines(), "vdd", "vss"]
    gates = {name for name in table if name != "decoder"}
    assert gates == {"decoder_inverter", "decoder_nand", "decoder_nor", "decoder_sign"}
    for name in gates - {"decoder_sign"}:
        # at most three inputs
        assert len(table[name][0]) - 3 <= 3, name
    for name, (_, elements) in table.items():
        for words in elements:
            assert words[0].startswith("X") and (words[-1] in gates or words[-1] in width), f"{name}: {words}"
    for line in spice.logical_lines(text):
        fields = line.split()
        model = spice.positional(fields)[-1]
        if model in width:
            parameters = dict(field.split("=") for field in fields if "=" in field)
            assert parameters == {"w": width[model], "l": netlist.micrometres(size["length_um"]), "ng": "1", "m": "1"}


def test_decoder_sizes_reach_the_netlist_unchanged(sizes):
    altered = copy.deepcopy(sizes)
    altered["vga"]["decoder"] = {"nmos_width_um": 0.75, "pmos_width_um": 2.5, "length_um": 0.25}
    lines = spice.logical_lines(netlist.render("decoder", altered))
    assert {" ".join(line.split()[-5:]) for line in lines if "sg13_lv_" in line} == {
        "sg13_lv_nmos w=0.75u l=0.25u ng=1 m=1", "sg13_lv_pmos w=2.5u l=0.25u ng=1 m=1"}


def test_missing_decoder_size_fails(sizes):
    broken = copy.deepcopy(sizes)
    del broken["vga"]["decoder"]["length_um"]
    with pytest.raises(jinja2.UndefinedError):
        netlist.render("decoder", broken)


def test_no_size_is_typed_into_a_template():
    templates = ROOT / "altbeam" / "templates"
    for template in [*templates.glob("vga_*.spice.j2"), templates / "decoder.spice.j2"]:
        for line in template.read_text().splitlines():
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                # m=1, one finger (ng=1) and straight resistors (b=0) are the drawing's, not sizes
                drawing = {("m", "1"), ("ng", "1"), ("b", "0")}
                assert value.startswith("{{") or (key, value) in drawing, f"{template.name}: {key}={value}"


def test_micrometres_rounds_to_the_grid():
    assert netlist.micrometres(52.0) == "52u"
    assert netlist.micrometres(17.2) == "17.2u"
    assert netlist.micrometres(0.3000000001) == "0.3u"
    assert netlist.micrometres(1.2374) == "1.235u"
