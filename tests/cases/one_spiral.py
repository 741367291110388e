import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from altbeam.layout.drawing import NAME, PIN, LayoutError, Sheet  # noqa: E402

# in nm
TRACK = 3000
DROP = 12000
REACH = 20000
RING = 600
TOP_METALS = {"TopMetal1": 126, "TopMetal2": 134}
TOP_VIA2 = 133


def feed_layer(sheet, spiral):
    """The PCell puts its pins on TopMetal2 for one turn and on TopMetal1 for more."""
    for name, layer in TOP_METALS.items():
        pins = pya.Region(spiral.begin_shapes_rec(sheet.layout.layer(layer, PIN)))
        if pins.count() == 2:
            return name, sorted((polygon.bbox() for polygon in pins.each()), key=lambda box: box.left)
    raise LayoutError("inductor2 shows no pair of top-metal pins")


def lead(sheet, metal, pin, x_end, y, gap=0):
    """A trace from a spiral pin straight down to y and across to x_end, stopping gap short of the pin.
    Gives the trace's last TRACK of length."""
    layer = sheet.layout.layer(TOP_METALS[metal], 0)
    sheet.top.shapes(layer).insert(pya.Box(pin.left, y, pin.right, pin.top if gap == 0 else pin.bottom - gap))
    sheet.top.shapes(layer).insert(pya.Box(min(pin.left, x_end), y - TRACK, max(pin.right, x_end), y))
    if x_end > pin.right:
        return pya.Box(x_end - TRACK, y - TRACK, x_end, y)
    return pya.Box(x_end, y - TRACK, x_end + TRACK, y)


def port(sheet, name, metal, box):
    sheet.top.shapes(sheet.layout.layer(TOP_METALS[metal], PIN)).insert(box)
    centre = box.center()
    sheet.top.shapes(sheet.layout.layer(TOP_METALS[metal], NAME)).insert(pya.Text(name, pya.Trans(centre.x, centre.y)))


def down_to_top_metal1(sheet, box):
    """TopVia2 cuts of 0.9 um at a pitch of 1.96 um, 0.5 um inside box, with TopMetal1 under them."""
    sheet.rect("TopMetal1", box)
    cuts = sheet.top.shapes(sheet.layout.layer(TOP_VIA2, 0))
    x = box.left + 500
    while x + 900 <= box.right - 500:
        y = box.bottom + 500
        while y + 900 <= box.top - 500:
            cuts.insert(pya.Box(x, y, x + 900, y + 900))
            y += 1960
        x += 1960


def main(output, width, space, diameter, turns, gap):
    if not output:
        raise LayoutError("give -rd output=CELL.gds")
    sheet = Sheet("one_spiral")
    spiral = sheet.device("inductor2", w=f"{width}u", s=f"{space}u", d=f"{diameter}u", nr_r=int(turns))
    sheet.place(spiral, 0, 0)
    metal, (left_pin, right_pin) = feed_layer(sheet, spiral)

    # p to a port on the left, m to a port and the capacitor on the right
    port(sheet, "p", metal, lead(sheet, metal, left_pin, -REACH, -DROP, int(gap)))
    end = lead(sheet, metal, right_pin, REACH, -DROP - 2 * TRACK)
    port(sheet, "m", metal, end)
    if metal == "TopMetal2":
        down_to_top_metal1(sheet, end)

    capacitor = sheet.device("cmim", w="10u", l="10u")
    plate = sheet.shapes(capacitor, "TopMetal1").bbox()
    shift = pya.Trans(end.center().x - plate.center().x, end.bottom + 1000 - plate.top)
    sheet.place(capacitor, shift.disp.x, shift.disp.y)
    bottom = shift * sheet.shapes(capacitor, "Metal5").bbox()

    # bottom plate over to a substrate tap
    tap_x = (shift * capacitor.bbox()).right + 2000
    stack = pya.Box(tap_x, bottom.bottom, tap_x + 3000, bottom.top)
    sheet.rect("Metal5", pya.Box(bottom.left, bottom.bottom, stack.right, bottom.top))
    sheet.stack(stack, "Metal1", "Metal5")
    sheet.place(sheet.device("ptap1", w="3u", l=f"{bottom.height() / 1000:g}u"), stack.left, stack.bottom)
    sheet.port("vss", "Metal1", pya.Box(stack.left, stack.bottom, stack.right, stack.bottom + RING))
    sheet.write(output)


try:
    main(globals().get("output"), globals().get("width", "3"), globals().get("space", "2.1"),
         globals().get("diameter", "25"), globals().get("turns", "1"), globals().get("gap", "0"))
except Exception as error:
    print(f"one_spiral layout failed: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
