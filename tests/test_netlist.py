import copy
import re

import jinja2
import pytest

from altbeam import netlist
from conftest import ROOT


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
    table = devices((ROOT / "build" / "netlists" / "vga_unit.spice").read_text())
    assert sorted(table) == sorted([f"XQ{n}" for n in range(1, 9)] + ["XM1", "XC1", "XC2", "XC3"])
    for n in range(1, 9):
        assert table[f"XQ{n}"][1] == "npn13G2"
        assert table[f"XQ{n}"][2]["Nx"] == str(unit["emitter_fingers"])
    tail = table["XM1"][2]
    assert tail["w"] == netlist.micrometres(unit["tail"]["width_um"])
    assert tail["l"] == netlist.micrometres(unit["tail"]["length_um"])
    assert tail["ng"] == str(unit["tail"]["fingers"])
    for name in ("XC1", "XC2", "XC3"):
        assert table[name][2]["w"] == table[name][2]["l"] == netlist.micrometres(unit["bypass"]["side_um"])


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
    text = netlist.render("vga_unit", {"unit": {
        "emitter_fingers": 1, "tail": {"width_um": 1, "length_um": 1, "fingers": 1},
        "bypass": {"side_um": 1}}})
    table = devices(text)
    # collector, base, emitter of each cascode
    assert table["XQ3"][0][:3] == ["outp", "sel_pos", "bottom_p"]
    assert table["XQ4"][0][:3] == ["outn", "sel_pos", "bottom_n"]
    assert table["XQ5"][0][:3] == ["outn", "sel_neg", "bottom_p"]
    assert table["XQ6"][0][:3] == ["outp", "sel_neg", "bottom_n"]
    assert table["XQ7"][0][:3] == ["vcc", "sel_dump", "bottom_p"]
    assert table["XQ8"][0][:3] == ["vcc", "sel_dump", "bottom_n"]


def test_missing_size_fails(sizes):
    broken = copy.deepcopy(sizes)
    del broken["unit"]["tail"]["length_um"]
    with pytest.raises(jinja2.UndefinedError):
        netlist.render("vga_unit", broken)


def test_no_size_is_typed_into_a_template():
    for template in (ROOT / "altbeam" / "templates").glob("vga_*.spice.j2"):
        for line in template.read_text().splitlines():
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                assert value.startswith("{{") or (key, value) == ("m", "1"), f"{template.name}: {key}={value}"


def test_micrometres_rounds_to_the_grid():
    assert netlist.micrometres(52.0) == "52u"
    assert netlist.micrometres(17.2) == "17.2u"
    assert netlist.micrometres(0.3000000001) == "0.3u"
    assert netlist.micrometres(1.2374) == "1.235u"
