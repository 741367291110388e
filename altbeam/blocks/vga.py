from .. import kit
from ..design import DesignError, section

SECTION = "vga"
CELLS = ["vga", "decoder"]
# not drawn yet, so every bench takes their schematic netlists
DRAWN = []
LIMITS = kit.SHIFTER
CODES = range(16)
UNITS = (1, 2, 3)
STATES = ("pos", "neg", "dump")

# in-phase and quadrature parts of the first four codes
QUADRANT = ((3, 0), (3, 1), (2, 2), (1, 3))
# Q lags I by 90 degrees in the QAF, so the Q VGA takes the negative of the quadrature part
# for the phase to rise with the code.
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
    if isinstance(code, bool) or code not in CODES:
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
    if isinstance(weight, bool) or weight not in range(-3, 4):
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


def size(design, runner, sizes):
    table = [list(weights(code)) for code in CODES]
    return {"q_sign": Q_SIGN, "units": len(UNITS), "weights": table, "decoder": dict(design["vga"]["decoder"])}
