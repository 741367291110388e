import math
import re
from pathlib import Path

from . import kit, netlist, spice
from .runner import SizingError

SECTION = "unit"
CELLS = ["vga_unit"]
EMITTER_LENGTH_UM = 0.90
EMITTER_WIDTH_UM = 0.07
PEAK_SEARCH_CURRENTS = [0.25e-3, 0.4e-3, 0.6e-3, 0.8e-3, 1.0e-3, 1.3e-3, 1.6e-3, 2.0e-3, 2.5e-3, 3.0e-3]
TAIL_FINGER_COUNTS = list(range(8, 81, 2))
FINGER_LIMIT = 10
# fT is |h21|·f read inside the -20 dB/decade region of one finger, checked an octave higher
FT_READING_HZ = 20e9
FT_CHECK_HZ = 40e9
# the slow_hot current search, in 5% steps from the transconductance's current
CURRENT_STEP = 1.05
CURRENT_STEPS = 16
# bottom-device Vce for the fT runs: cascode base less one diode drop and the tail voltage
VBE_NOMINAL = 0.9
# cmim sides of the two-point fit of area and fringe capacitance
CMIM_SIDES_UM = (10.0, 20.0)
RPPD_WIDTHS_UM = [round(0.5 + 0.1 * step, 1) for step in range(116)]


def transit_frequency(runner, name, corner, currents, fingers, vce, purpose):
    figures = runner.run(name, "sizing_ft.sp.j2", corner, purpose, currents=currents, fingers=fingers,
                         vce=vce, reading=FT_READING_HZ, check=FT_CHECK_HZ)
    points = []
    for index, current in enumerate(currents):
        names = [f"ft_{index}", f"vbe_{index}", f"ft_check_{index}"]
        ft, vbe, check = spice.need(figures, names, name)
        points.append((current, ft, vbe, check))
    return points


def least_current(points, target):
    """Lowest current of a sweep whose fT meets the target, with that fT."""
    meeting = [point for point in points if point[1] >= target]
    if not meeting:
        largest = max((point[0] for point in points), default=0.0)
        raise SizingError(f"fT stays below {target / 1e9:.0f} GHz up to {largest * 1e3:.3f} mA")
    best = min(meeting, key=lambda point: point[0])
    return best[0], best[1]


def narrowest_resistor(resistances, target):
    """Narrowest rppd width whose value does not exceed the target."""
    for width in sorted(resistances):
        if resistances[width] <= target:
            return width
    raise SizingError(f"no rppd up to {max(resistances, default=0)} um wide comes down to {target} ohm")


def card_vce_max(library=None):
    """The npn13G2 card's own limit, vce_max, from the kit's typical card."""
    text = hbt_card(library)
    match = re.search(r"\+\s*vce_max\s*=\s*([0-9.Ee+-]+)", text)
    if not match:
        raise SizingError("no vce_max in the npn13G2 card")
    return float(match.group(1))


def hbt_card(library=None):
    library = Path(library) if library else kit.models_dir() / "sg13g2_hbt_mod.lib"
    try:
        text = library.read_text(errors="replace")
    except OSError as error:
        raise SizingError(f"{library}: cannot read the HBT card ({error.strerror})") from None
    start = text.find(".subckt npn13G2 ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise SizingError(f"{library}: no npn13G2 card")
    return text[start:end]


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


def peak_current(points):
    """Collector current of the highest transit frequency; ties go to the lower current."""
    if not points:
        raise SizingError("no transit-frequency points to search")
    best = points[0]
    for point in points[1:]:
        if point[1] > best[1]:
            best = point
    if best is points[-1]:
        raise SizingError("the transit frequency still rises at the largest current searched")
    return best[0]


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


def cmim_fit(small, large):
    """Area and edge coefficients of C(s) = a*s^2 + 4*p*s from the two sides of the fit."""
    s1, s2 = CMIM_SIDES_UM
    a = (large / s2 - small / s1) / (s2 - s1)
    p = (small / s1 - a * s1) / 4
    if a <= 0:
        raise SizingError("cmim capacitance does not grow with area")
    return a, p


def cmim_capacitance(fit, side):
    area, edge = fit
    return area * side * side + 4 * edge * side


def cmim_side(fit, target):
    area, edge = fit
    return (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * target)) / (2 * area)


def bypass_side(small, large, target):
    fit = cmim_fit(small, large)
    return math.ceil(cmim_side(fit, target) * 10) / 10, *fit


def emitter_resistance(fingers, library=None):
    """Emitter resistance of npn13G2 from the kit's typical card, re = r0*(4/Nx)."""
    match = re.search(r"\+\s*re\s*=\s*'([0-9.Ee+-]+)\*\(4/Nx\)\*\*1\*vbic_re'", hbt_card(library))
    if not match:
        raise SizingError("no emitter resistance in the npn13G2 card")
    return float(match.group(1)) * 4 / fingers


def hand_transconductance(collector_current, temp_c, resistance):
    gm = collector_current / kit.thermal_voltage(temp_c)
    return gm, gm / (1 + gm * resistance)


def collector_current(unit):
    return unit["gm_ms"] * 1e-3 * kit.thermal_voltage(kit.corner("typical")["temp"])


def finger_count(runner, largest, vce):
    sweep = transit_frequency(runner, "ft_peak", "typical", PEAK_SEARCH_CURRENTS, 1, vce,
                              "npn13G2 fT against Ic, one finger, for the peak-fT density")
    peak = peak_current(sweep)
    return peak, emitter_fingers(largest, peak)


def slow_hot_current(runner, unit, start, fingers, vce, frequency):
    currents = [start * CURRENT_STEP ** step for step in range(CURRENT_STEPS)]
    sweep = transit_frequency(runner, "ft_slow_hot", "slow_hot", currents, fingers, vce,
                              "npn13G2 fT at slow_hot from the transconductance's current upward")
    current, ft = least_current(sweep, unit["ft_ratio_min"] * frequency)
    check = next(point[3] for point in sweep if point[0] == current)
    return current, ft, check


def tail_leg(runner, unit, current):
    figures = runner.run("tail_slow_hot", "sizing_tail.sp.j2", "slow_hot",
                         "tail leg saturation voltage against finger count",
                         counts=TAIL_FINGER_COUNTS, current=current, vds=unit["tail_vds_min_v"],
                         finger_um=unit["tail_finger_um"], length_um=unit["tail_length_um"])
    names = [f"vdss_{count}" for count in TAIL_FINGER_COUNTS]
    saturation = dict(zip(TAIL_FINGER_COUNTS, spice.need(figures, names, "tail_slow_hot")))
    count = tail_fingers(saturation, unit["tail_vds_min_v"])
    return {
        "fingers": count,
        "finger_um": unit["tail_finger_um"],
        "width_um": count * unit["tail_finger_um"],
        "length_um": unit["tail_length_um"],
        "vdss_slow_hot_v": saturation[count],
        "vds_v": unit["tail_vds_v"],
    }


def capacitors(runner, unit, frequency):
    figures = runner.run("cmim", "sizing_cmim.sp.j2", "typical", "cap_cmim capacitance per area at f0",
                         small=CMIM_SIDES_UM[0], large=CMIM_SIDES_UM[1], frequency=frequency)
    small, large = spice.need(figures, ["c_small", "c_large"], "cmim")
    sized = {}
    for name, target in (("bypass", 1 / (2 * math.pi * frequency * unit["bypass_ohm"])),
                         ("damper", unit["damper_ff"] * 1e-15)):
        side, area_cap, edge_cap = bypass_side(small, large, target)
        sized[name] = {"side_um": side, "target_f": target,
                       "capacitance_f": cmim_capacitance((area_cap, edge_cap), side)}
    return sized


def resistors(runner, unit):
    length = unit["resistor_length_um"]
    figures = runner.run("rppd_width", "sizing_rppd.sp.j2", "typical", "rppd value against width at the stopper length",
                         widths=RPPD_WIDTHS_UM, length_um=length)
    values = spice.need(figures, [f"resistance_{index}" for index in range(len(RPPD_WIDTHS_UM))], "rppd_width")
    table = dict(zip(RPPD_WIDTHS_UM, values))
    sized = {}
    targets = (("input_stopper", unit["input_stopper_ohm"]), ("output_stopper", unit["output_stopper_ohm"]),
               ("damper", unit["damper_ohm"]))
    for name, target in targets:
        width = narrowest_resistor(table, target)
        sized[name] = {"width_um": width, "length_um": length, "resistance_ohm": table[width], "target_ohm": target}
    return sized


def admittance(real, imaginary, frequency):
    return {"conductance_s": real, "capacitance_f": imaginary / (2 * math.pi * frequency)}


def ac_run(runner, section, supply, stability, frequency, corner="typical", factor=1.0, cell_text=None, name=None):
    """factor scales the designed currents, as the PTAT bias does at the corner. cell_text, an
    extracted vga_unit for instance, takes the place of the rendered cell."""
    # the cell rendered into the run's own folder; the netlists come after the last block
    name = name or ("unit_ac" if corner == "typical" else f"unit_ac_{corner}")
    folder = runner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "vga_unit.spice"
    cell.write_text(cell_text if cell_text is not None else netlist.render("vga_unit", {SECTION: section}))

    tail = section["tail"]
    vcc = kit.corner(corner)["vdd"]
    select_on, select_off = select_levels(supply, vcc)
    figures = runner.run(
        name, "sizing_unit_ac.sp.j2", corner,
        "vga_unit at f0, positive state: gm, input admittance in differential and common-mode drive, output capacitance",
        netlist=cell.resolve(), collector_current=section["collector_current_a"] * factor,
        tail_current=section["tail_current_a"] * factor, fingers=section["emitter_fingers"], tail_vds=tail["vds_v"],
        tail_width_um=tail["width_um"], tail_length_um=tail["length_um"], tail_fingers=tail["fingers"],
        vcc=vcc, select_on=select_on, select_off=select_off,
        driver_ohm=stability["driver_ohm"], frequency=frequency)
    names = ["collector_current", "tail_current", "base_bias", "gm_real", "gm_imag", "yin_dm_real", "yin_dm_imag",
             "yin_cm_real", "yin_cm_imag", "gm_cm_real", "gm_cm_imag", "cout"]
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
    }


def hand_values(fingers, collector):
    resistance = emitter_resistance(fingers)
    bare, degenerated = hand_transconductance(collector, kit.corner("typical")["temp"], resistance)
    return {"emitter_resistance_ohm": resistance, "gm_s": bare, "gm_degenerated_s": degenerated}


def size(design, runner, sizes):
    unit = design["unit"]
    supply = design["supply"]
    frequency = design["design"]["f0_ghz"] * 1e9
    factors = sizes["bias"]["ptat_factor"]

    # step 1: select levels and headroom
    headroom = headroom_estimate(supply, unit, card_vce_max())
    levels = {name: select_levels(supply, kit.corner(name)["vdd"])[0] for name in factors}

    # step 2: emitter fingers
    start = collector_current(unit)
    typical_vce = supply["select_on_v"] - VBE_NOMINAL - unit["tail_vds_v"]
    peak, fingers = finger_count(runner, largest_current(start, factors), typical_vce)

    # step 3: collector current for fT at slow_hot
    slow_vce = levels["slow_hot"] - VBE_NOMINAL - unit["tail_vds_v"]
    slow_current, ft_slow, ft_check = slow_hot_current(runner, unit, start * factors["slow_hot"], fingers,
                                                       slow_vce, frequency)
    collector = slow_current / factors["slow_hot"]
    if emitter_fingers(largest_current(collector, factors), peak) != fingers:
        raise SizingError(f"the current that fT asks for, {collector * 1e3:.3f} mA, needs another finger count")

    # step 4: tail leg
    tail = tail_leg(runner, unit, 2 * slow_current)

    # step 5: capacitors and resistors
    sized_capacitors = capacitors(runner, unit, frequency)
    sized_resistors = resistors(runner, unit)

    section = {
        "collector_current_a": collector,
        "tail_current_a": 2 * collector,
        "emitter_fingers": fingers,
        "emitter_um": [EMITTER_WIDTH_UM, EMITTER_LENGTH_UM],
        "peak_ft_current_a": peak,
        "ft_slow_hot_hz": ft_slow,
        "ft_slow_hot_check_hz": ft_check,
        "ft_reading_hz": [FT_READING_HZ, FT_CHECK_HZ],
        "select": {"on_v": levels, "off_v": supply["select_off_v"]},
        "headroom": headroom,
        "tail": tail,
        "bypass": sized_capacitors["bypass"],
        "damper": {**sized_capacitors["damper"], "resistor": sized_resistors["damper"]},
        "input_stopper": sized_resistors["input_stopper"],
        "output_stopper": sized_resistors["output_stopper"],
    }

    # step 6: one AC run of the rendered cell
    section["ac"] = ac_run(runner, section, supply, design["stability"], frequency)
    section["hand"] = hand_values(fingers, section["ac"]["collector_current_a"])
    return section
