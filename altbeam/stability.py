import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

from . import bench, kit, spice

BENCH = "vga_unit_tb_stability"
CELL = kit.ROOT / "build" / "netlists" / "vga_unit.spice"
STATES = ("positive", "negative", "dump")
PORTS = ("inp", "inn", "outp", "outn")
PAIRS = (("input", 0, 1), ("output", 2, 3))
FIGURES = {1: "least_conductance_us", 2: "least_conductance_double_us"}
COMMON_FIGURES = {1: "input_common_mode_us", 2: "input_common_mode_double_us"}
# The pair's emitters follow a common-mode drive into the tail capacitance, so the input common mode
# is judged on its own: the network that drives the bases has to hold it.
COMMON_MODE = "input common mode"
HEADER = ["frequency"] + [f"i(v{port})" for port in PORTS for _ in ("real", "imaginary")]

# top-plate net of each cap_cmim and the parameter of its branch inductance
BRANCHES = (
    (re.compile(r"sel_\w+"), "bypass_branch_l"),
    (re.compile(r"damp_\w+"), "damper_branch_l"),
    (re.compile(r"tail_bias"), "tail_branch_l"),
)
# Magic names the other pieces of a net NET__1 or NET__label3xt0
PIECE = re.compile(r"__.*$")
INLINE_COMMENT = re.compile(r"\s+(\$|;|//).*$")


class StabilityError(Exception):
    pass


def logical_lines(text, source):
    groups = []
    element = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if element is None:
                raise StabilityError(f"{source}:{number}: continuation line with nothing to continue")
            element["physical"].append(line)
            element["text"] += " " + stripped[1:].strip()
            continue
        group = {"number": number, "physical": [line], "text": None}
        if stripped and not stripped.startswith("*"):
            if not (stripped[0].isalpha() or stripped[0] == "."):
                raise StabilityError(f"{source}:{number}: unreadable line {stripped!r}")
            group["text"] = stripped
            element = group
        groups.append(group)
    return groups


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
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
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


def branch_parameter(name, net, number, source):
    family = PIECE.sub("", net).lower()
    for pattern, parameter in BRANCHES:
        if pattern.fullmatch(family):
            return parameter
    raise StabilityError(f"{source}:{number}: {name} is a cap_cmim on {net}, which has no branch inductance")


def insert_branches(text, source="netlist"):
    """The netlist with an inductor in series with the top plate of every cap_cmim, scaled by branch_scale."""
    groups = logical_lines(text, source)
    words = {word.lower() for group in groups if group["text"] for word in group["text"].split()}
    lines = []
    inserted = 0
    for group in groups:
        found = group["text"] and capacitor(group["text"], group["number"], source)
        if not found:
            lines.extend(group["physical"])
            continue
        name, top, bottom, parameters = found
        parameter = branch_parameter(name, top, group["number"], source)
        stem = re.sub(r"\W", "_", name)
        inductor, branch = f"L{stem}", f"{stem}_branch"
        taken = [word for word in (inductor, branch) if word.lower() in words]
        if taken:
            raise StabilityError(f"{source}:{group['number']}: the netlist already uses {taken[0]}")
        lines.append(f"{inductor} {top} {branch} {{branch_scale*{parameter}}}")
        lines.append(f"{name} {branch} {bottom} cap_cmim {parameters}".rstrip())
        inserted += 1
    if not inserted:
        raise StabilityError(f"{source}: no cap_cmim instance, so there is no branch to add")
    return "\n".join(lines) + "\n"


def read_currents(path):
    """Frequencies and the complex currents of the four port sources, one row per frequency."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StabilityError(f"{path}: cannot read the data file ({error.strerror})")
    if not lines or lines[0].split() != HEADER:
        raise StabilityError(f"{path}: the first line is not {' '.join(HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise StabilityError(f"{path}:{number}: unreadable row {line.strip()!r}") from None
        if len(row) != len(HEADER) or not all(map(math.isfinite, row)):
            raise StabilityError(f"{path}:{number}: expected {len(HEADER)} finite numbers in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise StabilityError(f"{path}: fewer than two frequencies")
    data = numpy.array(rows)
    frequency = data[:, 0]
    if not numpy.all(numpy.diff(frequency) > 0):
        raise StabilityError(f"{path}: the frequencies do not rise")
    return frequency, data[:, 1::2] + 1j * data[:, 2::2]


def admittances(folder, scale):
    """Frequencies and the 4x4 admittance matrix of each state, in the order of PORTS."""
    frequency = None
    matrices = {}
    for state in STATES:
        columns = []
        for port in PORTS:
            path = Path(folder) / f"stability_{state}_{scale}_{port}.data"
            found, currents = read_currents(path)
            if frequency is None:
                frequency = found
            elif found.shape != frequency.shape or not numpy.allclose(found, frequency, rtol=1e-9, atol=0):
                raise StabilityError(f"{path}: its frequencies differ from those of the other runs")
            # i(v) flows into the source's positive terminal, which sits on the port
            columns.append(-currents)
        matrices[state] = numpy.stack(columns, axis=2)
    return frequency, matrices


def quantities(matrix):
    """Each port's own admittance, and the differential-mode (vd = va - vb, id = (ia - ib)/2) and common-mode
    (vc = (va + vb)/2, ic = ia + ib) admittances of each pair."""
    table = {port: matrix[:, index, index] for index, port in enumerate(PORTS)}
    for pair, a, b in PAIRS:
        table[f"{pair} differential mode"] = (matrix[:, a, a] - matrix[:, a, b] - matrix[:, b, a] + matrix[:, b, b]) / 4
        table[f"{pair} common mode"] = matrix[:, a, a] + matrix[:, a, b] + matrix[:, b, a] + matrix[:, b, b]
    return table


def least(frequency, matrices, names=None):
    """(conductance, port or mode, state, frequency) of the least real part over states and frequencies,
    among the named ports and modes, or all of them."""
    found = None
    for state, matrix in matrices.items():
        for name, admittance in quantities(matrix).items():
            if names is not None and name not in names:
                continue
            index = int(numpy.argmin(admittance.real))
            if found is None or admittance.real[index] < found[0]:
                found = (float(admittance.real[index]), name, state, float(frequency[index]))
    if found is None:
        raise StabilityError(f"no admittance named {', '.join(names)} to judge")
    return found


def run(deck, header, cell, folder, spiceinit=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("stability_*.data"):
        stale.unlink()

    # cell with its branch inductances
    try:
        text = Path(cell).read_text()
    except OSError as error:
        raise StabilityError(f"{cell}: cannot read the cell netlist ({error.strerror})")
    netlist = folder / "vga_unit_branches.spice"
    netlist.write_text(insert_branches(text, cell))

    spice.run(bench.compose(deck, header, [netlist]), folder, BENCH, spiceinit)
    results = {}
    for scale in FIGURES:
        frequency, matrices = admittances(folder, scale)
        names = [name for name in quantities(matrices[STATES[0]]) if name != COMMON_MODE]
        results[FIGURES[scale]] = least(frequency, matrices, names)
        results[COMMON_FIGURES[scale]] = least(frequency, matrices, [COMMON_MODE])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m altbeam.stability",
        description="least port and mode conductance of vga_unit, with its bypass branch inductances once and twice",
    )
    parser.add_argument("deck", help="the netlisted bench, build/benches/vga_unit_tb_stability.spice")
    parser.add_argument("--corner", help="a corner of the limits file for a plain run; typical unless given")
    parser.add_argument("--netlist", help=f"the cell netlist for a plain run; {CELL} unless given")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    try:
        if "SIGNOFF_DIR" in os.environ:
            if arguments.corner or arguments.netlist:
                raise StabilityError("under signoff the corner and the netlist come from SIGNOFF_HEADER and SIGNOFF_NETLIST")
            missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
            if missing:
                raise StabilityError(f"SIGNOFF_DIR is set but {' and '.join(missing)} is not")
            header = [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
            results = run(arguments.deck, header, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], spiceinit=False)
        else:
            corner = arguments.corner or "typical"
            folder = Path(arguments.build) / "runs" / f"{BENCH}_{corner}"
            results = run(arguments.deck, bench.header(corner), arguments.netlist or CELL, folder)
    except (StabilityError, spice.SpiceError, kit.KitError) as error:
        print(f"altbeam.stability: {error}", file=sys.stderr)
        return 1

    for figure, (value, _, _, _) in results.items():
        print(f"{figure} = {value * 1e6:.6g}")
    for figure, (_, name, state, frequency) in results.items():
        print(f"{figure} lies at {name}, {state} state, {frequency / 1e9:.4g} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
