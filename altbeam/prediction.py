import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

from . import kit

SIZES = kit.ROOT / "build" / "k24" / "sizes.json"
# the QAF bench's figures and the sizing's predictions of them
FIGURES = ("ratio_db", "quadrature_error_deg")
READING = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class PredictionError(Exception):
    pass


def measured(text, source="bench log"):
    values = {}
    for line in text.splitlines():
        match = READING.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if not NUMBER.fullmatch(value):
            raise PredictionError(f"{source}: unreadable value {value!r} for {name}")
        if name in values:
            raise PredictionError(f"{source}: {name} is printed twice")
        values[name] = float(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise PredictionError(f"{source}: no {', '.join(missing)}")
    return values


def predicted(sizes, corner, source="sizes file"):
    try:
        entry = sizes["qaf"]["prediction"][corner]
        values = {name: float(entry[name]) for name in FIGURES}
    except (KeyError, TypeError, ValueError):
        raise PredictionError(f"{source}: no QAF prediction for the {corner} corner")
    if not all(math.isfinite(value) for value in values.values()):
        raise PredictionError(f"{source}: the QAF prediction for the {corner} corner is not finite")
    return values


def lines(log_text, sizes, corner, source="bench log"):
    bench = measured(log_text, source)
    tool = predicted(sizes, corner)
    report = []
    for name in FIGURES:
        report.append(f"predicted_{name} = {tool[name]:.6g}")
    report.append(f"ratio_difference_db = {bench['ratio_db'] - tool['ratio_db']:.6g}")
    report.append(f"quadrature_difference_deg = {bench['quadrature_error_deg'] - tool['quadrature_error_deg']:.6g}")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.prediction")
    parser.add_argument("log", nargs="?", help="the bench's log; default $SIGNOFF_DIR/run.log")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--sizes", default=str(SIZES))
    arguments = parser.parse_args(argv)
    try:
        if arguments.log:
            log = Path(arguments.log)
        elif os.environ.get("SIGNOFF_DIR"):
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise PredictionError("no log given and SIGNOFF_DIR is not set")
        if not arguments.corner:
            raise PredictionError("no corner given and SIGNOFF_CORNER is not set")
        try:
            text = log.read_text()
        except OSError as error:
            raise PredictionError(f"{log}: cannot read the bench log ({error.strerror})")
        try:
            sizes = json.loads(Path(arguments.sizes).read_text())
        except OSError as error:
            raise PredictionError(f"{arguments.sizes}: cannot read the sizes file ({error.strerror})")
        except json.JSONDecodeError as error:
            raise PredictionError(f"{arguments.sizes}: not valid JSON ({error})")
        report = lines(text, sizes, arguments.corner, str(log))
    except PredictionError as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
