import argparse
import json
import sys
from pathlib import Path

from . import bench, bias, design, headroom, kit, netlist, spice, unit_cell
from .runner import Runner, SizingError

# in sizing order; each block reads the sections of the blocks before it
BLOCKS = (bias, unit_cell)

# the post scripts of signoff/*.toml, run here on the plain run's log
POST = {"vga_unit_tb_states": headroom.lines}


def cells():
    return [cell for block in BLOCKS for cell in block.CELLS]


def size(arguments):
    inputs = design.load(arguments.design)
    name = inputs["design"]["name"]
    folder = Path(arguments.build) / name
    sizes = {
        "design": name,
        "f0_hz": inputs["design"]["f0_ghz"] * 1e9,
        "supply": dict(inputs["supply"]),
        "stability": dict(inputs["stability"]),
        "kit": kit.version(),
    }
    runner = Runner(folder / "runs")
    for block in BLOCKS:
        sizes[block.SECTION] = block.size(inputs, runner, sizes)
    sizes["runs"] = runner.records

    # sizes, bench parameters, netlists
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "sizes.json"
    partial = target.with_suffix(".json.partial")
    partial.write_text(json.dumps(sizes, indent=2) + "\n")
    partial.replace(target)
    params = folder / "bench_params.spice"
    params.write_text(netlist.environment().get_template("bench_params.spice.j2").render(**sizes))
    written = netlist.write(sizes, Path(arguments.build) / "netlists", cells())
    for path in [target, params, *written]:
        print(f"wrote {path}")
    return 0


def simulate(arguments):
    folder = Path(arguments.build) / "runs"
    for corner in arguments.corner or ["typical"]:
        figures = bench.run(arguments.bench, corner, folder)
        for name, value in figures.items():
            print(f"{arguments.bench} {corner} {name} = {value:.6g}")
        if arguments.bench in POST:
            log = bench.log(arguments.bench, corner, folder)
            for line in POST[arguments.bench](headroom.read(log), str(log)):
                print(f"{arguments.bench} {corner} {line}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altbeam", description="altbeam sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size the cells of a design and write their netlists")
    sizing.add_argument("design")
    sizing.add_argument("--build", default="build")
    sizing.set_defaults(handler=size)
    running = commands.add_parser("bench", help="run a netlisted bench in plain ngspice")
    running.add_argument("bench")
    running.add_argument("--corner", action="append", help="a corner of the limits file; typical unless given")
    running.add_argument("--build", default="build")
    running.set_defaults(handler=simulate)
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (design.DesignError, headroom.HeadroomError, kit.KitError, spice.SpiceError, SizingError) as error:
        print(f"altbeam: {error}", file=sys.stderr)
        return 1
