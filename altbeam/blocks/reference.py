import math

from .. import devices, kit, netlist, spice, spiral
from ..runner import SizingError
from . import unit_cell

SECTION = "reference"
CELLS = ["bias"]
# no layout yet
DRAWN = []
LIMITS = kit.SHIFTER
CORNERS = ("typical", "slow_hot", "fast_cold")
UNITS = ("i_tail1", "i_tail2", "i_tail3", "q_tail1", "q_tail2", "q_tail3")
CONSUMERS = UNITS + ("combiner_tail",)
SIDES = ("i", "q", "combiner")
# sg13_lv terminal limit
LOW_VOLTAGE_LIMIT = 1.32

# core and mirror devices
PMOS = {"width_um": 20.0, "length_um": 5.0}
NMOS = {"width_um": 10.0, "length_um": 5.0}
# Keep the start-up device long so that, with its gate at VCC, it sinks about a quarter of the core current.
# At 1 um it sinks three to four core currents, overdrives every tail while the core is held and stops the transient.
START = {"width_um": 1.0, "length_um": 20.0}
# Keep the sense-node pull-up long and narrow, since it never turns off, so that its current stays near 1 uA.
PULL = {"width_um": 0.3, "length_um": 10.0}
# tail feed resistors
FEED_LENGTH_UM = 10.0
# rppd length fit
FIT_LENGTHS_UM = (5.0, 50.0)
RESISTOR_GRID_UM = 0.01
MOS_GRID_UM = 0.005
# calibration passes at typical
PASSES = 4

SCHEMA = {
    "reference": {
        "emitter_ratio": (int, (1, 11)),
        "core_resistors": (int, (0, 9)),
        "reference_multiplier": (int, (0, 41)),
        "string_multiplier": (int, (0, 41)),
        "base_multiplier": (int, (0, 41)),
        "unit_follower_ua": (float, (1.0, 500.0)),
        "combiner_follower_ua": (float, (1.0, 500.0)),
        "cascode_divider_ua": (float, (1.0, 500.0)),
        "resistor_width_um": (float, (0.4, 10.0)),
        "current_tolerance_pct": (float, (0.0, 50.0)),
    },
}

# printed bias-cell nodes
PORT_NETS = {"vcc": "vcc", "core": "core", "unit_base": "unit_base", "combiner_base": "combiner_base",
             "combiner_cascode": "combiner_cascode"}
INTERNAL = ("pgate", "left", "right", "emitter", "kick", "i_gate", "i_drain", "q_gate", "q_drain",
            "combiner_gate", "combiner_drain", "combiner_string", "unit_string", "string_upper", "string_middle",
            "base_gate", "base_drain", "follower_supply", "sense")
# npn13G2 collector and emitter
BIPOLARS = {"q1": ("left", "vss"), "q2": ("right", "emitter"), "q3": ("unit_string", "string_upper"),
            "q4": ("string_upper", "string_middle"), "q5": ("vcc", "follower_supply"),
            "q6": ("follower_supply", "unit_base"), "q7": ("follower_supply", "combiner_base"), "q8": ("sense", "vss")}
# sg13_lv_nmos terminals, bulk at vss
LOW_VOLTAGE = {"m_i": ("i_drain", "i_gate", "vss"), "m_q": ("q_drain", "q_gate", "vss"),
               "m_combiner": ("combiner_drain", "combiner_gate", "vss"), "m_base": ("base_drain", "base_gate", "vss")}


# operating-point bench readings
HEADROOM = {"bias": {"op": "operating point"}}

# stability ports driven singly
STABILITY_PORTS = CONSUMERS + ("combiner_cascode", "combiner_base", "unit_base", "core")
STABILITY = {
    "bias": {
        "bench": "bias_tb_stability",
        "cells": ("bias", "base_feed", "qaf", "vga_unit", "combiner"),
        "states": ("biased",),
        "driven": {"least_conductance": {port: (port, f"v{port}") for port in STABILITY_PORTS},
                   "feed_conductance": {"feed": ("unit_base", "vfeed")}},
        "branches": {**unit_cell.STABILITY["vga_unit"]["branches"], "bias": "decoupling_branch_l"},
        "branched": ("vga_unit", "base_feed"),
        "scales": (1,),
    },
}


def nets():
    table = {node: f"xbias.{node}" for node in INTERNAL}
    table.update(PORT_NETS)
    return table


def hand_current(temp_c, emitter_ratio, resistance):
    return kit.thermal_voltage(temp_c) * math.log(emitter_ratio) / resistance


def error_pct(current, design):
    if design <= 0:
        raise SizingError(f"a design current of {design} A cannot be compared with")
    return 100 * (current / design - 1)


def worst_error(errors):
    """The consumer whose current lies furthest from its design current, with that error in percent."""
    if not errors:
        raise SizingError("no consumer currents to compare")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def check_currents(errors, tolerance, corner):
    name, worst = worst_error(errors)
    if abs(worst) > tolerance:
        raise SizingError(f"{name} draws {worst:+.2f}% of its design current at {corner}, past "
                          f"reference.current_tolerance_pct = {tolerance:g}")
    return name, worst


def least_tail_vds(voltages, least, corner):
    if not voltages:
        raise SizingError("no tail voltages to compare")
    name = min(voltages, key=voltages.get)
    if voltages[name] < least:
        raise SizingError(f"the tail leg of {name} keeps {voltages[name]:.3f} V of Vds at {corner}, below "
                          f"unit.tail_vds_min_v = {least:g} V")
    return name, voltages[name]


def largest_vce(voltages, ceiling, corner):
    if not voltages:
        raise SizingError("no npn13G2 voltages to compare")
    name = max(voltages, key=voltages.get)
    if voltages[name] > ceiling:
        raise SizingError(f"{name} of the bias cell sees {voltages[name]:.3f} V of Vce at {corner}, above the "
                          f"card's vce_max less unit.output_swing_v ({ceiling:.2f} V)")
    return name, voltages[name]


def terminal_voltages(nodes):
    """The largest voltage across two terminals of each sg13_lv device, bulk included."""
    table = {}
    for name, terminals in LOW_VOLTAGE.items():
        values = [nodes[terminal] for terminal in terminals] + [nodes["vss"]]
        table[name] = max(values) - min(values)
    return table


def length_fit(runner, corners, width):
    values = [devices.rppd_table(runner, f"reference_rppd_{index}", corners["typical"],
                                 f"rppd value at {width} um wide and {length} um long, for the bias lengths",
                                 length, [width])[width]
              for index, length in enumerate(FIT_LENGTHS_UM)]
    slope = (values[1] - values[0]) / (FIT_LENGTHS_UM[1] - FIT_LENGTHS_UM[0])
    return {"width_um": width, "ohm_per_um": slope, "head_ohm": values[0] - slope * FIT_LENGTHS_UM[0]}


def resistor(fit, target):
    length = round((target - fit["head_ohm"]) / fit["ohm_per_um"] / RESISTOR_GRID_UM) * RESISTOR_GRID_UM
    if length < FIT_LENGTHS_UM[0] / 5:
        raise SizingError(f"an rppd of {target:.0f} ohm at {fit['width_um']} um wide would be shorter than "
                          f"{FIT_LENGTHS_UM[0] / 5} um")
    return {"width_um": fit["width_um"], "length_um": length,
            "resistance_ohm": fit["head_ohm"] + fit["ohm_per_um"] * length, "target_ohm": target}


def mos_width(value):
    return max(MOS_GRID_UM, round(value / MOS_GRID_UM) * MOS_GRID_UM)


def op_run(runner, corner, section, sizes, name):
    folder = runner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for cell in ("bias", "vga_unit", "combiner"):
        (folder / f"{cell}.spice").write_text(netlist.render(cell, {**sizes, SECTION: section}))
    supply = sizes["supply"]
    select_on, select_off = unit_cell.select_levels(supply, corner["vdd"])
    figures = runner.run(
        name, "sizing_bias_op.sp.j2", corner,
        "bias cell on six vga_unit and the combiner: consumer currents, tail voltages and its own supply current",
        libraries=[str(path) for path in spiral.LIBRARIES.values()], frequency=sizes["f0_hz"], vcc=corner["vdd"], select_on=select_on,
        select_off=select_off, driver_ohm=sizes["stability"]["driver_ohm"], units=UNITS, nodes=nets())
    names = (["bias_vcc_current", "core_current", "core_emitter", "combiner_tail_current", "combiner_tail_vds",
              "cascode_drop"] + [f"{unit}_{kind}" for unit in UNITS for kind in ("current", "vds")]
             + [f"{side}_reference_vds" for side in SIDES] + [f"node_{node}" for node in nets()])
    return dict(zip(names, spice.need(figures, names, name)))


def design_currents(sizes, factor):
    unit = sizes["unit"]["tail_current_a"] * factor
    return {**{name: unit for name in UNITS}, "combiner_tail": sizes["combiner"]["tail_current_a"] * factor}


def measured(values):
    currents = {name: values[f"{name}_current"] for name in CONSUMERS}
    voltages = {name: values[f"{name}_vds"] for name in CONSUMERS}
    return currents, voltages


def corner_record(values, sizes, corner, factor, section, vce_ceiling):
    currents, voltages = measured(values)
    design = design_currents(sizes, factor)
    errors = {name: error_pct(currents[name], design[name]) for name in CONSUMERS}
    nodes = {node: values[f"node_{node}"] for node in nets()}
    nodes["vss"] = 0.0
    vces = {name: nodes[collector] - nodes[emitter] for name, (collector, emitter) in BIPOLARS.items()}
    terminals = terminal_voltages(nodes)
    supply_current = values["bias_vcc_current"]
    resistance = section["core"]["resistance_ohm"][corner["name"]]
    return {
        "consumers": {name: {"current_a": currents[name], "design_a": design[name], "error_pct": errors[name],
                             "tail_vds_v": voltages[name]} for name in CONSUMERS},
        "reference_vds_v": {side: values[f"{side}_reference_vds"] for side in SIDES},
        "core_current_a": values["core_current"],
        "core_hand_a": hand_current(corner["temp"], section["core"]["emitter_ratio"], resistance),
        "unit_base_v": nodes["unit_base"],
        "combiner_base_v": nodes["combiner_base"],
        "cascode_drop_v": values["cascode_drop"],
        "vcc_current_a": supply_current,
        "power_mw": supply_current * corner["vdd"] * 1e3,
        "vce_v": vces,
        "vce_largest_v": largest_vce(vces, vce_ceiling, corner["name"])[1],
        "lv_terminal_v": terminals,
        "worst": dict(zip(("consumer", "error_pct"), worst_error(errors))),
    }


def starting_section(design, sizes, fit, corners):
    inputs = design["reference"]
    bias = sizes["bias"]
    unit_tail = sizes["unit"]["tail"]
    combiner_tail = sizes["combiner"]["tail"]
    core_ohm = {name: inputs["core_resistors"] * value for name, value in bias["rppd_ohm"].items()}
    core = hand_current(corners["typical"]["temp"], inputs["emitter_ratio"], core_ohm["typical"])

    # tail current densities
    unit_density = sizes["unit"]["tail_current_a"] / unit_tail["width_um"]
    combiner_density = sizes["combiner"]["tail_current_a"] / combiner_tail["width_um"]
    reference = inputs["reference_multiplier"] * core
    string = inputs["string_multiplier"] * core
    gate = inputs["base_multiplier"] * core

    # first guesses
    drop = 0.25 / reference
    supply = design["supply"]["vcc_v"]
    cascode = supply - design["supply"]["select_on_v"]
    divider = inputs["cascode_divider_ua"] * 1e-6
    targets = {
        "drop": drop,
        "base_drop": drop * reference / gate,
        "unit_step": 0.12 / string,
        "combiner_step": 0.1 / string,
        "unit_load": 1.15 / (inputs["unit_follower_ua"] * 1e-6),
        "combiner_load": 1.25 / (inputs["combiner_follower_ua"] * 1e-6),
        "cascode_top": cascode / divider,
        "cascode_bottom": (supply - cascode) / divider,
    }
    resistors = {key: resistor(fit, value) for key, value in targets.items()}
    resistors["feed"] = resistor(fit, fit["head_ohm"] + fit["ohm_per_um"] * FEED_LENGTH_UM)
    legs = {
        "i": {"multiplier": inputs["reference_multiplier"], "width_um": mos_width(reference / unit_density)},
        "q": {"multiplier": inputs["reference_multiplier"], "width_um": mos_width(reference / unit_density)},
        "combiner": {"multiplier": inputs["reference_multiplier"],
                     "width_um": mos_width(reference / combiner_density)},
        "string": {"multiplier": inputs["string_multiplier"]},
        "base": {"multiplier": inputs["base_multiplier"], "width_um": mos_width((string + gate) / unit_density)},
    }
    return {
        "core": {"emitter_ratio": inputs["emitter_ratio"], "resistors": inputs["core_resistors"],
                 "resistor": dict(bias["resistor"]), "resistance_ohm": core_ohm, "hand_current_a": core},
        "pmos": dict(PMOS), "nmos": dict(NMOS), "start": dict(START), "pull": dict(PULL),
        "tail": {"length_um": unit_tail["length_um"]},
        "legs": legs,
        "resistors": resistors,
        "fit": fit,
    }


def calibrate(section, values, sizes, design, fit):
    """One step of the typical corrections: the reference Vds to the tail's designed Vds, the unit and
    combiner tails to the Vds of their references, the mirror widths to the design currents and the
    cascode drop to the select-on drop."""
    resistors = section["resistors"]
    legs = section["legs"]
    core = values["core_current"]
    reference = legs["i"]["multiplier"] * core
    string = legs["string"]["multiplier"] * core
    gate = legs["base"]["multiplier"] * core
    currents, voltages = measured(values)
    target = sizes["unit"]["tail"]["vds_v"]

    # reference drops
    drop = resistors["drop"]["resistance_ohm"] + (values["i_reference_vds"] - target) / reference
    resistors["drop"] = resistor(fit, drop)
    resistors["base_drop"] = resistor(fit, resistors["drop"]["resistance_ohm"] * reference / gate)

    # base string steps
    unit_gap = sum(values["i_reference_vds"] - voltages[name] for name in UNITS) / len(UNITS)
    combiner_gap = values["combiner_reference_vds"] - voltages["combiner_tail"]
    resistors["unit_step"] = resistor(fit, resistors["unit_step"]["resistance_ohm"] + unit_gap / string)
    resistors["combiner_step"] = resistor(fit, resistors["combiner_step"]["resistance_ohm"]
                                          + (combiner_gap - unit_gap) / string)

    # mirror widths
    design_values = design_currents(sizes, 1.0)
    unit_ratio = sum(currents[name] for name in UNITS) / (len(UNITS) * design_values["i_tail1"])
    combiner_ratio = currents["combiner_tail"] / design_values["combiner_tail"]
    for side in ("i", "q"):
        legs[side]["width_um"] = mos_width(legs[side]["width_um"] * unit_ratio)
    legs["combiner"]["width_um"] = mos_width(legs["combiner"]["width_um"] * combiner_ratio)
    legs["base"]["width_um"] = mos_width(legs["i"]["width_um"] * (string + gate) / reference)

    # cascode drop
    goal = design["supply"]["vcc_v"] - design["supply"]["select_on_v"]
    resistors["cascode_top"] = resistor(fit, resistors["cascode_top"]["resistance_ohm"]
                                        * goal / values["cascode_drop"])


def ratios(section, sizes):
    unit_tail = sizes["unit"]["tail"]["width_um"]
    combiner_tail = sizes["combiner"]["tail"]["width_um"]
    legs = section["legs"]
    return {"i": unit_tail / legs["i"]["width_um"], "q": unit_tail / legs["q"]["width_um"],
            "combiner": combiner_tail / legs["combiner"]["width_um"]}


def size(design, runner, sizes):
    corners = kit.corners(LIMITS)
    factors = sizes["bias"]["ptat_factor"]
    inputs = design["reference"]
    fit = length_fit(runner, corners, inputs["resistor_width_um"])
    section = starting_section(design, sizes, fit, corners)

    # typical corrections
    for step in range(PASSES):
        values = op_run(runner, corners["typical"], section, sizes, f"reference_typical_{step}")
        calibrate(section, values, sizes, design, fit)

    # corners
    ceiling = devices.card_vce_max() - design["unit"]["output_swing_v"]
    records = {}
    for name in CORNERS:
        values = op_run(runner, corners[name], section, sizes, f"reference_{name}")
        records[name] = corner_record(values, sizes, corners[name], factors[name], section, ceiling)
    section["corners"] = records
    section["mirror_ratio"] = ratios(section, sizes)

    # limits
    for name, record in records.items():
        errors = {consumer: entry["error_pct"] for consumer, entry in record["consumers"].items()}
        check_currents(errors, inputs["current_tolerance_pct"], name)
        largest = max(record["lv_terminal_v"].values())
        if largest > LOW_VOLTAGE_LIMIT:
            raise SizingError(f"an sg13_lv device of the bias cell sees {largest:.3f} V across two terminals at "
                              f"{name}, above {LOW_VOLTAGE_LIMIT} V")
    slow = {consumer: entry["tail_vds_v"] for consumer, entry in records["slow_hot"]["consumers"].items()}
    least_tail_vds(slow, design["unit"]["tail_vds_min_v"], "slow_hot")
    return section
