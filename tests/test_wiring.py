import subprocess
import sys

import pytest

from altbeam import design, kit, wiring
from altbeam.blocks import unit_cell
from altbeam.runner import Runner
from conftest import CASES, FOLDER, ROOT

EXTRACTED = FOLDER / "extracted" / "qaf.spice"


def test_hand_written_extraction():
    pairs = {pair: farads * 1e15 for pair, farads in wiring.table(CASES / "wiring_qaf.spice", "qaf").items()}
    assert pairs == pytest.approx({"ip-vss": 10.0, "in-vss": 9.0, "in-ip": 5.0, "i_pos_mid-vss": 3.5,
                                   "q_pos_mid-qn": 0.25, "i_neg_mid-q_neg_mid": 0.5, "qp-vss": 0.004})


def test_driven_pairs_are_left_out():
    pairs = wiring.table(CASES / "wiring_qaf.spice", "qaf")
    assert not any(pair in pairs for pair in ("inp-vss", "inn-inp", "inp-inn"))


def test_lines_round_and_drop_what_is_below_a_hundredth():
    text = wiring.lines({"ip-vss": 10.004e-15, "qp-vss": 0.0099e-15, "qn-vss": 0.01e-15})
    assert text == ["ip-vss = 10.00", "qn-vss = 0.01"]


@pytest.mark.parametrize("old, new, message", [
    ("C0 ip vss 10f", "C0 ip vss ten", "unreadable"),
    ("C0 ip vss 10f", "C0 ip a_9# 10f", "the node a_9# is no node of the qaf template"),
    ("X0 ip a_1# vss rppd l=0.5u w=8u", "X0 ip a_9# vss rppd l=0.5u w=8u", "no node for i_pos_mid"),
    (".ends qaf", "", "no .subckt qaf with its .ends"),
    ("C0 ip vss 10f", "R0 ip vss 10", "unexpected element"),
    ("Xspiral4 inn qn vss inductor2 w=5u s=2.1u d=77.1u nr_r=1", "Xspiral4 inn qn vss induc",
     "no inductor2 between inn and qn"),
    ("Xspiral4 inn qn vss inductor2 w=5u s=2.1u d=77.1u nr_r=1", "", "no inductor2 between inn and qn"),
    ("X7 qn a_4# cap_cmim l=14u w=14u", "X7 qn a_4# cap_cmim l=14u w=14u\nX8 qp qn cap_cmim l=1u w=1u",
     "a cap_cmim between qn and qp that the qaf template lacks"),
])
def test_garbled_extraction_fails(tmp_path, old, new, message):
    case = tmp_path / "qaf.spice"
    case.write_text((CASES / "wiring_qaf.spice").read_text().replace(old, new))
    with pytest.raises(wiring.WiringError, match=message):
        wiring.table(case, "qaf")


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "altbeam.wiring", str(tmp_path / "absent.spice"), "--cell", "qaf"],
                            cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read the extraction" in result.stderr


def test_design_file_holds_the_current_extraction():
    # the QAF was solved on the wiring of its own drawing; a redrawn cell must be solved again
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; make test extracts the qaf first"
    committed = design.load(ROOT / "designs" / "k24.toml")["qaf"]["wiring"]
    current = {tuple(pair.split("-")): farads * 1e15 for pair, farads in wiring.table(EXTRACTED, "qaf").items()
               if farads * 1e15 >= 0.01}
    assert set(committed) == {tuple(sorted(pair)) for pair in current}
    for pair, farads in current.items():
        assert committed[tuple(sorted(pair))] == pytest.approx(farads, rel=0.05, abs=0.05), pair


def test_design_file_holds_the_combiner_sides():
    # the sizing adds the combiner's own wiring to its nodes, so a redrawn cell is sized again until they settle
    extracted = FOLDER / "extracted" / "combiner.spice"
    assert extracted.is_file(), f"{extracted} is missing; make test extracts the combiner first"
    committed = design.load(ROOT / "designs" / "k24.toml")["combiner"]
    for key, farads in wiring.side_keys(extracted, "combiner").items():
        assert committed[key] == pytest.approx(farads * 1e15, abs=0.1), key


def test_design_file_holds_the_extracted_unit_input(tmp_path, sizes):
    # signoff's extraction
    inputs = design.load(ROOT / "designs" / "k24.toml")
    extracted = unit_cell.ac_run(Runner(tmp_path), sizes["unit"], inputs["supply"], inputs["stability"], sizes["f0_hz"],
                                 kit.corner("typical", kit.SHIFTER),
                                 cell_text=(FOLDER / "extracted" / "vga_unit.spice").read_text())
    schematic = sizes["unit"]["ac"]["input"]["differential"]
    added = extracted["input"]["differential"]
    assert (added["capacitance_f"] - schematic["capacitance_f"]) * 1e15 == pytest.approx(
        inputs["qaf"]["base_wiring_ff"], rel=0.1)
    assert (added["conductance_s"] - schematic["conductance_s"]) * 1e6 == pytest.approx(
        inputs["qaf"]["base_wiring_us"], rel=0.1)


def test_sides_of_each_spiral_against_hand_sums():
    # tank: (4 + 2·1 + 0.5) and (6 + 2·1), averaged; load: (3 + 0.5) and 3, averaged
    keys = wiring.side_keys(CASES / "combiner_sides.spice", "combiner")
    assert keys["tank_wiring_ff"] == pytest.approx(7.25e-15)
    assert keys["load_wiring_ff"] == pytest.approx(3.25e-15)


def test_sides_print_the_design_keys(capsys):
    assert wiring.main([str(CASES / "combiner_sides.spice"), "--cell", "combiner", "--sides"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["tank_wiring_ff = 7.25", "load_wiring_ff = 3.25"]


def test_sides_without_a_spiral_fail(tmp_path):
    text = (CASES / "combiner_sides.spice").read_text().replace("inductor3", "inductor2")
    (tmp_path / "combiner.spice").write_text(text)
    with pytest.raises(wiring.WiringError, match="holds no inductor3"):
        wiring.side_keys(tmp_path / "combiner.spice", "combiner")


def test_sides_with_a_spiral_off_the_tank_fail(tmp_path):
    text = (CASES / "combiner_sides.spice").read_text().replace("Xspiral1 tankp vcc tankn", "Xspiral1 tankp vcc net_c")
    (tmp_path / "combiner.spice").write_text(text)
    with pytest.raises(wiring.WiringError, match="0 inductor3 fit tank_wiring_ff"):
        wiring.side_keys(tmp_path / "combiner.spice", "combiner")


def test_sides_of_a_garbled_extraction_fail(tmp_path):
    (tmp_path / "combiner.spice").write_text(".subckt combiner tankp\nC1 tankp\n.ends\n")
    with pytest.raises(wiring.WiringError, match="unreadable capacitor"):
        wiring.side_keys(tmp_path / "combiner.spice", "combiner")
