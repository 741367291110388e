from . import kit, spice

SECTION = "bias"
CELLS = []
CORNERS = ("typical", "slow_hot", "fast_cold")


def ptat_factor(temp_c, reference_temp_c, resistance, reference_resistance):
    return (temp_c + kit.KELVIN) / (reference_temp_c + kit.KELVIN) * reference_resistance / resistance


def size(design, runner, sizes):
    # rppd at each corner
    resistances = {}
    for name in CORNERS:
        run = f"resistor_{name}"
        figures = runner.run(run, "sizing_resistor.sp.j2", name, f"rppd value at {name} for the PTAT scaling")
        resistances[name] = spice.need(figures, ["resistance"], run)[0]

    # ptat factor per corner
    reference = kit.corner("typical")["temp"]
    factors = {name: ptat_factor(kit.corner(name)["temp"], reference, value, resistances["typical"])
               for name, value in resistances.items()}
    return {"ptat_factor": factors, "rppd_ohm": resistances}
