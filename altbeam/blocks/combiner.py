import math

import numpy as np
from scipy import optimize

from .. import devices, kit, spice, spiral
from ..design import DesignError
from ..runner import SizingError
from . import bias, qaf, unit_cell

SECTION = "combiner"
CELLS = ["combiner"]
LIMITS = kit.SHIFTER
CORNERS = ("typical", "slow_hot", "fast_cold")
EXTREMES = ("slow_hot", "fast_cold")
# CI does not run the crossing of largest power.
CROSSING = {"name": "fast_hot_high", "process": "ff", "hbt": "bcs", "res": "bcs", "cap": "bcs", "temp": 85}
# spiral pick rounds
PICK_ROUNDS = 30
# tank peak search
PEAK_SPAN_HZ = (18e9, 30e9)
PEAK_SCAN = 121
# compression search
COMPRESSION_POINTS = 256
COMPRESSION_STEPS = 60
COMPRESSION_DB = 1.0
# tank shunt search
SHUNT_RANGE_OHM = (50.0, 100000.0)
SHUNT_STEPS = 100
# lossy match rounds
MATCH_ROUNDS = 50
DBM_REFERENCE_W = 1e-3

SCHEMA = {
    "combiner": {
        "tail_current_ma": (float, (0.05, 20.0)),
        "degeneration_ohm": (float, (1.0, 2000.0)),
        "degeneration_length_um": (float, (0.4, 20.0)),
        "stopper_ohm": (float, (1.0, 1000.0)),
        "stopper_length_um": (float, (0.4, 20.0)),
        "feed_ohm": (float, (10.0, 100000.0)),
        "feed_length_um": (float, (0.4, 50.0)),
        "coupling_ratio": (float, (0.1, 20.0)),
        "collector_ohm": (float, (1.0, 5000.0)),
        "collector_wiring_ff": (float, (-50.0, 50.0)),
        "collector_wiring_us": (float, (-1000.0, 1000.0)),
        "tank_wiring_ff": (float, (0.0, 500.0)),
        "load_wiring_ff": (float, (0.0, 500.0)),
        "tank_swing_v": (float, (0.01, 1.5)),
        "shunt_length_um": (float, (0.4, 50.0)),
        "input_dbm": (float, (-60.0, 10.0)),
        "match_quality": (float, (0.5, 100.0)),
        "gain_margin_db": (float, (0.0, 30.0)),
        "trim_share": (float, (0.0, 1.0)),
        "bias_allowance_mw": (float, (0.0, 40.0)),
        "tank_spiral": {
            "width_um": (float, (2.0, 30.0)),
            "space_um": (float, (2.0, 30.0)),
            "turns": (int, (1, 10)),
        },
        "load_spiral": {
            "width_um": (float, (2.0, 30.0)),
            "space_um": (float, (2.0, 30.0)),
            "turns": (int, (1, 10)),
        },
    },
}

# predicted bench figures
PREDICTION = {"combiner": {"tank_peak_hz": "tank_peak_hz", "tank_impedance_ohm": "tank_impedance_ohm",
                           "gain_db": "gain_db"}}

# stability bench
# Either plate of a coupling or load capacitor may face the tank or the collector.
STABILITY = {
    "combiner": {
        "bench": "combiner_tb_stability",
        "ports": ("tankp", "tankn", "outp", "outn"),
        "pairs": {"tank": ("tankp", "tankn"), "output": ("outp", "outn")},
        "states": ("biased",),
        "branches": {r"cascode_bias|base_bias|tail_bias": "bypass_branch_l", "damp": "damper_branch_l",
                     r"tank[pn]|base_[pn]": "combiner_coupling_branch_l",
                     r"collector_[pn]|out[pn]": "combiner_load_branch_l"},
    },
}

# gain bench readings
HEADROOM = {"combiner": {"bias": "biased"}}

# spiral wiring per side
SIDES = {"combiner": {"tank_wiring_ff": ("tankp", "tankn"), "load_wiring_ff": None}}

# stage table
STAGES = ("source", "input", "match", "qaf", "vga", "tank", "combiner", "load")


def check(design, path):
    inputs = design["combiner"]
    if inputs["collector_ohm"] <= design["design"]["port_ohm"] / 2:
        raise DesignError(f"{path}: key combiner.collector_ohm must lie above half of design.port_ohm, "
                          f"the load that the L-section raises")


def centred_inductance(capacitances, frequency):
    """The inductance whose resonances with the two extreme capacitances lie equally far either side of
    frequency. It does not depend on the order of the two."""
    if len(capacitances) != 2 or min(capacitances) <= 0:
        raise SizingError(f"the tank needs two positive extreme capacitances, not {capacitances}")
    root = sum(1 / math.sqrt(value) for value in capacitances) / (4 * math.pi * frequency)
    return root * root


def resonance(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def node_resonance(inductance, node, coupling, combiner_input):
    """w0 = [L0·(Cp + C0·Cin/(C0 + Cin))]^-1/2, the whole node."""
    return resonance(inductance, node + coupling * combiner_input / (coupling + combiner_input))


def series_resonance(inductance, coupling, combiner_input):
    """The series-loading form w0 = (L0·C0)^-1/2·(1 + C0/Cin)^1/2, the case Cp = 0."""
    return resonance(inductance, coupling) * math.sqrt(1 + coupling / combiner_input)


def side_admittance(matrix):
    """Admittance of one end of a centre-tapped spiral in differential drive, its tap at AC ground."""
    return matrix[0, 0] - matrix[0, 2]


def spiral_capacitance(geometry, frequency):
    """The capacitance that one end of the spiral adds to its node in differential drive at frequency."""
    omega = 2 * math.pi * frequency
    side = side_admittance(spiral.admittance(geometry, frequency, frequency))
    return (side.imag + 1 / (omega * spiral.inductance(geometry) / 2)) / omega


def settled_pick(coil, side_inductance, frequency, name):
    """The centre-tapped spiral of the inductance per side that side_inductance gives for the spiral's own
    capacitance. That capacitance moves the pick, so it is picked again until two picks lie within a
    diameter grid step, which a pick and its neighbour can otherwise swap for ever."""
    own = 0.0
    shape = None
    for _ in range(PICK_ROUNDS):
        side = side_inductance(own)
        try:
            picked = spiral.pick(2 * side, coil["width_um"], coil["space_um"], coil["turns"], model="inductor3")
        except spiral.SpiralError as error:
            raise SizingError(f"no inductor3 of combiner.{name} serves it: {error}") from None
        if shape is not None and abs(picked.diameter_um - shape.diameter_um) <= spiral.DIAMETER_GRID_UM * 1.001:
            return picked, spiral_capacitance(picked, frequency)
        shape = picked
        own = spiral_capacitance(shape, frequency)
    raise SizingError(f"the spiral of combiner.{name} did not settle in {PICK_ROUNDS} picks")


def pick_tank(inputs, nodes, coupling, combiner_input, frequency):
    """The tank spiral whose resonance on the whole node is centred between the extremes."""
    totals = [nodes[corner] + coupling[corner] * combiner_input[corner] / (coupling[corner] + combiner_input[corner])
              for corner in EXTREMES]
    return settled_pick(inputs["tank_spiral"], lambda own: centred_inductance([total + own for total in totals],
                                                                              frequency),
                        frequency, "tank_spiral")


def tank_admittance(corner_load, shape, coupling, base, frequency, skin_frequency):
    """Admittance per side of the loaded tank node: the unit collectors, the spiral and the coupling
    capacitor in series with the base. The unit and base admittances are those at f0."""
    omega = 2 * math.pi * frequency
    units = corner_load["conductance_s"] + 1j * omega * corner_load["capacitance_f"]
    series = 1 / (1 / (1j * omega * coupling) + 1 / base)
    return units + side_admittance(spiral.admittance(shape, frequency, skin_frequency)) + series


def tank_peak(impedance, span=PEAK_SPAN_HZ):
    """Frequency of the largest |Z| over the span, a scan refined by a bounded search."""
    scan = np.linspace(*span, PEAK_SCAN)
    values = [abs(impedance(frequency)) for frequency in scan]
    best = int(np.argmax(values))
    if best in (0, len(scan) - 1):
        raise SizingError(f"the tank impedance peaks at the edge of {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz")
    result = optimize.minimize_scalar(lambda frequency: -abs(impedance(frequency)),
                                      bounds=(scan[best - 1], scan[best + 1]), method="bounded")
    return float(result.x)


def l_section(load_ohm, raised_ohm, frequency):
    """Series capacitor into the load and the parallel equivalent that the collector sees: Q of the
    section, C1, and the capacitance that the shunt spiral must tune out beside raised_ohm."""
    if raised_ohm <= load_ohm:
        raise SizingError(f"an L-section raises {load_ohm:g} ohm only to more, not to {raised_ohm:g} ohm")
    omega = 2 * math.pi * frequency
    quality = math.sqrt(raised_ohm / load_ohm - 1)
    series = 1 / (omega * quality * load_ohm)
    parallel = series * quality * quality / (1 + quality * quality)
    return quality, series, parallel


def mismatch_gain_db(impedance, source_ohm):
    """What a lossless match gives back, 10·log10(1/(1 - |Γ|²))."""
    reflection = (impedance - source_ohm) / (impedance + source_ohm)
    return -10 * math.log10(1 - abs(reflection) ** 2)


def match_section(impedance, source_ohm, quality):
    """Series reactance on the load side, a spiral of the given Q, and shunt susceptance on the source side
    of an L-section that matches the load with the spiral's loss. Its loss R = X/Q joins the load, so the
    reactance is found again until it settles. Gives the two elements and the load with the loss."""
    if impedance.real <= 0 or impedance.real >= source_ohm:
        raise SizingError(f"an L-section with a series spiral serves a load below {source_ohm:g} ohm, "
                          f"not {impedance:.4g} ohm")
    resistance = impedance.real
    for _ in range(MATCH_ROUNDS):
        reactance = math.sqrt(resistance * (source_ohm - resistance)) - impedance.imag
        if reactance <= 0:
            raise SizingError(f"the load {impedance:.4g} ohm needs no series inductance")
        updated = impedance.real + reactance / quality
        if updated >= source_ohm:
            raise SizingError(f"a series spiral of Q {quality:g} cannot match {impedance:.4g} ohm to "
                              f"{source_ohm:g} ohm")
        if abs(updated - resistance) < 1e-9 * source_ohm:
            resistance = updated
            break
        resistance = updated
    else:
        raise SizingError(f"the lossy L-section did not settle in {MATCH_ROUNDS} rounds")
    reactance = math.sqrt(resistance * (source_ohm - resistance)) - impedance.imag
    total = complex(resistance, impedance.imag + reactance)
    susceptance = total.imag / abs(total) ** 2
    return reactance, susceptance, resistance


def match_gain_db(impedance, source_ohm, quality):
    """Gain over the unmatched input of the L-section of match_section. The section takes the whole
    available power, and the load gets the part that the spiral does not burn."""
    _, _, resistance = match_section(impedance, source_ohm, quality)
    reflection = (impedance - source_ohm) / (impedance + source_ohm)
    return 10 * math.log10(impedance.real / resistance / (1 - abs(reflection) ** 2))


def fundamental_ratio(amplitude, current, resistance, thermal):
    """Large-signal over small-signal fundamental of a degenerated differential pair, driven with
    amplitude volts peak across its bases. The pair's law is v = VT·ln((I + i)/(I - i)) + R·i."""
    def differential(voltage):
        low, high = -current, current
        return optimize.brentq(lambda i: thermal * math.log((current + i) / (current - i)) + resistance * i
                               - voltage, low * (1 - 1e-12), high * (1 - 1e-12))

    phases = 2 * math.pi * (np.arange(COMPRESSION_POINTS) + 0.5) / COMPRESSION_POINTS
    output = np.array([differential(amplitude * math.cos(phase)) for phase in phases])
    first = 2 * np.mean(output * np.cos(phases))
    slope = 1 / (2 * thermal / current + resistance)
    return first / (slope * amplitude)


def compression_amplitude(current, resistance, thermal):
    """Peak differential input at which the pair's fundamental has fallen by 1 dB."""
    target = 10 ** (-COMPRESSION_DB / 20)
    low, high = 1e-4, 10 * (current * resistance + 2 * thermal)
    for _ in range(COMPRESSION_STEPS):
        middle = math.sqrt(low * high)
        if fundamental_ratio(middle, current, resistance, thermal) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def mean_weight(weights, units):
    """Mean over the codes of the VGA gain in dB against code 0, from the weight set."""
    gains = [20 * math.log10(abs(in_phase - 1j * quadrature) / units) for in_phase, quadrature in weights]
    return sum(gains) / len(gains)


def available_source(input_dbm, source_ohm):
    """Peak differential voltage that a matched load of the source sees, half the open-circuit voltage."""
    power = DBM_REFERENCE_W * 10 ** (input_dbm / 10)
    return math.sqrt(2 * power * source_ohm)


def stage_table(values, with_match=True):
    """Gain in dB of each stage and the peak swing per side at its output, at the plan's input power.
    values holds one corner's figures: source_ohm, input_dbm, qaf_impedance, match_db, qaf_gain, unit_gm_s,
    units, tank_ohm, tank_db (the coupling divider), combiner_db (bases to collectors), load_db (collectors
    to the load), and the compression amplitudes and swing budget that name the stage that compresses first."""
    source = available_source(values["input_dbm"], values["source_ohm"])
    impedance = values["qaf_impedance"]
    divider = 20 * math.log10(2 * abs(impedance / (impedance + values["source_ohm"])))
    match = values["match_db"] if with_match else 0.0
    vga_db = 20 * math.log10(values["units"] * values["unit_gm_s"] * values["tank_ohm"])
    gains = {"source": 0.0, "input": divider, "match": match, "qaf": 20 * math.log10(values["qaf_gain"]),
             "vga": vga_db, "tank": values["tank_db"], "combiner": values["combiner_db"], "load": values["load_db"]}
    table = []
    level = source
    for stage in STAGES:
        level *= 10 ** (gains[stage] / 20)
        table.append({"stage": stage, "gain_db": gains[stage], "swing_v": level / 2})
    swings = {row["stage"]: row["swing_v"] for row in table}

    # stage loads
    loads = {
        "vga": 2 * swings["qaf"] / values["unit_compression_v"],
        "tank": swings["vga"] / values["swing_budget_v"],
        "combiner": 2 * swings["tank"] / values["combiner_compression_v"],
        "load": swings["combiner"] / values["swing_budget_v"],
    }
    first = max(loads, key=loads.get)
    return {"rows": table, "gain_db": sum(gains.values()), "loads": loads, "compresses_first": first}


def ac_run(runner, corner, section, unit, frequency, factor, cascode):
    name = f"combiner_ac_{corner['name']}"
    tail = section["tail"]
    degeneration = section["degeneration"]
    figures = runner.run(
        name, "sizing_combiner_ac.sp.j2", corner,
        "combiner pair at f0: transconductance, input admittance per base, output admittance per collector",
        collector_current=section["collector_current_a"] * factor, tail_current=section["tail_current_a"] * factor,
        fingers=section["emitter_fingers"], degeneration_width_um=degeneration["width_um"],
        degeneration_length_um=degeneration["length_um"], stopper_width_um=section["stopper"]["width_um"],
        stopper_length_um=section["stopper"]["length_um"], tail_vds=unit["tail"]["vds_v"],
        tail_width_um=tail["width_um"], tail_length_um=tail["length_um"], tail_fingers=tail["fingers"],
        vcc=corner["vdd"], cascode=cascode, frequency=frequency)
    names = ["collector_current", "tail_current", "base_bias", "pair_vce", "cascode_vce", "tail_vds",
             "gm_real", "gm_imag", "yin_real", "yin_imag", "yout_real", "yout_imag"]
    values = dict(zip(names, spice.need(figures, names, name)))
    omega = 2 * math.pi * frequency
    return {
        "collector_current_a": values["collector_current"],
        "tail_current_a": values["tail_current"],
        "base_bias_v": values["base_bias"],
        "pair_vce_v": values["pair_vce"],
        "cascode_vce_v": values["cascode_vce"],
        "tail_vds_v": values["tail_vds"],
        "gm_s": math.hypot(values["gm_real"], values["gm_imag"]),
        "gm_phase_deg": math.degrees(math.atan2(values["gm_imag"], values["gm_real"])),
        "input": {"conductance_s": values["yin_real"], "capacitance_f": values["yin_imag"] / omega},
        "output": {"conductance_s": values["yout_real"], "capacitance_f": values["yout_imag"] / omega},
    }


def unit_loads(sizes, inputs):
    """Admittance per tank side of the unit collectors at each corner: both VGAs' units, each output
    as the unit's AC run records it with what the extraction adds."""
    count = 2 * sizes["vga"]["units"]
    table = {}
    for corner in CORNERS:
        output = sizes["unit"][unit_cell.ac_key(corner)]["output"]
        table[corner] = {
            "conductance_s": count * (output["conductance_s"] + inputs["collector_wiring_us"] * 1e-6),
            "capacitance_f": count * (output["capacitance_f"] + inputs["collector_wiring_ff"] * 1e-15)}
    return table


def fit_capacitors(runner, corners, frequency):
    return {corner: devices.cmim_run(runner, f"combiner_cmim_{corner}", corners[corner],
                                     "cap_cmim capacitance per area at f0", frequency)
            for corner in CORNERS}


def resistor(runner, corners, name, target, length):
    table = devices.rppd_table(runner, f"combiner_rppd_{name}", corners["typical"],
                               f"rppd value against width at the combiner's {name} length", length)
    width = devices.rppd_width(table, target)
    return {"width_um": width, "length_um": length, "resistance_ohm": devices.rppd_value(table, width),
            "target_ohm": target}


def crossing_factor(runner, corners, sizes):
    """PTAT factor at the crossing of largest power, from an rppd run there."""
    entry = dict(CROSSING, vdd=corners["fast_cold"]["vdd"])
    table = devices.rppd_table(runner, f"resistor_{CROSSING['name']}", entry,
                               "rppd value at the crossing of largest power, for the PTAT scaling",
                               sizes["bias"]["resistor"]["length_um"], [sizes["bias"]["resistor"]["width_um"]])
    resistance = table[sizes["bias"]["resistor"]["width_um"]]
    factor = bias.ptat_factor(entry["temp"], corners["typical"]["temp"], resistance,
                              sizes["bias"]["rppd_ohm"]["typical"])
    return entry, factor


def power_plan(inputs, sizes, section, factors, limit):
    """DC power by consumer with the gain trim at full scale, against the power row."""
    units = 2 * sizes["vga"]["units"]
    plan = {}
    for name, (supply, factor) in factors.items():
        unit_mw = units * sizes["unit"]["tail_current_a"] * factor * supply * 1e3
        trim_mw = unit_mw * inputs["trim_share"]
        combiner_mw = section["tail_current_a"] * factor * supply * 1e3
        total = unit_mw + trim_mw + combiner_mw + inputs["bias_allowance_mw"]
        plan[name] = {"supply_v": supply, "ptat_factor": factor, "units_mw": unit_mw, "trim_mw": trim_mw,
                      "combiner_mw": combiner_mw, "bias_mw": inputs["bias_allowance_mw"], "total_mw": total,
                      "margin_mw": limit - total}
    return plan


def size(design, runner, sizes):
    inputs = design["combiner"]
    unit = sizes["unit"]
    frequency = sizes["f0_hz"]
    omega = 2 * math.pi * frequency
    corners = kit.corners(LIMITS)
    factors = sizes["bias"]["ptat_factor"]
    drop = design["supply"]["vcc_v"] - design["supply"]["select_on_v"]

    # devices
    tail_current = inputs["tail_current_ma"] * 1e-3
    largest = tail_current / 2 * max(factors.values())
    fingers = unit_cell.emitter_fingers(largest, unit["peak_ft_current_a"])
    tail = unit_cell.tail_leg(runner, corners, design["unit"], tail_current * factors["slow_hot"],
                              name="combiner_tail_slow_hot")
    section = {
        "tail_current_a": tail_current,
        "collector_current_a": tail_current / 2,
        "emitter_fingers": fingers,
        "tail": tail,
        "degeneration": resistor(runner, corners, "degeneration", inputs["degeneration_ohm"],
                                 inputs["degeneration_length_um"]),
        "feed": resistor(runner, corners, "feed", inputs["feed_ohm"], inputs["feed_length_um"]),
        "stopper": resistor(runner, corners, "stopper", inputs["stopper_ohm"], inputs["stopper_length_um"]),
        "bypass": dict(unit["bypass"]),
        "damper": dict(unit["damper"]),
    }

    # pair at each corner
    section["ac"] = {corner: ac_run(runner, corners[corner], section, unit, frequency, factors[corner],
                                    corners[corner]["vdd"] - drop)
                     for corner in CORNERS}
    combiner_input = {corner: section["ac"][corner]["input"]["capacitance_f"] for corner in CORNERS}

    # coupling capacitor
    fits = fit_capacitors(runner, corners, frequency)
    side = devices.cmim_side_on_grid(fits["typical"], inputs["coupling_ratio"] * combiner_input["typical"])
    coupling = {corner: devices.cmim_capacitance(fits[corner], side) for corner in CORNERS}
    section["coupling"] = {"side_um": side, "capacitance_f": coupling["typical"], "ratio": inputs["coupling_ratio"],
                           "corners_f": coupling}

    # tank on the whole node
    units = unit_loads(sizes, inputs)
    loads = {corner: {"conductance_s": units[corner]["conductance_s"],
                      "capacitance_f": units[corner]["capacitance_f"] + inputs["tank_wiring_ff"] * 1e-15}
             for corner in CORNERS}
    nodes = {corner: loads[corner]["capacitance_f"] for corner in CORNERS}
    shape, own = pick_tank(inputs, nodes, coupling, combiner_input, frequency)
    side_inductance = spiral.inductance(shape) / 2
    section["tank"] = {
        "spiral": {"model": "inductor3", "width_um": shape.width_um, "space_um": shape.space_um,
                   "diameter_um": shape.diameter_um, "turns": shape.turns, "inductance_h": spiral.inductance(shape),
                   "quality_f0": spiral.quality(shape, frequency, frequency)},
        "side_inductance_h": side_inductance,
        "spiral_capacitance_f": own,
        "units": units,
        "node": loads,
        "resonance_hz": {corner: node_resonance(side_inductance, nodes[corner] + own, coupling[corner],
                                                combiner_input[corner]) for corner in CORNERS},
        "series_loading_hz": {corner: series_resonance(side_inductance, coupling[corner], combiner_input[corner])
                              for corner in CORNERS},
    }

    # load section
    load_ohm = sizes["port_ohm"] / 2
    quality, series, parallel = l_section(load_ohm, inputs["collector_ohm"], frequency)
    load_side = devices.cmim_side_on_grid(fits["typical"], series)
    output = section["ac"]["typical"]["output"]["capacitance_f"] + inputs["load_wiring_ff"] * 1e-15
    load_shape, own_load = settled_pick(inputs["load_spiral"],
                                        lambda own: 1 / (omega * omega * (parallel + output + own)),
                                        frequency, "load_spiral")
    section["load"] = {
        "spiral": {"model": "inductor3", "width_um": load_shape.width_um, "space_um": load_shape.space_um,
                   "diameter_um": load_shape.diameter_um, "turns": load_shape.turns,
                   "inductance_h": spiral.inductance(load_shape),
                   "quality_f0": spiral.quality(load_shape, frequency, frequency)},
        "capacitor": {"side_um": load_side, "capacitance_f": devices.cmim_capacitance(fits["typical"], load_side),
                      "target_f": series},
        "collector_ohm": inputs["collector_ohm"],
        "quality": quality,
    }

    # predictions and stage table
    mean_db = mean_weight(sizes["vga"]["weights"], sizes["vga"]["units"])
    scale = {corner: sizes["bias"]["rppd_ohm"][corner] / sizes["bias"]["rppd_ohm"]["typical"] for corner in CORNERS}

    def evaluate(corner, shunt_ohm):
        """The predicted bench figures and the stage table of one corner with a tank shunt of shunt_ohm
        at typical, which follows the rppd spread."""
        figures = section["ac"][corner]
        conductance = figures["input"]["conductance_s"] + 1 / section["feed"]["resistance_ohm"]
        base = conductance + 1j * omega * figures["input"]["capacitance_f"]
        coupling_c = coupling[corner]
        node = dict(loads[corner], conductance_s=loads[corner]["conductance_s"] + 2 / (shunt_ohm * scale[corner]))

        def impedance(at):
            base_at = conductance + 2j * math.pi * at * figures["input"]["capacitance_f"]
            return 1 / tank_admittance(node, shape, coupling_c, base_at, at, frequency)

        tank_ohm = abs(impedance(frequency))
        share = abs(1 / (1 + base / (1j * omega * coupling_c)))

        # collector and load
        load_spiral = side_admittance(spiral.admittance(load_shape, frequency, frequency))
        capacitor = devices.cmim_capacitance(fits[corner], load_side)
        branch = 1 / (load_ohm + 1 / (1j * omega * capacitor))
        collector_y = (figures["output"]["conductance_s"] + load_spiral + branch
                       + 1j * omega * (figures["output"]["capacitance_f"] + inputs["load_wiring_ff"] * 1e-15))
        tank_db = 20 * math.log10(share)
        combiner_db = 20 * math.log10(figures["gm_s"] * abs(1 / collector_y))
        load_db = 20 * math.log10(abs(load_ohm * branch))
        predicted = {"tank_peak_hz": tank_peak(impedance), "tank_impedance_ohm": tank_ohm,
                     "gain_db": tank_db + combiner_db + load_db, "input_capacitance_f": figures["input"]["capacitance_f"]}

        # plan stage table
        network = qaf.drawn_network(sizes["qaf"], corner, frequency)
        outputs = qaf.voltages(network, frequency)
        zin = qaf.input_impedance(network, frequency)
        thermal = kit.thermal_voltage(corners[corner]["temp"])
        unit_run = unit[unit_cell.ac_key(corner)]
        values = {"source_ohm": sizes["port_ohm"], "input_dbm": inputs["input_dbm"], "qaf_impedance": zin,
                  "qaf_gain": abs(outputs["ip"] - outputs["in"]), "unit_gm_s": unit_run["gm_s"],
                  "units": sizes["vga"]["units"], "tank_ohm": tank_ohm, "tank_db": tank_db,
                  "combiner_db": combiner_db, "load_db": load_db,
                  "unit_compression_v": compression_amplitude(
                      unit_run["tail_current_a"], devices.emitter_resistance(unit["emitter_fingers"]), thermal),
                  "combiner_compression_v": compression_amplitude(
                      figures["tail_current_a"],
                      section["degeneration"]["resistance_ohm"] + devices.emitter_resistance(fingers), thermal),
                  "swing_budget_v": design["unit"]["output_swing_v"]}
        lossless = mismatch_gain_db(zin, sizes["port_ohm"])
        lossy = match_gain_db(zin, sizes["port_ohm"], inputs["match_quality"])
        swing = stage_table(dict(values, match_db=lossless))
        gain = stage_table(dict(values, match_db=lossy))
        entry = {"match_db": {"lossless": lossless, "spiral": lossy}, "qaf_impedance_ohm": [zin.real, zin.imag],
                 "gain_db": gain["gain_db"], "mean_gain_db": gain["gain_db"] + mean_db,
                 "stages": [{"stage": row["stage"], "gain_db": gain_row["gain_db"], "swing_v": row["swing_v"]}
                            for row, gain_row in zip(swing["rows"], gain["rows"])],
                 "loads": swing["loads"], "compresses_first": swing["compresses_first"],
                 "compression_v": {"unit": values["unit_compression_v"], "combiner": values["combiner_compression_v"]}}
        return predicted, entry

    def tank_swing(corner, shunt_ohm):
        return evaluate(corner, shunt_ohm)[1]["stages"][STAGES.index("vga")]["swing_v"]

    # tank shunt
    target = inputs["tank_swing_v"]
    low, high = SHUNT_RANGE_OHM
    if tank_swing("fast_cold", low) > target:
        raise SizingError(f"even {low:g} ohm across the tank leaves more than combiner.tank_swing_v = {target:g} V "
                          f"at fast_cold")
    if tank_swing("fast_cold", high) <= target:
        shunt_ohm = high
    else:
        shunt_ohm = optimize.brentq(lambda value: tank_swing("fast_cold", value) - target, low, high,
                                    xtol=1e-3, maxiter=SHUNT_STEPS)
    section["shunt"] = resistor(runner, corners, "shunt", shunt_ohm, inputs["shunt_length_um"])
    drawn_shunt = section["shunt"]["resistance_ohm"]
    prediction = {}
    plan = {}
    for corner in CORNERS:
        prediction[corner], plan[corner] = evaluate(corner, drawn_shunt)
    section["prediction"] = prediction
    section["plan"] = plan
    section["plan_input_dbm"] = inputs["input_dbm"]

    # power by consumer
    crossing, crossing_ptat = crossing_factor(runner, corners, sizes)
    supplies = {corner: (corners[corner]["vdd"], factors[corner]) for corner in CORNERS}
    supplies[CROSSING["name"]] = (crossing["vdd"], crossing_ptat)
    section["power"] = power_plan(inputs, sizes, section, supplies, kit.bound(LIMITS, "power", "max"))

    # the plan's bounds
    slow = plan["slow_hot"]["mean_gain_db"]
    if slow < inputs["gain_margin_db"]:
        raise SizingError(f"the mean gain at slow_hot, {slow:.2f} dB with the match at Q "
                          f"{inputs['match_quality']:g}, lies below combiner.gain_margin_db = "
                          f"{inputs['gain_margin_db']:g} dB")
    tank_swing = plan["fast_cold"]["stages"][STAGES.index("vga")]["swing_v"]
    if tank_swing > design["unit"]["output_swing_v"]:
        raise SizingError(f"the tank swings {tank_swing:.3f} V peak per side at fast_cold with a lossless match, "
                          f"over unit.output_swing_v = {design['unit']['output_swing_v']:g} V")
    return section
