import argparse
import sys
from collections import Counter
from pathlib import Path

from . import blocks, netlist, spice


class WiringError(Exception):
    pass


def describe(cell):
    try:
        return blocks.description("WIRING", cell)
    except blocks.BlockError as error:
        raise WiringError(str(error)) from None


def template_devices(cell):
    """(model, terminal nets) of each device line of the cell's template."""
    path = netlist.TEMPLATES / f"{cell}.spice.j2"
    found = []
    for line in spice.logical_lines(path.read_text(), path):
        words = line.split()
        if words[0][0] in "Xx":
            terminals = spice.positional(words)
            found.append((terminals[-1].lower(), terminals[1:-1]))
    return found


def devices(lines, source):
    found = []
    capacitors = []
    for line in lines:
        words = line.split()
        if line[0] in "Cc":
            if len(words) < 4:
                raise WiringError(f"{source}: unreadable capacitor {line!r}")
            try:
                farads = spice.value(words[3], source)
            except spice.SpiceError as error:
                raise WiringError(str(error)) from None
            capacitors.append((words[1], words[2], farads))
        elif line[0] in "Xx":
            terminals = spice.positional(words)
            found.append((terminals[-1].lower(), terminals[1:-1]))
        else:
            raise WiringError(f"{source}: unexpected element {line!r}")
    return found, capacitors


def inner_names(found, description, source):
    """Template names of the extraction's inner nodes, from the devices that meet at each."""
    touching = {}
    for model, terminals in found:
        for node in terminals:
            touching.setdefault(node, []).append((model, terminals))
    names = {}
    for node, attached in touching.items():
        if node in description["ports"]:
            continue
        models = sorted(model for model, _ in attached)
        for (first, second, output), name in description["inner"].items():
            if models != sorted([first, second]):
                continue
            far = [terminal for model, terminals in attached if model == second
                   for terminal in terminals if terminal not in (node, "vss")]
            if far == [output]:
                if name in names.values():
                    raise WiringError(f"{source}: two nodes fit {name}")
                names[node] = name
    return names


def subcircuit(path, cell):
    """The element lines of the cell's subcircuit in an extraction."""
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: cannot read the extraction ({error.strerror})") from None
    try:
        lines = spice.logical_lines(text, path)
    except spice.SpiceError as error:
        raise WiringError(str(error)) from None
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {cell} "))
        stop = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    except StopIteration:
        raise WiringError(f"{path}: no .subckt {cell} with its .ends") from None
    return lines[start + 1:stop]


def signature(model, terminals):
    # ends in either order
    return model, frozenset(terminals[:2]), tuple(terminals[2:])


def table(path, cell):
    """Wiring capacitance in farads between two template nodes of the cell, keyed FIRST-SECOND."""
    description = describe(cell)
    path = Path(path)
    found, capacitors = devices(subcircuit(path, cell), path)
    names = inner_names(found, description, path)
    missing = sorted(set(description["inner"].values()) - set(names.values()))
    if missing:
        raise WiringError(f"{path}: no node for {', '.join(missing)}")

    # template devices
    named = Counter(signature(model, [names.get(node, node) for node in terminals]) for model, terminals in found)
    expected = Counter(signature(model, terminals) for model, terminals in template_devices(cell))
    for (model, ends, rest), count in (expected - named).items():
        raise WiringError(f"{path}: no {model} between {' and '.join(sorted(ends))} as the {cell} template has it")
    for (model, ends, rest), count in (named - expected).items():
        raise WiringError(f"{path}: a {model} between {' and '.join(sorted(ends))} that the {cell} template lacks")

    pairs = {}
    for first, second, farads in capacitors:
        ends = []
        for node in (first, second):
            name = node if node in description["ports"] else names.get(node)
            if name is None:
                raise WiringError(f"{path}: the node {node} is no node of the {cell} template")
            ends.append(name)
        if ends[0] == ends[1] or frozenset(ends) in description["driven"]:
            continue
        pair = "-".join(sorted(ends))
        pairs[pair] = pairs.get(pair, 0.0) + farads
    return pairs


def spiral_sides(path, cell):
    """Wiring capacitance per side of each inductor3 in differential drive, keyed by its outer nets. A
    capacitor between the two sides counts twice, one to any other node once."""
    path = Path(path)
    found, capacitors = devices(subcircuit(path, cell), path)
    spirals = [tuple(terminals[0:3:2]) for model, terminals in found if model == "inductor3"]
    if not spirals:
        raise WiringError(f"{path}: the {cell} extraction holds no inductor3")
    sides = {}
    for pair in spirals:
        totals = []
        for node, partner in (pair, pair[::-1]):
            total = 0.0
            for first, second, farads in capacitors:
                if node not in (first, second) or first == second:
                    continue
                other = second if first == node else first
                total += 2 * farads if other == partner else farads
            totals.append(total)
        sides[pair] = sum(totals) / 2
    return sides


def side_keys(path, cell):
    """The design file's per-side wiring keys of a cell from its extraction. The block names the outer nets
    of each spiral that it knows by its ports, and one key for the spiral whose outer nets are no ports."""
    description = describe_sides(cell)
    sides = spiral_sides(path, cell)
    keys = {}
    for key, nets in description.items():
        if nets is None:
            chosen = [pair for pair in sides if not set(pair) & set(name for value in description.values()
                                                                    if value for name in value)]
        else:
            chosen = [pair for pair in sides if set(pair) == set(nets)]
        if len(chosen) != 1:
            raise WiringError(f"{path}: {len(chosen)} inductor3 fit {key} of the {cell} block")
        keys[key] = sides[chosen[0]]
    return keys


def describe_sides(cell):
    try:
        return blocks.description("SIDES", cell)
    except blocks.BlockError as error:
        raise WiringError(str(error)) from None


def lines(pairs, least_ff=0.01):
    """The wiring entries of the design file, each rounded to 0.01 fF; smaller ones are left out."""
    return [f"{pair} = {farads * 1e15:.2f}" for pair, farads in sorted(pairs.items()) if farads * 1e15 >= least_ff]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.wiring",
                                     description="the wiring table of the design file from an extracted cell")
    parser.add_argument("extraction")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--sides", action="store_true",
                        help="the per-side wiring of each spiral of the cell in differential drive")
    arguments = parser.parse_args(argv)
    try:
        if arguments.sides:
            report = [f"{key} = {farads * 1e15:.2f}" for key, farads in side_keys(arguments.extraction,
                                                                                   arguments.cell).items()]
        else:
            report = lines(table(arguments.extraction, arguments.cell))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
