import argparse
import cmath
import math
import re
import sys
from collections import namedtuple

from .. import spice
from . import signoff_input, text_file

STATES = 16
STEP_DEG = 360 / STATES
# a quarter LSB
DISTINCT_DEG = STEP_DEG / 4
# pure I and Q codes
IN_PHASE = (0, 8)
QUADRATURE = (4, 12)

QUANTITIES = ("gain_real", "gain_imag", "zin_real", "zin_imag", "power_mw")
# read but judged elsewhere
SUPPLIES = ("vcc_ma", "vdd_ma", "vce_largest_v", "vce_least_v")
READING = re.compile(r"^\s*state(\d+)_(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(spice.NUMBER)
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)

State = namedtuple("State", "gain zin power_mw")


class MetricsError(Exception):
    pass


def wrap(degrees):
    wrapped = 180 - (180 - degrees) % 360
    # The modulo of a tiny negative operand rounds to 360, which would give -180.
    return wrapped + 360 if wrapped <= -180 else wrapped


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def counted(values, what):
    values = list(values)
    if len(values) != STATES:
        raise MetricsError(f"{len(values)} {what}, not {STATES}")
    return values


def magnitudes(gains):
    values = [abs(gain) for gain in counted(gains, "gains")]
    for state, value in enumerate(values):
        if value == 0:
            raise MetricsError(f"state {state}: the gain is zero, so it has no phase or level")
    return values


def phases(gains):
    gains = list(gains)
    magnitudes(gains)
    return [math.degrees(cmath.phase(gain)) for gain in gains]


def phase_errors(gains):
    angles = phases(gains)
    return [wrap(angle - angles[0] - STEP_DEG * state) for state, angle in enumerate(angles)]


def phase_rms_deg(gains):
    return rms(phase_errors(gains))


def gains_db(gains):
    return [20 * math.log10(value) for value in magnitudes(gains)]


def gain_mean_db(gains):
    levels = gains_db(gains)
    return sum(levels) / len(levels)


def gain_rms_db(gains):
    levels = gains_db(gains)
    mean = sum(levels) / len(levels)
    return rms([level - mean for level in levels])


def zin_rms_pct(impedances):
    values = [abs(impedance) for impedance in counted(impedances, "input impedances")]
    mean = sum(values) / len(values)
    if mean == 0:
        raise MetricsError("every input impedance is zero")
    return 100 * rms([value - mean for value in values]) / mean


def power_mw(powers):
    return max(counted(powers, "powers"))


def monotonic_states(gains):
    angles = phases(gains)
    steps = [wrap(angles[(state + 1) % STATES] - angles[state]) for state in range(STATES)]
    return sum(1 for step in steps if DISTINCT_DEG <= step <= 180)


def quadrature_error_deg(gains):
    angles = phases(gains)
    return wrap(angles[QUADRATURE[0]] - angles[IN_PHASE[0]] - 90)


def iq_ratio_db(gains):
    values = magnitudes(gains)
    in_phase = sum(values[state] for state in IN_PHASE) / len(IN_PHASE)
    quadrature = sum(values[state] for state in QUADRATURE) / len(QUADRATURE)
    return 20 * math.log10(in_phase / quadrature)


def figures(states):
    gains = [state.gain for state in states]
    return {
        "phase_rms_deg": phase_rms_deg(gains),
        "gain_rms_db": gain_rms_db(gains),
        "gain_mean_db": gain_mean_db(gains),
        "zin_rms_pct": zin_rms_pct([state.zin for state in states]),
        "power_mw": power_mw([state.power_mw for state in states]),
        "monotonic_states": monotonic_states(gains),
        "quadrature_error_deg": quadrature_error_deg(gains),
        "iq_ratio_db": iq_ratio_db(gains),
    }


# figures the sizing predicts
PREDICTED = {
    "phase_rms_deg": phase_rms_deg,
    "gain_rms_db": gain_rms_db,
    "quadrature_error_deg": quadrature_error_deg,
    "iq_ratio_db": iq_ratio_db,
}


def lines(values):
    return [f"{name} = {value:.6g}" for name, value in values.items()]


def states(text, source="bench log"):
    """The 16 states of a states bench log, from its state{k}_{quantity} readings."""
    readings = {}
    for line in text.splitlines():
        match = READING.match(line)
        if not match:
            continue
        number, quantity, value = match.groups()
        if number != str(int(number)) or int(number) >= STATES:
            raise MetricsError(f"{source}: state{number}_{quantity} names no state of 0 to {STATES - 1}")
        where = f"{source}, state {int(number)}"
        if quantity not in QUANTITIES + SUPPLIES:
            raise MetricsError(f"{where}: unknown reading {quantity}")
        if (int(number), quantity) in readings:
            raise MetricsError(f"{where}: {quantity} is printed twice")
        if NOT_FINITE.fullmatch(value):
            raise MetricsError(f"{where}: {quantity} is not finite")
        if not NUMBER.fullmatch(value):
            raise MetricsError(f"{where}: unreadable value {value!r} for {quantity}")
        reading = float(value)
        if not math.isfinite(reading):
            raise MetricsError(f"{where}: {quantity} is not finite")
        readings[int(number), quantity] = reading

    found = []
    for state in range(STATES):
        missing = [quantity for quantity in QUANTITIES if (state, quantity) not in readings]
        if missing:
            raise MetricsError(f"{source}, state {state}: no {', '.join(missing)}")
        value = {quantity: readings[state, quantity] for quantity in QUANTITIES}
        found.append(State(complex(value["gain_real"], value["gain_imag"]),
                           complex(value["zin_real"], value["zin_imag"]), value["power_mw"]))
    return found


def read(path):
    return text_file(path, "bench log", MetricsError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.checks.metrics",
                                     description="the states bench's figures over the 16 codes")
    parser.add_argument("log", nargs="?", help="the bench's log; $SIGNOFF_DIR/run.log unless given")
    arguments = parser.parse_args(argv)
    try:
        log = signoff_input(arguments.log, "SIGNOFF_DIR", "run.log")
        if log is None:
            raise MetricsError("no log given and SIGNOFF_DIR is not set")
        report = lines(figures(states(read(log), str(log))))
    except MetricsError as error:
        print(f"metrics: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
