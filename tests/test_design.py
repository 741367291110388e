import subprocess
import sys

import pytest

from altbeam import design
from conftest import CASES, ROOT


def test_k24_loads():
    inputs = design.load(ROOT / "designs" / "k24.toml")
    assert inputs["design"]["f0_ghz"] == 24.0
    assert inputs["unit"]["tail_vds_min_v"] == 0.25


def test_missing_file_names_it(tmp_path):
    with pytest.raises(design.DesignError, match="nothing.toml: cannot read"):
        design.load(tmp_path / "nothing.toml")


def test_missing_key_is_named():
    with pytest.raises(design.DesignError, match=r"missing key unit\.gm_ms"):
        design.load(CASES / "design_missing_key.toml")


def test_garbled_file_fails():
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load(CASES / "design_garbled.toml")


def test_text_for_a_number_is_named():
    with pytest.raises(design.DesignError, match=r"unit\.gm_ms must be a number"):
        design.load(CASES / "design_text_value.toml")


def test_unknown_key_is_named(design_copy):
    design_copy.write_text(design_copy.read_text().replace("[stability]", "gm_typo = 3.0\n\n[stability]"))
    with pytest.raises(design.DesignError, match=r"unknown key unit\.gm_typo"):
        design.load(design_copy)


def test_value_just_past_range(design_copy):
    design_copy.write_text(design_copy.read_text().replace("ft_ratio_min = 8.0", "ft_ratio_min = 50.0"))
    with pytest.raises(design.DesignError, match=r"unit\.ft_ratio_min = 50.0 lies outside"):
        design.load(design_copy)


def test_tail_voltage_just_below_its_minimum(design_copy):
    text = design_copy.read_text().replace("tail_vds_v = 0.30", "tail_vds_v = 0.249")
    design_copy.write_text(text)
    with pytest.raises(design.DesignError, match="tail_vds_v is below"):
        design.load(design_copy)
    design_copy.write_text(text.replace("tail_vds_v = 0.249", "tail_vds_v = 0.25"))
    assert design.load(design_copy)["unit"]["tail_vds_v"] == 0.25


@pytest.mark.parametrize("case", ["design_missing_key.toml", "design_garbled.toml", "absent.toml"])
def test_command_fails_and_writes_nothing(tmp_path, case):
    build = tmp_path / "build"
    result = subprocess.run(
        [sys.executable, "-m", "altbeam", "size", str(CASES / case), "--build", str(build)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "altbeam:" in result.stderr
    assert not build.exists()


@pytest.mark.parametrize("old, new, message", [
    ("vcc_v = 2.5", "vcc_v = 1.2", r"supply\.select_on_v = 2\.2 must lie below supply\.vcc_v = 1\.2"),
    ("select_on_v = 2.2", "select_on_v = 3.0", r"supply\.select_on_v = 3\.0 must lie below supply\.vcc_v = 2\.5"),
])
def test_supply_without_headroom_is_refused(tmp_path, design_copy, old, new, message):
    design_copy.write_text(design_copy.read_text().replace(old, new))
    with pytest.raises(design.DesignError, match=message):
        design.load(design_copy)
    build = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "altbeam", "size", str(design_copy), "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "supply.select_on_v" in result.stderr and "supply.vcc_v" in result.stderr
    assert not build.exists()


def test_sizing_refuses_a_pair_without_headroom(tmp_path, design_copy):
    text = design_copy.read_text().replace("vcc_v = 2.5", "vcc_v = 1.3")
    text = text.replace("select_on_v = 2.2", "select_on_v = 1.1").replace("select_off_v = 1.0", "select_off_v = 0.5")
    design_copy.write_text(text)
    build = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "altbeam", "size", str(design_copy), "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "supply.select_on_v and unit.tail_vds_v leave the input pair" in result.stderr
    assert not (build / "k24" / "sizes.json").exists()


@pytest.mark.parametrize("old, new, message", [
    ("turns = 1", "turns = 1.0", r"spiral\.turns must be a whole number"),
    ("turns = 1", "turns = true", r"spiral\.turns must be a whole number"),
    ("turns = 1", "turns = 0", r"spiral\.turns = 0 lies outside"),
    ("capacitance_steps = 10", "capacitance_steps = 200", r"qaf\.capacitance_steps = 200 lies outside"),
])
def test_counts_are_whole_numbers_in_range(design_copy, old, new, message):
    design_copy.write_text(design_copy.read_text().replace(old, new))
    with pytest.raises(design.DesignError, match=message):
        design.load(design_copy)


def test_capacitance_scan_must_rise(design_copy):
    text = design_copy.read_text().replace("capacitance_least_ff = 150.0", "capacitance_least_ff = 600.0")
    design_copy.write_text(text)
    with pytest.raises(design.DesignError, match="capacitance_least_ff must lie below"):
        design.load(design_copy)
    design_copy.write_text(text.replace("capacitance_least_ff = 600.0", "capacitance_least_ff = 599.9"))
    assert design.load(design_copy)["qaf"]["capacitance_least_ff"] == 599.9


def test_band_must_hold_the_centre_frequency(design_copy):
    design_copy.write_text(design_copy.read_text().replace("band_high_ghz = 26.0", "band_high_ghz = 24.0"))
    with pytest.raises(design.DesignError, match="f0_ghz must lie between"):
        design.load(design_copy)


@pytest.mark.parametrize("line, message", [
    ("ip-nowhere = 1.0", r"qaf\.wiring\.ip-nowhere does not name two nodes"),
    ("ip-ip = 1.0", r"qaf\.wiring\.ip-ip does not name two nodes"),
    ("ip-vss-qp = 1.0", r"qaf\.wiring\.ip-vss-qp does not name two nodes"),
    ("vss-ip = 1.0", r"qaf\.wiring\.ip-vss names a pair twice"),
    ("qp-qn = 0.0", r"qaf\.wiring\.qp-qn = 0\.0 lies outside"),
    ("qp-qn = 'x'", r"qaf\.wiring\.qp-qn must be a number"),
])
def test_garbled_wiring_entry_is_named(design_copy, line, message):
    text = design_copy.read_text()
    text = text.replace("[qaf.wiring]\n", "[qaf.wiring]\n" + line + "\n")
    if line.startswith("qp-qn"):
        text = "\n".join(entry for entry in text.splitlines() if not entry.startswith("qn-qp")) + "\n"
    design_copy.write_text(text)
    with pytest.raises(design.DesignError, match=message):
        design.load(design_copy)


def test_missing_wiring_table_is_named(design_copy):
    text = design_copy.read_text()
    design_copy.write_text(text[:text.index("[qaf.wiring]")])
    with pytest.raises(design.DesignError, match=r"missing table \[qaf\.wiring\]"):
        design.load(design_copy)


def test_spiral_turns_too_wide_for_the_diameter_bound_are_named(design_copy):
    # Two turns of 5 um at 2.1 um space are at least 50.585 um across.
    text = design_copy.read_text().replace("turns = 1", "turns = 2")
    design_copy.write_text(text.replace("diameter_most_um = 150.0", "diameter_most_um = 50.58"))
    with pytest.raises(design.DesignError, match=r"qaf\.spiral\.turns = 2 turns is 50\.59 um across"):
        design.load(design_copy)
    design_copy.write_text(text.replace("diameter_most_um = 150.0", "diameter_most_um = 50.59"))
    assert design.load(design_copy)["qaf"]["spiral"]["turns"] == 2


@pytest.mark.parametrize("name, message", [
    ("../escaped", "is not a plain file name"),
    ("k24/escaped", "is not a plain file name"),
    ("k25", "differs from the file's name"),
])
def test_design_name_must_be_the_plain_file_name(tmp_path, design_copy, name, message):
    design_copy.write_text(design_copy.read_text().replace('name = "k24"', f'name = "{name}"'))
    with pytest.raises(design.DesignError, match=message):
        design.load(design_copy)
    build = tmp_path / "work" / "build"
    result = subprocess.run([sys.executable, "-m", "altbeam", "size", str(design_copy), "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "work").exists()


def test_build_folder_name_must_be_plain():
    assert design.folder("k24", "build").as_posix() == "build/k24"
    for name in ("..", "../escaped", "", ".hidden"):
        with pytest.raises(design.DesignError, match="not a plain file name"):
            design.folder(name)


@pytest.mark.parametrize("key, least", [("nmos_width_um", 0.15), ("pmos_width_um", 0.15), ("length_um", 0.13)])
def test_decoder_sizes_down_to_the_kit_least(design_copy, key, least):
    text = design_copy.read_text()
    start = text.index("[vga.decoder]")
    table = text[start:]
    old = next(line for line in table.splitlines() if line.startswith(f"{key} ="))
    design_copy.write_text(text[:start] + table.replace(old, f"{key} = {least - 0.001:.3f}"))
    with pytest.raises(design.DesignError, match=rf"vga\.decoder\.{key} = {least - 0.001:.3f} lies below"):
        design.load(design_copy)
    design_copy.write_text(text[:start] + table.replace(old, f"{key} = {least}"))
    assert design.load(design_copy)["vga"]["decoder"][key] == least


@pytest.mark.parametrize("old, new, message", [
    ("length_um = 0.13\n", "", r"missing key vga\.decoder\.length_um"),
    ("length_um = 0.13\n", "length_um = 0.13\nfinger_um = 1.0\n", r"unknown key vga\.decoder\.finger_um"),
    ("length_um = 0.13\n", "length_um = 'short'\n", r"vga\.decoder\.length_um must be a number"),
    ("[vga.decoder]", "[vga.coder]", r"unknown key vga\.coder"),
])
def test_decoder_table_faults_are_named(design_copy, old, new, message):
    text = design_copy.read_text()
    start = text.index("[vga.decoder]")
    design_copy.write_text(text[:start] + text[start:].replace(old, new))
    with pytest.raises(design.DesignError, match=message):
        design.load(design_copy)


def test_missing_decoder_table_is_named(design_copy):
    text = design_copy.read_text()
    design_copy.write_text(text[:text.index("[vga.decoder]")])
    with pytest.raises(design.DesignError, match=r"missing table \[vga\]"):
        design.load(design_copy)


def test_collector_resistance_at_half_the_port_is_refused(design_copy):
    text = design_copy.read_text()
    design_copy.write_text(text.replace("collector_ohm = 300.0", "collector_ohm = 51.0\n# raised\n", 1)
                           .replace("port_ohm = 100.0", "port_ohm = 102.0", 1))
    with pytest.raises(design.DesignError, match=r"combiner\.collector_ohm must lie above half"):
        design.load(design_copy)
    design_copy.write_text(text.replace("collector_ohm = 300.0", "collector_ohm = 51.0", 1))
    assert design.load(design_copy)["combiner"]["collector_ohm"] == 51.0


def test_one_turn_tank_spiral_is_refused(design_copy):
    text = design_copy.read_text()
    start = text.index("[combiner.tank_spiral]")
    design_copy.write_text(text[:start] + text[start:].replace("turns = 2", "turns = 1", 1))
    with pytest.raises(design.DesignError, match=r"combiner\.tank_spiral\.turns = 1 lies outside"):
        design.load(design_copy)
