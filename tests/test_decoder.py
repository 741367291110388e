import math
import re

import pytest

from altbeam import bench, kit, netlist, spice
from altbeam.blocks import vga
from conftest import planted

CORNERS = ("typical", "slow_hot", "fast_cold")
LINES = vga.select_lines()
# level limits over VDD
HIGH = 0.9
LOW = 0.1
RUN = "decoder_codes"


def logic_supply(corner):
    return kit.corner(corner, kit.SHIFTER)["params"]["vdd_logic"]


def deck(corner, cell):
    lines = ["decoder over the 16 codes", *bench.header(corner, kit.SHIFTER), f".include {cell.resolve()}",
             ".param code=0", "Vsupply vdd 0 {vdd_logic}"]
    for bit in range(4):
        lines.append(f"Vcode{bit} code{bit} 0 {{vdd_logic*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}")
    lines.append(f"Xdut code0 code1 code2 code3 {' '.join(LINES)} vdd 0 decoder")
    lines += [".control", "set num_threads=1"]
    probes = {**{line: f"v({line})" for line in LINES}, "supply": "-i(vsupply)"}
    for code in vga.CODES:
        lines += [f"alterparam code={code}", "reset", "op"]
        for name, probe in probes.items():
            lines += [f"let code{code}_{name} = {probe}", f"print code{code}_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, cell, folder):
    """The log of one deck, and the supply current of each code."""
    figures = spice.run(deck(corner, cell), folder, RUN)
    currents = spice.need(figures, [f"code{code}_supply" for code in vga.CODES], RUN)
    return (folder / f"{RUN}.log").read_text(), currents


def judge(log, vdd):
    """A message for each code and select line that reads the wrong level, no level or an unreadable one."""
    found = {}
    for text in log.splitlines():
        name, equals, _ = text.partition("=")
        if equals:
            found.setdefault(name.strip().lower(), []).append(text.strip())
    problems = []
    for code in vga.CODES:
        levels = vga.selects(code)
        for line in LINES:
            where = f"code {code}, {line}"
            readings = found.get(f"code{code}_{line}", [])
            if not readings:
                problems.append(f"{where}: no reading")
                continue
            if len(readings) > 1:
                problems.append(f"{where}: {len(readings)} readings")
                continue
            match = spice.FIGURE.match(readings[0])
            volts = float(match.group(2)) if match else math.nan
            if not math.isfinite(volts):
                problems.append(f"{where}: unreadable reading {readings[0]!r}")
            elif levels[line] and not volts > HIGH * vdd:
                problems.append(f"{where}: {volts:.4g} V, not above {HIGH} VDD ({HIGH * vdd:.4g} V)")
            elif not levels[line] and not volts < LOW * vdd:
                problems.append(f"{where}: {volts:.4g} V, not below {LOW} VDD ({LOW * vdd:.4g} V)")
    return problems


def places(problems):
    return {(int(code), line) for code, line in (re.match(r"code (\d+), (\w+):", text).groups() for text in problems)}


def ideal_log(vdd):
    return "".join(f"code{code}_{line} = {vdd if level else 0.0:e}\n"
                   for code in vga.CODES for line, level in vga.selects(code).items())


def replaced(log, code, line, text):
    """The log with one reading's line replaced, or removed where text is None."""
    prefix = f"code{code}_{line} ="
    kept = [entry if not entry.startswith(prefix) else text for entry in log.splitlines()]
    return "".join(f"{entry}\n" for entry in kept if entry is not None)


@pytest.fixture(scope="module", params=CORNERS)
def corner_run(request, sizes, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"decoder_{request.param}")
    cell = folder / "decoder.spice"
    cell.write_text(netlist.render("decoder", sizes))
    log, currents = run(request.param, cell, folder)
    return request.param, log, currents


def test_every_code_reads_its_selects(corner_run):
    corner, log, _ = corner_run
    assert judge(log, logic_supply(corner)) == []


def test_logic_supply_of_each_corner():
    assert [logic_supply(corner) for corner in CORNERS] == [1.2, 1.08, 1.32]


def test_ideal_levels_pass():
    assert judge(ideal_log(1.2), 1.2) == []


# thresholds at code 0
@pytest.mark.parametrize("line, factor, fails", [
    ("i_sel_pos1", HIGH * (1 - 1e-6), True),
    ("i_sel_pos1", HIGH * (1 + 1e-6), False),
    ("i_sel_neg1", LOW * (1 + 1e-6), True),
    ("i_sel_neg1", LOW * (1 - 1e-6), False),
])
def test_reading_just_past_a_limit(line, factor, fails):
    vdd = 1.08
    log = replaced(ideal_log(vdd), 0, line, f"code0_{line} = {factor * vdd:.9e}")
    problems = judge(log, vdd)
    assert places(problems) == ({(0, line)} if fails else set())


@pytest.mark.parametrize("text, message", [
    (None, "no reading"),
    ("code5_q_sel_neg2 = 1.2.0", "unreadable reading"),
    ("code5_q_sel_neg2 = nan", "unreadable reading"),
    ("code5_q_sel_neg2 = 1e999", "unreadable reading"),
    ("code5_q_sel_neg2 =", "unreadable reading"),
    ("code5_q_sel_neg2 = 1.2\ncode5_q_sel_neg2 = 1.2", "2 readings"),
])
def test_missing_or_garbled_reading_is_named(text, message):
    problems = judge(replaced(ideal_log(1.2), 5, "q_sel_neg2", text), 1.2)
    assert len(problems) == 1
    assert problems[0].startswith(f"code 5, q_sel_neg2: {message}")


def test_empty_log_names_every_line():
    assert places(judge("", 1.2)) == {(code, line) for code in vga.CODES for line in LINES}


def test_swapped_outputs_are_caught_at_typical(tmp_path, sizes):
    cell = planted(tmp_path, "decoder_outputs_swapped.patch", sizes, "decoder")
    log, _ = run("typical", cell, tmp_path / "run")
    # weight 2 codes only
    wrong = {(code, f"i_sel_{state}{unit}") for code in (2, 14) for state in ("pos", "dump") for unit in (2, 3)}
    assert places(judge(log, logic_supply("typical"))) == wrong
