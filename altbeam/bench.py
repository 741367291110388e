from pathlib import Path

from . import blocks, kit, spice, spiral


def header(corner_name, limits):
    entry = kit.corner(corner_name, limits)
    lines = kit.model_lines(entry)
    lines.extend(f".include {library}" for library in spiral.LIBRARIES.values())
    lines.append(f".param vdd={entry['vdd']}")
    for name, value in entry.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return lines


def compose(deck, header_lines, cells):
    """A netlisted bench with the given header and the cells after its title."""
    deck = Path(deck)
    if not deck.is_file():
        raise spice.SpiceError(f"{deck}: no such bench; run make benches first")
    lines = deck.read_text().replace("$ROOT", str(kit.ROOT)).splitlines()
    if not lines:
        raise spice.SpiceError(f"{deck}: empty deck")
    body = [lines[0]] + list(header_lines)
    for cell in cells:
        path = Path(cell)
        if not path.is_file():
            raise spice.SpiceError(f"{path}: no such netlist; run make first")
        body.append(f".include {path.resolve()}")
    body.extend(lines[1:])
    return "\n".join(body) + "\n"


def netlists(folder, extracted):
    """Each drawn cell's netlist, the extracted one as signoff judges it or the schematic one. A bench
    includes the schematic netlists of the cells that are not drawn yet itself."""
    kind = "extracted" if extracted else "netlists"
    return {cell: Path(folder) / kind / f"{cell}.spice" for cell in blocks.drawn()}


def work(name, corner_name, folder):
    return Path(folder) / "benches" / f"{name}_{corner_name}"


def log(name, corner_name, folder):
    path = work(name, corner_name, folder) / f"{name}.log"
    try:
        return path.read_text()
    except OSError as error:
        raise spice.SpiceError(f"{path}: cannot read the bench log ({error.strerror})") from None


def run(name, corner_name, folder, cells, work_folder=None):
    """The plain run of a netlisted bench of the design folder, at a corner of its block's limits file."""
    limits = blocks.owner(blocks.bench_cell(name)).LIMITS
    deck = Path(folder) / "benches" / f"{name}.spice"
    text = compose(deck, header(corner_name, limits), cells)
    return spice.run(text, work_folder or work(name, corner_name, folder), name)
