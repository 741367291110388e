import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from altbeam.layout.drawing import LayoutError, Sheet, Spiral, TappedSpiral  # noqa: E402

# in nm
LEAD = 10000
LANDING = 5000
REACH = 40000
DROP = 40000
TAB = 1000
RING = 600
SECOND = 130000


def route(sheet, metal, box, name):
    """The route and, at its far end from the spiral, a labelled port as wide as the route."""
    sheet.rect(metal, box)
    if box.width() > box.height():
        end = pya.Box(box.left, box.bottom, box.left + box.height(), box.top) if box.left < 0 else \
            pya.Box(box.right - box.height(), box.bottom, box.right, box.top)
    else:
        end = pya.Box(box.left, box.bottom, box.right, box.bottom + box.width())
    sheet.port(name, metal, end)
    return end


def main(output, width, diameter, turns, mixed, landing):
    if not output:
        raise LayoutError("give -rd output=CELL.gds")
    sheet = Sheet("two_spirals" if mixed else "tapped_spiral")
    coil = {"width_um": float(width), "space_um": 2.1, "diameter_um": float(diameter), "turns": int(turns)}
    cell = sheet.device("inductor3", w=f"{width}u", s="2.1u", d=f"{diameter}u", nr_r=int(turns))
    spiral = TappedSpiral(sheet, cell, coil)
    trans = pya.Trans()
    spiral.put(sheet, trans)

    # spiral routes
    ends = {name: spiral.lead(sheet, trans, name, LEAD, landing) for name in ("LA", "LC", "LB")}
    route(sheet, "TopMetal2", pya.Box(-REACH, ends["LA"].bottom, ends["LA"].right, ends["LA"].top), "la")
    route(sheet, "TopMetal2", pya.Box(ends["LB"].left, ends["LB"].bottom, REACH, ends["LB"].top), "lb")
    vcc = route(sheet, "TopMetal1", pya.Box(ends["LC"].left, -DROP, ends["LC"].right, ends["LC"].top), "vcc")

    # vcc decoupling capacitor
    capacitor = sheet.device("cmim", w="10u", l="10u")
    plate = sheet.shapes(capacitor, "TopMetal1").bbox()
    shift = pya.Trans(vcc.center().x - plate.center().x, vcc.bottom + TAB - plate.top)
    sheet.place(capacitor, shift.disp.x, shift.disp.y)
    bottom = shift * sheet.shapes(capacitor, "Metal5").bbox()
    tap_x = (shift * capacitor.bbox()).right + 2000
    stack = pya.Box(tap_x, bottom.bottom, tap_x + 3000, bottom.top)
    sheet.rect("Metal5", pya.Box(bottom.left, bottom.bottom, stack.right, bottom.top))
    sheet.stack(stack, "Metal1", "Metal5")
    sheet.place(sheet.device("ptap1", w="3u", l=f"{bottom.height() / 1000:g}u"), stack.left, stack.bottom)
    sheet.port("vss", "Metal1", pya.Box(stack.left, stack.bottom, stack.right, stack.bottom + RING))

    # one-turn inductor2 beside it
    if mixed:
        single = {"width_um": 3.0, "space_um": 2.1, "diameter_um": 25.0, "turns": 1}
        other = Spiral(sheet, sheet.device("inductor2", w="3u", s="2.1u", d="25u", nr_r=1), single)
        left, right = other.put(sheet, pya.Trans(SECOND, 0))
        for pin, name in sorted(((left, "p"), (right, "m")), key=lambda item: item[0].left):
            route(sheet, "TopMetal2", pya.Box(pin.left, -REACH, pin.right, pin.center().y), name)
    sheet.write(output)


try:
    main(globals().get("output"), globals().get("width", "5"), globals().get("diameter", "60"),
         globals().get("turns", "2"), globals().get("mixed", "0") == "1", int(globals().get("landing", LANDING)))
except Exception as error:
    print(f"tapped_spiral layout failed: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
