import math
import os
import re
import sys
from pathlib import Path

DEVICES = tuple(f"q{number}" for number in range(1, 9))
STATES = {"pos": "positive", "neg": "negative", "dump": "dump"}
READING = re.compile(r"^\s*(vce_\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|infinity)", re.IGNORECASE)

# the cascodes of one side share an emitter node, so many readings tie with an extreme
TIE_V = 1e-3


class HeadroomError(Exception):
    pass


def read(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise HeadroomError(f"{path}: cannot read the bench log ({error.strerror})")


def readings(text, source="bench log"):
    expected = {f"vce_{device}_{state}_v": (device, state) for state in STATES for device in DEVICES}
    values = {}
    for line in text.splitlines():
        match = READING.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name not in expected:
            raise HeadroomError(f"{source}: unknown reading {name}")
        if not NUMBER.fullmatch(value):
            raise HeadroomError(f"{source}: unreadable value {value!r} for {name}")
        number = float(value)
        if not math.isfinite(number):
            raise HeadroomError(f"{source}: {name} is not finite")
        if expected[name] in values:
            raise HeadroomError(f"{source}: {name} is printed twice")
        values[expected[name]] = number

    for state, word in STATES.items():
        missing = [device for device in DEVICES if (device, state) not in values]
        if len(missing) == len(DEVICES):
            raise HeadroomError(f"{source}: no Vce readings for the {word} state")
        if missing:
            raise HeadroomError(f"{source}: the {word} state has no Vce for {', '.join(missing)}")
    return values


def extremes(values):
    largest = max(values, key=values.get)
    least = min(values, key=values.get)
    return largest, least


def lines(text, source="bench log"):
    values = readings(text, source)
    largest, least = extremes(values)
    report = []
    for figure, word, key in (("vce_largest_v", "largest", largest), ("vce_least_v", "least", least)):
        value = values[key]
        device, state = key
        ties = sum(1 for other in values.values() if abs(other - value) <= TIE_V)
        report.append(f"{figure} = {value:.6g}")
        report.append(f"{word} Vce at {device} in the {STATES[state]} state, "
                      f"{ties} of {len(values)} readings within {TIE_V * 1e3:g} mV of it")
    return report


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    try:
        if arguments:
            log = Path(arguments[0])
        elif os.environ.get("SIGNOFF_DIR"):
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise HeadroomError("no log given and SIGNOFF_DIR is not set")
        report = lines(read(log), str(log))
    except HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
