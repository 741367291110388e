import math
from collections import namedtuple
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

import numpy as np

LIBRARY = Path(__file__).resolve().parent.parent / "models" / "inductor2.lib"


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


def least_diameter(width_um, space_um, turns):
    """inductor_minD of the PCell library, the inner diameter to which the PCell raises a smaller d."""
    w, s = _number("width", width_um), _number("space", space_um)
    turns = _turns(turns)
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

    def __post_init__(self):
        width = _number("width", self.width_um)
        space = _number("space", self.space_um)
        diameter = _number("diameter", self.diameter_um)
        turns = _turns(self.turns)
        if width < LEAST_WIDTH_UM - 1e-9:
            raise SpiralError(f"width {width} um is below the PCell's least {LEAST_WIDTH_UM} um")
        if space < LEAST_SPACE_UM - 1e-9:
            raise SpiralError(f"space {space} um is below the PCell's least {LEAST_SPACE_UM} um")
        _on_grid("width", width, 2 * GRID_UM)
        _on_grid("space", space, GRID_UM)
        _on_grid("diameter", diameter, 2 * GRID_UM)
        for name, value in (("width_um", width), ("space_um", space), ("diameter_um", diameter)):
            object.__setattr__(self, name, value)
        least = least_diameter(width, space, turns)
        if diameter < least - 1e-6:
            raise SpiralError(f"diameter {diameter} um is below {least:.3f} um, the least inductor2 of width {width} um, "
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
    if n <= 2:
        pitch = w + s
    else:
        w_um, s_um = geometry.width_um, geometry.space_um
        crossing = _grid_fix(w_um / math.sqrt(2) + s_um / 2) + _grid_fix(s_um * 0.4143) + 2 * STEP_UM
        pitch = 2 * (crossing * 1e-6 + 1.5 * w + s)
    return {"w": w, "s": s, "d": d, "n": n, "turn_space": turn_space, "outer": outer, "mean": mean,
            "lead": lead, "pitch": pitch}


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


def inductance(geometry):
    """Current sheet of the turns, its thickness term and the feed pair, in H."""
    return sheet_inductance(geometry) + thickness_inductance(geometry) + feed_inductance(geometry)


def _skin_factor(sheet, thickness, frequency):
    """AC over DC resistance of a trace with its current in one skin depth under its face (Yue and Wong)."""
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * MU0))
    return thickness / depth / (1 - math.exp(-thickness / depth))


def _resistances(geometry, frequency):
    shape = _shape(geometry)
    n, w = shape["n"], shape["w"]
    lead_sheet, lead_thickness, _ = _lead_metal(n)
    coil = TOP_METAL2_SHEET * OCTAGON_PERIMETER * n * shape["mean"] / w
    leads = lead_sheet * 2 * shape["lead"] / w
    if n == 1:
        vias = 0.0
    else:
        # square via arrays
        cuts = math.floor((geometry.width_um + VIA_ALLOWANCE_UM) / VIA_PITCH_UM)
        vias = 2 * n * TOP_VIA2_RESISTANCE / (cuts * cuts)
    direct = coil + leads + vias
    skin = (coil * _skin_factor(TOP_METAL2_SHEET, TOP_METAL2_THICKNESS, frequency)
            + leads * _skin_factor(lead_sheet, lead_thickness, frequency) + vias)
    return direct, skin


def resistance(geometry, frequency):
    """Series resistance with the skin effect at frequency, the value the skin branch meets at its own frequency."""
    _number("frequency", frequency)
    return _resistances(geometry, frequency)[1]


def elements(geometry, frequency):
    """Element values of the pi model whose skin branch meets the resistance at frequency, the
    design's f0, which the bench parameters give models/inductor2.lib as inductor2_skin_frequency."""
    frequency = _number("skin frequency", frequency)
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
    length = OCTAGON_PERIMETER * n * shape["mean"]
    oxide_capacitance = oxide * w * (length / TOP_METAL2_HEIGHT + 2 * shape["lead"] / lead_height) / 2
    disk = math.sqrt(4 * OCTAGON_AREA / math.pi) * shape["outer"]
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


def admittance(geometry, frequency, skin_frequency):
    """Two-port admittance matrix of the .lib network with bn grounded, ports p and m."""
    frequency = _number("frequency", frequency)
    values = elements(geometry, skin_frequency)
    jw = 2j * math.pi * frequency
    skin = 1 / (1 / values.skin_resistance + 1 / (jw * values.skin_inductance))
    series = 1 / (values.resistance + jw * values.inductance + skin) + jw * values.series_capacitance
    substrate = 1 / values.substrate_resistance + jw * values.substrate_capacitance
    shunt = 1 / (1 / (jw * values.oxide_capacitance) + 1 / substrate)
    return np.array([[series + shunt, -series], [-series, series + shunt]], dtype=complex)


def quality(geometry, frequency, skin_frequency):
    """Q seen from one port with the other grounded."""
    impedance = 1 / admittance(geometry, frequency, skin_frequency)[0, 0]
    return impedance.imag / impedance.real


def _diameter_grid(value_um):
    return math.ceil(round(value_um / DIAMETER_GRID_UM, 6))


def pick(target_h, width_um, space_um, turns):
    """Inner diameter on the PCell's 10 nm grid whose inductance lies nearest the target, as a Geometry."""
    target = _number("target inductance", target_h)
    width = _number("width", width_um)
    space = _number("space", space_um)
    turns = _turns(turns)
    step = DIAMETER_GRID_UM

    def geometry(index):
        return Geometry(width, space, round(index * step, 2), turns)

    low = _diameter_grid(least_diameter(width, space, turns))
    high = math.floor(round(LARGEST_DIAMETER_UM / step, 6))
    if low > high:
        raise SpiralError(f"the least inductor2 of width {width} um, space {space} um and {turns} turns is wider "
                          f"than the search's largest diameter, {LARGEST_DIAMETER_UM} um")
    smallest = inductance(geometry(low))
    if target < smallest:
        raise SpiralError(f"{target * 1e12:.2f} pH is below the smallest inductor2 of width {width} um, space {space} um "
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
