import math
from pathlib import Path

from . import kit, netlist, spice

EMITTER_LENGTH_UM = 0.90
EMITTER_WIDTH_UM = 0.07
PEAK_SEARCH_CURRENTS = [0.25e-3, 0.4e-3, 0.6e-3, 0.8e-3, 1.0e-3, 1.3e-3, 1.6e-3, 2.0e-3, 2.5e-3, 3.0e-3]
TAIL_FINGER_COUNTS = list(range(8, 81, 2))
FINGER_LIMIT = 10
# bottom-device Vce for the fT runs: cascode base less one diode drop and the tail voltage
VBE_NOMINAL = 0.9
# cmim sides of the two-point fit of area and fringe capacitance
CMIM_SIDES_UM = (10.0, 20.0)


class SizingError(Exception):
    pass


class Runner:
    """Writes each sizing deck into its own folder and keeps a record of the runs."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.records = []

    def run(self, name, template, corner, purpose, **values):
        entry = kit.corner(corner)
        values["models"] = kit.model_lines(entry)
        deck = netlist.environment().get_template(template).render(**values)
        figures = spice.run(deck, self.folder / name, name)
        self.records.append({"name": name, "corner": corner, "purpose": purpose,
                             "deck": str(self.folder / name / f"{name}.sp")})
        return figures


def ptat_factors(runner):
    """PTAT current relative to typical: proportional to absolute temperature over the rppd value."""
    typical = kit.corner("typical")
    reference = runner.run("resistor_typical", "sizing_resistor.sp.j2", "typical",
                           "rppd value at typical for the PTAT scaling")["resistance"]
    factors = {"typical": 1.0}
    for name in ("slow_hot", "fast_cold"):
        entry = kit.corner(name)
        resistance = runner.run(f"resistor_{name}", "sizing_resistor.sp.j2", name,
                                f"rppd value at {name} for the PTAT scaling")["resistance"]
        temperature = (entry["temp"] + kit.KELVIN) / (typical["temp"] + kit.KELVIN)
        factors[name] = temperature * reference / resistance
    return factors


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


def emitter_fingers(largest_current, peak):
    """One finger unless the current density would pass half the peak-fT density."""
    fingers = max(1, math.ceil(largest_current / (0.5 * peak)))
    if fingers > FINGER_LIMIT:
        raise SizingError(f"{fingers} emitter fingers needed, more than the model's {FINGER_LIMIT}")
    return fingers


def tail_fingers(saturation, vds_min):
    """Fewest fingers whose saturation voltage at slow_hot stays at or below vds_min."""
    for count in sorted(saturation):
        if saturation[count] <= vds_min:
            return count
    raise SizingError(f"no tail leg of up to {max(saturation)} fingers saturates below {vds_min} V")


def bypass_side(small, large, target):
    """Side of a square cmim of capacitance target, from C = area*a + perimeter*p at two sides."""
    s1, s2 = CMIM_SIDES_UM
    c1, c2 = small, large
    # C(s) = a*s^2 + 4*p*s
    a = (c2 / s2 - c1 / s1) / (s2 - s1)
    p = (c1 / s1 - a * s1) / 4
    if a <= 0:
        raise SizingError("cmim capacitance does not grow with area")
    side = (-4 * p + math.sqrt(16 * p * p + 4 * a * target)) / (2 * a)
    return math.ceil(side * 10) / 10, a, p


def size(design, folder):
    runner = Runner(Path(folder) / "runs")
    unit = design["unit"]
    supply = design["supply"]
    frequency = design["design"]["f0_ghz"] * 1e9
    typical = kit.corner("typical")

    collector = unit["gm_ms"] * 1e-3 * kit.thermal_voltage(typical["temp"])
    factors = ptat_factors(runner)
    largest = collector * max(factors.values())

    # peak-fT current of one finger at typical
    vce_nominal = supply["select_on_v"] - VBE_NOMINAL - unit["tail_vds_v"]
    sweep = transit_frequency(runner, "ft_peak", "typical", PEAK_SEARCH_CURRENTS, 1, vce_nominal,
                              "npn13G2 fT against Ic, one finger, for the peak-fT density")
    peak = peak_current(sweep)
    fingers = emitter_fingers(largest, peak)

    # fT at slow_hot with the PTAT current there
    slow_current = collector * factors["slow_hot"]
    slow = transit_frequency(runner, "ft_slow_hot", "slow_hot", [slow_current], fingers, vce_nominal,
                             "npn13G2 fT at the slow_hot collector current")
    ft_slow = slow[0][1]
    if ft_slow < unit["ft_ratio_min"] * frequency:
        raise SizingError(f"fT at slow_hot is {ft_slow / 1e9:.0f} GHz, below "
                          f"{unit['ft_ratio_min']:g} x f0; raise unit.gm_ms")

    # tail leg
    tail_slow = 2 * slow_current
    figures = runner.run("tail_slow_hot", "sizing_tail.sp.j2", "slow_hot",
                         "tail leg saturation voltage against finger count",
                         counts=TAIL_FINGER_COUNTS, current=tail_slow, vds=unit["tail_vds_min_v"],
                         finger_um=unit["tail_finger_um"], length_um=unit["tail_length_um"])
    saturation = {count: value for count, value in zip(
        TAIL_FINGER_COUNTS, spice.need(figures, [f"vdss_{n}" for n in TAIL_FINGER_COUNTS], "tail_slow_hot"))}
    tail_count = tail_fingers(saturation, unit["tail_vds_min_v"])

    # cascode base bypass
    target = 1 / (2 * math.pi * frequency * unit["bypass_ohm"])
    figures = runner.run("cmim", "sizing_cmim.sp.j2", "typical", "cap_cmim capacitance per area at f0",
                         small=CMIM_SIDES_UM[0], large=CMIM_SIDES_UM[1], frequency=frequency)
    small, large = spice.need(figures, ["c_small", "c_large"], "cmim")
    side, area_cap, edge_cap = bypass_side(small, large, target)

    sizes = {
        "design": design["design"]["name"],
        "f0_hz": frequency,
        "supply": dict(supply),
        "unit": {
            "collector_current_a": collector,
            "tail_current_a": 2 * collector,
            "ptat_factor": factors,
            "emitter_fingers": fingers,
            "emitter_um": [EMITTER_WIDTH_UM, EMITTER_LENGTH_UM],
            "peak_ft_current_a": peak,
            "ft_slow_hot_hz": ft_slow,
            "tail": {
                "fingers": tail_count,
                "finger_um": unit["tail_finger_um"],
                "width_um": tail_count * unit["tail_finger_um"],
                "length_um": unit["tail_length_um"],
                "vdss_slow_hot_v": saturation[tail_count],
                "vds_v": unit["tail_vds_v"],
            },
            "bypass": {
                "side_um": side,
                "target_f": target,
                "capacitance_f": area_cap * side * side + 4 * edge_cap * side,
            },
        },
    }

    # one AC run of the rendered cell
    netlist_folder = Path(folder).parent / "netlists"
    paths = netlist.write(sizes, netlist_folder)
    figures = runner.run(
        "unit_ac", "sizing_unit_ac.sp.j2", "typical",
        "vga_unit at f0, positive state: gm, input and output capacitance",
        netlist=paths[0].resolve(), collector_current=collector, tail_current=2 * collector,
        fingers=fingers, tail_vds=unit["tail_vds_v"], tail_width_um=tail_count * unit["tail_finger_um"],
        tail_length_um=unit["tail_length_um"], tail_fingers=tail_count, vcc=supply["vcc_v"],
        select_on=supply["select_on_v"], select_off=supply["select_off_v"], frequency=frequency)
    names = ["collector_current", "tail_current", "base_bias", "gm_real", "gm_imag", "cin", "gin", "cout"]
    values = dict(zip(names, spice.need(figures, names, "unit_ac")))
    sizes["unit"]["ac"] = {
        "collector_current_a": values["collector_current"],
        "tail_current_a": values["tail_current"],
        "base_bias_v": values["base_bias"],
        "gm_s": math.hypot(values["gm_real"], values["gm_imag"]),
        "gm_phase_deg": math.degrees(math.atan2(values["gm_imag"], values["gm_real"])),
        "input_capacitance_f": values["cin"],
        "input_conductance_s": values["gin"],
        "output_capacitance_f": values["cout"],
    }
    sizes["unit"]["hand_gm_s"] = values["collector_current"] / kit.thermal_voltage(typical["temp"])
    sizes["runs"] = runner.records
    return sizes, paths
