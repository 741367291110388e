import math

from .. import blocks
from ..runner import SizingError
from . import readings, sizes_file


class RecordedError(Exception):
    pass


def figures(cell):
    """Each bench figure that the sizing records for the cell, with the name of its ratio."""
    try:
        return blocks.description("RECORDED", cell)
    except blocks.BlockError as error:
        raise RecordedError(str(error)) from None


def measured(text, names, source="bench log"):
    return readings(text, names, RecordedError, source)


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
    return sizes_file(path, RecordedError)
