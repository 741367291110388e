import argparse
import json
import sys
from pathlib import Path

from . import bench, bias, design, headroom, kit, netlist, prediction, qaf, spice, spiral, unit_cell
from .runner import Runner, SizingError

# in sizing order; each block reads the sections of the blocks before it
BLOCKS = (bias, unit_cell, qaf)



def qaf_prediction(text, source, corner):
    try:
        sizes = json.loads(prediction.SIZES.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise prediction.PredictionError(f"{prediction.SIZES}: cannot read the sizes file ({error})")
    return prediction.lines(text, sizes, corner, source)


# the post scripts of signoff/*.toml, run here on the plain run's log
POST = {
    "vga_unit_tb_states": lambda text, source, corner: headroom.lines(text, source),
    "qaf_tb_ac": qaf_prediction,
}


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
            for line in POST[arguments.bench](headroom.read(log), str(log), corner):
                print(f"{arguments.bench} {corner} {line}")
    return 0


def spiral_figures(arguments):
    if arguments.diameter_um is not None:
        geometry = spiral.Geometry(arguments.width_um, arguments.space_um, arguments.diameter_um, arguments.turns)
    else:
        geometry = spiral.pick(arguments.target_ph * 1e-12, arguments.width_um, arguments.space_um, arguments.turns)
    frequency = arguments.frequency_ghz * 1e9
    values = spiral.elements(geometry)
    figures = [
        ("width_um", geometry.width_um), ("space_um", geometry.space_um),
        ("diameter_um", geometry.diameter_um), ("turns", geometry.turns),
        ("inductance_ph", spiral.inductance(geometry) * 1e12),
        ("sheet_ph", spiral.sheet_inductance(geometry) * 1e12),
        ("thickness_ph", spiral.thickness_inductance(geometry) * 1e12),
        ("feed_ph", spiral.feed_inductance(geometry) * 1e12),
        ("resistance_ohm", values.resistance),
        ("resistance_skin_ohm", spiral.resistance(geometry, spiral.SKIN_FREQUENCY)),
        ("series_capacitance_ff", values.series_capacitance * 1e15),
        ("oxide_capacitance_ff", values.oxide_capacitance * 1e15),
        ("substrate_resistance_ohm", values.substrate_resistance),
        ("substrate_capacitance_ff", values.substrate_capacitance * 1e15),
        ("quality", spiral.quality(geometry, frequency)),
    ]
    print(f"inductor2 at {arguments.frequency_ghz:g} GHz, skin branch at {spiral.SKIN_FREQUENCY / 1e9:g} GHz")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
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
    coil = commands.add_parser("spiral", help="the lumped model of one inductor2, given its diameter or a target")
    coil.add_argument("--width-um", type=float, required=True)
    coil.add_argument("--space-um", type=float, required=True)
    coil.add_argument("--turns", type=int, required=True)
    size_or_target = coil.add_mutually_exclusive_group(required=True)
    size_or_target.add_argument("--diameter-um", type=float)
    size_or_target.add_argument("--target-ph", type=float, help="pick the diameter nearest this inductance")
    coil.add_argument("--frequency-ghz", type=float, default=24.0, help="where Q is read")
    coil.set_defaults(handler=spiral_figures)
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (design.DesignError, headroom.HeadroomError, kit.KitError, prediction.PredictionError, spice.SpiceError,
            spiral.SpiralError, SizingError) as error:
        print(f"altbeam: {error}", file=sys.stderr)
        return 1
