import re
import subprocess
import sys

import pytest

from conftest import ROOT, row

CORNERS = ("typical", "slow_hot", "fast_cold")


def figure(command, name):
    run = subprocess.run([sys.executable, "-m", *command], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, f"{' '.join(command)} failed:\n{run.stderr[-2000:]}"
    found = re.findall(rf"(?:^| ){name} = (\S+)$", run.stdout, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times in:\n{run.stdout[-2000:]}"
    return float(found[0])


# signoff runs these benches once the decoder is drawn; until then the plain runs stand in.
@pytest.mark.parametrize("corner", CORNERS)
def test_decoder_stability_row(corner):
    value = figure(["altbeam.checks.stability", "--cell", "decoder", "--corner", corner], "least_conductance_us")
    assert value >= row("decoder_stability")["min"]


@pytest.mark.parametrize("corner", CORNERS)
def test_decoder_terminal_voltage_row(corner):
    value = figure(["altbeam", "bench", "decoder_tb_logic", "--corner", corner], "terminal_largest_v")
    assert value <= row("decoder_terminal_voltage")["max"]
