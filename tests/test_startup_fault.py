from concurrent.futures import ThreadPoolExecutor

import pytest

from altbeam import bench, kit, spice
from altbeam.checks import startup
from conftest import FOLDER, ROOT, planted

CORNERS = ("typical", "slow_hot", "fast_cold")
BENCH = "bias_tb_startup"
PATCH = "startup_device_removed.patch"


def limit():
    return kit.bound(kit.SHIFTER, "startup_bias", "max")


@pytest.fixture(scope="module")
def planted_bias(tmp_path_factory, sizes):
    return planted(tmp_path_factory.mktemp("startup_fault"), PATCH, sizes, cell="bias")


def run(corner, bias, folder, sizes):
    """The start-up bench at one corner with the planted bias netlist in place of the built one."""
    deck = FOLDER / "benches" / f"{BENCH}.spice"
    text = bench.compose(deck, bench.header(corner, kit.SHIFTER), bench.netlists(FOLDER, True).values())
    built = f"{ROOT}/build/{FOLDER.name}/netlists/bias.spice"
    assert built in text, f"{deck} does not include {built}"
    work = folder / corner
    spice.run(text.replace(built, str(bias)), work, BENCH)
    log = work / f"{BENCH}.log"
    data, data_text = startup.read_data(log)
    report = startup.lines(log.read_text(), data_text, sizes, corner, str(log), str(data))
    return {name: float(value) for name, value in (line.split(" = ") for line in report)}


@pytest.fixture(scope="module")
def planted_runs(planted_bias, tmp_path_factory, sizes):
    folder = tmp_path_factory.mktemp("startup_fault_runs")

    # two corners at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {corner: pool.submit(run, corner, planted_bias, folder, sizes) for corner in CORNERS}
    return {corner: future for corner, future in futures.items()}


def test_patch_removes_the_start_up_device_alone(planted_bias):
    built = (FOLDER / "netlists" / "bias.spice").read_text().splitlines()
    planted_lines = planted_bias.read_text().splitlines()
    removed = [line for line in built if line not in planted_lines]
    assert len(removed) == 1 and removed[0].startswith("XMstart ")
    assert len(planted_lines) == len(built) - 1


@pytest.mark.outside_ci
@pytest.mark.parametrize("corner", CORNERS)
def test_start_up_device_removed_fails_startup_bias(planted_runs, corner):
    figures = planted_runs[corner].result()
    assert figures["bias_error_pct"] > limit()
