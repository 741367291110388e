import argparse
import os
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

from . import kit
from .extraction import (DECK_CLASSES, MODELS, PLACE_TOLERANCE_UM, TEXT, TIMEOUT_S, ExtractionError, agrees,
                         deck_report, drawn_geometry, read_report, read_text, spiral_model)
from .layout.drawing import COIL_TOLERANCE, LAYERS, coil_width

CELL = "survey"
SCRIPT = Path(__file__).resolve().parent / "layout" / "survey.py"
COIL = (LAYERS["TopMetal2"], 0)

Reading = namedtuple("Reading", "model turns width diameter drawn_diameter raised right reported")


def steps(first, last, step):
    if step <= 0 or last < first:
        raise ExtractionError(f"no values from {first:g} to {last:g} in steps of {step:g}")
    count = int(round((last - first) / step)) + 1
    return [round(first + index * step, 6) for index in range(count) if first + index * step <= last + 1e-9]


def draw(gds, models, turns, widths, diameters, space, timeout):
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    defines = {"models": ",".join(models), "turns": ",".join(str(count) for count in turns),
               "widths": ",".join(f"{width:g}" for width in widths),
               "diameters": ",".join(f"{diameter:g}" for diameter in diameters), "space": f"{space:g}",
               "output": str(gds.resolve())}
    command = ["klayout", "-zz", "-r", str(SCRIPT)] + [word for key, value in defines.items()
                                                         for word in ("-rd", f"{key}={value}")]
    environment = os.environ | {"KLAYOUT_PATH": str(kit.pdk_root() / "libs.tech" / "klayout")}
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL,
                              env=environment)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"the survey layout timed out after {timeout:g} s") from None
    except OSError as error:
        raise ExtractionError(f"cannot start klayout: {error.strerror}") from None
    if done.returncode != 0 or not gds.is_file():
        raise ExtractionError(f"the survey layout failed: {done.stderr.strip()}")
    return gds


def read_survey(gds, report, source):
    """One reading for each PCell in the survey's top cell, against the deck's report text."""
    devices = read_report(report, source, CELL)
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractionError(f"cannot read the survey layout {gds}: {error}") from None
    top = layout.cell(CELL)
    if top is None:
        raise ExtractionError(f"{gds} has no cell {CELL}")
    text_layer = layout.find_layer(*TEXT)
    coil_layer = layout.find_layer(*COIL)

    # reading of each spiral
    readings = []
    used = set()
    for instance in top.each_inst():
        child = instance.cell
        model = spiral_model(child.name)
        if model is None:
            raise ExtractionError(f"{gds}: the survey holds a cell {child.name}, which is no spiral")
        label = drawn_geometry(child, text_layer, model)
        sizes = [round(float(value) * 1000) for value in label[:3]]
        across = db.Region(child.begin_shapes_rec(coil_layer)).bbox().width()
        drawn_diameter = (sizes[2] + across - coil_width(*sizes, int(label.turns))) / 1000

        # deck device inside it
        box = child.bbox().transformed(instance.trans).to_dtype(layout.dbu)
        box = box.enlarged(PLACE_TOLERANCE_UM, PLACE_TOLERANCE_UM)
        inside = [device for device in devices if box.contains(db.DPoint(device.x, device.y))]
        if len(inside) > 1:
            raise ExtractionError(f"{source}: {len(inside)} inductors in the spiral at ({box.left:g}, {box.bottom:g}) um")
        device = inside[0] if inside else None
        if device is not None:
            used.add(device.number)
        readings.append(judge(model, label, drawn_diameter, device))
    stray = [device for device in devices if device.number not in used]
    if stray:
        raise ExtractionError(f"{source}: an {stray[0].kind} at ({stray[0].x:g}, {stray[0].y:g}) um, where the survey "
                              f"has no spiral")
    return readings


def judge(model, label, drawn_diameter, device):
    """A reading is right when the deck gives the drawn geometry. Where the PCell drew a larger diameter than its
    label's, the reading is taken against the drawn one and the spiral counts as raised."""
    raised = round(abs(drawn_diameter - float(label.diameter)) * 1000) > COIL_TOLERANCE
    drawn = label._replace(diameter=f"{drawn_diameter:.2f}") if raised else label
    right = device is not None and device.kind == DECK_CLASSES[model] and agrees(drawn, device.geometry)
    return Reading(model, int(label.turns), float(label.width), float(label.diameter), drawn_diameter, raised, right,
                   device.geometry if device is not None else None)


def summary(readings):
    """A line for each model, turn count and width, with the diameters in each verdict."""
    lines = []
    groups = sorted({(reading.model, reading.turns, reading.width) for reading in readings})
    for model, turns, width in groups:
        group = sorted((reading for reading in readings if (reading.model, reading.turns, reading.width) ==
                        (model, turns, width)), key=lambda reading: reading.diameter)
        order = [reading.diameter for reading in group]
        parts = []
        for name, test in (("read right", lambda reading: reading.right and not reading.raised),
                           ("misread", lambda reading: not reading.right and not reading.raised),
                           ("raised by the PCell and read right", lambda reading: reading.right and reading.raised),
                           ("raised by the PCell and misread", lambda reading: not reading.right and reading.raised)):
            chosen = [reading.diameter for reading in group if test(reading)]
            if chosen:
                parts.append(f"{name} at d {runs(chosen, order)}")
        lines.append(f"{model} {turns} turns w {width:g} um: {'; '.join(parts)}")
    return lines


def runs(chosen, order):
    """The chosen values as runs of neighbours in order, such as "40 to 60, 90"."""
    found = []
    for value in chosen:
        if found and order.index(value) == order.index(found[-1][1]) + 1:
            found[-1][1] = value
        else:
            found.append([value, value])
    return ", ".join(f"{low:g}" if low == high else f"{low:g} to {high:g}" for low, high in found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altbeam.deck_survey",
                                     description="how the kit's KLayout LVS deck reads a grid of spiral PCells")
    parser.add_argument("--work", required=True, help="folder for the survey layout and the deck's run")
    parser.add_argument("--models", nargs="+", choices=MODELS, default=["inductor3"])
    parser.add_argument("--turns", nargs="+", type=int, default=[2, 3])
    parser.add_argument("--widths", nargs=3, type=float, default=[3, 8, 1], metavar=("FIRST", "LAST", "STEP"),
                        help="in um")
    parser.add_argument("--diameters", nargs=3, type=float, default=[40, 150, 10], metavar=("FIRST", "LAST", "STEP"),
                        help="in um")
    parser.add_argument("--space", type=float, default=2.1, help="in um")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds for each tool run")
    arguments = parser.parse_args(argv)

    work = Path(arguments.work)
    (work / "klayout" / f"{CELL}_extracted.cir").unlink(missing_ok=True)
    try:
        gds = draw(work / f"{CELL}.gds", arguments.models, arguments.turns, steps(*arguments.widths),
                   steps(*arguments.diameters), arguments.space, arguments.timeout)
        report = deck_report(gds, CELL, work / "klayout", arguments.timeout)
        readings = read_survey(gds, read_text(report, "KLayout report"), report)
    except (ExtractionError, kit.KitError) as error:
        print(f"deck survey: {error}", file=sys.stderr)
        return 1
    for line in summary(readings):
        print(line)
    right = sum(reading.right and not reading.raised for reading in readings)
    print(f"{len(readings)} spirals, {right} drawn as labelled and read right")
    return 0


if __name__ == "__main__":
    sys.exit(main())
