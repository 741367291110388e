import argparse
import math
import os
import sys
from pathlib import Path

from .. import blocks, spice
from . import signoff_input, text_file

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PINS = ("d", "g", "s", "b")
GROUND = ("0", "gnd")


class TerminalError(Exception):
    pass


def read(path, what):
    return text_file(path, what, TerminalError)


def logical(text, source):
    try:
        return spice.logical_lines(text, source)
    except spice.SpiceError as error:
        raise TerminalError(str(error)) from None


def subcircuits(text, source="netlist"):
    """{name: (ports, [(instance, nodes, model)])} of the netlist's subcircuits. As in ngspice, the first
    definition of a name counts."""
    found = {}
    current = None
    for line in logical(text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise TerminalError(f"{source}: unreadable subcircuit line {line!r}")
            name = words[1].lower()
            current = ([word.lower() for word in spice.positional(words[2:])], [])
            if name not in found:
                found[name] = current
        elif keyword == ".ends":
            if current is None:
                raise TerminalError(f"{source}: .ends without .subckt")
            current = None
        elif current is not None and keyword[0] == "x":
            names = [word.lower() for word in spice.positional(words)]
            if len(names) < 2:
                raise TerminalError(f"{source}: instance without a subcircuit name: {line!r}")
            current[1].append((names[0], names[1:-1], names[-1]))
        elif any(word.lower() in DEVICES for word in words):
            raise TerminalError(f"{source}: an sg13_lv device outside a subcircuit instance: {line!r}")
    if current is not None:
        raise TerminalError(f"{source}: a subcircuit has no .ends")
    return found


def instance(text, cell, source="bench"):
    """(name, nodes) of the one top-level instance of the cell in a bench."""
    found = []
    depth = 0
    control = False
    for line in logical(text, source):
        words = line.split()
        keyword = words[0].lower()
        depth += (keyword == ".subckt") - (keyword == ".ends")
        control = keyword == ".control" or (control and keyword != ".endc")
        if depth or control or keyword[0] != "x":
            continue
        names = [word.lower() for word in spice.positional(words)]
        if names[-1] == cell:
            found.append((names[0], names[1:-1]))
    if len(found) != 1:
        raise TerminalError(f"{source}: {len(found)} instances of {cell} at the top level, not one")
    return found[0]


def devices(circuits, cell, name, nodes, models=DEVICES, leaves=(), required=True):
    """Each device of the given models under the instance, named by its path, with the nodes of its d, g, s
    and b as ngspice names them. Instances of the leaves are passed over."""
    found = []

    def walk(subcircuit, path, outer, above):
        if subcircuit not in circuits:
            raise TerminalError(f"no .subckt {subcircuit} under {cell}")
        if subcircuit in above:
            raise TerminalError(f"the subcircuit {subcircuit} holds itself")
        ports, elements = circuits[subcircuit]
        if len(ports) != len(outer):
            raise TerminalError(f"{path} has {len(outer)} nodes for the {len(ports)} ports of {subcircuit}")
        mapping = dict(zip(ports, outer))
        for instance_name, inner, model in elements:
            placed = ["0" if node in GROUND else mapping.get(node, f"{path}.{node}") for node in inner]
            if model in models:
                if len(placed) != len(PINS):
                    raise TerminalError(f"{path}.{instance_name} has {len(placed)} terminals, not four")
                found.append((f"{path}.{instance_name}", placed))
            elif model not in leaves:
                walk(model, f"{path}.{instance_name}", placed, (*above, subcircuit))

    walk(cell, name, ["0" if node in GROUND else node for node in nodes], ())
    if not found and required:
        kind = os.path.commonprefix(list(models)).rstrip("_")
        raise TerminalError(f"{cell} holds no {kind} device")
    return found


def voltages(text, source="data file"):
    """Node voltages of one operating point, from a wrdata file with the vector names on its first line."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise TerminalError(f"{source}: expected a line of names and a line of as many values")
    values = {}
    for name, word in zip(*lines):
        try:
            value = float(word)
        except ValueError:
            raise TerminalError(f"{source}: unreadable value {word!r} for {name}") from None
        if not math.isfinite(value):
            raise TerminalError(f"{source}: {name} is not finite")
        values[name.lower()] = value
    values["0"] = 0.0
    return values


def largest(found, states):
    """(volts, device, the two terminals, state) of the largest voltage across two terminals of any
    device in any state; states maps each state to its node voltages."""
    best = None
    for state, values in states.items():
        for device, nodes in found:
            missing = [node for node in nodes if node not in values]
            if missing:
                raise TerminalError(f"{state}: no voltage for {missing[0]}, a terminal of {device}")
            levels = [values[node] for node in nodes]
            high = max(range(len(levels)), key=levels.__getitem__)
            low = min(range(len(levels)), key=levels.__getitem__)
            spread = levels[high] - levels[low]
            if best is None or spread > best[0]:
                best = (spread, device, (PINS[high], PINS[low]), state)
    return best


def lines(cell, deck_text, netlist_text, folder, deck_source="bench", netlist_source="netlist"):
    try:
        files = blocks.description("TERMINALS", cell)
    except blocks.BlockError as error:
        raise TerminalError(str(error)) from None
    # devices under the instance
    name, nodes = instance(deck_text, cell, deck_source)
    found = devices(subcircuits(netlist_text, netlist_source), cell, name, nodes)

    # node voltages per state
    states = {}
    for state, file in files.items():
        path = Path(folder) / file
        states[state] = voltages(read(path, "data file"), str(path))
    return report(largest(found, states), len(found), len(states))


# Nine digits, as wrdata writes them, so that a figure just past a limit does not round onto it.
def report(worst, devices, states):
    volts, device, (high, low), state = worst
    return [f"terminal_largest_v = {volts:.9g}",
            f"terminal_largest_v lies at {device} from {high} to {low}, {state}, "
            f"over {devices} devices and {states} states"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.checks.terminals",
                                     description="largest voltage across two terminals of a cell's sg13_lv devices")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--deck", required=True, help="the netlisted bench that instantiates the cell once")
    parser.add_argument("folder", nargs="?",
                        help="the run folder with the bench's data files; $SIGNOFF_DIR unless given")
    parser.add_argument("--netlist", help="the netlist that holds the cell; $SIGNOFF_NETLIST unless given")
    arguments = parser.parse_args(argv)
    try:
        folder = signoff_input(arguments.folder, "SIGNOFF_DIR")
        if folder is None:
            raise TerminalError("no run folder given and SIGNOFF_DIR is not set")
        netlist = signoff_input(arguments.netlist, "SIGNOFF_NETLIST")
        if netlist is None:
            raise TerminalError("no netlist given and SIGNOFF_NETLIST is not set")
        report = lines(arguments.cell, read(arguments.deck, "bench"), read(netlist, "netlist"), folder,
                       arguments.deck, str(netlist))
    except TerminalError as error:
        print(f"terminals: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
