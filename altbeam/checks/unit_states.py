import argparse
import os
import sys

from . import headroom, recorded, signoff_input


def lines(text, netlist_text, sizes, cell, corner, source="bench log", netlist_source="netlist",
          sizes_source="sizes file"):
    return (headroom.lines(text, netlist_text, cell, source, netlist_source)
            + recorded.lines(text, sizes, cell, corner, source, sizes_source))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.checks.unit_states",
                                     description="a cell's states bench, its Vce extremes and its figures over the sizing's")
    parser.add_argument("--cell", required=True)
    parser.add_argument("log", nargs="?", help="the bench's log; $SIGNOFF_DIR/run.log unless given")
    parser.add_argument("--netlist", help="the netlist that holds the cell; $SIGNOFF_NETLIST unless given")
    parser.add_argument("--sizes", required=True, help="the design's sizes.json")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    arguments = parser.parse_args(argv)
    try:
        log = signoff_input(arguments.log, "SIGNOFF_DIR", "run.log")
        if log is None:
            raise headroom.HeadroomError("no log given and SIGNOFF_DIR is not set")
        netlist = signoff_input(arguments.netlist, "SIGNOFF_NETLIST")
        if netlist is None:
            raise headroom.HeadroomError("no netlist given and SIGNOFF_NETLIST is not set")
        if not arguments.corner:
            raise recorded.RecordedError("no corner given and SIGNOFF_CORNER is not set")
        report = lines(headroom.read(log), headroom.read(netlist), recorded.read_sizes(arguments.sizes),
                       arguments.cell, arguments.corner, str(log), str(netlist), arguments.sizes)
    except (headroom.HeadroomError, recorded.RecordedError) as error:
        print(f"unit_states: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
