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
# bottom-device Vce for the fT runs: cascode base less one diode drop and the tail voltage
VBE_NOMINAL = 0.9
# cmim sides of the two-point fit of area and fringe capacitance
CMIM_SIDES_UM = (10.0, 20.0)


def transit_frequency(runner, name, corner, currents, fingers, vce, purpose):
    figures = runner.run(name, "sizing_ft.sp.j2", corner, purpose,
                         currents=currents, fingers=fingers, vce=vce)
    points = []
    for index, current in enumerate(currents):
        ft, vbe = spice.need(figures, [f"ft_{index}", f"vbe_{index}"], name)
        points.append((current, ft, vbe))
    return points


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


def bypass_side(small, large, target):
    s1, s2 = CMIM_SIDES_UM
    c1, c2 = small, large
    # C(s) = a*s^2 + 4*p*s
    a = (c2 / s2 - c1 / s1) / (s2 - s1)
    p = (c1 / s1 - a * s1) / 4
    if a <= 0:
        raise SizingError("cmim capacitance does not grow with area")
    side = (-4 * p + math.sqrt(16 * p * p + 4 * a * target)) / (2 * a)
    return math.ceil(side * 10) / 10, a, p


def emitter_resistance(fingers, library=None):
    """Emitter resistance of npn13G2 from the kit's typical card, re = r0*(4/Nx)."""
    library = Path(library) if library else kit.models_dir() / "sg13g2_hbt_mod.lib"
    text = library.read_text(errors="replace")
    start = text.find(".subckt npn13G2 ")
    end = text.find(".ends", start)
    match = re.search(r"\+\s*re\s*=\s*'([0-9.Ee+-]+)\*\(4/Nx\)\*\*1\*vbic_re'", text[start:end])
    if start < 0 or end < 0 or not match:
        raise SizingError(f"{library}: no emitter resistance in the npn13G2 card")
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


def slow_hot_ft(runner, unit, current, fingers, vce, frequency):
    slow = transit_frequency(runner, "ft_slow_hot", "slow_hot", [current], fingers, vce,
                             "npn13G2 fT at the slow_hot collector current")
    ft = slow[0][1]
    if ft < unit["ft_ratio_min"] * frequency:
        raise SizingError(f"fT at slow_hot is {ft / 1e9:.0f} GHz, below "
                          f"{unit['ft_ratio_min']:g} x f0; raise unit.gm_ms")
    return ft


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


def bypass(runner, unit, frequency):
    target = 1 / (2 * math.pi * frequency * unit["bypass_ohm"])
    figures = runner.run("cmim", "sizing_cmim.sp.j2", "typical", "cap_cmim capacitance per area at f0",
                         small=CMIM_SIDES_UM[0], large=CMIM_SIDES_UM[1], frequency=frequency)
    small, large = spice.need(figures, ["c_small", "c_large"], "cmim")
    side, area_cap, edge_cap = bypass_side(small, large, target)
    return {"side_um": side, "target_f": target, "capacitance_f": area_cap * side * side + 4 * edge_cap * side}


def ac_run(runner, section, supply, frequency):
    # the cell rendered into the run's own folder; the netlists come after the last block
    folder = runner.folder / "unit_ac"
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "vga_unit.spice"
    cell.write_text(netlist.render("vga_unit", {SECTION: section}))

    tail = section["tail"]
    figures = runner.run(
        "unit_ac", "sizing_unit_ac.sp.j2", "typical",
        "vga_unit at f0, positive state: gm, input and output capacitance",
        netlist=cell.resolve(), collector_current=section["collector_current_a"],
        tail_current=section["tail_current_a"], fingers=section["emitter_fingers"], tail_vds=tail["vds_v"],
        tail_width_um=tail["width_um"], tail_length_um=tail["length_um"], tail_fingers=tail["fingers"],
        vcc=supply["vcc_v"], select_on=supply["select_on_v"], select_off=supply["select_off_v"],
        frequency=frequency)
    names = ["collector_current", "tail_current", "base_bias", "gm_real", "gm_imag", "cin", "gin", "cout"]
    values = dict(zip(names, spice.need(figures, names, "unit_ac")))
    return {
        "collector_current_a": values["collector_current"],
        "tail_current_a": values["tail_current"],
        "base_bias_v": values["base_bias"],
        "gm_s": math.hypot(values["gm_real"], values["gm_imag"]),
        "gm_phase_deg": math.degrees(math.atan2(values["gm_imag"], values["gm_real"])),
        "input_capacitance_f": values["cin"],
        "input_conductance_s": values["gin"],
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

    # step 1: collector current
    collector = collector_current(unit)

    # step 2: the corner currents of the ptat bias
    largest = largest_current(collector, factors)
    slow_current = collector * factors["slow_hot"]

    # step 3: emitter fingers
    vce = supply["select_on_v"] - VBE_NOMINAL - unit["tail_vds_v"]
    peak, fingers = finger_count(runner, largest, vce)

    # step 4: fT at slow_hot
    ft_slow = slow_hot_ft(runner, unit, slow_current, fingers, vce, frequency)

    # step 5: tail leg
    tail = tail_leg(runner, unit, 2 * slow_current)

    # step 6: cascode base bypass
    capacitor = bypass(runner, unit, frequency)

    section = {
        "collector_current_a": collector,
        "tail_current_a": 2 * collector,
        "emitter_fingers": fingers,
        "emitter_um": [EMITTER_WIDTH_UM, EMITTER_LENGTH_UM],
        "peak_ft_current_a": peak,
        "ft_slow_hot_hz": ft_slow,
        "tail": tail,
        "bypass": capacitor,
    }

    # step 7: one AC run of the rendered cell
    section["ac"] = ac_run(runner, section, supply, frequency)
    section["hand"] = hand_values(fingers, section["ac"]["collector_current_a"])
    return section
