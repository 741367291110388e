import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from altbeam.layout.drawing import LayoutError, Sheet  # noqa: E402
from altbeam.units import micrometres  # noqa: E402

# in nm
MARGIN = 20000
COLUMNS = 12


def numbers(text, kind):
    try:
        values = [kind(word) for word in text.split(",")]
    except ValueError:
        raise LayoutError(f"unreadable list {text!r}") from None
    if not values:
        raise LayoutError("an empty list")
    return values


def main(output, models, turns, widths, diameters, space):
    if not all((output, models, turns, widths, diameters, space)):
        raise LayoutError("give -rd models=... -rd turns=... -rd widths=... -rd diameters=... -rd space=... "
                          "-rd output=CELL.gds")
    sheet = Sheet("survey")
    cells = []
    for model in models.split(","):
        for count in numbers(turns, int):
            for width in numbers(widths, float):
                for diameter in numbers(diameters, float):
                    cells.append(sheet.device(model, w=micrometres(width), s=micrometres(float(space)),
                                              d=micrometres(diameter), nr_r=count))

    # grid by largest spiral
    pitch = max(max(cell.bbox().width(), cell.bbox().height()) for cell in cells) + MARGIN
    for index, cell in enumerate(cells):
        sheet.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(index % COLUMNS * pitch, index // COLUMNS * pitch)))
    sheet.write(output)


try:
    main(*(globals().get(key) for key in ("output", "models", "turns", "widths", "diameters", "space")))
except Exception as error:
    print(f"survey layout failed: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
