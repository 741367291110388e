import argparse
import math
import sys
from pathlib import Path

import numpy

from ..blocks import vga
from . import signoff_input, text_file, terminals

CELL = "select_bank"
KINDS = {"lv": ("sg13_lv_nmos", "sg13_lv_pmos"), "hv": ("sg13_hv_nmos", "sg13_hv_pmos")}
LEAVES = (*KINDS["lv"], *KINDS["hv"], "rppd", "cap_cmim")
BITS = tuple(f"code{bit}" for bit in range(4))
# reading time before each step
SETTLED_S = 1e-9
# upper edge of the band
HIGHEST_HZ = 300e9
# dc and rf bounds
DC_HZ = 1e3
RF_HZ = 1e9

# data files of the bench
OPERATING_POINT = "switching_op.data"
DRIVER_HIGH = "switching_driver_high.data"
DRIVER_LOW = "switching_driver_low.data"
RAIL_ON = "switching_rail_on.data"
RAIL_OFF = "switching_rail_off.data"
RAILS = "switching_rails.data"


class RailError(Exception):
    pass


def table(path):
    """The columns of a wrdata file by name, the scale first; a complex vector has two columns of its name."""
    text = text_file(path, "data file", RailError)
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2:
        raise RailError(f"{path}: expected a line of names and at least one line of values")
    names = [name.lower() for name in rows[0]]
    values = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(names):
            raise RailError(f"{path}:{number}: {len(row)} values under {len(names)} names")
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            raise RailError(f"{path}:{number}: unreadable row {' '.join(row)!r}") from None
        if not all(map(math.isfinite, numbers)):
            raise RailError(f"{path}:{number}: a value is not finite")
        values.append(numbers)
    return names, numpy.array(values)


def node(name):
    """The node of a voltage vector, v(x) or x."""
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def voltages(path):
    names, values = table(path)
    found = {node(name): values[:, index] for index, name in enumerate(names[1:], 1)}
    return values[:, 0], found


def impedance(path):
    """Frequencies and the complex impedance of a file with one complex vector."""
    names, values = table(path)
    if len(names) != 3 or names[1] != names[2] or values.shape[0] < 2:
        raise RailError(f"{path}: expected the frequency and one complex vector over two or more points")
    frequency = values[:, 0]
    if not numpy.all(numpy.diff(frequency) > 0):
        raise RailError(f"{path}: the frequencies do not rise")
    return frequency, values[:, 1] + 1j * values[:, 2]


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise RailError(f"{source}: no {missing[0]}")
    return [found[name] for name in names]


def code(levels, supply):
    """The code that the four bit levels spell, each bit high above half the logic supply."""
    return sum(1 << bit for bit, level in enumerate(levels) if level > supply / 2)


def steps(time, bits, supply):
    """(start, end, code) of each interval of constant code, read at SETTLED_S before the next change."""
    codes = [code(levels, level) for levels, level in zip(numpy.array(bits).T, supply)]
    changes = [0] + [index for index in range(1, len(codes)) if codes[index] != codes[index - 1]]
    found = []
    for number, start in enumerate(changes):
        end = time[changes[number + 1]] - SETTLED_S if number + 1 < len(changes) else time[-1]
        found.append((time[start], end, codes[start]))
    if len(found) < 2:
        raise RailError("the code never steps")
    return found


def sample(time, values, moment):
    return float(numpy.interp(moment, time, values))


def wrong_lines(levels, expected, on, off, tolerance):
    """Count of lines farther than the tolerance from the rail that their expected state names."""
    missing = sorted(set(expected) - set(levels))
    if missing:
        raise RailError(f"no level for the select line {missing[0]}")
    return sum(abs(levels[line] - (on if state else off)) > tolerance for line, state in expected.items())


def line_errors(levels, expected, on, off):
    """Largest distance of a high line from the on rail and of a low line from the off rail."""
    high = [abs(levels[line] - on) for line, state in expected.items() if state]
    low = [abs(levels[line] - off) for line, state in expected.items() if not state]
    return max(high, default=0.0), max(low, default=0.0)


def droop(time, on, off, intervals):
    """Largest fall of the on rail and rise of the off rail after a step, from their levels at the end of the
    step before."""
    fall = rise = 0.0
    for (_, before, _), (start, end, _) in zip(intervals, intervals[1:]):
        window = (time >= start) & (time <= end)
        fall = max(fall, sample(time, on, before) - float(on[window].min()))
        rise = max(rise, float(off[window].max()) - sample(time, off, before))
    return fall, rise


def largest_terminal(found, time, levels):
    """(volts, device, time) of the largest voltage across two terminals of any device at any time."""
    best = None
    for device, nodes in found:
        missing = [name for name in nodes if name != "0" and name not in levels]
        if missing:
            raise RailError(f"no voltage for {missing[0]}, a terminal of {device}")
        stack = numpy.array([levels[name] if name != "0" else numpy.zeros_like(time) for name in nodes])
        spread = stack.max(axis=0) - stack.min(axis=0)
        index = int(spread.argmax())
        if best is None or spread[index] > best[0]:
            best = (float(spread[index]), device, float(time[index]))
    return best


def impedance_figures(path, low, high):
    frequency, values = impedance(path)
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise RailError(f"{path}: the sweep does not span {low:g} to {high:g} Hz")
    window = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    return values[0], values[window]


def figures(deck_text, netlist_text, folder, tolerance, deck_source="bench", netlist_source="netlist"):
    folder = Path(folder)
    lines = vga.select_lines()

    # first-code operating point
    _, point = voltages(folder / OPERATING_POINT)
    on, off, vcc, vdd, vcc_current, vdd_current = (float(values[0]) for values in need(
        point, ["xbank.on", "xbank.off", "vcc", "vdd", "i(vcc)", "i(vdd)"], OPERATING_POINT))
    found = {"rail_on_v": on, "rail_off_v": off, "rail_on_drop_v": vcc - on,
             "bank_vcc_mw": -vcc_current * vcc * 1e3, "bank_vdd_mw": -vdd_current * vdd * 1e3}

    # driver and rail impedance
    high_start, high = impedance_figures(folder / DRIVER_HIGH, RF_HZ, HIGHEST_HZ)
    low_start, low = impedance_figures(folder / DRIVER_LOW, RF_HZ, HIGHEST_HZ)
    both = numpy.concatenate([high, low])
    found.update(driver_high_ohm=high_start.real, driver_low_ohm=low_start.real,
                 driver_real_largest_ohm=float(both.real.max()), driver_impedance_largest_ohm=float(abs(both).max()))
    on_start, on_band = impedance_figures(folder / RAIL_ON, DC_HZ, HIGHEST_HZ)
    off_start, off_band = impedance_figures(folder / RAIL_OFF, DC_HZ, HIGHEST_HZ)
    _, on_rf = impedance_figures(folder / RAIL_ON, RF_HZ, HIGHEST_HZ)
    _, off_rf = impedance_figures(folder / RAIL_OFF, RF_HZ, HIGHEST_HZ)
    found.update(rail_on_ohm=abs(on_start), rail_off_ohm=abs(off_start),
                 rail_rf_largest_ohm=float(max(abs(on_rf).max(), abs(off_rf).max())))

    # transient
    time, levels = voltages(folder / RAILS)
    for line in lines:
        line_time, line_levels = voltages(folder / f"switching_{line}.data")
        if line_time.shape != time.shape or not numpy.allclose(line_time, time, rtol=1e-12, atol=0):
            raise RailError(f"switching_{line}.data: its times differ from those of {RAILS}")
        levels.update(line_levels)
    rail_on, rail_off, logic = need(levels, ["xbank.on", "xbank.off", "vdd"], RAILS)
    outputs = dict(zip(lines, need(levels, [f"{line}_rail" for line in lines], "the line data files")))
    intervals = steps(time, need(levels, BITS, RAILS), logic)

    # lines at step ends
    wrong = 0
    high_error = low_error = 0.0
    notes = []
    for _, end, step_code in intervals:
        expected = vga.selects(step_code)
        at_end = {line: sample(time, values, end) for line, values in outputs.items()}
        on_end, off_end = sample(time, rail_on, end), sample(time, rail_off, end)
        wrong += wrong_lines(at_end, expected, on_end, off_end, tolerance)
        high, low = line_errors(at_end, expected, on_end, off_end)
        high_error, low_error = max(high_error, high), max(low_error, low)
        notes.append(f"code {step_code} at {end * 1e9:.1f} ns: on rail {on_end:.4f} V, off rail {off_end:.4f} V, "
                     f"high lines within {high * 1e3:.2f} mV and low lines within {low * 1e3:.2f} mV of it")
    fall, rise = droop(time, rail_on, rail_off, intervals)
    found.update(driver_high_error_v=high_error, driver_low_error_v=low_error, wrong_lines=wrong,
                 droop_on_v=fall, droop_off_v=rise, steps=len(intervals) - 1)

    # decoder outputs
    inputs = numpy.array(need(levels, lines, "the line data files"))
    found.update(logic_highest_v=float(inputs.max()), logic_lowest_v=float(inputs.min()))

    # device voltages by kind
    try:
        name, nodes = terminals.instance(deck_text, CELL, deck_source)
        circuits = terminals.subcircuits(netlist_text, netlist_source)
        kinds = {kind: terminals.devices(circuits, CELL, name, nodes, models, LEAVES, required=False)
                 for kind, models in KINDS.items()}
    except terminals.TerminalError as error:
        raise RailError(str(error)) from None
    if not any(kinds.values()):
        raise RailError(f"{CELL} holds no sg13_lv or sg13_hv device")
    for kind, devices in kinds.items():
        found[f"{kind}_devices"] = len(devices)
        if devices:
            volts, device, moment = largest_terminal(devices, time, levels)
            found[f"terminal_{kind}_largest_v"] = volts
            notes.append(f"terminal_{kind}_largest_v lies at {device}, {moment * 1e9:.2f} ns")
    return found, notes


def report(found, notes):
    return [f"{name} = {value:.9g}" for name, value in found.items()] + notes


def lines(deck_text, netlist_text, folder, tolerance, deck_source="bench", netlist_source="netlist"):
    return report(*figures(deck_text, netlist_text, folder, tolerance, deck_source, netlist_source))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.checks.rails",
                                     description="rail levels, driver levels, droop and device voltages of the "
                                                 "select bank's switching bench")
    parser.add_argument("--deck", required=True, help="the netlisted bench that instantiates select_bank once")
    parser.add_argument("--netlist", action="append", required=True,
                        help="a netlist that holds select_bank or its cells, once for each file")
    parser.add_argument("--tolerance", type=float, required=True,
                        help="how far a line may lie from its rail, select.line_tolerance_v of sizes.json")
    parser.add_argument("folder", nargs="?", help="the run folder with the bench's data files; $SIGNOFF_DIR unless given")
    arguments = parser.parse_args(argv)
    try:
        folder = signoff_input(arguments.folder, "SIGNOFF_DIR")
        if folder is None:
            raise RailError("no run folder given and SIGNOFF_DIR is not set")
        netlist = "\n".join(text_file(path, "netlist", RailError) for path in arguments.netlist)
        output = lines(text_file(arguments.deck, "bench", RailError), netlist, folder, arguments.tolerance,
                       arguments.deck, ", ".join(arguments.netlist))
    except RailError as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1
    print("\n".join(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
