import argparse
import math
import os
import sys

from .. import blocks
from . import post_log, readings, sizes_file


class PredictionError(Exception):
    pass


def figures(cell):
    """Each figure of the cell's bench with the name of its difference from the sizing's prediction."""
    try:
        return blocks.description("PREDICTION", cell)
    except blocks.BlockError as error:
        raise PredictionError(str(error)) from None


def measured(text, names, source="bench log"):
    return readings(text, names, PredictionError, source)


def predicted(sizes, cell, names, corner, source="sizes file"):
    section = blocks.owner(cell).SECTION
    try:
        entry = sizes[section]["prediction"][corner]
        values = {name: float(entry[name]) for name in names}
    except (KeyError, TypeError, ValueError):
        raise PredictionError(f"{source}: no {cell} prediction for the {corner} corner") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise PredictionError(f"{source}: the {cell} prediction for the {corner} corner is not finite")
    return values


def lines(log_text, sizes, cell, corner, source="bench log", sizes_source="sizes file"):
    differences = figures(cell)
    bench = measured(log_text, list(differences), source)
    tool = predicted(sizes, cell, list(differences), corner, sizes_source)
    report = [f"predicted_{name} = {tool[name]:.6g}" for name in differences]
    report += [f"{difference} = {bench[name] - tool[name]:.6g}" for name, difference in differences.items()]
    return report


def read_sizes(path):
    return sizes_file(path, PredictionError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.checks.prediction",
                                     description="a bench's figures less the sizing's prediction of them")
    parser.add_argument("log", nargs="?", help="the bench's log; $SIGNOFF_DIR/run.log unless given")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--sizes", required=True, help="the design's sizes.json")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    arguments = parser.parse_args(argv)
    try:
        log, text = post_log(arguments.log, arguments.corner, PredictionError)
        report = lines(text, read_sizes(arguments.sizes), arguments.cell, arguments.corner, str(log),
                       arguments.sizes)
    except PredictionError as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
