import pytest

from altbeam.checks import kick
from conftest import CASES


def report(case):
    return kick.lines((CASES / case).read_text(), case)


def test_decaying_kick_prints_both_ratios():
    assert report("kick_decays.txt") == ["kick_ratio_tap500 = 5.38462e-06", "kick_ratio_tap2000 = 3.93939e-07"]


def test_ratio_just_within_the_limit_passes():
    assert report("kick_just_within.txt")[0] == "kick_ratio_tap500 = 0.999"


@pytest.mark.parametrize("case, tap", [("kick_short_tap_sustains.txt", 500), ("kick_long_tap_sustains.txt", 2000)])
def test_sustained_ringing_fails_at_either_tap(case, tap):
    with pytest.raises(kick.KickError, match=f"with {tap} pH at the tap the late envelope is 1 times"):
        report(case)


@pytest.mark.parametrize("case, message", [
    ("kick_zero.txt", "the kick reached no input"),
    ("kick_missing.txt", "no late_envelope_tap2000_v"),
    ("kick_garbled.txt", "unreadable value"),
])
def test_empty_missing_or_garbled_log_fails(case, message):
    with pytest.raises(kick.KickError, match=message):
        report(case)


def test_missing_log_fails(tmp_path, capsys):
    assert kick.main([str(tmp_path / "absent.log")]) == 1
    assert "cannot read the bench log" in capsys.readouterr().err
