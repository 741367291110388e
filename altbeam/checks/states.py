import argparse
import math
import os
import re
import sys

from .. import spice
from . import metrics, post_log, prediction, sizes_file

VCE = re.compile(r"^\s*state(\d+)_(vce_largest_v|vce_least_v)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(spice.NUMBER)
# figures held to the prediction
COMPARED = ("phase_rms_deg", "gain_rms_db")
AGREEMENT = 2.0


class StatesError(Exception):
    pass


def headroom(text, source="bench log"):
    """The largest and least npn13G2 Vce over the 16 states, from each state's extremes."""
    # extremes of each state
    found = {}
    for line in text.splitlines():
        match = VCE.match(line)
        if not match:
            continue
        number, name, value = match.groups()
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise StatesError(f"{source}, state {number}: unreadable value {value!r} for {name}")
        found.setdefault(name, {})[int(number)] = float(value)

    # every state present
    for name in ("vce_largest_v", "vce_least_v"):
        missing = [state for state in range(metrics.STATES) if state not in found.get(name, {})]
        if missing:
            raise StatesError(f"{source}, state {missing[0]}: no {name}")
    return {"vce_largest_v": max(found["vce_largest_v"].values()),
            "vce_least_v": min(found["vce_least_v"].values())}


def predicted(sizes, corner, source="sizes file"):
    try:
        return prediction.predicted(sizes, "vga", list(metrics.PREDICTED), corner, source)
    except prediction.PredictionError as error:
        raise StatesError(str(error)) from None


def disagreement(simulated, tool):
    """The worst ratio of simulated to predicted, either way, over the compared figures."""
    worst = 1.0
    for name in COMPARED:
        if simulated[name] <= 0 or tool[name] <= 0:
            raise StatesError(f"{name} must be positive to compare, simulated {simulated[name]:.6g} "
                              f"and predicted {tool[name]:.6g}")
        ratio = simulated[name] / tool[name]
        worst = max(worst, ratio, 1 / ratio)
    return worst


def lines(text, sizes, corner, source="bench log", sizes_source="sizes file"):
    try:
        figures = metrics.figures(metrics.states(text, source))
    except metrics.MetricsError as error:
        raise StatesError(str(error)) from None
    tool = predicted(sizes, corner, sizes_source)

    # figures and headroom
    report = metrics.lines(figures)
    report += [f"{name} = {value:.6g}" for name, value in headroom(text, source).items()]

    # prediction beside them
    report += [f"predicted_{name} = {value:.6g}" for name, value in tool.items()]
    report.append(f"prediction_ratio_worst = {disagreement(figures, tool):.6g}")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.checks.states",
                                     description="the states bench's figures, headroom and prediction")
    parser.add_argument("log", nargs="?", help="the bench's log; $SIGNOFF_DIR/run.log unless given")
    parser.add_argument("--sizes", required=True, help="the design's sizes.json")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    arguments = parser.parse_args(argv)
    try:
        log, text = post_log(arguments.log, arguments.corner, StatesError)
        sizes = sizes_file(arguments.sizes, StatesError)
        report = lines(text, sizes, arguments.corner, str(log), arguments.sizes)
    except StatesError as error:
        print(f"states: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
