import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

from .. import bench, blocks, design, kit, spice

# figures by branch scale
FIGURES = {1: "least_conductance_us", 2: "least_conductance_double_us"}
COMMON_FIGURES = {1: "common_mode_us", 2: "common_mode_double_us"}
# Magic names the other pieces of a net NET__1 or NET__label3xt0.
PIECE = re.compile(r"__.*$")
INLINE_COMMENT = re.compile(r"\s+(\$|;|//).*$")


class StabilityError(Exception):
    pass


def describe(cell):
    """The cell's stability bench: its driven ports in pairs, its states, its branch table and branch scales,
    and the cells whose netlists it takes."""
    try:
        found = blocks.description("STABILITY", cell)
    except blocks.BlockError as error:
        raise StabilityError(str(error)) from None
    return complete(cell, found)


def complete(cell, found):
    """A stability description with its defaults, its pairs by port index and its data-file header."""
    # A cell without bypass capacitors has no branches and needs branch scale 1 alone.
    found = {"cells": (cell,), "ports": (), "pairs": {}, "common_mode": None, "branches": {}, "branched": None,
             "printed": {}, "driven": {}, "source": None, "scales": tuple(FIGURES), **found}
    if not found["ports"] and not found["printed"] and not found["driven"]:
        raise StabilityError(f"the stability description of {cell} names neither ports nor printed figures")
    empty = [group for group, points in found["driven"].items() if not points]
    if empty:
        raise StabilityError(f"the stability description of {cell} drives no port in {', '.join(empty)}")
    ports = list(found["ports"])
    pairs = [(name, ports.index(a), ports.index(b)) for name, (a, b) in found["pairs"].items()]
    branches = [(re.compile(pattern), parameter) for pattern, parameter in found["branches"].items()]
    unknown = [scale for scale in found["scales"] if scale not in FIGURES]
    if unknown or not found["scales"]:
        raise StabilityError(f"the stability description of {cell} asks for branch scales {found['scales']}, "
                             f"not some of {tuple(FIGURES)}")
    return {**found, "ports": ports, "pairs": pairs, "branches": branches,
            "header": ["frequency"] + [f"i(v{port})" for port in ports for _ in ("real", "imaginary")]}


def capacitor(text, number, source):
    """(name, top, bottom, parameters) of a cap_cmim instance, None for any other line."""
    if text.startswith("."):
        return None
    words = re.sub(r"\s*=\s*", "=", INLINE_COMMENT.sub("", text)).split()
    mentioned = any(word.lower() == "cap_cmim" for word in words)
    if text.count("{") != text.count("}") or text.count("'") % 2:
        raise StabilityError(f"{source}:{number}: unreadable line {text!r}")
    if words[0][0].lower() != "x":
        if mentioned:
            raise StabilityError(f"{source}:{number}: cap_cmim outside a subcircuit instance: {text!r}")
        return None
    positional = spice.positional(words)
    if len(positional) < 2:
        raise StabilityError(f"{source}:{number}: instance without a subcircuit name: {text!r}")
    model = positional[-1].lower()
    if model == "cap_cmim":
        if len(positional) != 4:
            raise StabilityError(f"{source}:{number}: a cap_cmim has two terminals: {text!r}")
        return positional[0], positional[1], positional[2], " ".join(words[4:])
    if model.startswith("cap_"):
        raise StabilityError(f"{source}:{number}: {positional[0]} is a {model}, which has no branch inductance here")
    if mentioned:
        raise StabilityError(f"{source}:{number}: unreadable line {text!r}")
    return None


def branch_parameter(branches, name, net, number, source):
    family = PIECE.sub("", net).lower()
    for pattern, parameter in branches:
        if pattern.fullmatch(family):
            return parameter
    raise StabilityError(f"{source}:{number}: {name} is a cap_cmim on {net}, which has no branch inductance")


def insert_branches(text, branches, source="netlist", cells=None):
    """The netlist with an inductor in series with the top plate of every cap_cmim, scaled by branch_scale,
    inside the named subcircuits or everywhere."""
    try:
        groups = spice.lines(text, source)
    except spice.SpiceError as error:
        raise StabilityError(str(error)) from None
    words = {word.lower() for group in groups if group.text for word in group.text.split()}
    wanted = None if cells is None else {cell.lower() for cell in cells}
    lines = []
    inserted = 0
    inside = None
    for group in groups:
        first = group.text.split() if group.text else []
        if first and first[0].lower() == ".subckt" and len(first) > 1:
            inside = first[1].lower()
        elif first and first[0].lower() == ".ends":
            inside = None
        found = (wanted is None or inside in wanted) and group.text and capacitor(group.text, group.number, source)
        if not found:
            lines.extend(group.physical)
            continue
        name, top, bottom, parameters = found
        parameter = branch_parameter(branches, name, top, group.number, source)
        stem = re.sub(r"\W", "_", name)
        inductor, branch = f"L{stem}", f"{stem}_branch"
        taken = [word for word in (inductor, branch) if word.lower() in words]
        if taken:
            raise StabilityError(f"{source}:{group.number}: the netlist already uses {taken[0]}")
        lines.append(f"{inductor} {top} {branch} {{branch_scale*{parameter}}}")
        lines.append(f"{name} {branch} {bottom} cap_cmim {parameters}".rstrip())
        inserted += 1
    if not inserted:
        where = f" in {', '.join(cells)}" if cells else ""
        raise StabilityError(f"{source}: no cap_cmim instance{where}, so there is no branch to add")
    return "\n".join(lines) + "\n"


def read_currents(path, header):
    """Frequencies and the complex currents of the port sources, one row per frequency."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StabilityError(f"{path}: cannot read the data file ({error.strerror})")
    if not lines or lines[0].split() != header:
        raise StabilityError(f"{path}: the first line is not {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise StabilityError(f"{path}:{number}: unreadable row {line.strip()!r}") from None
        if len(row) != len(header) or not all(map(math.isfinite, row)):
            raise StabilityError(f"{path}:{number}: expected {len(header)} finite numbers in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise StabilityError(f"{path}: fewer than two frequencies")
    data = numpy.array(rows)
    frequency = data[:, 0]
    if not numpy.all(numpy.diff(frequency) > 0):
        raise StabilityError(f"{path}: the frequencies do not rise")
    return frequency, data[:, 1::2] + 1j * data[:, 2::2]


def admittances(folder, scale, description):
    """Frequencies and the admittance matrix of each state, in the order of the ports."""
    frequency = None
    matrices = {}
    for state in description["states"]:
        columns = []
        for port in description["ports"]:
            path = Path(folder) / f"stability_{state}_{scale}_{port}.data"
            found, currents = read_currents(path, description["header"])
            if frequency is None:
                frequency = found
            elif found.shape != frequency.shape or not numpy.allclose(found, frequency, rtol=1e-9, atol=0):
                raise StabilityError(f"{path}: its frequencies differ from those of the other runs")
            # i(v) flows into the source's positive terminal, which sits on the port.
            columns.append(-currents)
        matrices[state] = numpy.stack(columns, axis=2)
    return frequency, matrices


def driving_point(path, node, sense):
    """Frequencies and the admittance into one loaded port, its sense current over its node voltage."""
    header = ["frequency", f"v({node})", f"v({node})", f"i({sense})", f"i({sense})"]
    frequency, columns = read_currents(path, header)
    voltage, current = columns[:, 0], columns[:, 1]
    if not numpy.all(numpy.abs(voltage) > 0):
        raise StabilityError(f"{path}: the driven node {node} reads zero volts")
    return frequency, current / voltage


def judge_driven(folder, description):
    """The least real part of the admittance into each group of loaded ports, over states and frequencies,
    at each branch scale. A group's figure is its name with the scale's suffix."""
    results = {}
    for scale in description["scales"]:
        suffix = FIGURES[scale].removeprefix("least_conductance")
        for group, points in description["driven"].items():
            found = None
            for state in description["states"]:
                for name, (node, sense) in points.items():
                    path = Path(folder) / f"stability_{state}_{scale}_{name}.data"
                    frequency, admittance = driving_point(path, node, sense)
                    index = int(numpy.argmin(admittance.real))
                    if found is None or admittance.real[index] < found[0]:
                        found = (float(admittance.real[index]), name, state, float(frequency[index]))
            results[f"{group}{suffix}"] = found
    return results


def quantities(matrix, description):
    """Each port's own admittance, and the differential-mode (vd = va - vb, id = (ia - ib)/2) and common-mode
    (vc = (va + vb)/2, ic = ia + ib) admittances of each pair."""
    table = {port: matrix[:, index, index] for index, port in enumerate(description["ports"])}
    for pair, a, b in description["pairs"]:
        table[f"{pair} differential mode"] = (matrix[:, a, a] - matrix[:, a, b] - matrix[:, b, a] + matrix[:, b, b]) / 4
        table[f"{pair} common mode"] = matrix[:, a, a] + matrix[:, a, b] + matrix[:, b, a] + matrix[:, b, b]
    return table


def least(frequency, matrices, description, names=None):
    """(conductance, port or mode, state, frequency) of the least real part over states and frequencies,
    among the named ports and modes, or all of them."""
    found = None
    for state, matrix in matrices.items():
        for name, admittance in quantities(matrix, description).items():
            if names is not None and name not in names:
                continue
            index = int(numpy.argmin(admittance.real))
            if found is None or admittance.real[index] < found[0]:
                found = (float(admittance.real[index]), name, state, float(frequency[index]))
    if found is None:
        raise StabilityError(f"no admittance named {', '.join(names)} to judge")
    return found


def simulate(deck, header, netlist, folder, description, spiceinit=True):
    """Runs the bench on the cell with its branch inductances. A bench of ports writes one data file per state,
    branch scale and driven port, and the others print their figures, which this returns."""
    deck, netlist, folder = Path(deck), Path(netlist), Path(folder)
    if not deck.is_file():
        raise StabilityError(f"{deck}: no such bench; run make benches first")
    try:
        text = netlist.read_text()
    except OSError as error:
        raise StabilityError(f"{netlist}: cannot read the cell netlist ({error.strerror})") from None
    branches = description["branches"]
    cell = insert_branches(text, branches, netlist, description["branched"]) if branches else text

    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("stability_*.data"):
        stale.unlink()
    branched = folder / f"{netlist.stem}_branches.spice"
    branched.write_text(cell)
    return spice.run(bench.compose(deck, header, [branched]), folder, description["bench"], spiceinit)


def printed(figures, description, source):
    """The figures that a bench prints itself, each with the frequency of its least value in GHz beside it."""
    state, = description["states"]
    results = {}
    for figure, quantity in description["printed"].items():
        place = f"{figure}_ghz"
        missing = [name for name in (figure, place) if name not in figures]
        if missing:
            raise StabilityError(f"{source}: the bench printed no {' and no '.join(missing)}")
        results[figure] = (figures[figure] * 1e-6, quantity, state, figures[place] * 1e9)
    return results


def judge(folder, description):
    """The least conductance over the ports and modes, and the common mode of the named pair on its own,
    at each branch scale of the description."""
    # A pair's common mode is judged apart where the network that drives the pair has to hold it.
    pair = description["common_mode"]
    common = f"{pair} common mode" if pair else None
    results = {}
    for scale in description["scales"]:
        frequency, matrices = admittances(folder, scale, description)
        names = [name for name in quantities(matrices[description["states"][0]], description) if name != common]
        results[FIGURES[scale]] = least(frequency, matrices, description, names)
        if common:
            # own figure with a source
            own = "_own" if description["source"] else ""
            results[f"{pair}{own}_{COMMON_FIGURES[scale]}"] = least(frequency, matrices, description, [common])
    return results


def defined(path):
    """The names of the subcircuits that a netlist defines, in lower case."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StabilityError(f"{path}: cannot read the cell netlist ({error.strerror})") from None
    return {words[1].lower() for words in map(str.split, text.splitlines())
            if len(words) > 1 and words[0].lower() == ".subckt"}


def gather(paths, folder):
    """One netlist of the given cells in the run folder, in their order."""
    texts = []
    for path in paths:
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise StabilityError(f"{path}: cannot read the cell netlist ({error.strerror})") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "cells.spice"
    target.write_text("".join(text if text.endswith("\n") else text + "\n" for text in texts))
    return target


def measure(description, folder, work, corner, schematic):
    """Runs the description's bench under signoff, or at the corner in a plain run, and judges it."""
    deck = folder / "benches" / f"{description['bench']}.spice"
    if corner is None:
        header = [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
        given = Path(os.environ["SIGNOFF_NETLIST"])
        supplied = defined(given)
        # unlisted undrawn schematics
        undrawn = [folder / "netlists" / f"{cell}.spice" for cell in description["cells"]
                   if cell not in blocks.drawn() and cell not in supplied]
        netlist = gather([given, *undrawn], work)
        figures = simulate(deck, header, netlist, work, description, spiceinit=False)
    else:
        netlists = bench.netlists(folder, not schematic)
        netlists.update({cell: folder / "netlists" / f"{cell}.spice" for cell in description["cells"]
                         if cell not in netlists})
        for cell in description["cells"]:
            kind = "extracted" if netlists[cell].parent.name == "extracted" else "schematic"
            print(f"{description['bench']}: {cell}, {kind}, {netlists[cell]}")
        if not deck.is_file():
            raise StabilityError(f"{deck}: no such bench; run make benches first")
        netlist = gather([netlists[cell] for cell in description["cells"]], work)
        figures = simulate(deck, bench.header(corner, blocks.owner(description["cells"][0]).LIMITS), netlist, work,
                           description)
    if description["printed"]:
        return printed(figures, description, deck)
    if description["driven"]:
        return judge_driven(work, description)
    return judge(work, description)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m altbeam.checks.stability",
        description="least port and mode conductance of a cell, with its bypass branch inductances once and twice",
    )
    parser.add_argument("--cell", required=True)
    parser.add_argument("--design", default=design.DEFAULT, help="the design whose build folder holds the bench")
    parser.add_argument("--corner", help="a corner of the block's limits file for a plain run; typical unless given")
    parser.add_argument("--schematic", action="store_true",
                        help="a plain run on the schematic netlist instead of the extracted one that signoff judges")
    arguments = parser.parse_args(argv)
    try:
        description = describe(arguments.cell)
        folder = design.folder(arguments.design)
        if "SIGNOFF_DIR" in os.environ:
            if arguments.corner or arguments.schematic:
                raise StabilityError("under signoff the corner and the netlist come from SIGNOFF_HEADER and SIGNOFF_NETLIST")
            missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
            if missing:
                raise StabilityError(f"SIGNOFF_DIR is set but {' and '.join(missing)} is not")
            work, corner = Path(os.environ["SIGNOFF_DIR"]), None
        else:
            corner = arguments.corner or "typical"
            work = folder / "benches" / f"{description['bench']}_{corner}"
        deck = folder / "benches" / f"{description['bench']}.spice"
        if not deck.is_file():
            raise StabilityError(f"{deck}: no such bench; run make benches first")
        results = measure(description, folder, work, corner, arguments.schematic)
        if description["source"]:
            source = complete(arguments.cell, description["source"])
            results.update(measure(source, folder, work / source["bench"], corner, arguments.schematic))
    except (StabilityError, spice.SpiceError, kit.KitError, design.DesignError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    for figure, (value, _, _, _) in results.items():
        print(f"{figure} = {value * 1e6:.6g}")
    for figure, (_, name, state, frequency) in results.items():
        print(f"{figure} lies at {name}, {state} state, {frequency / 1e9:.4g} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
