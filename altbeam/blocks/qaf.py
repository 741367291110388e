import math
from functools import lru_cache

import numpy as np
import sympy
from scipy import optimize

from .. import devices, kit, netlist, spice, spiral
from ..design import DesignError
from ..runner import SizingError
from . import unit_cell

SECTION = "qaf"
CELLS = ["qaf"]
LIMITS = kit.SHIFTER
CORNERS = ("typical", "slow_hot", "fast_cold")
EXTREMES = ("slow_hot", "fast_cold")
# resistor solve
RESISTOR_EVALUATIONS = 200
RESISTANCE_RANGE_OHM = (1.0, 10000.0)
FEASIBILITY_STEPS = 100
# convergence residuals
RESIDUAL_DB = 0.01
RESIDUAL_DEG = 0.05

# template nodes
PORTS = ("inp", "inn", "ip", "in", "qp", "qn", "vss")
INPUTS = ("inp", "inn")
OUTPUTS = ("ip", "in", "qp", "qn")
INNER = ("i_pos_mid", "i_neg_mid", "q_pos_mid", "q_neg_mid")
NODES = [*INPUTS, *OUTPUTS, *INNER]

# branch inner nodes
INNER_DEVICES = {
    ("inductor2", "rppd", "ip"): "i_pos_mid",
    ("inductor2", "rppd", "in"): "i_neg_mid",
    ("rppd", "cap_cmim", "qp"): "q_pos_mid",
    ("rppd", "cap_cmim", "qn"): "q_neg_mid",
}
# stability bench
STABILITY = {
    "qaf": {
        "bench": "qaf_tb_stability",
        "cells": ("qaf", "vga_unit"),
        "states": ("positive",),
        "branches": unit_cell.STABILITY["vga_unit"]["branches"],
        "branched": ("vga_unit",),
        "printed": {
            "least_differential_us": "input differential mode",
            "least_differential_double_us": "input differential mode",
            "least_common_mode_us": "input common mode",
            "least_common_mode_double_us": "input common mode",
            "loaded_common_mode_us": "common mode into the QAF pins",
            "loaded_common_mode_double_us": "common mode into the QAF pins",
        },
    },
}
# predicted bench figures
PREDICTION = {"qaf": {"ratio_db": "ratio_difference_db", "quadrature_error_deg": "quadrature_difference_deg"}}

# The ideal differential drive holds the inputs, so wiring between them or to vss cannot move the balance.
DRIVEN = {frozenset(pair) for pair in (("inp", "vss"), ("inn", "vss"), ("inp", "inn"))}
WIRING = {"qaf": {"ports": PORTS, "inner": INNER_DEVICES, "driven": DRIVEN}}


def wiring_table(table, name, path):
    """Wiring capacitance in fF between two qaf nodes, keyed FIRST-SECOND."""
    nodes = [*NODES, "vss"]
    pairs = {}
    for key, value in table.items():
        ends = key.split("-")
        if len(ends) != 2 or any(end not in nodes for end in ends) or ends[0] == ends[1]:
            raise DesignError(f"{path}: key {name}.{key} does not name two nodes of the qaf cell")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{path}: key {name}.{key} must be a number, not {value!r}")
        if not 0 < value < 1000:
            raise DesignError(f"{path}: key {name}.{key} = {value} lies outside (0, 1000)")
        pair = tuple(sorted(ends))
        if pair in pairs:
            raise DesignError(f"{path}: key {name}.{key} names a pair twice")
        pairs[pair] = float(value)
    return pairs


SCHEMA = {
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
        "spiral": {
            "width_um": (float, (2.0, 30.0)),
            "space_um": (float, (2.0, 30.0)),
            "turns": (int, (0, 10)),
            "diameter_most_um": (float, (10.0, 300.0)),
            "diameter_scan": (int, (1, 200)),
            "diameter_steps": (int, (0, 200)),
        },
        "wiring": wiring_table,
    },
}


def check(design, path):
    qaf = design["qaf"]
    if qaf["capacitance_least_ff"] >= qaf["capacitance_most_ff"]:
        raise DesignError(f"{path}: key qaf.capacitance_least_ff must lie below qaf.capacitance_most_ff")
    if not qaf["band_low_ghz"] < design["design"]["f0_ghz"] < qaf["band_high_ghz"]:
        raise DesignError(f"{path}: design.f0_ghz must lie between qaf.band_low_ghz and qaf.band_high_ghz")
    coil = qaf["spiral"]
    try:
        least = spiral.least_diameter(coil["width_um"], coil["space_um"], coil["turns"])
    except spiral.SpiralError as error:
        raise DesignError(f"{path}: keys qaf.spiral.width_um, space_um and turns give no inductor2 ({error})")
    if least >= coil["diameter_most_um"]:
        raise DesignError(f"{path}: the least inductor2 of qaf.spiral.turns = {coil['turns']} turns is "
                          f"{least:.2f} um across, not below qaf.spiral.diameter_most_um = {coil['diameter_most_um']}")


@lru_cache(maxsize=1)
def unloaded_forms():
    """sympy nodal solution of the bare network in differential drive, with R_I = R_Q = R and ideal L.
    Gives the I and Q output voltages for 1 V across the inputs, and the closed-form phase difference."""
    r, l, c, w = sympy.symbols("R L C omega", positive=True)
    s = sympy.I * w
    vip, vin, vqp, vqn = sympy.symbols("v_ip v_in v_qp v_qn")
    inp, inn = sympy.Rational(1, 2), -sympy.Rational(1, 2)
    y_c = s * c
    y_rl = 1 / (r + s * l)
    y_l = 1 / (s * l)
    y_rc = 1 / (r + 1 / (s * c))
    equations = [
        sympy.Eq((inp - vip) * y_c + (inn - vip) * y_rl, 0),
        sympy.Eq((inn - vin) * y_c + (inp - vin) * y_rl, 0),
        sympy.Eq((inp - vqp) * y_l + (inn - vqp) * y_rc, 0),
        sympy.Eq((inn - vqn) * y_l + (inp - vqn) * y_rc, 0),
    ]
    solution = sympy.solve(equations, [vip, vin, vqp, vqn], dict=True)[0]
    in_phase = sympy.simplify(solution[vip] - solution[vin])
    quadrature = sympy.simplify(solution[vqp] - solution[vqn])
    closed = 2 * sympy.atan((w * l + 1 / (w * c)) / r)
    # R at 90 degrees
    square = sympy.solve(sympy.Eq((w * l + 1 / (w * c)) / r, 1), r)[0]
    symbols = (r, l, c, w)
    return (sympy.lambdify(symbols, in_phase, "numpy"), sympy.lambdify(symbols, quadrature, "numpy"),
            sympy.lambdify(symbols, closed, "numpy"), sympy.lambdify((l, c, w), square, "numpy"))


def unloaded_phase_deg(resistance, inductance, capacitance, frequency):
    """Phase of I over Q of the bare network from the sympy nodal solution, and from the closed form."""
    in_phase, quadrature, closed, _ = unloaded_forms()
    omega = 2 * math.pi * frequency
    ratio = complex(in_phase(resistance, inductance, capacitance, omega)) / complex(
        quadrature(resistance, inductance, capacitance, omega))
    return math.degrees(np.angle(ratio)), math.degrees(float(closed(resistance, inductance, capacitance, omega)))


def starting_resistance(inductance, capacitance, frequency):
    return float(unloaded_forms()[3](inductance, capacitance, 2 * math.pi * frequency))


def nodal_matrix(network, frequency):
    """Nodal admittance matrix of the network over NODES. network holds r_i, r_q, c, spiral (2x2 Y at the
    frequency) and load (admittance at each output to ground)."""
    index = {name: position for position, name in enumerate(NODES)}
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)

    def branch(a, b, admittance):
        i, j = index[a], index[b]
        matrix[i, i] += admittance
        matrix[j, j] += admittance
        matrix[i, j] -= admittance
        matrix[j, i] -= admittance

    def two_port(a, b, block):
        i, j = index[a], index[b]
        matrix[np.ix_([i, j], [i, j])] += block

    omega = 2 * math.pi * frequency
    capacitor = 1j * omega * network["c"]
    block = network["spiral"]

    # I+ and I-
    branch("ip", "inp", capacitor)
    two_port("inn", "i_pos_mid", block)
    branch("i_pos_mid", "ip", 1 / network["r_i"])
    branch("in", "inn", capacitor)
    two_port("inp", "i_neg_mid", block)
    branch("i_neg_mid", "in", 1 / network["r_i"])

    # Q+ and Q-
    two_port("inp", "qp", block)
    branch("inn", "q_pos_mid", 1 / network["r_q"])
    branch("qp", "q_pos_mid", capacitor)
    two_port("inn", "qn", block)
    branch("inp", "q_neg_mid", 1 / network["r_q"])
    branch("qn", "q_neg_mid", capacitor)

    # loads and wiring
    for name in OUTPUTS:
        matrix[index[name], index[name]] += network["load"]
    for (first, second), farads in network.get("wiring", {}).items():
        if second == "vss":
            matrix[index[first], index[first]] += 1j * omega * farads
        elif first == "vss":
            matrix[index[second], index[second]] += 1j * omega * farads
        else:
            branch(first, second, 1j * omega * farads)
    return matrix


def solved(network, frequency):
    """The matrix and every node voltage for 1 V across the inputs."""
    matrix = nodal_matrix(network, frequency)
    known = np.array([0.5, -0.5])
    free = matrix[2:, 2:]
    drive = -matrix[2:, :2] @ known
    try:
        inner = np.linalg.solve(free, drive)
    except np.linalg.LinAlgError as error:
        raise SizingError(f"the QAF network cannot be solved: {error}")
    return matrix, np.concatenate([known, inner])


def voltages(network, frequency):
    """Output voltages for 1 V across the inputs."""
    return dict(zip(NODES[2:], solved(network, frequency)[1][2:]))


def input_impedance(network, frequency):
    """Differential impedance between inp and inn with the outputs loaded."""
    matrix, nodes = solved(network, frequency)
    current = matrix[0] @ nodes
    if abs(current) == 0:
        raise SizingError("the QAF network draws no input current")
    return 1 / current


def drawn_network(section, corner, frequency):
    """The drawn QAF of a sizes section at a corner, its loads as the sizing assumed them."""
    scale = section["corner_scale"]
    coil = section["spiral"]
    shape = spiral.Geometry(coil["width_um"], coil["space_um"], coil["diameter_um"], coil["turns"])
    load = section["load"][corner]
    return {"r_i": section["resistor_i"]["resistance_ohm"] * scale["resistance"][corner],
            "r_q": section["resistor_q"]["resistance_ohm"] * scale["resistance"][corner],
            "c": section["capacitor"]["capacitance_f"] * scale["capacitance"][corner],
            "spiral": spiral.admittance(shape, frequency, frequency),
            "load": load_function(load["conductance_s"], load["capacitance_f"])(frequency),
            "wiring": {tuple(pair.split("-")): farads * 1e-15 for pair, farads in section["wiring_ff"].items()}}


def balance(network, frequency):
    """Amplitude ratio of I over Q in dB and the quadrature error, I ahead of Q by 90 degrees."""
    nodes = voltages(network, frequency)
    in_phase = nodes["ip"] - nodes["in"]
    quadrature = nodes["qp"] - nodes["qn"]
    if abs(quadrature) == 0 or abs(in_phase) == 0:
        raise SizingError("the QAF network gives no output")
    ratio = in_phase / quadrature
    return 20 * math.log10(abs(ratio)), math.degrees(np.angle(ratio)) - 90.0


def corner_network(values, corner, frequency, geometry):
    return {
        "r_i": values["r_i"] * values["resistance_scale"][corner],
        "r_q": values["r_q"] * values["resistance_scale"][corner],
        "c": values["c"] * values["capacitance_scale"][corner],
        "spiral": spiral.admittance(geometry, frequency, values["skin_frequency"]),
        "load": values["load"][corner](frequency),
        "wiring": values["wiring"],
    }


def on_grid(value_um):
    grid = spiral.DIAMETER_GRID_UM
    return round(round(value_um / grid) * grid, 2)


def geometry(design, diameter):
    return spiral.Geometry(design["width_um"], design["space_um"], on_grid(diameter), design["turns"])


def errors(values, frequency, shape):
    return {corner: balance(corner_network(values, corner, frequency, shape), frequency) for corner in CORNERS}


def solve_resistors(values, frequency, shape):
    """R_I and R_Q that balance the amplitudes at typical and centre the quadrature error between
    the two extreme corners."""
    inductance = spiral.inductance(shape)
    start = starting_resistance(inductance, values["c"], frequency)

    def residuals(logs):
        trial = dict(values, r_i=math.exp(logs[0]), r_q=math.exp(logs[1]))
        table = errors(trial, frequency, shape)
        centre = (table["slow_hot"][1] + table["fast_cold"][1]) / 2
        return [table["typical"][0] * 10, centre]

    low, high = (math.log(value) for value in RESISTANCE_RANGE_OHM)
    guess = min(max(math.log(start), low + 1e-6), high - 1e-6)
    result = optimize.least_squares(residuals, [guess, guess], bounds=([low, low], [high, high]),
                                    max_nfev=RESISTOR_EVALUATIONS)
    r_i, r_q = (math.exp(value) for value in result.x)
    trial = dict(values, r_i=r_i, r_q=r_q)
    table = errors(trial, frequency, shape)
    centre = (table["slow_hot"][1] + table["fast_cold"][1]) / 2
    converged = abs(table["typical"][0]) <= RESIDUAL_DB and abs(centre) <= RESIDUAL_DEG
    return trial, table, converged


def worst_corner(table):
    return max(abs(table[corner][1]) for corner in EXTREMES)


def vector_error_deg(ratio_db, quadrature_deg):
    """|I/(jQ) - 1| read as an angle, which weighs the amplitude and the quadrature error together."""
    return math.degrees(abs(10 ** (ratio_db / 20) * np.exp(1j * math.radians(quadrature_deg)) - 1))


def worst_vector(table):
    return max(vector_error_deg(*table[corner]) for corner in EXTREMES)


def band_error(values, shape, band):
    return max(abs(balance(corner_network(values, "typical", frequency, shape), frequency)[1]) for frequency in band)


def feasible(entry, least_resistance, band_limit):
    return (entry["converged"] and min(entry["values"]["r_i"], entry["values"]["r_q"]) >= least_resistance
            and entry["band_deg"] <= band_limit)


def evaluate(values, frequency, design, band, diameter):
    shape = geometry(design, diameter)
    solved, table, converged = solve_resistors(values, frequency, shape)
    return {"diameter_um": shape.diameter_um, "values": solved, "errors": table, "converged": converged,
            "worst_deg": worst_corner(table), "vector_deg": worst_vector(table),
            "band_deg": band_error(solved, shape, band)}


def point(values, frequency, design, band, least_resistance, band_limit):
    """At one capacitance: the spiral diameter that least spreads the corners while R_I and R_Q stay
    drawable and the band stays within its limit, with its resistors. A larger spiral lowers the
    corner spread and R_I together, so the least resistance usually binds."""
    step = spiral.DIAMETER_GRID_UM
    least = math.ceil(spiral.least_diameter(design["width_um"], design["space_um"], design["turns"]) / step) * step
    most = design["diameter_most_um"]
    if most <= least:
        raise SizingError(f"qaf.spiral.diameter_most_um = {most} lies below the least inductor2 diameter, "
                          f"{least:.2f} um")

    def penalised(diameter):
        entry = evaluate(values, frequency, design, band, diameter)
        if not entry["converged"]:
            return 180.0
        shortfall = max(0.0, least_resistance - min(entry["values"]["r_i"], entry["values"]["r_q"]))
        excess = max(0.0, entry["band_deg"] - band_limit)
        return entry["worst_deg"] + 100 * shortfall / least_resistance + 10 * excess

    # Scan coarsely before the bounded search. Past the point where R_I would vanish the solve fails,
    # and the search gets lost on that plateau.
    scan = np.linspace(least, most, design["diameter_scan"])
    scores = [penalised(diameter) for diameter in scan]
    best = int(np.argmin(scores))
    low, high = scan[max(best - 1, 0)], scan[min(best + 1, len(scan) - 1)]
    result = optimize.minimize_scalar(penalised, bounds=(low, high), method="bounded",
                                      options={"maxiter": design["diameter_steps"], "xatol": step})
    diameter = on_grid(result.x if result.fun <= scores[best] else scan[best])
    entry = evaluate(values, frequency, design, band, diameter)

    # The bounded search can end a grid step or two past the resistance bound.
    for _ in range(FEASIBILITY_STEPS):
        if feasible(entry, least_resistance, band_limit) or diameter - step < least:
            break
        diameter = on_grid(diameter - step)
        entry = evaluate(values, frequency, design, band, diameter)
    return entry


def choose(points, least_resistance, band_limit):
    """The capacitance whose worse corner error vector is least, among the points that converged, keep
    R_I and R_Q drawable and keep the band's quadrature error within its limit. The spiral search can
    often null the corner quadrature error at every capacitance, and the amplitude error then decides."""
    usable = [entry for entry in points if feasible(entry, least_resistance, band_limit)]
    if not usable:
        raise SizingError(f"no QAF point of {len(points)} keeps R_I and R_Q at {least_resistance} ohm or more "
                          f"(qaf.resistance_least_ohm) and the band's quadrature error within {band_limit} degrees "
                          f"(qaf.band_quadrature_deg)")
    return min(usable, key=lambda entry: entry["vector_deg"])


def load_function(conductance, capacitance):
    return lambda frequency: conductance + 2j * math.pi * frequency * capacitance


def resistor_tables(runner, corners, length):
    return {corner: devices.rppd_table(runner, f"qaf_rppd_{corner}", corners[corner],
                                       "rppd value against width at the QAF length", length)
            for corner in CORNERS}


def capacitor_fits(runner, corners, frequency):
    return {corner: devices.cmim_run(runner, f"qaf_cmim_{corner}", corners[corner],
                                     "cap_cmim capacitance per area at f0", frequency)
            for corner in CORNERS}


def loads(sizes, design):
    """The bases of each output, each in differential drive, from the unit cell's AC run at each corner."""
    unit = sizes["unit"]
    count = design["qaf"]["units_per_output"]
    table = {}
    for corner in CORNERS:
        base = unit[unit_cell.ac_key(corner)]["input"]["differential"]
        inputs = design["qaf"]
        table[corner] = {"conductance_s": count * (base["conductance_s"] + inputs["base_wiring_us"] * 1e-6),
                         "capacitance_f": count * (base["capacitance_f"] + inputs["base_wiring_ff"] * 1e-15)}
    return table


def annotated(text, wiring):
    """The rendered cell with the wiring capacitance of the design file inside it."""
    end = ".ends qaf"
    stripped = text.rstrip()
    if not stripped.endswith(end):
        raise SizingError("the rendered qaf cell does not end with .ends qaf")
    lines = [f"Cwiring{number} {pair.replace('-', ' ')} {farads:g}f"
             for number, (pair, farads) in enumerate(sorted(wiring.items()))]
    return "\n".join([stripped[: -len(end)].rstrip(), *lines, end]) + "\n"


def network_run(runner, corners, section, load_table, frequency, corner):
    """The rendered qaf cell in ngspice, driven differentially, each output loaded as the sizing assumes."""
    name = f"qaf_network_{corner}"
    folder = runner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "qaf.spice"
    cell.write_text(annotated(netlist.render("qaf", {SECTION: section}), section["wiring_ff"]))
    load = load_table[corner]
    figures = runner.run(name, "sizing_qaf_network.sp.j2", corners[corner],
                         "qaf cell with ideal loads at f0: I/Q amplitude ratio and quadrature error",
                         netlist=cell.name, spiral_library=spiral.LIBRARY, ports=PORTS, outputs=OUTPUTS,
                         conductance=load["conductance_s"], capacitance=load["capacitance_f"], frequency=frequency)
    ratio, quadrature = spice.need(figures, ["ratio_db", "quadrature_error_deg"], name)
    return {"ratio_db": ratio, "quadrature_error_deg": quadrature}


def size(design, runner, sizes):
    frequency = sizes["f0_hz"]
    inputs = design["qaf"]
    shape_inputs = inputs["spiral"]
    band = [inputs["band_low_ghz"] * 1e9, frequency, inputs["band_high_ghz"] * 1e9]
    corners = kit.corners(LIMITS)

    # device data
    load_table = loads(sizes, design)
    resistors = resistor_tables(runner, corners, inputs["resistor_length_um"])
    fits = capacitor_fits(runner, corners, frequency)
    reference = devices.rppd_width(resistors["typical"], 50.0)
    resistance_scale = {corner: devices.rppd_value(resistors[corner], reference)
                        / devices.rppd_value(resistors["typical"], reference) for corner in CORNERS}
    side_guess = devices.cmim_side_on_grid(fits["typical"], 300e-15)
    typical_capacitance = devices.cmim_capacitance(fits["typical"], side_guess)
    capacitance_scale = {corner: devices.cmim_capacitance(fits[corner], side_guess) / typical_capacitance
                         for corner in CORNERS}

    # load
    load = {corner: load_function(entry["conductance_s"], entry["capacitance_f"]) for corner, entry in load_table.items()}
    wiring = {pair: farads * 1e-15 for pair, farads in inputs["wiring"].items()}

    # solve, spiral and capacitance
    scan = np.linspace(inputs["capacitance_least_ff"], inputs["capacitance_most_ff"], inputs["capacitance_steps"])
    points = []
    for capacitance in scan:
        values = {"c": capacitance * 1e-15, "r_i": 50.0, "r_q": 50.0, "resistance_scale": resistance_scale,
                  "capacitance_scale": capacitance_scale, "load": load, "wiring": wiring, "skin_frequency": frequency}
        entry = point(values, frequency, shape_inputs, band, inputs["resistance_least_ohm"],
                      inputs["band_quadrature_deg"])
        entry["capacitance_ff"] = float(capacitance)
        points.append(entry)
    try:
        chosen = choose(points, inputs["resistance_least_ohm"], inputs["band_quadrature_deg"])
    except SizingError as error:
        raise SizingError(f"{error}, with spirals of qaf.spiral.turns = {shape_inputs['turns']} and "
                          f"qaf.spiral.width_um = {shape_inputs['width_um']} up to qaf.spiral.diameter_most_um = "
                          f"{shape_inputs['diameter_most_um']}") from None

    # drawn values
    values = chosen["values"]
    shape = geometry(shape_inputs, chosen["diameter_um"])
    side = devices.cmim_side_on_grid(fits["typical"], values["c"])
    width_i = devices.rppd_width(resistors["typical"], values["r_i"])
    width_q = devices.rppd_width(resistors["typical"], values["r_q"])
    drawn = {}
    for corner in CORNERS:
        network = {"r_i": devices.rppd_value(resistors[corner], width_i),
                   "r_q": devices.rppd_value(resistors[corner], width_q),
                   "c": devices.cmim_capacitance(fits[corner], side), "spiral": spiral.admittance(shape, frequency, frequency),
                   "load": load[corner](frequency), "wiring": wiring}
        ratio, quadrature = balance(network, frequency)
        drawn[corner] = {"ratio_db": ratio, "quadrature_error_deg": quadrature}
    length = inputs["resistor_length_um"]
    section = {
        "capacitance_f": values["c"],
        "inductance_h": spiral.inductance(shape),
        "resistance_i_ohm": values["r_i"],
        "resistance_q_ohm": values["r_q"],
        "spiral": {"width_um": shape.width_um, "space_um": shape.space_um, "diameter_um": shape.diameter_um,
                   "turns": shape.turns, "inductance_h": spiral.inductance(shape),
                   "quality_f0": spiral.quality(shape, frequency, frequency)},
        "capacitor": {"side_um": side, "capacitance_f": devices.cmim_capacitance(fits["typical"], side)},
        "resistor_i": {"width_um": width_i, "length_um": length,
                       "resistance_ohm": devices.rppd_value(resistors["typical"], width_i)},
        "resistor_q": {"width_um": width_q, "length_um": length,
                       "resistance_ohm": devices.rppd_value(resistors["typical"], width_q)},
        "load": load_table,
        "wiring_ff": {"-".join(pair): farads for pair, farads in inputs["wiring"].items()},
        "corner_scale": {"resistance": resistance_scale, "capacitance": capacitance_scale},
        "scan": [{"capacitance_ff": entry["capacitance_ff"], "diameter_um": entry["diameter_um"],
                  "r_i_ohm": entry["values"]["r_i"], "r_q_ohm": entry["values"]["r_q"],
                  "worst_deg": entry["worst_deg"], "vector_deg": entry["vector_deg"], "band_deg": entry["band_deg"],
                  "converged": entry["converged"]}
                 for entry in points],
        "solve": {corner: {"ratio_db": chosen["errors"][corner][0], "quadrature_error_deg": chosen["errors"][corner][1]}
                  for corner in CORNERS},
        "prediction": drawn,
    }

    # drawn cell in ngspice
    section["schematic"] = {corner: network_run(runner, corners, section, load_table, frequency, corner)
                            for corner in CORNERS}
    return section
