import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from altbeam.layout.drawing import Bipolar, LayoutError, Sheet  # noqa: E402

# in nm
PITCH = 20000
REACH = 4000
TRACK = 1000
TAP = 3000


def main(output, counts):
    if not output:
        raise LayoutError("give -rd output=CELL.gds")
    sheet = Sheet("two_bipolars")
    for number, count in enumerate(counts, 1):
        pins = Bipolar(sheet, sheet.device("npn13G2", Nx=count)).put(sheet, (number - 1) * PITCH, 0)

        # pin routes and ports
        collector, base, emitter = pins["C"], pins["B"], pins["E"]
        sheet.rect("Metal1", pya.Box(collector.left, collector.bottom, collector.right, collector.top + REACH))
        sheet.port(f"c{number}", "Metal1", pya.Box(collector.left, collector.top + REACH - TRACK, collector.right,
                                                   collector.top + REACH))
        sheet.rect("Metal1", pya.Box(base.left, base.bottom - REACH, base.right, base.top))
        sheet.port(f"b{number}", "Metal1", pya.Box(base.left, base.bottom - REACH, base.right,
                                                   base.bottom - REACH + TRACK))
        sheet.rect("Metal2", pya.Box(emitter.left, emitter.bottom, emitter.right + REACH, emitter.top))
        sheet.port(f"e{number}", "Metal2", pya.Box(emitter.right + REACH - TRACK, emitter.bottom,
                                                   emitter.right + REACH, emitter.top))

    # substrate tap
    tap = sheet.device("ptap1", w=f"{TAP / 1000:g}u", l=f"{TAP / 1000:g}u")
    sheet.place(tap, -PITCH // 2, -PITCH // 2)
    sheet.port("vss", "Metal1", pya.Box(-PITCH // 2, -PITCH // 2, -PITCH // 2 + TAP, -PITCH // 2 + TRACK))
    sheet.write(output)


try:
    main(globals().get("output"), [int(count) for count in globals().get("counts", "1,2").split(",")])
except Exception as error:
    print(f"two_bipolars layout failed: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
