import os
import subprocess
import sys

import pytest

from altbeam import deck_survey, extraction
from conftest import CASES, ROOT

LABEL = extraction.Geometry("5.0", "2.1", "60.00", "2")
RIGHT = extraction.Geometry(5, 2.097, 60.026, 2)


def device(geometry, kind="inductor3"):
    return extraction.Device("1", kind, 0, 0, geometry)


def survey(folder, *options, env=None):
    return subprocess.run([sys.executable, "-m", "altbeam.deck_survey", "--work", str(folder), *options],
                          cwd=ROOT, capture_output=True, text=True, env=env)


@pytest.mark.parametrize("first, last, step, values", [
    (40, 150, 10, [40, 50, 60, 70, 80, 90, 100, 110, 120, 130, 140, 150]),
    (3, 8, 0.5, [3, 3.5, 4, 4.5, 5, 5.5, 6, 6.5, 7, 7.5, 8]),
    (60, 60, 1, [60]),
    (40, 45, 2, [40, 42, 44]),
])
def test_steps_span_the_range(first, last, step, values):
    assert deck_survey.steps(first, last, step) == values


@pytest.mark.parametrize("first, last, step", [(40, 150, 0), (40, 150, -10), (150, 40, 10)])
def test_empty_range_fails(first, last, step):
    with pytest.raises(extraction.ExtractionError, match="no values from"):
        deck_survey.steps(first, last, step)


def test_reading_of_the_labelled_coil_is_right():
    reading = deck_survey.judge("inductor3", LABEL, 60.0, device(RIGHT))
    assert reading.right and not reading.raised


# Each length may miss by half its label's last digit and 1% of itself, so d = 60.00 by 0.605 um.
@pytest.mark.parametrize("diameter, right", [(60.6, True), (60.61, False), (59.4, True), (59.39, False)])
def test_reading_just_past_the_agreement_is_misread(diameter, right):
    reading = deck_survey.judge("inductor3", LABEL, 60.0, device(RIGHT._replace(diameter=diameter)))
    assert reading.right == right
    assert not reading.raised


# The drawing helpers allow the coil 20 nm off its label.
@pytest.mark.parametrize("drawn, raised", [(60.02, False), (60.03, True)])
def test_coil_past_the_tolerance_is_raised(drawn, raised):
    reading = deck_survey.judge("inductor3", LABEL, drawn, device(RIGHT._replace(diameter=drawn)))
    assert reading.raised == raised
    assert reading.right


def test_raised_coil_is_judged_against_the_drawn_diameter():
    assert deck_survey.judge("inductor3", LABEL, 75.31, device(RIGHT._replace(diameter=75.332))).right
    assert not deck_survey.judge("inductor3", LABEL, 75.31, device(RIGHT)).right


@pytest.mark.parametrize("found", [None, device(RIGHT, "inductor")])
def test_missing_or_other_device_is_misread(found):
    assert not deck_survey.judge("inductor3", LABEL, 60.0, found).right


@pytest.mark.parametrize("chosen, text", [
    ([40, 50, 60, 90], "40 to 60, 90"),
    ([90], "90"),
    ([40, 60], "40, 60"),
])
def test_runs_join_neighbours(chosen, text):
    assert deck_survey.runs(chosen, [40, 50, 60, 70, 80, 90]) == text


def test_summary_sorts_its_groups():
    readings = [deck_survey.judge("inductor3", LABEL._replace(width=width, diameter=diameter), float(diameter),
                                  device(RIGHT._replace(width=float(width), diameter=float(diameter))))
                for width, diameter in (("5.0", "70.00"), ("3.0", "60.00"), ("5.0", "60.00"))]
    lines = ["inductor3 2 turns w 3 um: read right at d 60", "inductor3 2 turns w 5 um: read right at d 60 to 70"]
    assert deck_survey.summary(readings) == lines
    assert deck_survey.summary(readings[::-1]) == lines


def test_survey_reads_two_turns_right_and_three_wrong(tmp_path):
    # This guards the extraction's refusal of three-turn inductor3.
    run = survey(tmp_path, "--widths", "5", "5", "1", "--diameters", "100", "100", "1", "--turns", "2", "3")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["inductor3 2 turns w 5 um: read right at d 100",
                                       "inductor3 3 turns w 5 um: misread at d 100",
                                       "2 spirals, 1 drawn as labelled and read right"]


def test_survey_without_the_kit_fails(tmp_path):
    run = survey(tmp_path, "--widths", "5", "5", "1", "--diameters", "60", "60", "1",
                 env=os.environ | {"PDK_ROOT": str(tmp_path / "nokit")})
    assert run.returncode != 0
    assert "deck survey: no ngspice models of ihp-sg13g2" in run.stderr


@pytest.mark.parametrize("case, message", [
    ("extraction_report_garbled.cir", "inductor \\$2 has no d"),
    ("extraction_report_truncated.cir", "the netlist has no .ENDS"),
    ("extraction_report_clean.cir", "cannot read the survey layout"),
])
def test_garbled_input_fails(tmp_path, case, message):
    report = (CASES / case).read_text().replace("one_spiral", "survey")
    with pytest.raises(extraction.ExtractionError, match=message):
        deck_survey.read_survey(tmp_path / "absent.gds", report, case)
