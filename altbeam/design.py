import re
import tomllib
from pathlib import Path


class DesignError(Exception):
    pass


# Each key of a design file with its type and the open interval it must lie in. A nested table
# has its own keys, and a function reads a table whose keys are free.
COMMON = {
    "design": {
        "name": (str, None),
        "f0_ghz": (float, (1.0, 200.0)),
        "port_ohm": (float, (1.0, 1000.0)),
    },
    "supply": {
        "vcc_v": (float, (1.0, 5.0)),
        "vdd_v": (float, (0.5, 2.0)),
        "select_on_v": (float, (0.5, 5.0)),
        "select_off_v": (float, (0.0, 5.0)),
    },
    "stability": {
        "driver_ohm": (float, (1.0, 1e6)),
        "bypass_branch_ph": (float, (0.1, 1000.0)),
        "damper_branch_ph": (float, (0.1, 1000.0)),
        "tail_branch_ph": (float, (0.1, 1000.0)),
        "combiner_coupling_branch_ph": (float, (0.1, 1000.0)),
        "combiner_load_branch_ph": (float, (0.1, 1000.0)),
        "combiner_vcc_feed_ph": (float, (0.1, 1000.0)),
        "combiner_cascode_feed_ph": (float, (0.1, 1000.0)),
        "combiner_base_feed_ph": (float, (0.1, 1000.0)),
        "combiner_tail_feed_ph": (float, (0.1, 1000.0)),
        "decoupling_branch_ph": (float, (0.1, 1000.0)),
    },
}

BUILD = Path(__file__).resolve().parent.parent / "build"
DEFAULT = "k24"
# plain design names
NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_-]*")


def folder(name, build=BUILD):
    if not NAME.fullmatch(name):
        raise DesignError(f"the design name {name!r} is not a plain file name")
    return Path(build) / name


def schema(blocks):
    tables = dict(COMMON)
    for block in blocks:
        for section, keys in getattr(block, "SCHEMA", {}).items():
            if section in tables:
                raise DesignError(f"the design-file section [{section}] has two owners")
            tables[section] = keys
    return tables


def value(table, key, kind, interval, name, path):
    if key not in table:
        raise DesignError(f"{path}: missing key {name}")
    found = table[key]
    if kind is float:
        if isinstance(found, bool) or not isinstance(found, (int, float)):
            raise DesignError(f"{path}: key {name} must be a number, not {found!r}")
        found = float(found)
    elif kind is int:
        if isinstance(found, bool) or not isinstance(found, int):
            raise DesignError(f"{path}: key {name} must be a whole number, not {found!r}")
    elif not isinstance(found, kind) or not found:
        raise DesignError(f"{path}: key {name} must be a non-empty string")
    if interval is not None:
        low, high = interval
        if not low < found < high:
            raise DesignError(f"{path}: key {name} = {found} lies outside ({low}, {high})")
    return found


def section(table, keys, name, path):
    if callable(keys):
        return keys(table, name, path)
    for key in table:
        if key not in keys:
            raise DesignError(f"{path}: unknown key {name}.{key}")
    values = {}
    for key, kind in keys.items():
        inner = f"{name}.{key}"
        if isinstance(kind, dict) or callable(kind):
            if not isinstance(table.get(key), dict):
                raise DesignError(f"{path}: missing table [{inner}]")
            values[key] = section(table[key], kind, inner, path)
        else:
            values[key] = value(table, key, *kind, inner, path)
    return values


def load(path, blocks=None):
    if blocks is None:
        from .blocks import BLOCKS as blocks
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design file ({error.strerror})")
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})")

    # tables in file order
    tables = schema(blocks)
    design = {}
    for name, table in raw.items():
        if name not in tables:
            raise DesignError(f"{path}: unknown table [{name}]")
        if not isinstance(table, dict):
            raise DesignError(f"{path}: {name} must be a table")
        design[name] = section(table, tables[name], name, path)
    for name in tables:
        if name not in design:
            raise DesignError(f"{path}: missing table [{name}]")

    # name of the build folder
    name = design["design"]["name"]
    if not NAME.fullmatch(name):
        raise DesignError(f"{path}: design.name = {name!r} is not a plain file name")
    if name != path.stem:
        raise DesignError(f"{path}: design.name = {name!r} differs from the file's name, {path.stem!r}")

    supply = design["supply"]
    if supply["select_off_v"] >= supply["select_on_v"]:
        raise DesignError(f"{path}: key supply.select_off_v must lie below supply.select_on_v")
    if supply["select_on_v"] >= supply["vcc_v"]:
        raise DesignError(f"{path}: key supply.select_on_v = {supply['select_on_v']} must lie below "
                          f"supply.vcc_v = {supply['vcc_v']}, or the on cascodes saturate")
    for block in blocks:
        if hasattr(block, "check"):
            block.check(design, path)
    return design
