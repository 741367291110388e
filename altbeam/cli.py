import argparse
import json
import sys
from pathlib import Path

from . import design, kit, netlist, spice, unit_cell


def size(arguments):
    inputs = design.load(arguments.design)
    name = inputs["design"]["name"]
    folder = Path(arguments.build) / name
    sizes, netlists = unit_cell.size(inputs, folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "sizes.json"
    partial = target.with_suffix(".json.partial")
    partial.write_text(json.dumps(sizes, indent=2) + "\n")
    partial.replace(target)
    params = folder / "bench_params.spice"
    params.write_text(netlist.environment().get_template("bench_params.spice.j2").render(**sizes))
    print(f"wrote {target}")
    print(f"wrote {params}")
    for path in netlists:
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altbeam", description="altbeam sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size the cells of a design and write their netlists")
    sizing.add_argument("design")
    sizing.add_argument("--build", default="build")
    sizing.set_defaults(handler=size)
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (design.DesignError, kit.KitError, spice.SpiceError, unit_cell.SizingError) as error:
        print(f"altbeam: {error}", file=sys.stderr)
        return 1
