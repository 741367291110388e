import argparse
import math
import os
import sys
from pathlib import Path

from ..blocks import vga
from . import post_log, readings, sizes_file, text_file

# the bench's transient samples
DATA = "startup.data"
UNIT_TAILS = ("i_tail1", "i_tail2", "i_tail3", "q_tail1", "q_tail2", "q_tail3")
TAILS = (*UNIT_TAILS, "combiner_tail")
BITS = ("code0", "code1", "code2", "code3")
SUPPLIES = ("vcc", "vdd", "vcc_current", "vdd_current")
RAILS = tuple(f"{line}_rail" for line in vga.select_lines())
COLUMNS = ("time", *BITS, "hold", *SUPPLIES, *TAILS, *RAILS)

# code sequence after the release
SEQUENCE = (*range(16), *range(14, -1, -1))

# Require the operating point within this fraction of the design current, which rules out the zero state.
DESIGN_TOLERANCE = 0.10
# Require a tail to move by more than this in the hold, down with the core or up through the start-up device.
HOLD_CHANGE = 0.5
# rail tolerance of select lines
RAIL_TOLERANCE_V = 0.10
# settling fractions of a level
LOW = 0.1
HIGH = 0.9


class StartupError(Exception):
    pass


def design_currents(sizes, corner, factor=None, source="sizes file"):
    """Each tail's design current at the corner: twice the unit's collector current, and the combiner's
    tail current, both through the bias block's PTAT factor."""
    try:
        unit = 2 * float(sizes["unit"]["collector_current_a"])
        combiner = float(sizes["combiner"]["tail_current_a"])
        if factor is None:
            factor = float(sizes["bias"]["ptat_factor"][corner])
    except KeyError as missing:
        raise StartupError(f"{source}: no {missing.args[0]} for the design current at {corner}") from None
    except (TypeError, ValueError):
        raise StartupError(f"{source}: unreadable design current at {corner}") from None
    for name, value in (("unit collector current", unit), ("combiner tail current", combiner),
                        ("PTAT factor", factor)):
        if not math.isfinite(value) or value <= 0:
            raise StartupError(f"{source}: the {name} at {corner} is {value:g}, not a finite positive figure")
    return {tail: (combiner if tail == "combiner_tail" else unit) * factor for tail in TAILS}


def select_levels(sizes, source="sizes file"):
    """The on rail's drop below VCC and the off rail's level."""
    try:
        supply = sizes["supply"]
        drop = float(supply["vcc_v"]) - float(supply["select_on_v"])
        off = float(supply["select_off_v"])
    except (KeyError, TypeError, ValueError):
        raise StartupError(f"{source}: no select rail levels under supply") from None
    if not (math.isfinite(drop) and math.isfinite(off)) or drop <= 0 or off <= 0:
        raise StartupError(f"{source}: unusable select rail levels, on {drop:g} V below VCC and off at {off:g} V")
    return drop, off


def operating_point(text, designed, source="bench log"):
    """The tails at the bench's operating point, each held to its design current."""
    names = [f"op_{tail}_ua" for tail in TAILS]
    values = readings(text, names, StartupError, source)
    found = {tail: values[f"op_{tail}_ua"] * 1e-6 for tail in TAILS}
    if all(abs(value) < DESIGN_TOLERANCE * designed[tail] for tail, value in found.items()):
        raise StartupError(f"{source}: the operating point reads zero in every tail")
    for tail, value in found.items():
        error = (value - designed[tail]) / designed[tail]
        if abs(error) > DESIGN_TOLERANCE:
            raise StartupError(f"{source}: {tail} sits at {value * 1e6:.4g} uA in the operating point, "
                               f"{100 * error:+.3g}% off its design current of {designed[tail] * 1e6:.4g} uA")
    return found


def samples(text, source="data file"):
    """The transient's columns by name, from a wrdata file with the vector names on its first line."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise StartupError(f"{source}: empty data file")
    names = lines[0]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise StartupError(f"{source}: no column {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise StartupError(f"{source}: a column name is given twice")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise StartupError(f"{source}:{number}: {len(words)} values for {len(names)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise StartupError(f"{source}:{number}: unreadable value") from None
        if not all(math.isfinite(value) for value in row):
            raise StartupError(f"{source}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise StartupError(f"{source}: fewer than two time points")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise StartupError(f"{source}: time does not rise")
    return columns


def hold_window(columns, source="data file"):
    """Indices of the last point before the hold's edge, of the last point fully held, and of the first point
    after the release's edge."""
    hold = columns["hold"]
    level = max(hold)
    if level <= 0:
        raise StartupError(f"{source}: the bench switch never holds the core")
    touched = [index for index, value in enumerate(hold) if value > LOW * level]
    first, last = touched[0], touched[-1]
    if touched != list(range(first, last + 1)):
        raise StartupError(f"{source}: the bench switch holds the core more than once")
    if first == 0 or last == len(hold) - 1:
        raise StartupError(f"{source}: the hold does not lie inside the run")
    held = max(index for index in touched if hold[index] > HIGH * level)
    return first - 1, held, last + 1


def plateaus(columns, start, source="data file"):
    """(code, index of its last point) for each settled code after the index start."""
    level = columns["vdd"][-1]
    if level <= 0:
        raise StartupError(f"{source}: the logic supply ends at {level:g} V")
    found = []
    for index in range(start, len(columns["time"])):
        bits = [columns[bit][index] / level for bit in BITS]
        if not all(value < LOW or value > HIGH for value in bits):
            continue
        code = sum(1 << number for number, value in enumerate(bits) if value > HIGH)
        if found and found[-1][0] == code and found[-1][1] == index - 1:
            found[-1] = (code, index)
        else:
            found.append((code, index))
    sequence = tuple(code for code, _ in found)
    if sequence != SEQUENCE:
        raise StartupError(f"{source}: the code runs {', '.join(map(str, sequence)) or 'nowhere'} after the "
                           f"release, not 0 to 15 to 0")
    if found[-1][1] != len(columns["time"]) - 1:
        raise StartupError(f"{source}: the run does not end on a settled code")
    return found


def largest_error(columns, index, reference):
    """The largest tail-current error at one point, in percent of the operating point."""
    return max(100 * abs(columns[tail][index] - value) / value for tail, value in reference.items())


def wrong_lines(columns, index, code, drop, off):
    """Select lines that do not sit on the rail that the decoder's truth table gives them."""
    on = columns["vcc"][index] - drop
    wanted = vga.selects(code)
    count = 0
    for line in vga.select_lines():
        rail = on if wanted[line] else off
        if abs(columns[f"{line}_rail"][index] - rail) > RAIL_TOLERANCE_V:
            count += 1
    return count


def lines(text, data_text, sizes, corner, source="bench log", data_source="data file",
          sizes_source="sizes file", factor=None):
    designed = design_currents(sizes, corner, factor, sizes_source)
    drop, off = select_levels(sizes, sizes_source)
    reference = operating_point(text, designed, source)
    columns = samples(data_text, data_source)

    # hold and release
    ramp_end, hold_end, release = hold_window(columns, data_source)
    held = largest_error(columns, hold_end, reference) / 100
    if held < HOLD_CHANGE:
        raise StartupError(f"{data_source}: no tail moves more than {100 * held:.3g}% in the hold, so the switch "
                           f"does not reach the core and the release shows nothing")

    # code sequence
    steps = plateaus(columns, release, data_source)
    errors = sum(wrong_lines(columns, index, code, drop, off) for code, index in steps)

    ramp = largest_error(columns, ramp_end, reference)
    end = largest_error(columns, len(columns["time"]) - 1, reference)
    operating = max(100 * abs(reference[tail] - value) / value for tail, value in designed.items())
    return [f"op_design_error_pct = {operating:.6g}", f"hold_change_pct = {100 * held:.6g}",
            f"ramp_error_pct = {ramp:.6g}", f"end_error_pct = {end:.6g}",
            f"bias_error_pct = {max(ramp, end):.6g}", f"select_errors = {errors}"]


def read_data(log):
    path = Path(log).parent / DATA
    return path, text_file(path, "transient data", StartupError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.checks.startup",
                                     description="the start-up bench's tail currents and select lines")
    parser.add_argument("log", nargs="?", help=f"the bench's log, with {DATA} beside it; $SIGNOFF_DIR/run.log "
                                               f"unless given")
    parser.add_argument("--sizes", required=True, help="the design's sizes.json")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--ptat-factor", type=float,
                        help="the PTAT factor at a crossing that sizes.json does not hold")
    arguments = parser.parse_args(argv)
    try:
        log, text = post_log(arguments.log, arguments.corner, StartupError)
        data, data_text = read_data(log)
        report = lines(text, data_text, sizes_file(arguments.sizes, StartupError), arguments.corner, str(log),
                       str(data), arguments.sizes, arguments.ptat_factor)
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
