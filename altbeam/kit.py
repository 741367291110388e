import os
import re
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent

# limits of each block
SHIFTER = ROOT / "signoff" / "phase_shifter.limits.toml"
FUSES = ROOT / "signoff" / "efuse_bank.limits.toml"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not (path / "libs.tech" / "ngspice" / "models").is_dir():
        raise KitError(f"no ngspice models of {KIT} under {root}")
    return path


def version():
    """The kit ships no release number. Its versions.txt lists the tools it was tested with,
    and the newest heading of its CHANGELOG.md names the snapshot."""
    root = pdk_root()
    listing = root / "versions.txt"
    try:
        lines = listing.read_text().splitlines()
    except OSError as error:
        raise KitError(f"{listing}: cannot read the kit's version file ({error.strerror})")
    tools = {}
    for line in lines:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise KitError(f"{listing}: unreadable line {line!r}")
        tools[fields[0]] = fields[1]
    if not tools:
        raise KitError(f"{listing}: no tool versions")

    changelog = root / "CHANGELOG.md"
    try:
        text = changelog.read_text()
    except OSError as error:
        raise KitError(f"{changelog}: cannot read the kit's changelog ({error.strerror})")
    match = re.search(r"^## \[([^\]]+)\] - (\d{4}-\d{2}-\d{2})\s*$", text, re.MULTILINE)
    if not match:
        raise KitError(f"{changelog}: no release heading")
    return {"name": KIT, "release": match.group(1), "date": match.group(2), "tested_with": tools}


def models_dir():
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def limits(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise KitError(f"{path}: cannot read the limits file ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not valid TOML ({error})") from None


def bound(path, row, side):
    """The min or max of a row of the specification."""
    for entry in limits(path).get("spec", []):
        if entry.get("name") == row:
            if side not in entry:
                raise KitError(f"{path}: the row {row} has no {side}")
            return entry[side]
    raise KitError(f"{path}: no row named {row}")


def corners(path):
    data = limits(path)
    table = {}
    for corner in data.get("corner", []):
        table[corner["name"]] = corner
    if "typical" not in table:
        raise KitError(f"{path}: no typical corner")
    return table


def corner(name, path):
    table = corners(path)
    if name not in table:
        raise KitError(f"unknown corner {name}; {path} has {', '.join(table)}")
    return table[name]


def model_lines(entry):
    process = entry["process"]
    passive = {"bcs": "bcs", "wcs": "wcs", None: "typ"}
    folder = models_dir()
    lines = [
        f".lib {folder}/cornerMOSlv.lib mos_{process}",
        f".lib {folder}/cornerMOShv.lib mos_{process}",
        f".lib {folder}/cornerRES.lib res_{passive[entry.get('res')]}",
        f".lib {folder}/cornerCAP.lib cap_{passive[entry.get('cap')]}",
        f".lib {folder}/cornerHBT.lib hbt_{passive[entry.get('hbt')]}",
        f".temp {entry['temp']}",
    ]
    return lines
