import tomllib
from pathlib import Path


class DesignError(Exception):
    pass


# every key of a design file, with its type and the open interval it must lie in
SCHEMA = {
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
    "unit": {
        "gm_ms": (float, (0.1, 1000.0)),
        "ft_ratio_min": (float, (1.0, 50.0)),
        "tail_length_um": (float, (0.13, 10.0)),
        "tail_finger_um": (float, (0.15, 10.0)),
        "tail_vds_v": (float, (0.05, 1.0)),
        "tail_vds_min_v": (float, (0.05, 1.0)),
        "bypass_ohm": (float, (0.1, 1000.0)),
        "input_stopper_ohm": (float, (1.0, 1000.0)),
        "output_stopper_ohm": (float, (1.0, 1000.0)),
        "damper_ohm": (float, (1.0, 1000.0)),
        "damper_ff": (float, (10.0, 2000.0)),
        "resistor_length_um": (float, (0.4, 20.0)),
        "output_swing_v": (float, (0.05, 1.5)),
        "trough_vce_v": (float, (0.1, 1.5)),
    },
    "stability": {
        "driver_ohm": (float, (1.0, 1e6)),
        "bypass_branch_ph": (float, (0.1, 1000.0)),
        "damper_branch_ph": (float, (0.1, 1000.0)),
        "tail_branch_ph": (float, (0.1, 1000.0)),
    },
}


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design file ({error.strerror})")
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})")

    design = {}
    for section, keys in SCHEMA.items():
        table = raw.get(section)
        if not isinstance(table, dict):
            raise DesignError(f"{path}: missing table [{section}]")
        for key in table:
            if key not in keys:
                raise DesignError(f"{path}: unknown key {section}.{key}")
        values = {}
        for key, (kind, interval) in keys.items():
            name = f"{section}.{key}"
            if key not in table:
                raise DesignError(f"{path}: missing key {name}")
            value = table[key]
            if kind is float:
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise DesignError(f"{path}: key {name} must be a number, not {value!r}")
                value = float(value)
                low, high = interval
                if not low < value < high:
                    raise DesignError(f"{path}: key {name} = {value} lies outside ({low}, {high})")
            elif not isinstance(value, kind) or not value:
                raise DesignError(f"{path}: key {name} must be a non-empty string")
            values[key] = value
        design[section] = values
    for section in raw:
        if section not in SCHEMA:
            raise DesignError(f"{path}: unknown table [{section}]")

    unit = design["unit"]
    if unit["tail_vds_v"] < unit["tail_vds_min_v"]:
        raise DesignError(f"{path}: key unit.tail_vds_v is below unit.tail_vds_min_v")
    supply = design["supply"]
    if supply["select_off_v"] >= supply["select_on_v"]:
        raise DesignError(f"{path}: key supply.select_off_v must lie below supply.select_on_v")
    if supply["select_on_v"] >= supply["vcc_v"]:
        raise DesignError(f"{path}: key supply.select_on_v = {supply['select_on_v']} must lie below "
                          f"supply.vcc_v = {supply['vcc_v']}, or the on cascodes saturate")
    return design
