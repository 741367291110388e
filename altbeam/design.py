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
    "qaf": {
        "units_per_output": (int, (0, 20)),
        "base_wiring_ff": (float, (-50.0, 50.0)),
        "base_wiring_us": (float, (-1000.0, 1000.0)),
        "capacitance_least_ff": (float, (10.0, 5000.0)),
        "capacitance_most_ff": (float, (10.0, 5000.0)),
        "capacitance_steps": (int, (1, 200)),
        "resistance_least_ohm": (float, (1.0, 1000.0)),
        "resistor_length_um": (float, (0.4, 20.0)),
        "band_low_ghz": (float, (1.0, 200.0)),
        "band_high_ghz": (float, (1.0, 200.0)),
        "band_quadrature_deg": (float, (0.1, 45.0)),
    },
    "spiral": {
        "width_um": (float, (2.0, 30.0)),
        "space_um": (float, (2.0, 30.0)),
        "turns": (int, (0, 10)),
        "diameter_most_um": (float, (10.0, 300.0)),
    },
}


# nodes of the qaf template that [wiring] may name, vss among them
WIRING_NODES = ("inp", "inn", "ip", "in", "qp", "qn", "i_pos_mid", "i_neg_mid", "q_pos_mid", "q_neg_mid", "vss")


def wiring_table(raw, path):
    """[wiring]: capacitance in fF between two qaf nodes, keyed FIRST-SECOND."""
    table = raw.get("wiring")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: missing table [wiring]")
    pairs = {}
    for key, value in table.items():
        ends = key.split("-")
        if len(ends) != 2 or any(end not in WIRING_NODES for end in ends) or ends[0] == ends[1]:
            raise DesignError(f"{path}: key wiring.{key} does not name two nodes of the qaf cell")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{path}: key wiring.{key} must be a number, not {value!r}")
        if not 0 < value < 1000:
            raise DesignError(f"{path}: key wiring.{key} = {value} lies outside (0, 1000)")
        pair = tuple(sorted(ends))
        if pair in pairs:
            raise DesignError(f"{path}: key wiring.{key} names a pair twice")
        pairs[pair] = float(value)
    return pairs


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
            elif kind is int:
                if isinstance(value, bool) or not isinstance(value, int):
                    raise DesignError(f"{path}: key {name} must be a whole number, not {value!r}")
            elif not isinstance(value, kind) or not value:
                raise DesignError(f"{path}: key {name} must be a non-empty string")
            if interval is not None:
                low, high = interval
                if not low < value < high:
                    raise DesignError(f"{path}: key {name} = {value} lies outside ({low}, {high})")
            values[key] = value
        design[section] = values
    design["wiring"] = wiring_table(raw, path)
    for section in raw:
        if section not in SCHEMA and section != "wiring":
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
    qaf = design["qaf"]
    if qaf["capacitance_least_ff"] >= qaf["capacitance_most_ff"]:
        raise DesignError(f"{path}: key qaf.capacitance_least_ff must lie below qaf.capacitance_most_ff")
    if not qaf["band_low_ghz"] < design["design"]["f0_ghz"] < qaf["band_high_ghz"]:
        raise DesignError(f"{path}: design.f0_ghz must lie between qaf.band_low_ghz and qaf.band_high_ghz")
    return design
