import argparse
import sys
from pathlib import Path

from . import extraction
from .design import WIRING_NODES

PORTS = ("inp", "inn", "ip", "in", "qp", "qn", "vss")
# the ideal differential drive holds inp and inn, so these pairs cannot move the balance
DRIVEN = {frozenset(pair) for pair in (("inp", "vss"), ("inn", "vss"), ("inp", "inn"))}
# inner node of each branch: the two devices that meet there and the output the second one reaches
INNER = {
    ("inductor2", "rppd", "ip"): "i_pos_mid",
    ("inductor2", "rppd", "in"): "i_neg_mid",
    ("rppd", "cap_cmim", "qp"): "q_pos_mid",
    ("rppd", "cap_cmim", "qn"): "q_neg_mid",
}


class WiringError(Exception):
    pass


def devices(lines, source):
    found = []
    capacitors = []
    for line in lines:
        words = line.split()
        if line[0] in "Cc":
            if len(words) < 4:
                raise WiringError(f"{source}: unreadable capacitor {line!r}")
            try:
                farads = extraction.value(words[3], source)
            except extraction.ExtractionError as error:
                raise WiringError(str(error))
            capacitors.append((words[1], words[2], farads))
        elif line[0] in "Xx":
            terminals = extraction.positional(words)
            found.append((terminals[-1].lower(), terminals[1:-1]))
        else:
            raise WiringError(f"{source}: unexpected element {line!r}")
    return found, capacitors


def inner_names(found, source):
    """Template names of the extraction's inner nodes, from the devices that meet at each."""
    touching = {}
    for model, terminals in found:
        for node in terminals:
            touching.setdefault(node, []).append((model, terminals))
    names = {}
    for node, attached in touching.items():
        if node in PORTS:
            continue
        models = sorted(model for model, _ in attached)
        for (first, second, output), name in INNER.items():
            if models != sorted([first, second]):
                continue
            far = [terminal for model, terminals in attached if model == second
                   for terminal in terminals if terminal not in (node, "vss")]
            if far == [output]:
                if name in names.values():
                    raise WiringError(f"{source}: two nodes fit {name}")
                names[node] = name
    return names


def table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: cannot read the extraction ({error.strerror})")
    lines = extraction.logical_lines(text)
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt qaf "))
        stop = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    except StopIteration:
        raise WiringError(f"{path}: no .subckt qaf with its .ends")
    found, capacitors = devices(lines[start + 1:stop], path)
    names = inner_names(found, path)
    missing = sorted(set(INNER.values()) - set(names.values()))
    if missing:
        raise WiringError(f"{path}: no node for {', '.join(missing)}")

    pairs = {}
    for first, second, farads in capacitors:
        ends = []
        for node in (first, second):
            name = node if node in PORTS else names.get(node)
            if name is None:
                raise WiringError(f"{path}: the node {node} is no node of the qaf template")
            ends.append(name)
        if ends[0] == ends[1] or frozenset(ends) in DRIVEN:
            continue
        pair = "-".join(sorted(ends))
        pairs[pair] = pairs.get(pair, 0.0) + farads
    return pairs


def lines(pairs, least_ff=0.01):
    """The [wiring] entries of the design file, each rounded to 0.01 fF; smaller ones are left out."""
    return [f"{pair} = {farads * 1e15:.2f}" for pair, farads in sorted(pairs.items()) if farads * 1e15 >= least_ff]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.wiring",
                                     description="the [wiring] table of the design file from an extracted qaf")
    parser.add_argument("extraction")
    arguments = parser.parse_args(argv)
    try:
        report = lines(table(arguments.extraction))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
