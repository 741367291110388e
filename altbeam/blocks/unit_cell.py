import math

from .. import devices, kit, netlist, spice
from ..design import DesignError
from ..runner import SizingError

SECTION = "unit"
CELLS = ["vga_unit"]
LIMITS = kit.SHIFTER
PEAK_SEARCH_CURRENTS = [0.25e-3, 0.4e-3, 0.6e-3, 0.8e-3, 1.0e-3, 1.3e-3, 1.6e-3, 2.0e-3, 2.5e-3, 3.0e-3]
TAIL_FINGER_COUNTS = list(range(8, 81, 2))
FINGER_LIMIT = 10
# slow_hot current search
CURRENT_STEP = 1.05
CURRENT_STEPS = 16
# diode drop of fT runs
VBE_NOMINAL = 0.9

SCHEMA = {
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
}

# stability bench
STABILITY = {
    "vga_unit": {
        "bench": "vga_unit_tb_stability",
        "ports": ("inp", "inn", "outp", "outn"),
        "pairs": {"input": ("inp", "inn"), "output": ("outp", "outn")},
        "states": ("positive", "negative", "dump"),
        "common_mode": "input",
        "branches": {r"sel_\w+": "bypass_branch_l", r"damp_\w+": "damper_branch_l", "tail_bias": "tail_branch_l"},
        "branched": ("vga_unit",),
    },
}
# whole base common-mode admittance
STABILITY["vga_unit"]["source"] = {
    "bench": "vga_unit_tb_common_mode",
    "cells": ("vga_unit", "qaf"),
    "states": ("positive",),
    "branches": STABILITY["vga_unit"]["branches"],
    "branched": ("vga_unit",),
    "printed": {"input_common_mode_us": "whole input common mode", "input_common_mode_double_us": "whole input common mode"},
}

# states bench readings
HEADROOM = {"vga_unit": {"pos": "positive", "neg": "negative", "dump": "dump"}}

# corners of the AC runs
AC_CORNERS = ("typical", "slow_hot", "fast_cold")

# recorded figures and their ratios
RECORDED = {"vga_unit": {"gm_pos_ms": "gm_over_recorded",
                         "output_conductance_us": "output_conductance_over_recorded",
                         "output_capacitance_ff": "output_capacitance_over_recorded"}}


def check(design, path):
    unit = design["unit"]
    if unit["tail_vds_v"] < unit["tail_vds_min_v"]:
        raise DesignError(f"{path}: key unit.tail_vds_v is below unit.tail_vds_min_v")


def least_current(points, target):
    meeting = [point for point in points if point[1] >= target]
    if not meeting:
        largest = max((point[0] for point in points), default=0.0)
        raise SizingError(f"fT stays below {target / 1e9:.0f} GHz up to {largest * 1e3:.3f} mA")
    best = min(meeting, key=lambda point: point[0])
    return best[0], best[1]


def select_levels(supply, vcc):
    """The select-on rail keeps its drop below VCC at every corner; the off level is fixed."""
    return vcc - (supply["vcc_v"] - supply["select_on_v"]), supply["select_off_v"]


def headroom_estimate(supply, unit, vce_max):
    """Hand Vce of the cascodes and the pair at nominal supply, against the card's limit less the swing."""
    cascode = supply["vcc_v"] - supply["select_on_v"] + VBE_NOMINAL
    pair = supply["select_on_v"] - VBE_NOMINAL - unit["tail_vds_v"]
    ceiling = vce_max - unit["output_swing_v"]
    floor = unit["trough_vce_v"] + unit["output_swing_v"]
    keys = "supply.vcc_v and supply.select_on_v"
    if cascode > ceiling:
        raise SizingError(f"{keys} leave the cascodes {cascode:.2f} V of Vce, above the card's vce_max "
                          f"less unit.output_swing_v ({ceiling:.2f} V)")
    if cascode < floor:
        raise SizingError(f"{keys} leave the cascodes {cascode:.2f} V of Vce, below unit.trough_vce_v "
                          f"plus unit.output_swing_v ({floor:.2f} V)")
    if pair < floor:
        raise SizingError(f"supply.select_on_v and unit.tail_vds_v leave the input pair {pair:.2f} V of Vce, "
                          f"below unit.trough_vce_v plus unit.output_swing_v ({floor:.2f} V)")
    if pair > ceiling:
        raise SizingError(f"supply.select_on_v and unit.tail_vds_v leave the input pair {pair:.2f} V of Vce, "
                          f"above the card's vce_max less unit.output_swing_v ({ceiling:.2f} V)")
    return {"cascode_vce_v": cascode, "pair_vce_v": pair, "ceiling_v": ceiling, "floor_v": floor,
            "vce_max_v": vce_max}


def largest_current(collector, factors):
    if not factors:
        raise SizingError("no corner factors for the PTAT current")
    return collector * max(factors.values())


def emitter_fingers(largest, peak):
    fingers = max(1, math.ceil(largest / (0.5 * peak)))
    if fingers > FINGER_LIMIT:
        raise SizingError(f"{fingers} emitter fingers needed, more than the model's {FINGER_LIMIT}")
    return fingers


def tail_fingers(saturation, vds_min):
    for count in sorted(saturation):
        if saturation[count] <= vds_min:
            return count
    raise SizingError(f"no tail leg of up to {max(saturation)} fingers saturates below {vds_min} V")


def bypass_side(fit, target):
    """The side that reaches the target, rounded up to whole 100 nm steps of the cmim grid."""
    return math.ceil(devices.cmim_side(fit, target) * 10) / 10


def hand_transconductance(collector_current, temp_c, resistance):
    gm = collector_current / kit.thermal_voltage(temp_c)
    return gm, gm / (1 + gm * resistance)


def collector_current(unit, corners):
    return unit["gm_ms"] * 1e-3 * kit.thermal_voltage(corners["typical"]["temp"])


def finger_count(runner, corners, largest, vce):
    sweep = devices.transit_frequency(runner, "ft_peak", corners["typical"], PEAK_SEARCH_CURRENTS, 1, vce,
                                      "npn13G2 fT against Ic, one finger, for the peak-fT density")
    peak = devices.peak_current(sweep)
    return peak, emitter_fingers(largest, peak)


def slow_hot_current(runner, corners, unit, start, fingers, vce, frequency):
    currents = [start * CURRENT_STEP ** step for step in range(CURRENT_STEPS)]
    sweep = devices.transit_frequency(runner, "ft_slow_hot", corners["slow_hot"], currents, fingers, vce,
                                      "npn13G2 fT at slow_hot from the transconductance's current upward")
    current, ft = least_current(sweep, unit["ft_ratio_min"] * frequency)
    check = next(point[3] for point in sweep if point[0] == current)
    return current, ft, check


def tail_leg(runner, corners, unit, current, name="tail_slow_hot"):
    figures = runner.run(name, "sizing_tail.sp.j2", corners["slow_hot"],
                         "tail leg saturation voltage against finger count",
                         counts=TAIL_FINGER_COUNTS, current=current, vds=unit["tail_vds_min_v"],
                         finger_um=unit["tail_finger_um"], length_um=unit["tail_length_um"])
    names = [f"vdss_{count}" for count in TAIL_FINGER_COUNTS]
    saturation = dict(zip(TAIL_FINGER_COUNTS, spice.need(figures, names, name)))
    count = tail_fingers(saturation, unit["tail_vds_min_v"])
    return {
        "fingers": count,
        "finger_um": unit["tail_finger_um"],
        "width_um": count * unit["tail_finger_um"],
        "length_um": unit["tail_length_um"],
        "vdss_slow_hot_v": saturation[count],
        "vds_v": unit["tail_vds_v"],
    }


def capacitors(runner, corners, unit, frequency):
    fit = devices.cmim_run(runner, "cmim", corners["typical"], "cap_cmim capacitance per area at f0", frequency)
    sized = {}
    for name, target in (("bypass", 1 / (2 * math.pi * frequency * unit["bypass_ohm"])),
                         ("damper", unit["damper_ff"] * 1e-15)):
        side = bypass_side(fit, target)
        sized[name] = {"side_um": side, "target_f": target, "capacitance_f": devices.cmim_capacitance(fit, side)}
    return sized


def resistors(runner, corners, unit):
    length = unit["resistor_length_um"]
    table = devices.rppd_table(runner, "rppd_width", corners["typical"],
                               "rppd value against width at the stopper length", length)
    sized = {}
    targets = (("input_stopper", unit["input_stopper_ohm"]), ("output_stopper", unit["output_stopper_ohm"]),
               ("damper", unit["damper_ohm"]))
    for name, target in targets:
        width = devices.narrowest_width(table, target)
        sized[name] = {"width_um": width, "length_um": length, "resistance_ohm": table[width], "target_ohm": target}
    return sized


def admittance(real, imaginary, frequency):
    return {"conductance_s": real, "capacitance_f": imaginary / (2 * math.pi * frequency)}


def ac_run(runner, section, supply, stability, frequency, corner, factor=1.0, cell_text=None, name=None):
    """factor scales the designed currents, as the PTAT bias does at the corner. cell_text, an
    extracted vga_unit for instance, takes the place of the rendered cell."""
    # cell in the run folder
    name = name or ("unit_ac" if corner["name"] == "typical" else f"unit_ac_{corner['name']}")
    folder = runner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "vga_unit.spice"
    cell.write_text(cell_text if cell_text is not None else netlist.render("vga_unit", {SECTION: section}))

    tail = section["tail"]
    vcc = corner["vdd"]
    select_on, select_off = select_levels(supply, vcc)
    figures = runner.run(
        name, "sizing_unit_ac.sp.j2", corner,
        "vga_unit at f0, positive state: gm, input admittance in differential and common-mode drive, output capacitance",
        netlist=cell.name, collector_current=section["collector_current_a"] * factor,
        tail_current=section["tail_current_a"] * factor, fingers=section["emitter_fingers"], tail_vds=tail["vds_v"],
        tail_width_um=tail["width_um"], tail_length_um=tail["length_um"], tail_fingers=tail["fingers"],
        vcc=vcc, select_on=select_on, select_off=select_off,
        driver_ohm=stability["driver_ohm"], frequency=frequency)
    names = ["collector_current", "tail_current", "base_bias", "gm_real", "gm_imag", "yin_dm_real", "yin_dm_imag",
             "yin_cm_real", "yin_cm_imag", "gm_cm_real", "gm_cm_imag", "cout", "yout_real", "yout_imag"]
    values = dict(zip(names, spice.need(figures, names, name)))
    gm = math.hypot(values["gm_real"], values["gm_imag"])
    common = math.hypot(values["gm_cm_real"], values["gm_cm_imag"])
    if common <= 0:
        raise SizingError("unit_ac: no common-mode transconductance to compare with")
    return {
        "collector_current_a": values["collector_current"],
        "tail_current_a": values["tail_current"],
        "base_bias_v": values["base_bias"],
        "gm_s": gm,
        "gm_phase_deg": math.degrees(math.atan2(values["gm_imag"], values["gm_real"])),
        "input": {
            "differential": admittance(values["yin_dm_real"], values["yin_dm_imag"], frequency),
            "common_mode": admittance(values["yin_cm_real"], values["yin_cm_imag"], frequency),
        },
        "common_mode_gm_s": common,
        "common_mode_rejection_db": 20 * math.log10(gm / common),
        "output_capacitance_f": values["cout"],
        "output": admittance(values["yout_real"], values["yout_imag"], frequency),
    }


def ac_key(corner):
    """Where the unit section keeps the AC run of a corner, named as the run is."""
    if corner not in AC_CORNERS:
        raise SizingError(f"the unit cell has no AC run at the {corner} corner; it has {', '.join(AC_CORNERS)}")
    return "ac" if corner == "typical" else f"ac_{corner}"


def recorded_figures(section, corner):
    """The AC run of a corner in the units that the states bench prints."""
    run = section[ac_key(corner)]
    return {"gm_pos_ms": run["gm_s"] * 1e3, "output_conductance_us": run["output"]["conductance_s"] * 1e6,
            "output_capacitance_ff": run["output"]["capacitance_f"] * 1e15}


def hand_values(fingers, collector, corners):
    resistance = devices.emitter_resistance(fingers)
    bare, degenerated = hand_transconductance(collector, corners["typical"]["temp"], resistance)
    return {"emitter_resistance_ohm": resistance, "gm_s": bare, "gm_degenerated_s": degenerated}


def size(design, runner, sizes):
    unit = design["unit"]
    supply = design["supply"]
    frequency = sizes["f0_hz"]
    factors = sizes["bias"]["ptat_factor"]
    corners = kit.corners(LIMITS)

    # select levels and headroom
    headroom = headroom_estimate(supply, unit, devices.card_vce_max())
    levels = {name: select_levels(supply, corners[name]["vdd"])[0] for name in factors}

    # emitter fingers
    start = collector_current(unit, corners)
    typical_vce = supply["select_on_v"] - VBE_NOMINAL - unit["tail_vds_v"]
    peak, fingers = finger_count(runner, corners, largest_current(start, factors), typical_vce)

    # current for fT at slow_hot
    slow_vce = levels["slow_hot"] - VBE_NOMINAL - unit["tail_vds_v"]
    slow_current, ft_slow, ft_check = slow_hot_current(runner, corners, unit, start * factors["slow_hot"], fingers,
                                                       slow_vce, frequency)
    collector = slow_current / factors["slow_hot"]
    if emitter_fingers(largest_current(collector, factors), peak) != fingers:
        raise SizingError(f"the current that fT asks for, {collector * 1e3:.3f} mA, needs another finger count")

    # tail leg
    tail = tail_leg(runner, corners, unit, 2 * slow_current)

    # capacitors and resistors
    sized_capacitors = capacitors(runner, corners, unit, frequency)
    sized_resistors = resistors(runner, corners, unit)

    section = {
        "collector_current_a": collector,
        "tail_current_a": 2 * collector,
        "emitter_fingers": fingers,
        "emitter_um": [devices.EMITTER_WIDTH_UM, devices.EMITTER_LENGTH_UM],
        "peak_ft_current_a": peak,
        "ft_slow_hot_hz": ft_slow,
        "ft_slow_hot_check_hz": ft_check,
        "ft_reading_hz": [devices.FT_READING_HZ, devices.FT_CHECK_HZ],
        "select": {"on_v": levels, "off_v": supply["select_off_v"]},
        "headroom": headroom,
        "tail": tail,
        "bypass": sized_capacitors["bypass"],
        "damper": {**sized_capacitors["damper"], "resistor": sized_resistors["damper"]},
        "input_stopper": sized_resistors["input_stopper"],
        "output_stopper": sized_resistors["output_stopper"],
    }

    # corner AC runs
    for corner in AC_CORNERS:
        section[ac_key(corner)] = ac_run(runner, section, supply, design["stability"], frequency, corners[corner],
                                         factors[corner])
    section["hand"] = hand_values(fingers, section["ac"]["collector_current_a"], corners)
    return section
