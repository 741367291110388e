import math
import re
from pathlib import Path

import numpy as np

from . import kit, spice
from .runner import SizingError

# npn13G2 emitter finger
EMITTER_WIDTH_UM = 0.07
EMITTER_LENGTH_UM = 0.90

# fT reading frequencies
FT_READING_HZ = 20e9
FT_CHECK_HZ = 40e9

# drawing grids
RPPD_GRID_UM = 0.01
CMIM_GRID_UM = 0.01

RPPD_WIDTHS_UM = [round(0.5 + 0.1 * step, 1) for step in range(116)]
# sides of the cmim fit
CMIM_SIDES_UM = (10.0, 20.0)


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


def card_vce_max(library=None):
    match = re.search(r"\+\s*vce_max\s*=\s*([0-9.Ee+-]+)", hbt_card(library))
    if not match:
        raise SizingError("no vce_max in the npn13G2 card")
    return float(match.group(1))


def emitter_resistance(fingers, library=None):
    """re = r0*(4/Nx) of the kit's typical card."""
    match = re.search(r"\+\s*re\s*=\s*'([0-9.Ee+-]+)\*\(4/Nx\)\*\*1\*vbic_re'", hbt_card(library))
    if not match:
        raise SizingError("no emitter resistance in the npn13G2 card")
    return float(match.group(1)) * 4 / fingers


def transit_frequency(runner, name, corner, currents, fingers, vce, purpose):
    """(current, fT, Vbe, fT at the check frequency) of each collector current."""
    figures = runner.run(name, "sizing_ft.sp.j2", corner, purpose, currents=currents, fingers=fingers,
                         vce=vce, reading=FT_READING_HZ, check=FT_CHECK_HZ)
    points = []
    for index, current in enumerate(currents):
        names = [f"ft_{index}", f"vbe_{index}", f"ft_check_{index}"]
        ft, vbe, check = spice.need(figures, names, name)
        points.append((current, ft, vbe, check))
    return points


def peak_current(points):
    """Collector current of the highest fT. Ties go to the lower current."""
    if not points:
        raise SizingError("no transit-frequency points to search")
    best = points[0]
    for point in points[1:]:
        if point[1] > best[1]:
            best = point
    if best is points[-1]:
        raise SizingError("the transit frequency still rises at the largest current searched")
    return best[0]


def rppd_table(runner, name, corner, purpose, length_um, widths=RPPD_WIDTHS_UM):
    figures = runner.run(name, "sizing_rppd.sp.j2", corner, purpose, widths=widths, length_um=length_um)
    values = spice.need(figures, [f"resistance_{index}" for index in range(len(widths))], name)
    return dict(zip(widths, values))


def narrowest_width(table, target):
    for width in sorted(table):
        if table[width] <= target:
            return width
    raise SizingError(f"no rppd up to {max(table, default=0)} um wide comes down to {target} ohm")


def rppd_width(table, target):
    """Width on the rppd grid whose value is nearest the target. Conductance is close to linear in
    width, so the table is interpolated in conductance."""
    widths = sorted(table)
    conductances = [1 / table[width] for width in widths]
    goal = 1 / target
    if not conductances[0] <= goal <= conductances[-1]:
        raise SizingError(f"no rppd between {widths[0]} and {widths[-1]} um wide gives {target:.2f} ohm")
    width = float(np.interp(goal, conductances, widths))
    return round(width / RPPD_GRID_UM) * RPPD_GRID_UM


def rppd_value(table, width):
    widths = sorted(table)
    return 1 / float(np.interp(width, widths, [1 / table[value] for value in widths]))


def cmim_run(runner, name, corner, purpose, frequency):
    small, large = CMIM_SIDES_UM
    figures = runner.run(name, "sizing_cmim.sp.j2", corner, purpose, small=small, large=large, frequency=frequency)
    return cmim_fit(*spice.need(figures, ["c_small", "c_large"], name))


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


def cmim_side_on_grid(fit, target):
    return round(cmim_side(fit, target) / CMIM_GRID_UM) * CMIM_GRID_UM
