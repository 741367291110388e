import re
import subprocess
import sys

import pytest

from conftest import ROOT, row

CORNERS = ("typical", "slow_hot", "fast_cold")
RUNS = {
    "stability": (["altbeam.checks.stability", "--cell", "decoder", "--corner"], "least_conductance_us"),
    "logic": (["altbeam", "bench", "decoder_tb_logic", "--corner"], "terminal_largest_v"),
}


# signoff runs these benches once the decoder is drawn; until then the plain runs stand in.
@pytest.fixture(scope="module")
def figures():
    """Each figure at each corner, the six runs side by side in their own folders."""
    runs = {(kind, corner): subprocess.Popen([sys.executable, "-m", *command, corner], cwd=ROOT,
                                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for kind, (command, _) in RUNS.items() for corner in CORNERS}
    found = {}
    for (kind, corner), run in runs.items():
        output, errors = run.communicate()
        assert run.returncode == 0, f"the {kind} run failed at {corner}:\n{errors[-2000:]}"
        name = RUNS[kind][1]
        values = re.findall(rf"(?:^| ){name} = (\S+)$", output, re.MULTILINE)
        assert len(values) == 1, f"{name} printed {len(values)} times at {corner} in:\n{output[-2000:]}"
        found[kind, corner] = float(values[0])
    return found


@pytest.mark.parametrize("corner", CORNERS)
def test_decoder_stability_row(figures, corner):
    assert figures["stability", corner] >= row("decoder_stability")["min"]


@pytest.mark.parametrize("corner", CORNERS)
def test_decoder_terminal_voltage_row(figures, corner):
    assert figures["logic", corner] <= row("decoder_terminal_voltage")["max"]
