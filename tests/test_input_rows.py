import re

import pytest

from altbeam import spice
from altbeam.checks import input_rows
from conftest import CASES, FOLDER

QAF = CASES / "rows_qaf.spice"
ROWS = {
    ("inp", "I"): ["Xi_pos_c", "Xspiral2"],
    ("inp", "Q"): ["Xq_neg_r", "Xspiral3"],
    ("inn", "I"): ["Xi_neg_c", "Xspiral1"],
    ("inn", "Q"): ["Xq_pos_r", "Xspiral4"],
}


def elements(text):
    return {line.split()[0]: line.split() for line in spice.logical_lines(text)}


def test_rows_of_the_hand_made_cell():
    assert input_rows.rows(QAF.read_text(), QAF.name) == ROWS


def test_copy_puts_one_inductor_in_each_row():
    original = elements(QAF.read_text())
    copy = elements(input_rows.planted(QAF.read_text(), 60, QAF.name))
    inductors = {name: words[1:] for name, words in copy.items() if name.startswith("L")}
    assert inductors == {
        "Lrow_inp_i": ["inp", "inp_row_i", "60p"], "Lrow_inp_q": ["inp", "inp_row_q", "60p"],
        "Lrow_inn_i": ["inn", "inn_row_i", "60p"], "Lrow_inn_q": ["inn", "inn_row_q", "60p"],
    }
    moved = {name for members in ROWS.values() for name in members}
    for (net, half), members in ROWS.items():
        for name in members:
            expected = [input_rows.row_net(net, half) if word == net else word for word in original[name]]
            assert copy[name] == expected
    for name, words in original.items():
        if name not in moved:
            assert copy[name] == words
    assert list(copy)[0] == ".subckt" and copy[".subckt"] == original[".subckt"]


def test_zero_inductance_is_written():
    copy = elements(input_rows.planted(QAF.read_text(), 0, QAF.name))
    assert copy["Lrow_inn_q"] == ["Lrow_inn_q", "inn", "inn_row_q", "0p"]


@pytest.mark.parametrize("case, message", [
    ("rows_qaf_both.spice", "Xq_neg_r on inp reaches in, qn, so it belongs to both halves"),
    ("rows_qaf_neither.spice", "Xstub on inp reaches no output, so it belongs to neither half"),
    ("rows_qaf_unknown.spice", "unknown element Qi_pos_c"),
    ("rows_qaf_empty_row.spice", "no device in the row inp to the Q half"),
    ("rows_qaf_no_ends.spice", ".subckt qaf has no .ends"),
])
def test_bad_cell_fails(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(input_rows.RowsError, match=re.escape(message)):
        input_rows.planted(text, 60, case)


@pytest.mark.parametrize("value", [-1.0, float("nan"), float("inf")])
def test_bad_inductance_fails(value):
    with pytest.raises(input_rows.RowsError, match="not a finite value of at least zero"):
        input_rows.planted(QAF.read_text(), value, QAF.name)


def test_used_row_net_fails():
    text = QAF.read_text().replace("C5 ip qn", "C5 inn_row_q qn")
    with pytest.raises(input_rows.RowsError, match="already uses inn_row_q"):
        input_rows.planted(text, 60, QAF.name)


def test_rows_of_the_extracted_cell():
    path = FOLDER / "extracted" / "qaf.spice"
    assert path.is_file(), f"{path} is missing; run make, which extracts the QAF first"
    text = path.read_text()
    kinds = {line.split()[0]: spice.positional(line.split())[-1] for line in spice.logical_lines(text)
             if line[0] in "Xx"}
    for members in input_rows.rows(text, str(path)).values():
        assert sorted(kinds[name] == "inductor2" for name in members) == [False, True]
