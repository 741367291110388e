import argparse
import json
import shutil
import sys
from pathlib import Path

from . import bench, blocks, design, kit, netlist, spice, spiral
from .checks import gain, headroom, kick, prediction, rails, recorded, startup, states, tank, terminals, unit_states
from .runner import Runner, SizingError


def unit_states_post(cell, text, source, corner, cells, folder):
    sizes = recorded.read_sizes(Path(folder) / "sizes.json")
    return unit_states.lines(text, headroom.read(cells[cell]), sizes, cell, corner, source, str(cells[cell]))


def prediction_post(cell, text, source, corner, cells, folder):
    sizes = prediction.read_sizes(Path(folder) / "sizes.json")
    return prediction.lines(text, sizes, cell, corner, source)


def states_post(cell, text, source, corner, cells, folder):
    sizes = prediction.read_sizes(Path(folder) / "sizes.json")
    return states.lines(text, sizes, corner, source)


def terminals_post(cell, text, source, corner, cells, folder):
    deck = Path(folder) / "benches" / f"{Path(source).stem}.spice"
    netlist = Path(folder) / "netlists" / f"{cell}.spice"
    return terminals.lines(cell, terminals.read(deck, "bench"), terminals.read(netlist, "netlist"),
                           Path(source).parent, str(deck), str(netlist))


def tank_post(cell, text, source, corner, cells, folder):
    sizes = prediction.read_sizes(Path(folder) / "sizes.json")
    return tank.lines(text, sizes, cell, corner, source)


def gain_post(cell, text, source, corner, cells, folder):
    sizes = prediction.read_sizes(Path(folder) / "sizes.json")
    return gain.lines(text, headroom.read(cells[cell]), sizes, cell, corner, source, str(cells[cell]))


def kick_post(cell, text, source, corner, cells, folder):
    return kick.lines(text, source)


def rails_post(cell, text, source, corner, cells, folder):
    deck = Path(folder) / "benches" / f"{Path(source).stem}.spice"
    paths = [Path(folder) / "netlists" / f"{name}.spice" for name in ("select_bank", "select_driver", "select_rails")]
    netlist = "\n".join(rails.text_file(path, "netlist", rails.RailError) for path in paths)
    tolerance = prediction.read_sizes(Path(folder) / "sizes.json")["select"]["tolerance"]["line_v"]
    return rails.lines(terminals.read(deck, "bench"), netlist, Path(source).parent, tolerance, str(deck),
                       ", ".join(map(str, paths)))


def startup_post(cell, text, source, corner, cells, folder):
    sizes = startup.sizes_file(Path(folder) / "sizes.json", startup.StartupError)
    data, data_text = startup.read_data(source)
    return startup.lines(text, data_text, sizes, corner, source, str(data))


def headroom_post(cell, text, source, corner, cells, folder):
    netlist = cells.get(cell, Path(folder) / "netlists" / f"{cell}.spice")
    return headroom.lines(text, headroom.read(netlist), cell, source, str(netlist))


# plain-run post scripts
POST = {"vga_unit_tb_states": unit_states_post, "qaf_tb_ac": prediction_post, "vga_tb_states": states_post,
        "decoder_tb_logic": terminals_post, "combiner_tb_tank": tank_post, "combiner_tb_gain": gain_post,
        "qaf_tb_kick": kick_post, "select_bank_tb_switching": rails_post, "bias_tb_startup": startup_post,
        "bias_tb_op": headroom_post}


def size(arguments):
    inputs = design.load(arguments.design)
    name = inputs["design"]["name"]
    folder = design.folder(name, arguments.build)
    sizes = {
        "design": name,
        "f0_hz": inputs["design"]["f0_ghz"] * 1e9,
        "port_ohm": inputs["design"]["port_ohm"],
        "supply": dict(inputs["supply"]),
        "stability": dict(inputs["stability"]),
        "kit": kit.version(),
    }

    # sizing runs
    runner = Runner(folder / "runs.partial", folder / "runs")
    if runner.folder.exists():
        shutil.rmtree(runner.folder)
    for block in blocks.BLOCKS:
        sizes[block.SECTION] = block.size(inputs, runner, sizes)
    sizes["runs"] = runner.records
    runner.publish()

    # sizes, parameters and netlists
    target = folder / "sizes.json"
    partial = target.with_suffix(".json.partial")
    partial.write_text(json.dumps(sizes, indent=2) + "\n")
    partial.replace(target)
    params = folder / "bench_params.spice"
    params.write_text(netlist.environment().get_template("bench_params.spice.j2").render(**sizes))
    written = netlist.write(sizes, folder / "netlists", blocks.cells())
    for path in [target, params, *written]:
        print(f"wrote {path}")
    return 0


def simulate(arguments):
    folder = design.folder(arguments.design, arguments.build)
    cells = bench.netlists(folder, not arguments.schematic)
    kind = "schematic" if arguments.schematic else "extracted"
    for cell, path in cells.items():
        netlist_kind = "extracted" if path.parent.name == "extracted" else "schematic"
        print(f"{arguments.bench}: {cell}, {netlist_kind}, {path}")
    for corner in arguments.corner or ["typical"]:
        figures = bench.run(arguments.bench, corner, folder, cells.values())
        lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
        if arguments.bench in POST:
            log = bench.work(arguments.bench, corner, folder) / f"{arguments.bench}.log"
            cell = blocks.bench_cell(arguments.bench)
            text = bench.log(arguments.bench, corner, folder)
            lines += POST[arguments.bench](cell, text, str(log), corner, cells, folder)
        for line in lines:
            print(f"{arguments.bench} {corner} {kind} {line}")
    return 0


def spiral_figures(arguments):
    model = arguments.model
    if arguments.diameter_um is not None:
        geometry = spiral.Geometry(arguments.width_um, arguments.space_um, arguments.diameter_um, arguments.turns,
                                   model)
    else:
        geometry = spiral.pick(arguments.target_ph * 1e-12, arguments.width_um, arguments.space_um, arguments.turns,
                               model)
    skin = arguments.f0_ghz * 1e9
    frequency = arguments.frequency_ghz * 1e9 if arguments.frequency_ghz is not None else skin
    values = spiral.elements(geometry, skin)
    figures = [
        ("width_um", geometry.width_um), ("space_um", geometry.space_um),
        ("diameter_um", geometry.diameter_um), ("turns", geometry.turns),
        ("inductance_ph", spiral.inductance(geometry) * 1e12),
    ]
    if model == "inductor3":
        figures += [
            ("half_inductance_ph", spiral.half_inductance(geometry) * 1e12),
            ("coupling", spiral.coupling(geometry)),
            ("sheet_ph", spiral.sheet_inductance(geometry) * 1e12),
            ("thickness_ph", spiral.thickness_inductance(geometry) * 1e12),
            ("gap_ph", spiral.gap_inductance(geometry) * 1e12),
            ("feed_ph", spiral.feed_inductance(geometry) * 1e12),
            ("common_ph", spiral.common_inductance(geometry) * 1e12),
            ("resistance_ohm", 2 * values.resistance),
            ("resistance_skin_ohm", spiral.resistance(geometry, skin)),
            ("tap_resistance_ohm", values.tap_resistance),
            ("series_capacitance_ff", values.series_capacitance * 1e15),
            ("oxide_capacitance_ff", values.oxide_capacitance * 1e15),
            ("tap_oxide_capacitance_ff", values.tap_oxide_capacitance * 1e15),
            ("substrate_resistance_ohm", values.substrate_resistance),
            ("substrate_capacitance_ff", values.substrate_capacitance * 1e15),
        ]
    else:
        figures += [
            ("sheet_ph", spiral.sheet_inductance(geometry) * 1e12),
            ("thickness_ph", spiral.thickness_inductance(geometry) * 1e12),
            ("feed_ph", spiral.feed_inductance(geometry) * 1e12),
            ("resistance_ohm", values.resistance),
            ("resistance_skin_ohm", spiral.resistance(geometry, skin)),
            ("series_capacitance_ff", values.series_capacitance * 1e15),
            ("oxide_capacitance_ff", values.oxide_capacitance * 1e15),
            ("substrate_resistance_ohm", values.substrate_resistance),
            ("substrate_capacitance_ff", values.substrate_capacitance * 1e15),
        ]
    figures.append(("quality", spiral.quality(geometry, frequency, skin)))
    print(f"{model} at {frequency / 1e9:g} GHz, skin branch at {arguments.f0_ghz:g} GHz")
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
    running.add_argument("--corner", action="append", help="a corner of the block's limits file; typical unless given")
    running.add_argument("--design", default=design.DEFAULT, help="the design whose build folder holds the bench")
    running.add_argument("--schematic", action="store_true",
                         help="run on the schematic netlists instead of the extracted ones that signoff judges")
    running.add_argument("--build", default="build")
    running.set_defaults(handler=simulate)
    coil = commands.add_parser("spiral", help="the lumped model of one inductor2 or inductor3, given its diameter or "
                                              "a target")
    coil.add_argument("--model", choices=spiral.MODELS, default="inductor2",
                      help="inductor2, or inductor3 with its centre tap, whose inductance and Q are differential")
    coil.add_argument("--width-um", type=float, required=True)
    coil.add_argument("--space-um", type=float, required=True)
    coil.add_argument("--turns", type=int, required=True)
    size_or_target = coil.add_mutually_exclusive_group(required=True)
    size_or_target.add_argument("--diameter-um", type=float)
    size_or_target.add_argument("--target-ph", type=float, help="pick the diameter nearest this inductance")
    coil.add_argument("--f0-ghz", type=float, required=True, help="the design's f0, where the skin branch sits")
    coil.add_argument("--frequency-ghz", type=float, help="where Q is read; f0 unless given")
    coil.set_defaults(handler=spiral_figures)
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (blocks.BlockError, design.DesignError, gain.GainError, headroom.HeadroomError, kick.KickError,
            kit.KitError, prediction.PredictionError, recorded.RecordedError, startup.StartupError,
            states.StatesError, spice.SpiceError, spiral.SpiralError, SizingError, tank.TankError,
            terminals.TerminalError) as error:
        print(f"altbeam: {error}", file=sys.stderr)
        return 1
