import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from altbeam.layout.drawing import PIN, LayoutError, Sheet, mirrored, read_sizes, snap  # noqa: E402
from altbeam.units import micrometres  # noqa: E402

# in nm
TRACK = 1000  # signal and supply lines, device stubs
BUS = 800  # select buses and the input jogs
GAP = 400
CLEAR = 300  # from a device outline to the first track beside it
RING = 600  # substrate ring and row, one column of contacts 220 nm in from each edge
WIDE_GAP = 700  # Metal5 islands beside the capacitor sheet, which is over 10 um wide (Mn.f)
GATE_STRAP = 520  # poly joining the tail fingers, one row of contacts high
TAB_OVERLAP = 1000  # TopMetal1 tab laid over a capacitor's top plate
DRAIN_PAD = 290  # Metal1 widened over a tail drain to hold a Via1

UNIT_KEYS = ["emitter_um", "emitter_fingers", "tail.width_um", "tail.length_um", "tail.fingers", "bypass.side_um"]


class Bipolar:
    """The npn13G2 PCell puts the collector on the upper Metal1 pin, the base on the lower and the emitter on Metal2."""

    def __init__(self, sheet, cell):
        pins = sorted((polygon.bbox() for polygon in sheet.shapes(cell, "Metal1", PIN).each()), key=lambda box: box.bottom)
        if len(pins) != 2:
            raise LayoutError(f"npn13G2 shows {len(pins)} Metal1 pins, not a collector and a base")
        self.base, self.collector = pins
        self.emitter = sheet.shapes(cell, "Metal2").bbox()
        self.outline = cell.bbox()
        self.cell = cell

    def put(self, sheet, x, y, mirror=False):
        """Places the device with its emitter centred on x and its origin on y. Gives its pins in the top cell."""
        centre = -self.emitter.center().x if mirror else self.emitter.center().x
        trans = sheet.place(self.cell, snap(x - centre), y, mirror)
        return {"C": trans * self.collector, "B": trans * self.base, "E": trans * self.emitter}


def column(x, y_low, y_high, width=TRACK):
    return pya.Box(snap(x - width / 2), y_low, snap(x + width / 2), y_high)


def band(y_low, height):
    return y_low, y_low + height


def draw(sheet, npn, nmos, cmim):
    device = Bipolar(sheet, npn)
    pitch = device.outline.width()
    outline, collector, emitter = device.outline, device.collector, device.emitter

    active = sheet.shapes(nmos, "Activ").bbox()
    strips = sorted((polygon.bbox() for polygon in sheet.shapes(nmos, "Metal1").each()), key=lambda box: box.left)
    fingers = sorted((polygon.bbox() for polygon in sheet.shapes(nmos, "GatPoly").each()), key=lambda box: box.left)
    if len(strips) != len(fingers) + 1:
        raise LayoutError(f"the tail leg shows {len(strips)} source and drain strips for {len(fingers)} fingers")

    mim = sheet.shapes(cmim, "MIM").bbox()
    top_plate = sheet.shapes(cmim, "TopMetal1").bbox()
    capacitor = cmim.bbox()
    half_width = snap(1.5 * capacitor.width()) + RING
    input_x = max(snap(1.5 * pitch), snap(active.width() / 2) + GAP + TRACK // 2)
    if 3 * pitch + GAP > half_width - RING:
        raise LayoutError("the cascode row is wider than the capacitor row")

    # tail leg
    strap_bottom = RING + GAP
    tail_y = strap_bottom + GATE_STRAP - fingers[0].bottom
    tail_x = -snap(active.center().x)
    sheet.place(nmos, tail_x, tail_y)
    strips = [box.moved(tail_x, tail_y) for box in strips]
    fingers = [box.moved(tail_x, tail_y) for box in fingers]
    poly = sheet.rect("GatPoly", pya.Box(fingers[0].left, strap_bottom, fingers[-1].right, fingers[0].bottom))
    gate = sheet.rect("Metal1", sheet.cuts("Cont", poly).enlarged(50, 95))

    # sources up to the substrate row
    row_y = tail_y + active.height() + RING
    for strip in strips[0::2]:
        sheet.rect("Metal1", pya.Box(strip.left, strip.top - 100, strip.right, row_y + RING // 2))

    # drains up to the tail plate
    tail_low, tail_high = band(row_y + RING + GAP, TRACK)
    drains = strips[1::2]
    tail_plate = sheet.rect("Metal2", pya.Box(drains[0].center().x - DRAIN_PAD // 2, tail_low, drains[-1].center().x + DRAIN_PAD // 2, tail_high))
    for strip in drains:
        # the PCell's strips are one contact wide, too narrow to hold a Via1
        pad = column(strip.center().x, strip.bottom + 200, strip.top - 200, DRAIN_PAD)
        sheet.stack(pad, "Metal1", "Metal2")
        sheet.rect("Metal2", pya.Box(pad.left, pad.bottom, pad.right, tail_low))

    # bottom pair
    jog_low, jog_high = band(tail_high + GAP, BUS)
    pair_y = jog_high + CLEAR - outline.bottom
    left = device.put(sheet, -pitch, pair_y)
    device.put(sheet, pitch, pair_y, mirror=True)
    sheet.rect("Metal2", pya.Box(-pitch + emitter.left, pair_y + emitter.bottom, pitch + emitter.right, pair_y + emitter.top))
    sheet.rect("Metal2", pya.Box(-TRACK, tail_plate.bottom, TRACK, pair_y + emitter.top))

    # inputs, jogging out past the tail leg
    sheet.twin("Metal1", column(-pitch, jog_low, left["B"].top))
    sheet.twin_stack(column(-pitch, jog_low, jog_high), "Metal1", "Metal2")
    sheet.twin("Metal2", pya.Box(-input_x - TRACK // 2, jog_low, -pitch + TRACK // 2, jog_high))
    inputs = sheet.twin("Metal2", column(-input_x, 0, jog_high))

    # pair collectors onto Metal3
    rise_low, rise_high = band(pair_y + outline.top + CLEAR, TRACK)
    sheet.twin("Metal1", column(-pitch, left["C"].bottom, rise_high))
    sheet.twin_stack(column(-pitch, rise_low, rise_high), "Metal1", "Metal3")

    # bypass capacitors
    # Their bottom plates merge into one Metal5 sheet on VSS, which the ring below feeds from both sides.
    sheet_low = rise_high + GAP
    capacitor_y = sheet_low - capacitor.bottom
    top_plates = {}
    for name, n in (("sel_dump", -1), ("sel_neg", 0), ("sel_pos", 1)):
        x = n * capacitor.width() - snap(mim.center().x)
        sheet.place(cmim, x, capacitor_y)
        top_plates[name] = top_plate.moved(x, capacitor_y)
    sheet_high = capacitor_y + capacitor.top
    sheet.rect("Metal5", pya.Box(-half_width, sheet_low, half_width, sheet_high))

    # select buses, outer to inner
    island_low, island_high = band(sheet_high + WIDE_GAP, TRACK)
    dump_low, dump_high = band(island_high + GAP, BUS)
    pos_low, pos_high = band(dump_high + GAP, BUS)
    neg_low, neg_high = band(pos_high + GAP, BUS)
    row = neg_high + CLEAR - outline.bottom

    # cascodes
    cascodes = {}
    for name, x in (("dump", -2.5 * pitch), ("pos", -1.5 * pitch), ("neg", -0.5 * pitch)):
        cascodes[name] = device.put(sheet, x, row)
        device.put(sheet, -x, row, mirror=True)
    buses = {"dump": dump_low, "pos": pos_low, "neg": neg_low}
    for name, pins in cascodes.items():
        sheet.twin("Metal1", column(pins["B"].center().x, buses[name], pins["B"].top))
    sheet.rect("Metal1", pya.Box(snap(-0.5 * pitch) - TRACK // 2, neg_low, snap(0.5 * pitch) + TRACK // 2, neg_high))
    sheet.rect("Metal1", pya.Box(snap(-1.5 * pitch) - TRACK // 2, pos_low, 2 * pitch + TRACK // 2, pos_high))
    sheet.rect("Metal1", pya.Box(snap(-2.5 * pitch) - TRACK // 2, dump_low, snap(2.5 * pitch) + TRACK // 2, dump_high))

    # feeds to the top plates
    # Each bus drops on Metal2 to a Metal5 island past the sheet, and climbs to a TopMetal1 tab on its plate.
    feeds = {}
    for name, x, y_low, y_high in (("sel_dump", -2 * pitch, dump_low, dump_high), ("sel_neg", 0, neg_low, neg_high),
                                   ("sel_pos", 2 * pitch, pos_low, pos_high)):
        sheet.stack(column(x, y_low, y_high), "Metal1", "Metal2")
        sheet.rect("Metal2", column(x, island_low, y_high))
        landing = sheet.stack(column(x, island_low, island_high), "Metal2", "TopMetal1")
        target = top_plates[name]
        if not (target.left <= landing.left and landing.right <= target.right):
            raise LayoutError(f"the {name} feed at x = {x} nm misses its capacitor's top plate")
        feeds[name] = sheet.rect("TopMetal1", pya.Box(landing.left, target.top - TAB_OVERLAP, landing.right, landing.top))

    # cascode emitters down to the pair
    # Each half drops midway between its two signal cascodes, so that both see the same emitter line.
    sheet.twin("Metal2", pya.Box(cascodes["dump"]["E"].left, row + emitter.bottom, cascodes["neg"]["E"].right, row + emitter.top))
    sheet.twin_stack(column(-pitch, row + emitter.bottom, row + emitter.top), "Metal2", "Metal3")
    sheet.twin("Metal3", column(-pitch, rise_low, row + emitter.top))

    # outputs
    # outp and outn cross above the cascodes on two tracks. The collector that rises to the lower track has the
    # longer trunk, so all four signal collectors reach their ports over the same length.
    outp_low, outp_high = band(row + outline.top + CLEAR, TRACK)
    outn_low, outn_high = band(outp_high + GAP, TRACK)
    vcc_low, vcc_high = band(outn_high + GAP, TRACK)
    height = vcc_high + GAP + RING
    for x, y_low, y_high in ((-1.5 * pitch, outp_low, outp_high), (-0.5 * pitch, outn_low, outn_high),
                             (0.5 * pitch, outp_low, outp_high), (1.5 * pitch, outn_low, outn_high)):
        sheet.rect("Metal1", column(x, row + collector.bottom, y_high))
        sheet.stack(column(x, y_low, y_high), "Metal1", "Metal3")
    sheet.rect("Metal3", pya.Box(snap(-1.5 * pitch) - TRACK // 2, outp_low, snap(0.5 * pitch) + TRACK // 2, outp_high))
    sheet.rect("Metal3", pya.Box(snap(-0.5 * pitch) - TRACK // 2, outn_low, snap(1.5 * pitch) + TRACK // 2, outn_high))
    sheet.stack(column(-0.5 * pitch, outp_low, outp_high), "Metal3", "Metal4")
    sheet.stack(column(0.5 * pitch, outn_low, outn_high), "Metal3", "Metal4")
    outputs = sheet.rect("Metal4", column(-0.5 * pitch, outp_low, height))
    sheet.rect("Metal4", column(0.5 * pitch, outn_low, height))

    # dump collectors to vcc
    sheet.twin("Metal1", column(-2.5 * pitch, row + collector.bottom, vcc_high))
    sheet.twin_stack(column(-2.5 * pitch, vcc_low, vcc_high), "Metal1", "Metal2")
    supply = sheet.rect("Metal2", pya.Box(-half_width, vcc_low, half_width, vcc_high))

    # substrate ring and row
    pieces = [
        (2 * half_width, RING, -half_width, 0),
        (2 * half_width, RING, -half_width, height - RING),
        (RING, height - 2 * RING, -half_width, RING),
        (RING, height - 2 * RING, half_width - RING, RING),
        (2 * (half_width - RING), RING, -half_width + RING, row_y),
    ]
    for width, length, x, y in pieces:
        sheet.place(sheet.device("ptap1", w=micrometres(width / 1000), l=micrometres(length / 1000)), x, y)
    # The PCell's Metal1 is one contact wide and stops short where the pieces meet, so lay a wider strip over all.
    ring = pya.Box(-half_width, 0, half_width, height).enlarged(-70, -70)
    inner = ring.enlarged(-(RING - 140), -(RING - 140))
    for box in (pya.Box(ring.left, ring.bottom, ring.right, inner.bottom), pya.Box(ring.left, inner.top, ring.right, ring.top),
                pya.Box(ring.left, ring.bottom, inner.left, ring.top), pya.Box(inner.right, ring.bottom, ring.right, ring.top),
                pya.Box(ring.left, row_y + 70, ring.right, row_y + RING - 70)):
        sheet.rect("Metal1", box)
    sheet.twin_stack(pya.Box(-half_width, sheet_low, -half_width + RING, sheet_high), "Metal1", "Metal5")

    # ports
    sheet.port("inp", "Metal2", column(inputs.center().x, 0, RING))
    sheet.port("inn", "Metal2", mirrored(column(inputs.center().x, 0, RING)))
    sheet.port("outp", "Metal4", column(outputs.center().x, height - RING, height))
    sheet.port("outn", "Metal4", mirrored(column(outputs.center().x, height - RING, height)))
    sheet.port("vcc", "Metal2", pya.Box(supply.left, supply.bottom, supply.left + TRACK, supply.top))
    for name, tab in feeds.items():
        sheet.port(name, "TopMetal1", tab)
    sheet.rect("Metal2", column(0, 0, gate.top))
    sheet.port("tail_bias", "Metal2", sheet.stack(column(0, gate.bottom, gate.top), "Metal1", "Metal2"))
    sheet.port("vss", "Metal1", pya.Box(ring.left, ring.bottom, inner.left, inner.bottom))


def main(sizes, output):
    if not sizes or not output:
        raise LayoutError("give -rd sizes=SIZES.json -rd output=CELL.gds")
    unit = read_sizes(sizes, "unit", UNIT_KEYS)

    sheet = Sheet("vga_unit")
    width, length = unit["emitter_um"]
    npn = sheet.device("npn13G2", Nx=unit["emitter_fingers"], we=micrometres(width), le=micrometres(length))
    tail = unit["tail"]
    nmos = sheet.device("nmos", w=micrometres(tail["width_um"]), l=micrometres(tail["length_um"]), ng=tail["fingers"])
    side = micrometres(unit["bypass"]["side_um"])
    cmim = sheet.device("cmim", w=side, l=side)
    draw(sheet, npn, nmos, cmim)
    sheet.write(output)


try:
    main(globals().get("sizes"), globals().get("output"))
except Exception as error:
    print(f"vga_unit layout failed: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
