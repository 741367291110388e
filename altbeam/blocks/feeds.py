import math

import numpy as np

from .. import devices, kit, spice
from ..design import DesignError
from ..runner import SizingError
from . import qaf

SECTION = "feeds"
CELLS = ["base_feed"]
# no layout yet
DRAWN = []
LIMITS = kit.SHIFTER
CORNERS = ("typical", "slow_hot", "fast_cold")
NETLISTS = ("schematic", "extracted")
# parallel common-mode feeds
FEEDS = 2
# spiral outputs per input
OUTPUTS_PER_INPUT = 2

SCHEMA = {
    "feeds": {
        "loaded_schematic_us": (float, (-1e6, 1e6)),
        "loaded_extracted_us": (float, (-1e6, 1e6)),
        "margin": (float, (1.0, 100.0)),
        "resistor_length_um": (float, (0.4, 20.0)),
        "loss_most_db": (float, (0.001, 3.0)),
        "decoupling_pf": (float, (0.1, 50.0)),
    },
}


def check(design, path):
    feeds = design["feeds"]
    for netlist in NETLISTS:
        key = f"loaded_{netlist}_us"
        if feeds[key] >= 0:
            raise DesignError(f"{path}: key feeds.{key} = {feeds[key]} is not negative, so the loaded QAF needs no "
                              f"termination and the feeds have no common-mode figure to size on")


def worse(loaded):
    """The netlist whose loaded QAF reads the more negative common-mode conductance, with that figure."""
    if not loaded:
        raise SizingError("no loaded QAF figure to size the feeds on")
    for netlist, value in loaded.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"the loaded QAF figure of the {netlist} netlist is {value!r}, not a number")
    netlist = min(loaded, key=lambda name: loaded[name])
    return netlist, loaded[netlist]


def resistance_limit(worst, margin):
    """The largest feed resistance whose pair holds margin times the worst negative conductance."""
    if not worst < 0:
        raise SizingError(f"the worst loaded conductance, {worst * 1e6:.6g} uS, is not negative")
    return FEEDS / (margin * -worst)


def termination(resistances, worst, margin):
    """The feeds' common-mode conductance over the worst negative conductance at each corner. A corner that
    falls short of the margin fails."""
    reached = {}
    for corner, resistance in resistances.items():
        if not resistance > 0:
            raise SizingError(f"the feed resistance at {corner} is {resistance!r} ohm")
        reached[corner] = FEEDS / resistance / -worst
        if reached[corner] < margin:
            raise SizingError(f"the feeds give {FEEDS / resistance * 1e6:.6g} uS of common-mode conductance at "
                              f"{corner}, {reached[corner]:.4g} times the worst loaded QAF figure of "
                              f"{worst * 1e6:.6g} uS, short of feeds.margin = {margin}")
    return reached


def differential_loss_db(resistance, impedance):
    """Power lost in the feeds at the QAF input. In differential drive the two feeds stand in series
    across the pair, a conductance of 1/(2R) beside the QAF's own."""
    conductance = (1 / complex(impedance)).real
    if not conductance > 0:
        raise SizingError(f"the QAF input impedance {impedance} has no positive conductance")
    return 10 * math.log10(1 + 1 / (FEEDS * resistance) / conductance)


def feed_width(tables, limit):
    """The narrowest rppd width on the drawing grid whose value stays at or below the limit at every corner."""
    widths = []
    for corner, table in tables.items():
        ordered = sorted(table)
        conductances = [1 / table[width] for width in ordered]
        if not conductances[0] <= 1 / limit <= conductances[-1]:
            raise SizingError(f"no rppd between {ordered[0]} and {ordered[-1]} um wide gives {limit:.2f} ohm "
                              f"at {corner}")
        widths.append(float(np.interp(1 / limit, conductances, ordered)))
    grid = devices.RPPD_GRID_UM
    return round(math.ceil(max(widths) / grid - 1e-9) * grid, 2)


def base_current(runner, corner, current, fingers, vce):
    name = "feeds_base_current"
    figures = runner.run(name, "sizing_base_current.sp.j2", corner,
                         "npn13G2 base current at the unit pair's design current", current=current,
                         fingers=fingers, vce=vce)
    value, = spice.need(figures, ["base_current"], name)
    if not value > 0:
        raise SizingError(f"{name}: base current {value} A is not positive")
    return value


def size(design, runner, sizes):
    inputs = design["feeds"]
    frequency = sizes["f0_hz"]
    corners = kit.corners(LIMITS)

    # worst loaded figure
    loaded = {netlist: inputs[f"loaded_{netlist}_us"] * 1e-6 for netlist in NETLISTS}
    netlist, worst = worse(loaded)
    limit = resistance_limit(worst, inputs["margin"])

    # feed resistors
    length = inputs["resistor_length_um"]
    tables = {corner: devices.rppd_table(runner, f"feeds_rppd_{corner}", corners[corner],
                                         "rppd value against width at the feed length", length)
              for corner in CORNERS}
    width = feed_width(tables, limit)
    resistances = {corner: devices.rppd_value(tables[corner], width) for corner in CORNERS}
    reached = termination(resistances, worst, inputs["margin"])

    # differential loss at f0
    section = sizes["qaf"]
    losses = {corner: differential_loss_db(resistances[corner],
                                           qaf.input_impedance(qaf.drawn_network(section, corner, frequency),
                                                               frequency))
              for corner in CORNERS}
    if max(losses.values()) >= inputs["loss_most_db"]:
        corner = max(losses, key=losses.get)
        raise SizingError(f"the feeds cost {losses[corner]:.3f} dB of differential loss at {corner}, not below "
                          f"feeds.loss_most_db = {inputs['loss_most_db']}")

    # base-bias drop at slow_hot
    unit = sizes["unit"]
    current = unit["collector_current_a"] * sizes["bias"]["ptat_factor"]["slow_hot"]
    base = base_current(runner, corners["slow_hot"], current, unit["emitter_fingers"],
                        unit["headroom"]["pair_vce_v"])
    bases = OUTPUTS_PER_INPUT * design["qaf"]["units_per_output"]
    drop = bases * base * resistances["slow_hot"]

    # decoupling
    fit = devices.cmim_run(runner, "feeds_cmim", corners["typical"], "cap_cmim capacitance per area at f0",
                           frequency)
    side = devices.cmim_side_on_grid(fit, inputs["decoupling_pf"] * 1e-12)

    return {
        "loaded_us": {name: value * 1e6 for name, value in loaded.items()},
        "worse": {"netlist": netlist, "conductance_s": worst},
        "margin": inputs["margin"],
        "limit_ohm": limit,
        "resistor": {"width_um": width, "length_um": length, "resistance_ohm": resistances["typical"]},
        "resistance_ohm": resistances,
        "common_mode_conductance_s": {corner: FEEDS / value for corner, value in resistances.items()},
        "margin_reached": reached,
        "differential_loss_db": losses,
        "base_current_slow_hot_a": base,
        "bases_per_feed": bases,
        "base_bias_drop_slow_hot_v": drop,
        "decoupling": {"side_um": side, "capacitance_f": devices.cmim_capacitance(fit, side)},
    }
