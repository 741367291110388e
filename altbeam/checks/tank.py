import argparse
import math
import os
import sys

from .. import blocks
from . import post_log, prediction, readings, sizes_file

# readings with predictions
PEAK = "tank_peak_hz"
IMPEDANCE = "tank_impedance_ohm"


class TankError(Exception):
    pass


def centre(sizes, source="sizes file"):
    try:
        frequency = float(sizes["f0_hz"])
    except (KeyError, TypeError, ValueError):
        raise TankError(f"{source}: no f0_hz") from None
    if not math.isfinite(frequency) or frequency <= 0:
        raise TankError(f"{source}: f0_hz is {frequency:g}, not a finite positive frequency")
    return frequency


def predicted(sizes, cell, corner, source="sizes file"):
    try:
        values = prediction.predicted(sizes, cell, [PEAK, IMPEDANCE], corner, source)
    except (blocks.BlockError, prediction.PredictionError) as error:
        raise TankError(str(error)) from None
    for name, value in values.items():
        if value <= 0:
            raise TankError(f"{source}: the predicted {name} of {cell} at {corner} is {value:g}, not positive")
    return values


def lines(text, sizes, cell, corner, source="bench log", sizes_source="sizes file"):
    bench = readings(text, [PEAK, IMPEDANCE], TankError, source)
    for name, value in bench.items():
        if value <= 0:
            raise TankError(f"{source}: {name} is {value:g}, not positive")
    frequency = centre(sizes, sizes_source)
    tool = predicted(sizes, cell, corner, sizes_source)

    report = [f"predicted_{name} = {value:.6g}" for name, value in tool.items()]
    report.append(f"tank_peak_offset_pct = {100 * abs(bench[PEAK] - frequency) / frequency:.6g}")
    report.append(f"tank_peak_prediction_pct = {100 * (bench[PEAK] - tool[PEAK]) / tool[PEAK]:.6g}")
    report.append(f"tank_impedance_ratio = {bench[IMPEDANCE] / tool[IMPEDANCE]:.6g}")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.checks.tank",
                                     description="the tank bench's peak and impedance against f0 and the sizing's prediction")
    parser.add_argument("log", nargs="?", help="the bench's log; $SIGNOFF_DIR/run.log unless given")
    parser.add_argument("--cell", required=True, help="the cell that holds the tank")
    parser.add_argument("--sizes", required=True, help="the design's sizes.json")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    arguments = parser.parse_args(argv)
    try:
        log, text = post_log(arguments.log, arguments.corner, TankError)
        report = lines(text, sizes_file(arguments.sizes, TankError), arguments.cell, arguments.corner, str(log),
                       arguments.sizes)
    except TankError as error:
        print(f"tank: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
