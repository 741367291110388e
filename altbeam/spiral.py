import math
from collections import namedtuple
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

import numpy as np

LIBRARY = Path(__file__).resolve().parent.parent / "models" / "inductor2.lib"
TAPPED_LIBRARY = LIBRARY.with_name("inductor3.lib")
# the kit's spiral models
MODELS = ("inductor2", "inductor3")
LIBRARIES = {"inductor2": LIBRARY, "inductor3": TAPPED_LIBRARY}


class SpiralError(Exception):
    pass


MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
SILICON_PERMITTIVITY = 11.9

# SG13G2 Process Specification, Rev. 1.2
TOP_METAL2_THICKNESS = 3.0e-6  # TTM2, section 2.16
TOP_METAL1_THICKNESS = 2.0e-6  # TTM1, section 2.16
TOP_METAL2_ISOLATOR = 2.8e-6  # TILTM2, section 2.16
TOP_METAL2_SHEET = 0.011  # RSTM2, section 2.13, ohm per square
TOP_METAL1_SHEET = 0.018  # RSTM1, section 2.13
TOP_VIA2_RESISTANCE = 1.1  # RTV2, section 2.14, ohm per cut
TOP_METAL_OVERLAP = 13e-6  # CATOPMET2, section 2.17, 13 aF/um2
OXIDE_PERMITTIVITY = 4.1  # figure 1.1.1
SUBSTRATE_RESISTIVITY = 0.5  # RSBLK, section 2.13, 50 ohm cm
# section 2.16 upwards from the silicon under the shallow trench: TSTI, TILD0, TMET1, then TILD1 to TILD4
# each under TMET2 to TMET5, and TILDTM1
BELOW_TOP_METAL1_UM = (0.40, 0.64, 0.42, 0.54, 0.49, 0.54, 0.49, 0.54, 0.49, 0.54, 0.49, 0.85)
TOP_METAL1_HEIGHT = round(sum(BELOW_TOP_METAL1_UM), 6) * 1e-6
TOP_METAL2_HEIGHT = TOP_METAL1_HEIGHT + TOP_METAL1_THICKNESS + TOP_METAL2_ISOLATOR

# inductor2 PCell
LEAST_WIDTH_UM = 2.0
LEAST_SPACE_UM = 2.1
GRID_UM = 0.005
DIAMETER_GRID_UM = 2 * GRID_UM
# The PCell draws w and d on twice the grid and widens each turn's space by this step.
STEP_UM = 0.01
# lead and turn heights
LEAD_START_UM = 1.0
TURN_BOTTOM_UM = 30.0
# inductor3 PCell
TAPPED_LEAST_TURNS = 2
TAPPED_TURNS = 2
VIA_PITCH_UM = 1.96
VIA_ALLOWANCE_UM = 0.06

# Mohan current-sheet coefficients
SHEET_COEFFICIENTS = (1.07, 2.29, 0.0, 0.19)
# Greenhouse bar constant
BAR_CONSTANT = 0.50049
# bar-pair distance series
DISTANCE_SERIES = (12.0, 60.0, 168.0, 360.0, 660.0)

# octagon perimeter and area
OCTAGON_PERIMETER = 8 * (math.sqrt(2) - 1)
OCTAGON_AREA = 2 * (math.sqrt(2) - 1)

LARGEST_DIAMETER_UM = 300.0
BISECTION_STEPS = 16

Elements = namedtuple("Elements", "resistance inductance skin_resistance skin_inductance series_capacitance "
                                  "oxide_capacitance substrate_resistance substrate_capacitance")
# For inductor3 the first four elements are per half, and the shunt branches without tap_ sit at LA and LB.
TappedElements = namedtuple("TappedElements", "resistance inductance skin_resistance skin_inductance coupling "
                                              "tap_resistance tap_skin_resistance tap_skin_inductance "
                                              "series_capacitance oxide_capacitance tap_oxide_capacitance "
                                              "substrate_resistance substrate_capacitance "
                                              "tap_substrate_resistance tap_substrate_capacitance")


def _grid_fix(value):
    # GridFix of the PCell library, down to the 5 nm grid after a 0.001 grid allowance.
    return math.floor(value * (1 / GRID_UM) + 0.001) * GRID_UM


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise SpiralError(f"{name} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise SpiralError(f"{name} {value} is not finite")
    if value <= 0:
        raise SpiralError(f"{name} {value} is not positive")
    return value


def _on_grid(name, value, grid):
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise SpiralError(f"{name} {value} um is off the PCell's {grid * 1000:g} nm grid")


def _turns(value):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise SpiralError(f"turn count {value!r} is not an integer")
    if value < 1:
        raise SpiralError(f"turn count {value} is not positive")
    return int(value)


def _model(value):
    if not isinstance(value, str) or value not in MODELS:
        raise SpiralError(f"model {value!r} is not one of {', '.join(MODELS)}")
    return value


def least_diameter(width_um, space_um, turns, model="inductor2"):
    """inductor_minD of the PCell library, the inner diameter to which the PCell raises a smaller d. Both
    PCells call it alike; inductor3 draws no fewer than two turns."""
    w, s = _number("width", width_um), _number("space", space_um)
    turns = _turns(turns)
    if _model(model) == "inductor3" and turns < TAPPED_LEAST_TURNS:
        raise SpiralError(f"turn count {turns} is below the inductor3 PCell's least {TAPPED_LEAST_TURNS}")
    root = math.sqrt(2)
    if turns == 1:
        return _grid_fix((s + w + w) * (1 + root) / 2 + STEP_UM * 2) * 2
    if turns == 2:
        return _grid_fix((_grid_fix(w / root + s / 2) + _grid_fix(s * 0.4143) + 0.02 + w) * 2 * (1 + root) + 0.01)
    return _grid_fix(((_grid_fix(w / root + s / 2) + _grid_fix(s * 0.4143)) * 2 + 2 * s + 4 * w) * (1 + root))


@dataclass(frozen=True)
class Geometry:
    width_um: float
    space_um: float
    diameter_um: float
    turns: int
    model: str = "inductor2"

    def __post_init__(self):
        model = _model(self.model)
        width = _number("width", self.width_um)
        space = _number("space", self.space_um)
        diameter = _number("diameter", self.diameter_um)
        turns = _turns(self.turns)
        if model == "inductor3" and turns < TAPPED_LEAST_TURNS:
            raise SpiralError(f"turn count {turns} is below the inductor3 PCell's least {TAPPED_LEAST_TURNS}")
        if model == "inductor3" and turns % 2:
            raise SpiralError(f"the inductor3 PCell joins both ends of the outer turn to the centre tap for an odd "
                              f"turn count such as {turns}, and leaves that turn open at its top, so the model takes "
                              f"{TAPPED_TURNS} turns only")
        if model == "inductor3" and turns != TAPPED_TURNS:
            raise SpiralError(f"the inductor3 model holds {TAPPED_TURNS} turns only, not {turns}: its centre-tap "
                              f"terms take one trace of each half on either side")
        if width < LEAST_WIDTH_UM - 1e-9:
            raise SpiralError(f"width {width} um is below the PCell's least {LEAST_WIDTH_UM} um")
        if space < LEAST_SPACE_UM - 1e-9:
            raise SpiralError(f"space {space} um is below the PCell's least {LEAST_SPACE_UM} um")
        _on_grid("width", width, 2 * GRID_UM)
        _on_grid("space", space, GRID_UM)
        _on_grid("diameter", diameter, 2 * GRID_UM)
        for name, value in (("width_um", width), ("space_um", space), ("diameter_um", diameter)):
            object.__setattr__(self, name, value)
        least = least_diameter(width, space, turns, model)
        if diameter < least - 1e-6:
            raise SpiralError(f"diameter {diameter} um is below {least:.3f} um, the least {model} of width {width} um, "
                              f"space {space} um and {turns} turns, to which the PCell would raise it")


def _shape(geometry):
    """Lengths in metres of the drawn spiral that the elements share."""
    n = geometry.turns
    w = geometry.width_um * 1e-6
    s = geometry.space_um * 1e-6
    d = geometry.diameter_um * 1e-6
    turn_space = s + STEP_UM * 1e-6
    outer = d + 2 * n * w + 2 * (n - 1) * turn_space
    mean = (d + outer) / 2
    lead = (LEAD_START_UM + TURN_BOTTOM_UM) * 1e-6 + (n - 1) * (w + s) + w / 2
    if geometry.model == "inductor3" and n == 2:
        # The pins sit at x = +-(w + s), either side of the centre tap.
        pitch = 2 * (w + s)
    elif n <= 2:
        pitch = w + s
    else:
        w_um, s_um = geometry.width_um, geometry.space_um
        crossing = _grid_fix(w_um / math.sqrt(2) + s_um / 2) + _grid_fix(s_um * 0.4143) + 2 * STEP_UM
        pitch = 2 * (crossing * 1e-6 + 1.5 * w + s)
    # inductor3 centre tap
    tap = (LEAD_START_UM + TURN_BOTTOM_UM) * 1e-6 + w / 2
    return {"w": w, "s": s, "d": d, "n": n, "turn_space": turn_space, "outer": outer, "mean": mean,
            "lead": lead, "pitch": pitch, "tap": tap, "length": OCTAGON_PERIMETER * n * mean}


def _bar(length, width, thickness):
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / (width + thickness)) + BAR_CONSTANT
                                            + (width + thickness) / (3 * length))


def _parallel(length, distance):
    ratio = length / distance
    return MU0 / (2 * math.pi) * length * (math.log(ratio + math.sqrt(1 + ratio * ratio))
                                            - math.sqrt(1 + 1 / (ratio * ratio)) + 1 / ratio)


def _mean_distance(pitch, width):
    ratio = (width / pitch) ** 2
    return pitch * math.exp(-sum(ratio ** (power + 1) / divisor for power, divisor in enumerate(DISTANCE_SERIES)))


def _lead_metal(turns):
    """Sheet resistance, thickness and height of the leads: TopMetal2 for one turn, TopMetal1 under the turns."""
    if turns == 1:
        return TOP_METAL2_SHEET, TOP_METAL2_THICKNESS, TOP_METAL2_HEIGHT
    return TOP_METAL1_SHEET, TOP_METAL1_THICKNESS, TOP_METAL1_HEIGHT


def sheet_inductance(geometry):
    shape = _shape(geometry)
    c1, c2, c3, c4 = SHEET_COEFFICIENTS
    fill = (shape["outer"] - shape["d"]) / (shape["outer"] + shape["d"])
    return MU0 * shape["n"] ** 2 * shape["mean"] * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill * fill)


def thickness_inductance(geometry):
    """The current sheet has no thickness. Greenhouse's bar of width w and thickness t holds
    ln(1 + t/w) less per unit length, in units of mu0/(2 pi), than a tape of width w."""
    shape = _shape(geometry)
    length = OCTAGON_PERIMETER * shape["n"] * shape["mean"]
    return -MU0 / (2 * math.pi) * length * math.log(1 + TOP_METAL2_THICKNESS / shape["w"])


def feed_inductance(geometry):
    shape = _shape(geometry)
    _, thickness, _ = _lead_metal(shape["n"])
    distance = _mean_distance(shape["pitch"], shape["w"])
    return 2 * (_bar(shape["lead"], shape["w"], thickness) - _parallel(shape["lead"], distance))


def _tapped(geometry, what):
    if geometry.model != "inductor3":
        raise SpiralError(f"{what} is an inductor3 figure; {geometry} is an {geometry.model}")


def gap_inductance(geometry):
    """The current sheet closes every turn. The inductor3 PCell leaves the innermost turn open between its two
    leads, a pitch p apart, and the model takes the sheet's share of that length out: -(sheet + thickness) p/l.
    The inductor2 model keeps its closed turns, and gets 0."""
    if geometry.model != "inductor3":
        return 0.0
    shape = _shape(geometry)
    return -(sheet_inductance(geometry) + thickness_inductance(geometry)) * shape["pitch"] / shape["length"]


def inductance(geometry):
    """Current sheet of the turns, its thickness term and the feed pair, in H; for inductor3 also the gap
    term, which gives the differential inductance between LA and LB."""
    return sheet_inductance(geometry) + thickness_inductance(geometry) + gap_inductance(geometry) \
        + feed_inductance(geometry)


def _offset_parallel(first, second, distance):
    """Partial mutual inductance of parallel filaments of lengths first and second that start side by side."""
    def term(u):
        u = abs(u)
        return u * math.log(u / distance + math.sqrt(1 + (u / distance) ** 2)) - math.sqrt(u * u + distance * distance)
    return MU0 / (4 * math.pi) * (term(first) + term(second) - term(first - second) - term(0.0))


def pair_inductance(geometry):
    """inductor3: on either side of the coil the trace of one half runs beside the trace of the other at the
    turn pitch. With the two halves' currents both towards the centre tap the two traces carry opposite
    currents, a pair of length one side's mean half turn."""
    _tapped(geometry, "pair_inductance")
    shape = _shape(geometry)
    side = OCTAGON_PERIMETER * shape["mean"] / 2
    distance = _mean_distance(shape["w"] + shape["turn_space"], shape["w"])
    return 2 * (_bar(side, shape["w"], TOP_METAL2_THICKNESS) - _parallel(side, distance))


def tap_inductance(geometry):
    """inductor3: the two leads (TopMetal1) each carrying I up, and the centre tap (TopMetal2) between them
    carrying 2I down, as the energy W = I^2 (this)/2 of their partial inductances."""
    _tapped(geometry, "tap_inductance")
    shape = _shape(geometry)
    w, lead, tap = shape["w"], shape["lead"], shape["tap"]
    _, lead_thickness, lead_height = _lead_metal(shape["n"])
    rise = TOP_METAL2_HEIGHT + TOP_METAL2_THICKNESS / 2 - lead_height - lead_thickness / 2
    beside = math.hypot(shape["pitch"] / 2, rise)
    return (_bar(lead, w, lead_thickness) + 2 * _bar(tap, w, TOP_METAL2_THICKNESS)
            + _parallel(lead, _mean_distance(shape["pitch"], w)) - 4 * _offset_parallel(lead, tap, beside))


def common_inductance(geometry):
    """inductor3: inductance between LA and LB tied together and LC, (pair + tap)/2."""
    return (pair_inductance(geometry) + tap_inductance(geometry)) / 2


def half_inductance(geometry):
    """inductor3: inductance from LA to LC with LB open, L_diff/4 + L_common, in H."""
    _tapped(geometry, "half_inductance")
    return inductance(geometry) / 4 + common_inductance(geometry)


def coupling(geometry):
    """inductor3: k of the two halves, with L_diff = 2 L_half (1 + k)."""
    _tapped(geometry, "coupling")
    return inductance(geometry) / (2 * half_inductance(geometry)) - 1


def _skin_factor(sheet, thickness, frequency):
    """AC over DC resistance of a trace with its current in one skin depth under its face (Yue and Wong)."""
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * MU0))
    return thickness / depth / (1 - math.exp(-thickness / depth))


def _cuts(geometry):
    # square via arrays
    return math.floor((geometry.width_um + VIA_ALLOWANCE_UM) / VIA_PITCH_UM)


def _resistances(geometry, frequency):
    """Series resistance, direct and with the skin effect at frequency: of the spiral from port to port, or for
    inductor3 of one half, LA to the centre, without the centre tap."""
    shape = _shape(geometry)
    n, w = shape["n"], shape["w"]
    lead_sheet, lead_thickness, _ = _lead_metal(n)
    if geometry.model == "inductor3":
        # one half
        coil = TOP_METAL2_SHEET * (shape["length"] - shape["pitch"]) / 2 / w
        leads = lead_sheet * shape["lead"] / w
        vias = n * TOP_VIA2_RESISTANCE / _cuts(geometry) ** 2
    else:
        coil = TOP_METAL2_SHEET * shape["length"] / w
        leads = lead_sheet * 2 * shape["lead"] / w
        vias = 0.0 if n == 1 else 2 * n * TOP_VIA2_RESISTANCE / _cuts(geometry) ** 2
    direct = coil + leads + vias
    skin = (coil * _skin_factor(TOP_METAL2_SHEET, TOP_METAL2_THICKNESS, frequency)
            + leads * _skin_factor(lead_sheet, lead_thickness, frequency) + vias)
    return direct, skin


def _tap_resistances(geometry, frequency):
    shape = _shape(geometry)
    direct = TOP_METAL2_SHEET * shape["tap"] / shape["w"]
    return direct, direct * _skin_factor(TOP_METAL2_SHEET, TOP_METAL2_THICKNESS, frequency)


def resistance(geometry, frequency):
    """Series resistance with the skin effect at frequency, the value the skin branch meets at its own frequency;
    for inductor3 the differential one, LA to LB."""
    _number("frequency", frequency)
    skin = _resistances(geometry, frequency)[1]
    return 2 * skin if geometry.model == "inductor3" else skin


def _substrate(shape):
    """Diameter of the disk of the outer octagon's area."""
    return math.sqrt(4 * OCTAGON_AREA / math.pi) * shape["outer"]


def elements(geometry, frequency):
    """Element values of the model whose skin branches meet the resistance at frequency, the design's f0, which the
    bench parameters give models/inductor2.lib as inductor2_skin_frequency and models/inductor3.lib as
    inductor3_skin_frequency. Elements for inductor2, TappedElements for inductor3."""
    frequency = _number("skin frequency", frequency)
    if geometry.model == "inductor3":
        return _tapped_elements(geometry, frequency)
    shape = _shape(geometry)
    n, w, d = shape["n"], shape["w"], shape["d"]
    omega = 2 * math.pi * frequency
    direct, skin = _resistances(geometry, frequency)
    skin_resistance = 2 * (skin - direct)
    total = inductance(geometry)
    main = total - skin_resistance / (2 * omega)
    if main <= 0:
        raise SpiralError(f"{geometry}: the skin branch takes more than the whole inductance at {frequency:g} Hz")

    oxide = EPSILON0 * OXIDE_PERMITTIVITY
    _, lead_thickness, lead_height = _lead_metal(n)
    turn_space = shape["turn_space"]
    gaps = OCTAGON_PERIMETER * ((n - 1) * (d - turn_space) + n * (n - 1) * (w + turn_space))
    # Neighbouring turns and the crossings sit 1/n of the port voltage apart, the leads the whole of it.
    turns_part = (TOP_METAL_OVERLAP * 3 * (n - 1) * w * w + oxide * TOP_METAL2_THICKNESS * gaps / turn_space) / (n * n)
    feed_part = oxide * lead_thickness * shape["lead"] / (shape["pitch"] - w)
    length = shape["length"]
    oxide_capacitance = oxide * w * (length / TOP_METAL2_HEIGHT + 2 * shape["lead"] / lead_height) / 2
    disk = _substrate(shape)
    return Elements(
        resistance=direct,
        inductance=main,
        skin_resistance=skin_resistance,
        skin_inductance=skin_resistance / omega,
        series_capacitance=turns_part + feed_part,
        oxide_capacitance=oxide_capacitance,
        substrate_resistance=SUBSTRATE_RESISTIVITY / disk,
        substrate_capacitance=EPSILON0 * SILICON_PERMITTIVITY * disk,
    )


def _tapped_elements(geometry, frequency):
    shape = _shape(geometry)
    n, w, d = shape["n"], shape["w"], shape["d"]
    omega = 2 * math.pi * frequency
    direct, skin = _resistances(geometry, frequency)
    skin_resistance = 2 * (skin - direct)
    tap_direct, tap_skin = _tap_resistances(geometry, frequency)
    tap_skin_resistance = 2 * (tap_skin - tap_direct)
    # Each skin branch shows R/(2 omega) of inductance at its corner, taken out here so f0 keeps L_half and L_diff.
    half = half_inductance(geometry)
    mutual = inductance(geometry) / 2 - half
    main = half - skin_resistance / (2 * omega) - tap_skin_resistance / (2 * omega)
    main_mutual = mutual + tap_skin_resistance / (2 * omega)
    if main <= 0 or abs(main_mutual) >= main:
        raise SpiralError(f"{geometry}: the skin branches take more than the halves' inductance at {frequency:g} Hz")

    oxide = EPSILON0 * OXIDE_PERMITTIVITY
    _, lead_thickness, lead_height = _lead_metal(n)
    turn_space = shape["turn_space"]
    gaps = OCTAGON_PERIMETER * ((n - 1) * (d - turn_space) + n * (n - 1) * (w + turn_space))
    # series and shunt capacitance
    turns_part = (TOP_METAL_OVERLAP * 3 * (n - 1) * w * w + oxide * TOP_METAL2_THICKNESS * gaps / turn_space) / (n * n)
    feed_part = oxide * lead_thickness * shape["lead"] / (shape["pitch"] - w)
    coil = oxide * w * (shape["length"] - shape["pitch"]) / TOP_METAL2_HEIGHT
    disk = _substrate(shape)
    # Each half splits its share between its ends, so LC takes half the coil's shunt and LA and LB a quarter each.
    return TappedElements(
        resistance=direct,
        inductance=main,
        skin_resistance=skin_resistance,
        skin_inductance=skin_resistance / omega,
        coupling=main_mutual / main,
        tap_resistance=tap_direct,
        tap_skin_resistance=tap_skin_resistance,
        tap_skin_inductance=tap_skin_resistance / omega,
        series_capacitance=turns_part + feed_part,
        oxide_capacitance=coil / 4 + oxide * w * shape["lead"] / lead_height,
        tap_oxide_capacitance=coil / 2 + oxide * w * shape["tap"] / TOP_METAL2_HEIGHT,
        substrate_resistance=2 * SUBSTRATE_RESISTIVITY / disk,
        substrate_capacitance=EPSILON0 * SILICON_PERMITTIVITY * disk / 2,
        tap_substrate_resistance=SUBSTRATE_RESISTIVITY / disk,
        tap_substrate_capacitance=EPSILON0 * SILICON_PERMITTIVITY * disk,
    )


def _skin_branch(resistance, inductance, jw):
    return 1 / (1 / resistance + 1 / (jw * inductance))


def _shunt(oxide, resistance, capacitance, jw):
    substrate = 1 / resistance + jw * capacitance
    return 1 / (1 / (jw * oxide) + 1 / substrate)


def _tapped_admittance(geometry, frequency, skin_frequency):
    """3 by 3 admittance of LA, LC and LB with bn grounded, the nodal matrix of the .lib network reduced to its
    three pins."""
    values = elements(geometry, skin_frequency)
    jw = 2j * math.pi * frequency
    # pins and centre node
    la, lc, lb, centre = range(4)
    matrix = np.zeros((4, 4), dtype=complex)

    def stamp(one, two, value):
        matrix[one, one] += value
        matrix[two, two] += value
        matrix[one, two] -= value
        matrix[two, one] -= value

    # coupled halves
    half = values.resistance + _skin_branch(values.skin_resistance, values.skin_inductance, jw)
    mutual = values.coupling * values.inductance
    impedance = np.array([[half + jw * values.inductance, jw * mutual],
                          [jw * mutual, half + jw * values.inductance]])
    branches = np.linalg.inv(impedance)
    # halves along differential path
    ends = [(la, centre), (centre, lb)]
    for i, (p, q) in enumerate(ends):
        for j, (r, s) in enumerate(ends):
            matrix[p, r] += branches[i, j]
            matrix[p, s] -= branches[i, j]
            matrix[q, r] -= branches[i, j]
            matrix[q, s] += branches[i, j]
    tap = values.tap_resistance + _skin_branch(values.tap_skin_resistance, values.tap_skin_inductance, jw)
    stamp(centre, lc, 1 / tap)
    stamp(la, lb, jw * values.series_capacitance)
    end = _shunt(values.oxide_capacitance, values.substrate_resistance, values.substrate_capacitance, jw)
    middle = _shunt(values.tap_oxide_capacitance, values.tap_substrate_resistance, values.tap_substrate_capacitance,
                    jw)
    matrix[la, la] += end
    matrix[lb, lb] += end
    matrix[lc, lc] += middle
    outer, inner = [la, lc, lb], [centre]
    reduced = matrix[np.ix_(outer, outer)] - matrix[np.ix_(outer, inner)] @ np.linalg.solve(
        matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, outer)])
    return reduced


def admittance(geometry, frequency, skin_frequency):
    """Admittance matrix of the .lib network with bn grounded, with the skin branches at skin_frequency: 2 by 2
    of p and m for inductor2, 3 by 3 of LA, LC and LB for inductor3."""
    frequency = _number("frequency", frequency)
    if geometry.model == "inductor3":
        return _tapped_admittance(geometry, frequency, skin_frequency)
    values = elements(geometry, skin_frequency)
    jw = 2j * math.pi * frequency
    skin = _skin_branch(values.skin_resistance, values.skin_inductance, jw)
    series = 1 / (values.resistance + jw * values.inductance + skin) + jw * values.series_capacitance
    shunt = _shunt(values.oxide_capacitance, values.substrate_resistance, values.substrate_capacitance, jw)
    return np.array([[series + shunt, -series], [-series, series + shunt]], dtype=complex)


def quality(geometry, frequency, skin_frequency):
    """Q seen from one port with the other grounded; for inductor3 the differential Q between LA and LB with LC
    at AC ground."""
    matrix = admittance(geometry, frequency, skin_frequency)
    if geometry.model == "inductor3":
        # differential drive, tap grounded
        impedance = 1 / ((matrix[0, 0] - matrix[0, 2]) / 2)
    else:
        impedance = 1 / matrix[0, 0]
    return impedance.imag / impedance.real


def _diameter_grid(value_um):
    return math.ceil(round(value_um / DIAMETER_GRID_UM, 6))


def pick(target_h, width_um, space_um, turns, model="inductor2"):
    """Inner diameter on the PCell's 10 nm grid whose inductance lies nearest the target, as a Geometry; for
    inductor3 the target is the differential inductance between LA and LB."""
    target = _number("target inductance", target_h)
    width = _number("width", width_um)
    space = _number("space", space_um)
    turns = _turns(turns)
    model = _model(model)
    step = DIAMETER_GRID_UM

    def geometry(index):
        return Geometry(width, space, round(index * step, 2), turns, model)

    low = _diameter_grid(least_diameter(width, space, turns, model))
    high = math.floor(round(LARGEST_DIAMETER_UM / step, 6))
    if low > high:
        raise SpiralError(f"the least {model} of width {width} um, space {space} um and {turns} turns is wider "
                          f"than the search's largest diameter, {LARGEST_DIAMETER_UM} um")
    smallest = inductance(geometry(low))
    if target < smallest:
        raise SpiralError(f"{target * 1e12:.2f} pH is below the smallest {model} of width {width} um, space {space} um "
                          f"and {turns} turns, {smallest * 1e12:.2f} pH at d = {low * step:.2f} um")
    largest = inductance(geometry(high))
    if target > largest:
        raise SpiralError(f"{target * 1e12:.2f} pH is above the search's reach for width {width} um, space {space} um "
                          f"and {turns} turns, {largest * 1e12:.2f} pH at d = {LARGEST_DIAMETER_UM} um")

    for _ in range(BISECTION_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if inductance(geometry(middle)) < target:
            low = middle
        else:
            high = middle
    if high - low > 1:
        raise SpiralError(f"the bisection left {high - low} grid steps open after {BISECTION_STEPS} steps")
    below, above = geometry(low), geometry(high)
    if target - inductance(below) <= inductance(above) - target:
        return below
    return above
