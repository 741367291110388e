import math

from .. import devices, kit, netlist, spice
from ..design import DesignError
from ..runner import SizingError
from . import unit_cell, vga

SECTION = "select"
CELLS = ["select_rails", "select_driver", "select_bank"]
# no layouts yet
DRAWN = []
LIMITS = kit.SHIFTER
CORNERS = ("typical", "slow_hot", "fast_cold")

# drawing limits of the kit's PCells
LOW_VOLTAGE_LEAST_WIDTH_UM = 0.15
LOW_VOLTAGE_LEAST_LENGTH_UM = 0.13
HIGH_VOLTAGE_LEAST_WIDTH_UM = 0.30
HIGH_VOLTAGE_NMOS_LEAST_LENGTH_UM = 0.45
HIGH_VOLTAGE_PMOS_LEAST_LENGTH_UM = 0.40
CMIM_MOST_F = 8e-12

DRIVER_KEYS = ("logic_nmos_width_um", "logic_pmos_width_um", "logic_length_um", "shift_nmos_width_um",
               "shift_pmos_width_um", "shift_pmos_length_um", "output_nmos_width_um", "output_pmos_width_um",
               "output_fingers", "high_voltage_length_um", "hold_nmos_width_um")
DETECTOR_KEYS = ("sense_width_um", "sense_length_um", "hold_width_um", "hold_length_um", "buffer_nmos_width_um",
                 "buffer_pmos_width_um", "capacitor_side_um")

# lengths of the two rppd runs that give the rail resistors' sheet and head resistance
RAIL_FIT_LENGTHS_UM = (10.0, 40.0)

SCHEMA = {
    "select": {
        "rail_current_ua": (float, (1.0, 10000.0)),
        "rail_width_um": (float, (0.4, 20.0)),
        "droop_v": (float, (0.001, 1.0)),
        "decoupling_side_um": (float, (5.0, 200.0)),
        "on_tolerance_v": (float, (0.001, 1.0)),
        "off_tolerance_v": (float, (0.001, 1.0)),
        "line_tolerance_v": (float, (0.001, 1.0)),
        "logic_nmos_width_um": (float, (0.0, 100.0)),
        "logic_pmos_width_um": (float, (0.0, 100.0)),
        "logic_length_um": (float, (0.0, 10.0)),
        "shift_nmos_width_um": (float, (0.0, 100.0)),
        "shift_pmos_width_um": (float, (0.0, 100.0)),
        "shift_pmos_length_um": (float, (0.0, 10.0)),
        "output_nmos_width_um": (float, (0.0, 200.0)),
        "output_pmos_width_um": (float, (0.0, 200.0)),
        "output_fingers": (int, (0, 65)),
        "high_voltage_length_um": (float, (0.0, 10.0)),
        "hold_nmos_width_um": (float, (0.0, 100.0)),
        "detector_sense_width_um": (float, (0.0, 100.0)),
        "detector_sense_length_um": (float, (0.0, 100.0)),
        "detector_hold_width_um": (float, (0.0, 100.0)),
        "detector_hold_length_um": (float, (0.0, 100.0)),
        "detector_buffer_nmos_width_um": (float, (0.0, 100.0)),
        "detector_buffer_pmos_width_um": (float, (0.0, 100.0)),
        "detector_capacitor_side_um": (float, (1.0, 100.0)),
    },
}


def check(design, path):
    inputs = design["select"]
    least = {"logic_nmos_width_um": LOW_VOLTAGE_LEAST_WIDTH_UM, "logic_pmos_width_um": LOW_VOLTAGE_LEAST_WIDTH_UM,
             "logic_length_um": LOW_VOLTAGE_LEAST_LENGTH_UM,
             "shift_nmos_width_um": HIGH_VOLTAGE_LEAST_WIDTH_UM, "shift_pmos_width_um": HIGH_VOLTAGE_LEAST_WIDTH_UM,
             "shift_pmos_length_um": HIGH_VOLTAGE_PMOS_LEAST_LENGTH_UM,
             "high_voltage_length_um": HIGH_VOLTAGE_NMOS_LEAST_LENGTH_UM,
             "hold_nmos_width_um": HIGH_VOLTAGE_LEAST_WIDTH_UM,
             "detector_sense_width_um": HIGH_VOLTAGE_LEAST_WIDTH_UM,
             "detector_sense_length_um": HIGH_VOLTAGE_NMOS_LEAST_LENGTH_UM,
             "detector_hold_width_um": HIGH_VOLTAGE_LEAST_WIDTH_UM,
             "detector_hold_length_um": HIGH_VOLTAGE_PMOS_LEAST_LENGTH_UM,
             "detector_buffer_nmos_width_um": HIGH_VOLTAGE_LEAST_WIDTH_UM,
             "detector_buffer_pmos_width_um": HIGH_VOLTAGE_LEAST_WIDTH_UM}
    for key, limit in least.items():
        if inputs[key] < limit:
            raise DesignError(f"{path}: key select.{key} = {inputs[key]} lies below the kit's least of {limit} um")
    for key in ("output_nmos_width_um", "output_pmos_width_um"):
        if inputs[key] / inputs["output_fingers"] < HIGH_VOLTAGE_LEAST_WIDTH_UM:
            raise DesignError(f"{path}: key select.{key} over select.output_fingers leaves fingers below the "
                              f"kit's least width of {HIGH_VOLTAGE_LEAST_WIDTH_UM} um")


def string_levels(vcc, top, middle, bottom, load):
    """On and off level of the rail string with the on rail's load. Unloaded, the string divides VCC, so the
    drop and the off level move in proportion to VCC."""
    off = (vcc - load * top) * bottom / (top + middle + bottom)
    return off * (middle + bottom) / bottom, off


def string_resistances(vcc, on, off, current, load):
    """Top, middle and bottom of the rail string: the string current flows through the middle and bottom,
    and the top also carries the on rail's load."""
    if not 0 < off < on < vcc:
        raise SizingError(f"the rails need 0 < off < on < VCC, not off {off} V, on {on} V and VCC {vcc} V")
    if current <= 0 or load < 0:
        raise SizingError("the rail string needs a positive current and a load of zero or more")
    return (vcc - on) / (current + load), (on - off) / current, off / current


def string_output(top, middle, bottom):
    """Thevenin resistance of the on and of the off rail."""
    return (top * (middle + bottom) / (top + middle + bottom),
            bottom * (top + middle) / (top + middle + bottom))


def switched_lines():
    """The most select lines that go on, and that go off, in one change of code."""
    rising = falling = 0
    for old in vga.CODES:
        before = vga.selects(old)
        for new in vga.CODES:
            after = vga.selects(new)
            rising = max(rising, sum(after[line] > before[line] for line in after))
            falling = max(falling, sum(after[line] < before[line] for line in after))
    return rising, falling


def decoupling(lines, line_capacitance, swing, droop):
    """The rail capacitance at which the charge of the switched lines, shared with it, moves the rail by the
    droop, and the droop that a given capacitance leaves."""
    charge = lines * line_capacitance * swing
    return charge / droop - lines * line_capacitance


def shared_droop(lines, line_capacitance, swing, capacitance):
    return lines * line_capacitance * swing / (capacitance + lines * line_capacitance)


def rail_length(fit, target, width):
    """The rppd length that reaches the target at the fitted sheet and head resistance."""
    sheet, head = fit
    length = (target - head) * width / sheet
    if length <= 0:
        raise SizingError(f"an rppd {width} um wide cannot come down to {target:.1f} ohm")
    return round(length / devices.RPPD_GRID_UM) * devices.RPPD_GRID_UM


def rail_fit(runner, corner, width):
    """Sheet resistance per square and head resistance of the rail rppd from two lengths."""
    values = []
    for length in RAIL_FIT_LENGTHS_UM:
        table = devices.rppd_table(runner, f"select_rppd_{length:g}", corner,
                                   f"rppd value at {length:g} um for the rail string", length, [width])
        values.append(table[width])
    short, long = RAIL_FIT_LENGTHS_UM
    sheet = (values[1] - values[0]) / (long - short) * width
    if sheet <= 0:
        raise SizingError("the rail rppd does not grow with length")
    return sheet, values[0] - sheet * short / width


def unit_select_load(runner, sizes, supply, stability, corner):
    """Current into the on and the off select lines of one unit at a corner, from an operating point."""
    name = f"select_load_{corner['name']}"
    folder = runner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "vga_unit.spice"
    cell.write_text(netlist.render("vga_unit", {"unit": sizes["unit"]}))
    unit = sizes["unit"]
    factor = sizes["bias"]["ptat_factor"][corner["name"]]
    select_on, select_off = unit_cell.select_levels(supply, corner["vdd"])
    figures = runner.run(
        name, "sizing_select_load.sp.j2", corner, "vga_unit select currents in the positive state",
        netlist=cell.name, collector_current=unit["collector_current_a"] * factor,
        tail_current=unit["tail_current_a"] * factor, fingers=unit["emitter_fingers"],
        tail_vds=unit["tail"]["vds_v"], tail_width_um=unit["tail"]["width_um"],
        tail_length_um=unit["tail"]["length_um"], tail_fingers=unit["tail"]["fingers"], vcc=corner["vdd"],
        select_on=select_on, select_off=select_off, driver_ohm=stability["driver_ohm"])
    names = ["on_line_current", "off_line_current"]
    return dict(zip(("on_a", "off_a"), spice.need(figures, names, name)))


def size(design, runner, sizes):
    inputs = design["select"]
    supply = design["supply"]
    corners = kit.corners(LIMITS)
    nominal = supply["vcc_v"]
    off = supply["select_off_v"]
    units = 2 * sizes["vga"]["units"]

    # line load
    loads = {name: unit_select_load(runner, sizes, supply, design["stability"], corners[name]) for name in CORNERS}
    load = units * loads["typical"]["on_a"]
    line_capacitance = sizes["unit"]["bypass"]["capacitance_f"] + sizes["unit"]["damper"]["capacitance_f"]

    # rail string
    current = inputs["rail_current_ua"] * 1e-6
    targets = string_resistances(nominal, supply["select_on_v"], off, current, load)
    width = inputs["rail_width_um"]
    fit = rail_fit(runner, corners["typical"], width)
    resistors = {}
    for name, target in zip(("top", "middle", "bottom"), targets):
        length = rail_length(fit, target, width)
        resistors[name] = {"width_um": width, "length_um": length, "target_ohm": target,
                           "resistance_ohm": fit[0] * length / width + fit[1]}
    top, middle, bottom = (resistors[name]["resistance_ohm"] for name in ("top", "middle", "bottom"))
    output = dict(zip(("on_ohm", "off_ohm"), string_output(top, middle, bottom)))

    # decoupling
    rising, falling = switched_lines()
    swing = supply["select_on_v"] - off
    target = decoupling(max(rising, falling), line_capacitance, swing, inputs["droop_v"])
    cmim = devices.cmim_run(runner, "select_cmim", corners["typical"], "cap_cmim capacitance per area at f0",
                            sizes["f0_hz"])
    side = inputs["decoupling_side_um"]
    piece = devices.cmim_capacitance(cmim, side)
    if piece > CMIM_MOST_F:
        raise SizingError(f"select.decoupling_side_um = {side} gives {piece * 1e12:.2f} pF, above the cmim "
                          f"PCell's most of {CMIM_MOST_F * 1e12:g} pF")
    count = math.ceil(target / piece)
    capacitance = count * piece

    # levels and power per corner
    levels = {}
    for name in CORNERS:
        vcc = corners[name]["vdd"]
        scale = sizes["bias"]["rppd_ohm"][name] / sizes["bias"]["rppd_ohm"]["typical"]
        on_level, off_level = string_levels(vcc, top * scale, middle * scale, bottom * scale,
                                            units * loads[name]["on_a"])
        levels[name] = {"vcc_v": vcc, "on_v": on_level, "off_v": off_level, "drop_v": vcc - on_level,
                        "string_mw": vcc * vcc / ((top + middle + bottom) * scale) * 1e3}

    return {
        "rail": {**resistors, "fit": {"sheet_ohm": fit[0], "head_ohm": fit[1]}, "current_a": current,
                 "load_a": load, "output": output},
        "line_load": loads,
        "line_capacitance_f": line_capacitance,
        "switched_lines": {"rising": rising, "falling": falling},
        "decoupling": {"side_um": side, "count": count, "capacitance_f": capacitance, "target_f": target},
        "droop": {"on_v": shared_droop(rising, line_capacitance, swing, capacitance),
                  "off_v": shared_droop(falling, line_capacitance, swing, capacitance)},
        "levels": levels,
        "tolerance": {"on_v": inputs["on_tolerance_v"], "off_v": inputs["off_tolerance_v"],
                      "line_v": inputs["line_tolerance_v"]},
        "driver": {key: inputs[key] for key in DRIVER_KEYS},
        "detector": {key: inputs[f"detector_{key}"] for key in DETECTOR_KEYS},
        "lines": vga.select_lines(),
    }
