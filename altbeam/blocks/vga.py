import cmath
import math

from .. import kit
from ..checks import metrics
from ..design import DesignError, section
from . import unit_cell

SECTION = "vga"
CELLS = ["vga", "decoder"]
# no layouts yet
DRAWN = []
LIMITS = kit.SHIFTER
CODES = range(16)
UNITS = (1, 2, 3)
STATES = ("pos", "neg", "dump")

# first quadrant parts
QUADRANT = ((3, 0), (3, 1), (2, 2), (1, 3))
# Q lags I in the QAF, so the Q VGA takes the negative quadrature part for a rising phase.
Q_SIGN = -1


# sg13_lv drawing limits
DECODER_LEAST_WIDTH_UM = 0.15
DECODER_LEAST_LENGTH_UM = 0.13


class WeightError(ValueError):
    pass


# The schema's intervals are open, and the least width and length are sizes the decoder may take.
def decoder_table(table, name, path):
    keys = {key: (float, (0.0, 100.0)) for key in ("nmos_width_um", "pmos_width_um", "length_um")}
    values = section(table, keys, name, path)
    least = {"nmos_width_um": DECODER_LEAST_WIDTH_UM, "pmos_width_um": DECODER_LEAST_WIDTH_UM,
             "length_um": DECODER_LEAST_LENGTH_UM}
    for key, limit in least.items():
        if values[key] < limit:
            raise DesignError(f"{path}: key {name}.{key} = {values[key]} lies below the sg13_lv least "
                              f"of {limit} um")
    return values


SCHEMA = {"vga": {"decoder": decoder_table}}


def parts(code):
    """In-phase and quadrature parts of a code's ideal vector, 22.5 degrees per step."""
    if not isinstance(code, int) or isinstance(code, bool) or code not in CODES:
        raise WeightError(f"code {code!r} is not one of 0 to 15")
    quadrant, step = divmod(code, 4)
    real, imaginary = QUADRANT[step]
    for _ in range(quadrant):
        real, imaginary = -imaginary, real
    return real, imaginary


def weights(code, q_sign=Q_SIGN):
    """The signed weights of the I and Q VGAs, each -3 to 3."""
    if q_sign not in (1, -1):
        raise WeightError(f"the Q sign must be 1 or -1, not {q_sign!r}")
    real, imaginary = parts(code)
    return real, q_sign * imaginary


def unit_states(weight):
    """Thermometer code: units 1 to |weight| steer to the weight's sign and the rest dump."""
    if not isinstance(weight, int) or isinstance(weight, bool) or weight not in range(-3, 4):
        raise WeightError(f"weight {weight!r} is not one of -3 to 3")
    state = "pos" if weight > 0 else "neg"
    return tuple(state if unit <= abs(weight) else "dump" for unit in UNITS)


def select_lines():
    """The decoder's 18 outputs in port order."""
    return [f"{vga}_sel_{state}{unit}" for vga in ("i", "q") for unit in UNITS for state in STATES]


def selects(code, q_sign=Q_SIGN):
    """Each select line of both VGAs at a code, 1 for the on rail."""
    levels = {}
    for vga, weight in zip(("i", "q"), weights(code, q_sign)):
        for unit, state in zip(UNITS, unit_states(weight)):
            for name in STATES:
                levels[f"{vga}_sel_{name}{unit}"] = int(name == state)
    return levels


# stability benches
WEIGHTS = (3, 2, 1, 0, -1, -2, -3)
# codes that toggle every pin
STABILITY_CODES = (0, 3, 8, 12)
STABILITY = {
    "vga": {
        "bench": "vga_tb_stability",
        "cells": ("vga_unit", "vga"),
        "ports": ("inp", "inn", "outp", "outn"),
        "pairs": {"input": ("inp", "inn"), "output": ("outp", "outn")},
        "states": tuple(f"weight{weight}" for weight in WEIGHTS),
        "common_mode": "input",
        "branches": unit_cell.STABILITY["vga_unit"]["branches"],
    },
    "decoder": {
        "bench": "decoder_tb_stability",
        "ports": (*(f"code{bit}" for bit in range(4)), *select_lines()),
        "states": tuple(f"code{code}" for code in STABILITY_CODES),
        "scales": (1,),
    },
}

# logic bench data files
TERMINALS = {"decoder": {f"code {code}": f"logic_code{code}.data" for code in CODES}}


def input_ratio(ratio_db, quadrature_error_deg):
    """The Q VGA's input over the I VGA's from the QAF's I/Q ratio and quadrature error as its bench
    reads them, the phase of I over Q less 90 degrees."""
    return 10 ** (-ratio_db / 20) * cmath.exp(-1j * math.radians(90 + quadrature_error_deg))


def predict(qaf_prediction):
    """The states figures at each corner from the weight set and the QAF's predicted balance. The unit's
    transconductance, the QAF's loss and the load scale every state alike, so no RMS figure holds them."""
    predicted = {}
    for corner, balance in qaf_prediction.items():
        gains = vectors(q_over_i=input_ratio(balance["ratio_db"], balance["quadrature_error_deg"]))
        predicted[corner] = {name: function(gains) for name, function in metrics.PREDICTED.items()}
    return predicted


def size(design, runner, sizes):
    table = [list(weights(code)) for code in CODES]
    return {"q_sign": Q_SIGN, "units": len(UNITS), "weights": table, "decoder": dict(design["vga"]["decoder"]),
            "prediction": predict(sizes["qaf"]["prediction"])}


def vectors(q_sign=Q_SIGN, i_scales=(1, 1, 1), q_scales=(1, 1, 1), q_over_i=-1j):
    """The summed output of each code, a unit's share being its scale with the sign of its state. q_over_i is
    the Q VGA's input over the I VGA's, -1j where Q lags I by exactly 90 degrees."""
    for scales in (i_scales, q_scales):
        if len(scales) != len(UNITS):
            raise WeightError(f"{len(scales)} unit scales given for {len(UNITS)} units")
    signs = {"pos": 1, "neg": -1, "dump": 0}
    outputs = []
    for code in CODES:
        in_phase, quadrature = [sum(scale * signs[state] for scale, state in zip(scales, unit_states(weight)))
                                for weight, scales in zip(weights(code, q_sign), (i_scales, q_scales))]
        outputs.append(in_phase + q_over_i * quadrature)
    return outputs
