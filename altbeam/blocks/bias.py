from .. import devices, kit

SECTION = "bias"
CELLS = []
LIMITS = kit.SHIFTER
CORNERS = ("typical", "slow_hot", "fast_cold")
# rppd of the PTAT scaling
RESISTOR_WIDTH_UM = 1.0
RESISTOR_LENGTH_UM = 10.0


def ptat_factor(temp_c, reference_temp_c, resistance, reference_resistance):
    return (temp_c + kit.KELVIN) / (reference_temp_c + kit.KELVIN) * reference_resistance / resistance


def size(design, runner, sizes):
    corners = kit.corners(LIMITS)

    # rppd at each corner
    resistances = {}
    for name in CORNERS:
        table = devices.rppd_table(runner, f"resistor_{name}", corners[name],
                                   f"rppd value at {name} for the PTAT scaling", RESISTOR_LENGTH_UM,
                                   [RESISTOR_WIDTH_UM])
        resistances[name] = table[RESISTOR_WIDTH_UM]

    # ptat factor per corner
    reference = corners["typical"]["temp"]
    factors = {name: ptat_factor(corners[name]["temp"], reference, value, resistances["typical"])
               for name, value in resistances.items()}
    return {"ptat_factor": factors, "rppd_ohm": resistances,
            "resistor": {"width_um": RESISTOR_WIDTH_UM, "length_um": RESISTOR_LENGTH_UM}}
