import os
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "phase_shifter.limits.toml"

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


def models_dir():
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def corners(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    table = {}
    for corner in data.get("corner", []):
        table[corner["name"]] = corner
    if "typical" not in table:
        raise KitError(f"{path}: no typical corner")
    return table


def corner(name, path=LIMITS):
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
