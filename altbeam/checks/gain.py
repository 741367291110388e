import argparse
import os
import sys

from .. import blocks
from . import headroom, post_log, prediction, readings, signoff_input, sizes_file, text_file

GAIN = "gain_db"


class GainError(Exception):
    pass


def predicted(sizes, cell, corner, source="sizes file"):
    try:
        return prediction.predicted(sizes, cell, [GAIN], corner, source)[GAIN]
    except (blocks.BlockError, prediction.PredictionError) as error:
        raise GainError(str(error)) from None


def lines(text, netlist_text, sizes, cell, corner, source="bench log", netlist_source="netlist",
          sizes_source="sizes file"):
    try:
        report = headroom.lines(text, netlist_text, cell, source, netlist_source)
    except headroom.HeadroomError as error:
        raise GainError(str(error)) from None
    bench = readings(text, [GAIN], GainError, source)[GAIN]
    tool = predicted(sizes, cell, corner, sizes_source)
    report.append(f"predicted_gain_db = {tool:.6g}")
    report.append(f"gain_over_prediction_db = {bench - tool:.6g}")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.checks.gain",
                                     description="a gain bench's Vce extremes and its gain against the sizing's prediction")
    parser.add_argument("--cell", required=True)
    parser.add_argument("log", nargs="?", help="the bench's log; $SIGNOFF_DIR/run.log unless given")
    parser.add_argument("--netlist", help="the netlist that holds the cell; $SIGNOFF_NETLIST unless given")
    parser.add_argument("--sizes", required=True, help="the design's sizes.json")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    arguments = parser.parse_args(argv)
    try:
        log, text = post_log(arguments.log, arguments.corner, GainError)
        netlist = signoff_input(arguments.netlist, "SIGNOFF_NETLIST")
        if netlist is None:
            raise GainError("no netlist given and SIGNOFF_NETLIST is not set")
        report = lines(text, text_file(netlist, "cell netlist", GainError), sizes_file(arguments.sizes, GainError),
                       arguments.cell, arguments.corner, str(log), str(netlist), arguments.sizes)
    except GainError as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
