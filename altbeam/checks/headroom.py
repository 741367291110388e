import argparse
import re
import sys
from pathlib import Path

from .. import blocks, spice
from . import signoff_input

READING = re.compile(r"^\s*(vce_\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(spice.NUMBER)
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)
BIPOLAR = "npn13g2"

# The cascodes of one side share an emitter node, so many readings tie with an extreme.
TIE_V = 1e-3


class HeadroomError(Exception):
    pass


def read(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise HeadroomError(f"{path}: cannot read {path.name} ({error.strerror})")


def devices(text, cell, source="netlist"):
    """Every npn13G2 of the cell's subcircuit, named as the bench's readings name it (XQ1 is q1)."""
    try:
        lines = spice.logical_lines(text, source)
    except spice.SpiceError as error:
        raise HeadroomError(str(error)) from None
    inside = False
    found = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1:2] == [cell]:
            inside = True
        elif keyword == ".ends" and inside:
            if not found:
                raise HeadroomError(f"{source}: {cell} holds no npn13G2")
            return found
        elif inside and keyword[0] == "x":
            names = spice.positional(words)
            if names[-1].lower() == BIPOLAR:
                found.append(names[0][1:].lower())
    raise HeadroomError(f"{source}: no .subckt {cell} with its .ends")


def readings(text, devices, states, source="bench log"):
    """Vce of each device in each state; states maps the readings' state names to words."""
    expected = {f"vce_{device}_{state}_v": (device, state) for state in states for device in devices}
    values = {}
    for line in text.splitlines():
        match = READING.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name not in expected:
            raise HeadroomError(f"{source}: unknown reading {name}")
        if NOT_FINITE.fullmatch(value):
            raise HeadroomError(f"{source}: {name} is not finite")
        if not NUMBER.fullmatch(value):
            raise HeadroomError(f"{source}: unreadable value {value!r} for {name}")
        if expected[name] in values:
            raise HeadroomError(f"{source}: {name} is printed twice")
        values[expected[name]] = float(value)

    for state, word in states.items():
        missing = [device for device in devices if (device, state) not in values]
        if len(missing) == len(devices):
            raise HeadroomError(f"{source}: no Vce readings for the {word} state")
        if missing:
            raise HeadroomError(f"{source}: the {word} state has no Vce for {', '.join(missing)}")
    return values


def extremes(values):
    return max(values, key=values.get), min(values, key=values.get)


def lines(text, netlist_text, cell, source="bench log", netlist_source="netlist"):
    try:
        states = blocks.description("HEADROOM", cell)
    except blocks.BlockError as error:
        raise HeadroomError(str(error)) from None
    values = readings(text, devices(netlist_text, cell, netlist_source), states, source)
    largest, least = extremes(values)
    report = []
    for figure, word, key in (("vce_largest_v", "largest", largest), ("vce_least_v", "least", least)):
        value = values[key]
        device, state = key
        ties = sum(1 for other in values.values() if abs(other - value) <= TIE_V)
        report.append(f"{figure} = {value:.6g}")
        report.append(f"{word} Vce at {device} in the {states[state]} state, "
                      f"{ties} of {len(values)} readings within {TIE_V * 1e3:g} mV of it")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.checks.headroom",
                                     description="largest and least Vce of every npn13G2 of a cell over its states")
    parser.add_argument("--cell", required=True)
    parser.add_argument("log", nargs="?", help="the bench's log; $SIGNOFF_DIR/run.log unless given")
    parser.add_argument("--netlist", help="the netlist that holds the cell; $SIGNOFF_NETLIST unless given")
    arguments = parser.parse_args(argv)
    try:
        log = signoff_input(arguments.log, "SIGNOFF_DIR", "run.log")
        if log is None:
            raise HeadroomError("no log given and SIGNOFF_DIR is not set")
        netlist = signoff_input(arguments.netlist, "SIGNOFF_NETLIST")
        if netlist is None:
            raise HeadroomError("no netlist given and SIGNOFF_NETLIST is not set")
        report = lines(read(log), read(netlist), arguments.cell, str(log), str(netlist))
    except HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
