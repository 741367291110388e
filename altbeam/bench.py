from pathlib import Path

from . import kit, spice

NETLISTS = kit.ROOT / "build" / "netlists"
SPIRAL_LIBRARY = kit.ROOT / "models" / "inductor2.lib"
BENCHES = kit.ROOT / "build" / "benches"


def header(corner_name):
    entry = kit.corner(corner_name)
    lines = kit.model_lines(entry)
    lines.append(f".include {SPIRAL_LIBRARY}")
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
            raise spice.SpiceError(f"{path}: no such netlist; run altbeam size first")
        body.append(f".include {path.resolve()}")
    body.extend(lines[1:])
    return "\n".join(body) + "\n"


def assemble(deck, corner_name, cells):
    """The plain-run form of a netlisted bench: the corner's models and the cells after the title."""
    return compose(deck, header(corner_name), cells)


def log(name, corner_name, folder):
    return Path(folder) / f"{name}_{corner_name}" / f"{name}.log"


def run(name, corner_name, folder, cells=None, deck=None):
    deck = Path(deck) if deck else BENCHES / f"{name}.spice"
    cells = cells if cells is not None else sorted(NETLISTS.glob("*.spice"))
    text = assemble(deck, corner_name, cells)
    return spice.run(text, log(name, corner_name, folder).parent, name)
