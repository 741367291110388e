import json
import math
import re
from pathlib import Path

from .. import blocks, spice
from ..runner import SizingError

READING = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(spice.NUMBER)
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)


class RecordedError(Exception):
    pass


def figures(cell):
    """Each bench figure that the sizing records for the cell, with the name of its ratio."""
    try:
        return blocks.description("RECORDED", cell)
    except blocks.BlockError as error:
        raise RecordedError(str(error)) from None


def measured(text, names, source="bench log"):
    values = {}
    for line in text.splitlines():
        match = READING.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if NOT_FINITE.fullmatch(value):
            raise RecordedError(f"{source}: {name} is not finite")
        if not NUMBER.fullmatch(value):
            raise RecordedError(f"{source}: unreadable value {value!r} for {name}")
        if name in values:
            raise RecordedError(f"{source}: {name} is printed twice")
        values[name] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordedError(f"{source}: no {', '.join(missing)}")
    return values


def recorded(sizes, cell, names, corner, source="sizes file"):
    block = blocks.owner(cell)
    try:
        entry = block.recorded_figures(sizes[block.SECTION], corner)
        values = {name: float(entry[name]) for name in names}
    except SizingError as error:
        raise RecordedError(f"{source}: {error}") from None
    except (KeyError, TypeError, ValueError):
        raise RecordedError(f"{source}: no {cell} record for the {corner} corner") from None

    # A ratio over a recorded figure at or below zero says nothing.
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise RecordedError(f"{source}: the recorded {name} of {cell} at {corner} is {value:g}, "
                                f"not a finite positive figure")
    return values


def lines(log_text, sizes, cell, corner, source="bench log", sizes_source="sizes file"):
    ratios = figures(cell)
    bench = measured(log_text, list(ratios), source)
    record = recorded(sizes, cell, list(ratios), corner, sizes_source)
    report = [f"recorded_{name} = {record[name]:.6g}" for name in ratios]
    report += [f"{ratio} = {bench[name] / record[name]:.6g}" for name, ratio in ratios.items()]
    return report


def read_sizes(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise RecordedError(f"{path}: cannot read the sizes file ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise RecordedError(f"{path}: not valid JSON ({error})") from None
