import argparse
import math
import sys
import time

from .. import bench, blocks, design, kit, spice
from ..blocks import qaf
from . import metrics, text_file

CELL = "qaf"
STATES = "vga_tb_states"
SUBSTRATE = "vss"
HALVES = {"I": qaf.OUTPUTS[:2], "Q": qaf.OUTPUTS[2:]}
# nets a search stops at
STOPS = (*qaf.INPUTS, SUBSTRATE)
REPORTED = ("phase_rms_deg", "gain_rms_db", "quadrature_error_deg", "iq_ratio_db")


class RowsError(Exception):
    pass


def row_net(net, half):
    return f"{net}_row_{half.lower()}"


def terminals(words):
    """The nets of a device line, or None for one of Magic's wiring capacitors."""
    kind = words[0][0].lower()
    if kind == "c":
        return None
    if kind == "x":
        names = spice.positional(words)
        return names[1:-1]
    if kind in "rl":
        return words[1:3]
    raise RowsError(f"unknown element {words[0]}")


def body(text, source):
    """The logical lines of the cell's subcircuit, each with its place among the physical lines."""
    lines = spice.lines(text, source)
    start = [index for index, line in enumerate(lines)
             if line.text and line.text.split()[0].lower() == ".subckt" and line.text.split()[1:2] == [CELL]]
    if len(start) != 1:
        raise RowsError(f"{source}: {len(start)} .subckt {CELL} lines, not one")
    ports = spice.positional(lines[start[0]].text.split()[2:])
    missing = [port for port in qaf.PORTS if port not in ports]
    if missing:
        raise RowsError(f"{source}: .subckt {CELL} has no port {', '.join(missing)}")
    for index in range(start[0] + 1, len(lines)):
        text = lines[index].text
        if text and text.split()[0].lower() == ".ends":
            return lines, start[0], index
        if text and text.startswith("."):
            raise RowsError(f"{source}:{lines[index].number}: unexpected {text!r} inside .subckt {CELL}")
    raise RowsError(f"{source}: .subckt {CELL} has no .ends")


def halves(text, source="netlist"):
    """The devices on inp and inn, each by line number with the half whose outputs it reaches."""
    lines, start, end = body(text, source)
    devices = {}
    for line in lines[start + 1:end]:
        if not line.text:
            continue
        words = line.text.split()
        try:
            nets = terminals(words)
        except RowsError as error:
            raise RowsError(f"{source}:{line.number}: {error}") from None
        if nets is None:
            continue
        if len(nets) < 2:
            raise RowsError(f"{source}:{line.number}: unreadable device {line.text!r}")
        devices[line.number] = (words[0], nets)

    reaching = {}
    for number, (_, nets) in devices.items():
        for net in nets:
            reaching.setdefault(net, []).append(number)

    found = {}
    for number, (name, nets) in devices.items():
        if not any(net in qaf.INPUTS for net in nets):
            continue

        # outputs reached past the inputs
        seen = {number}
        frontier = [net for net in nets if net not in STOPS]
        visited = set()
        outputs = set()
        while frontier:
            net = frontier.pop()
            if net in visited:
                continue
            visited.add(net)
            if net in qaf.OUTPUTS:
                outputs.add(net)
            for other in reaching[net]:
                if other not in seen:
                    seen.add(other)
                    frontier += [each for each in devices[other][1] if each not in STOPS]

        owners = [half for half, ends in HALVES.items() if outputs & set(ends)]
        if len(owners) != 1:
            reached = ", ".join(sorted(outputs)) or "no output"
            raise RowsError(f"{source}:{number}: {name} on {', '.join(net for net in nets if net in qaf.INPUTS)} "
                            f"reaches {reached}, so it belongs to {'both halves' if owners else 'neither half'}")
        found[number] = owners[0]
    return found


def rows(text, source="netlist"):
    """Device names of each input row, keyed (input, half)."""
    lines = body(text, source)[0]
    names = {line.number: line.text.split()[0] for line in lines if line.text}
    words = {line.number: line.text.split() for line in lines if line.text}
    grouped = {(net, half): [] for net in qaf.INPUTS for half in HALVES}
    for number, half in halves(text, source).items():
        for net in terminals(words[number]):
            if net in qaf.INPUTS and names[number] not in grouped[net, half]:
                grouped[net, half].append(names[number])
    empty = [f"{net} to the {half} half" for (net, half), members in grouped.items() if not members]
    if empty:
        raise RowsError(f"{source}: no device in the row {', '.join(empty)}")
    return grouped


def planted(text, inductance_ph, source="netlist"):
    """A copy of the cell with an inductor in series in each of the four input rows."""
    if not math.isfinite(inductance_ph) or inductance_ph < 0:
        raise RowsError(f"the row inductance {inductance_ph:g} pH is not a finite value of at least zero")
    lines, start, end = body(text, source)
    owners = halves(text, source)
    rows(text, source)
    present = {word for line in lines[start:end] if line.text for word in line.text.split()}
    taken = [row_net(net, half) for net in qaf.INPUTS for half in HALVES if row_net(net, half) in present]
    if taken:
        raise RowsError(f"{source}: the netlist already uses {', '.join(taken)}")

    written = []
    for index, line in enumerate(lines):
        if index == end:
            written.append("* series inductance of the four input rows")
            for net in qaf.INPUTS:
                for half in HALVES:
                    written.append(f"Lrow_{net}_{half.lower()} {net} {row_net(net, half)} {inductance_ph:g}p")
        if line.number not in owners or not line.text:
            written.extend(line.physical)
            continue
        words = line.text.split()
        count = len(terminals(words))
        for place in range(1, count + 1):
            if words[place] in qaf.INPUTS:
                words[place] = row_net(words[place], owners[line.number])
        written.append(" ".join(words))
    return "\n".join(written) + "\n"


def read(path, what):
    return text_file(path, what, RowsError)


def states_run(folder, corner, inductance_ph, extracted):
    """The states bench with the QAF copy in place of the extracted QAF, the other cells unchanged."""
    work = bench.work(f"{STATES}_rows_{inductance_ph:g}ph", corner, folder)
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{STATES}.log").unlink(missing_ok=True)

    # QAF copy in place
    copy = work / f"{CELL}.spice"
    copy.write_text(planted(read(extracted, "extracted netlist"), inductance_ph, str(extracted)))
    cells = bench.netlists(folder, True)
    cells[CELL] = copy
    start = time.monotonic()
    figures = bench.run(STATES, corner, folder, cells.values(), work)
    seconds = time.monotonic() - start
    log = work / f"{STATES}.log"

    # figures of each state
    try:
        states = metrics.states(read(log, "bench log"), str(log))
        results = metrics.figures(states)
        gains = [state.gain for state in states]
        levels, angles = metrics.gains_db(gains), metrics.phases(gains)
    except metrics.MetricsError as error:
        raise RowsError(str(error)) from None
    per_state = {}
    for state, (level, angle) in enumerate(zip(levels, angles)):
        per_state[f"state{state}_gain_db"] = level
        per_state[f"state{state}_phase_deg"] = metrics.wrap(angle - angles[0])
    node = spice.need(figures, ["node_capacitance_ff", "load_inductance_ph"], str(log))
    bench_figures = dict(zip(["node_capacitance_ff", "load_inductance_ph"], node))
    return copy, {**bench_figures, **per_state, **results}, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.checks.input_rows",
                                     description="the states bench with an inductor in series in each QAF input row")
    parser.add_argument("--design", default=design.DEFAULT)
    parser.add_argument("--build", default="build")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--inductance-ph", type=float, action="append", required=True,
                        help="inductance of each row; give it again for another run")
    arguments = parser.parse_args(argv)
    try:
        folder = design.folder(arguments.design, arguments.build)
        extracted = bench.netlists(folder, True)[CELL]

        # rows of each half
        for (net, half), members in rows(read(extracted, "extracted netlist"), str(extracted)).items():
            print(f"{net} to the {half} half: {' '.join(members)}")

        # one run per inductance
        results = {}
        for inductance in arguments.inductance_ph:
            copy, figures, seconds = states_run(folder, arguments.corner, inductance, extracted)
            print(f"{inductance:g} pH: {copy}, {seconds:.0f} s")
            for name, value in figures.items():
                print(f"{inductance:g} pH {name} = {value:.6g}")
            results[inductance] = figures

        # change against 0 pH
        if 0 in results:
            for inductance, figures in results.items():
                if inductance != 0:
                    for name in REPORTED:
                        print(f"{inductance:g} pH less 0 pH {name} = {figures[name] - results[0][name]:.6g}")
    except (RowsError, blocks.BlockError, design.DesignError, kit.KitError, spice.SpiceError) as error:
        print(f"input_rows: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
