import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from altbeam.layout.drawing import (RING, Bipolar, Capacitor, LayoutError, Resistor, Sheet, mirrored,  # noqa: E402
                                    read_sizes, snap, substrate_ring, top_landing)
from altbeam.units import micrometres  # noqa: E402

# in nm
TRACK = 1000  # signal and supply lines, device stubs
BUS = 1600  # select buses under the cascode row, two rows of TopVia1 high
GAP = 400
CLEAR = 300  # from a device outline to the first track beside it
IMPLANT_GAP = 400  # between the pSD of a resistor and of a transistor, over pSD.b and EXTB.c
WIDE_GAP = 700  # Metal5 islands beside a capacitor sheet, which is over 10 um wide (Mn.f)
TOP_GAP = 1640  # TopMetal1 space (TM1.b)
BLOCK_GAP = 420  # SalBlock space (Sal.b), between neighbouring output stoppers
GATE_STRAP = 520  # poly joining the tail fingers, one row of contacts high
TAB_OVERLAP = 1000  # TopMetal1 tab laid over a capacitor's top plate
DRAIN_PAD = 290  # Metal1 widened over a tail drain to hold a Via1
LANDING = 1500  # height of a via stack that climbs to TopMetal1, two rows of TopVia1
SELECT_DROP = 2000  # Metal1 from a select base down to its bus or stack
FEED = 2600  # width of the stacks and tabs that feed the bypass top plates

UNIT_KEYS = ["emitter_um", "emitter_fingers", "tail.width_um", "tail.length_um", "tail.fingers", "bypass.side_um",
             "input_stopper.width_um", "input_stopper.length_um", "damper.resistor.width_um",
             "damper.resistor.length_um", "damper.side_um", "output_stopper.width_um", "output_stopper.length_um"]


def column(x, y_low, y_high, width=TRACK):
    return pya.Box(snap(x - width / 2), y_low, snap(x + width / 2), y_high)


def band(y_low, height):
    return y_low, y_low + height


def feed(sheet, landing, plate, name):
    """A TopMetal1 tab from a stack's landing straight onto a top plate above or below it."""
    if not (plate.left <= landing.left and landing.right <= plate.right):
        raise LayoutError(f"the {name} feed at x = {landing.center().x} nm misses its capacitor's top plate")
    if plate.bottom > landing.top:
        return sheet.rect("TopMetal1", pya.Box(landing.left, landing.bottom, landing.right, plate.bottom + TAB_OVERLAP))
    return sheet.rect("TopMetal1", pya.Box(landing.left, plate.top - TAB_OVERLAP, landing.right, landing.top))


def draw(sheet, npn, nmos, bypass, stopper, damper_resistor, damper, output_stopper):
    device = Bipolar(sheet, npn)
    pitch = device.outline.width()
    outline, collector, emitter = device.outline, device.collector, device.emitter
    bypass, damper = Capacitor(sheet, bypass), Capacitor(sheet, damper)
    stopper, damper_resistor = Resistor(sheet, stopper), Resistor(sheet, damper_resistor)
    output_stopper = Resistor(sheet, output_stopper)

    active = sheet.shapes(nmos, "Activ").bbox()
    strips = sorted((polygon.bbox() for polygon in sheet.shapes(nmos, "Metal1").each()), key=lambda box: box.left)
    fingers = sorted((polygon.bbox() for polygon in sheet.shapes(nmos, "GatPoly").each()), key=lambda box: box.left)
    if len(strips) != len(fingers) + 1:
        raise LayoutError(f"the tail leg shows {len(strips)} source and drain strips for {len(fingers)} fingers")

    size = bypass.outline
    half_width = snap(1.5 * size.width()) + RING
    input_x = max(snap(1.5 * pitch), snap(active.width() / 2) + GAP + TRACK // 2)
    if 3 * pitch + GAP > half_width - RING:
        raise LayoutError("the cascode row is wider than the capacitor row")
    if stopper.outline.width() > pitch - TRACK:
        raise LayoutError("the input stopper is wider than the space under its pair transistor")
    # Upright, a damper resistor is as wide as the span across its two heads.
    damper_span = damper_resistor.upper.top - damper_resistor.lower.bottom
    if CLEAR + damper_span + FEED + CLEAR > pitch - SELECT_DROP:
        raise LayoutError("a damper resistor and its stack do not fit between two select drops")
    if output_stopper.outline.width() + BLOCK_GAP > pitch:
        raise LayoutError("an output stopper is wider than the cascode under it")

    # tail bypass
    # It sits alone under the select sheet, so that the tail gate can climb to its top plate between the two.
    tail_bottom = RING + GAP
    tail_plate = bypass.put(sheet, 0, tail_bottom)
    tail_top = tail_bottom + size.height()
    bias_low, bias_high = band(tail_top + WIDE_GAP, LANDING)
    bias = sheet.stack(column(0, bias_low, bias_high, FEED), "Metal2", "TopMetal1")
    feed(sheet, bias, tail_plate, "tail_bias")
    sheet_low = max(bias_high + WIDE_GAP, bias.top + TOP_GAP - (bypass.plate.bottom - bypass.outline.bottom))

    # tail leg
    strap_bottom = bias_high + GAP
    tail_y = strap_bottom + GATE_STRAP - fingers[0].bottom
    tail_x = -snap(active.center().x)
    sheet.place(nmos, tail_x, tail_y)
    strips = [box.moved(tail_x, tail_y) for box in strips]
    fingers = [box.moved(tail_x, tail_y) for box in fingers]
    poly = sheet.rect("GatPoly", pya.Box(fingers[0].left, strap_bottom, fingers[-1].right, fingers[0].bottom))
    gate = sheet.rect("Metal1", sheet.cuts("Cont", poly).enlarged(50, 95))
    gate_pad = sheet.stack(column(0, gate.bottom, gate.top), "Metal1", "Metal2")
    sheet.rect("Metal2", column(0, bias_low, gate.top))

    # sources to the substrate row
    tail_row = tail_y + active.height() + RING
    for strip in strips[0::2]:
        sheet.rect("Metal1", pya.Box(strip.left, strip.top - 100, strip.right, tail_row + RING // 2))

    # drains up to the tail plate
    plate_low, plate_high = band(tail_row + RING + GAP, TRACK)
    drains = strips[1::2]
    sheet.rect("Metal2", pya.Box(drains[0].center().x - DRAIN_PAD // 2, plate_low, drains[-1].center().x + DRAIN_PAD // 2, plate_high))
    for strip in drains:
        # The PCell's strips are one contact wide, too narrow for a Via1.
        pad = column(strip.center().x, strip.bottom + 200, strip.top - 200, DRAIN_PAD)
        sheet.stack(pad, "Metal1", "Metal2")
        sheet.rect("Metal2", pya.Box(pad.left, pad.bottom, pad.right, plate_low))

    # channel under the cascode row
    # The stacks that climb to TopMetal1 from Metal1 share the band right under the row, the buses run below it.
    landing_low, landing_high = band(-GAP - LANDING, LANDING)
    dump_low, dump_high = band(landing_low - GAP - BUS, BUS)
    pos_low, pos_high = band(dump_low - GAP - BUS, BUS)
    channel = WIDE_GAP - pos_low

    # The select sheet's top edge follows the channel, and the pair above it needs room for its stoppers
    # and the input row over the tail plate.
    stack_below_pair = IMPLANT_GAP + stopper.outline.height() + GAP + RING + GAP
    row_bottom = max(sheet_low + size.height() + channel, plate_high + stack_below_pair + outline.height())
    sheet_high = row_bottom - channel
    top_plates = {}
    for name, n in (("sel_dump", -1), ("sel_neg", 0), ("sel_pos", 1)):
        top_plates[name] = bypass.put(sheet, n * size.width(), sheet_high - size.height())
    sheet.rect("Metal5", pya.Box(-half_width, sheet_low, half_width, sheet_high))
    sheet.twin("Metal5", pya.Box(-half_width, tail_top - RING, -FEED // 2 - WIDE_GAP, sheet_low))

    # input pair
    pair_y = row_bottom - outline.top
    left = device.put(sheet, -pitch, pair_y)
    device.put(sheet, pitch, pair_y, mirror=True)

    # emitters to the tail plate
    sheet.twin("Metal2", column(-pitch, plate_low, pair_y + emitter.top))
    sheet.rect("Metal2", pya.Box(-pitch - TRACK // 2, plate_low, pitch + TRACK // 2, plate_high))

    # input stoppers under the bases
    stopper_top = pair_y + outline.bottom - IMPLANT_GAP
    lower, upper = stopper.put(sheet, -pitch, stopper_top)
    sheet.twin("Metal1", pya.Box(left["B"].left, upper.bottom, left["B"].right, left["B"].top))
    stopper.put(sheet, pitch, stopper_top)
    sheet.twin("Metal1", pya.Box(-input_x - TRACK // 2, lower.bottom, lower.right, lower.top))
    jog = sheet.twin_stack(pya.Box(-input_x - TRACK // 2, lower.bottom, -input_x + TRACK // 2, lower.top + 100), "Metal1", "Metal2")
    inputs = sheet.twin("Metal2", column(-input_x, 0, jog.top))
    input_row = stopper_top - stopper.outline.height() - GAP - RING

    # cascodes
    row = row_bottom - outline.bottom
    cascodes = {}
    for name, x in (("dump", -2.5 * pitch), ("pos", -1.5 * pitch), ("neg", -0.5 * pitch)):
        cascodes[name] = device.put(sheet, x, row)
        device.put(sheet, -x, row, mirror=True)
    base_top = cascodes["neg"]["B"].top
    dump_x, pos_x, neg_x = (cascodes[name]["B"].center().x for name in ("dump", "pos", "neg"))

    # collectors up to the cascodes
    # Each half rises midway between its two signal cascodes, so that both see the same emitter line.
    sheet.twin("Metal2", pya.Box(cascodes["dump"]["E"].left, row + emitter.bottom, cascodes["neg"]["E"].right, row + emitter.top))
    rise = sheet.twin_stack(column(-pitch, left["C"].bottom, left["C"].bottom + LANDING // 2), "Metal1", "Metal2")
    sheet.twin("Metal2", column(-pitch, rise.bottom, row + emitter.top))

    # select drops from the bases
    for x, y_low in ((dump_x, dump_low), (pos_x, pos_low), (neg_x, landing_low)):
        sheet.twin("Metal1", column(x, row_bottom + y_low, base_top, SELECT_DROP))
    sheet.rect("Metal1", pya.Box(neg_x, cascodes["neg"]["B"].bottom, -neg_x, base_top))
    landing = (row_bottom + landing_low, row_bottom + landing_high)

    # damper resistors
    # Each stands upright just right of the drop it hangs from, with the drop widened along its left head.
    # It reaches below the channel, under the select sheet, and stops short of the input jogs.
    # Its right head joins a stack that climbs to TopMetal1 before the next drop.
    damper_drops = {"dump": dump_x, "neg": neg_x, "pos": -pos_x}
    resistor_top = row_bottom - IMPLANT_GAP
    fill_bottom = jog.top + GAP
    if resistor_top - damper_resistor.outline.width() < input_row + RING + GAP:
        raise LayoutError("a damper resistor reaches the input row")
    damp_stacks, damp_landings = {}, {}
    for name, drop_x in damper_drops.items():
        drop_right = drop_x + SELECT_DROP // 2
        selected, damped = damper_resistor.stand(sheet, drop_right + CLEAR, resistor_top)
        sheet.rect("Metal1", pya.Box(drop_right - SELECT_DROP, fill_bottom, selected.right, selected.top))
        stack_right = drop_right + pitch - SELECT_DROP - CLEAR
        box = pya.Box(stack_right - FEED, landing[0], stack_right, landing[1])
        if name == "neg":
            # The sel_neg stacks flank this one on both sides, so it is two cuts wide and centred.
            box = column(0, landing[0], landing[1], LANDING)
        sheet.rect("Metal1", pya.Box(damped.left, fill_bottom, box.right, damped.top))
        damp_stacks[name] = box
        damp_landings[name] = sheet.stack(box, "Metal1", "TopMetal1")

    # sel_neg stacks onto their bypass
    neg_right = damp_landings["neg"].left - TOP_GAP - (top_landing(pya.Box(0, 0, FEED, LANDING)).width() - FEED) // 2
    neg_box = pya.Box(neg_right - FEED, landing[0], neg_right, landing[1])
    neg_landing = sheet.stack(neg_box, "Metal1", "TopMetal1")
    sheet.stack(mirrored(neg_box), "Metal1", "TopMetal1")
    neg_tab = feed(sheet, neg_landing, top_plates["sel_neg"], "sel_neg")
    feed(sheet, mirrored(neg_landing), top_plates["sel_neg"], "sel_neg")

    # sel_pos and sel_dump buses
    buses = {"pos": (pos_low, pos_high), "dump": (dump_low, dump_high)}
    for name, (y_low, y_high) in buses.items():
        x = cascodes[name]["B"].center().x
        sheet.twin_stack(column(x, row_bottom + y_low, row_bottom + y_high, SELECT_DROP), "Metal1", "Metal3")
    pos_plate = top_plates["sel_pos"]
    pos_box = pya.Box(pos_plate.left + GAP, row_bottom + pos_low, pos_plate.left + GAP + FEED, row_bottom + pos_high)
    sheet.stack(pya.Box(pos_x - SELECT_DROP // 2, pos_box.bottom, pos_box.right, pos_box.top), "Metal3", "Metal4")
    sheet.stack(pya.Box(dump_x - SELECT_DROP // 2, row_bottom + dump_low, -dump_x + SELECT_DROP // 2, row_bottom + dump_high),
                "Metal3", "Metal4")

    # sel_dump and sel_pos feeds
    # The sel_dump stack keeps TM1.b from the sel_dump damper's, which overlaps its row.
    dump_right = damp_landings["dump"].left - TOP_GAP - (top_landing(pya.Box(0, 0, FEED, BUS)).width() - FEED) // 2
    dump_box = pya.Box(dump_right - FEED, row_bottom + dump_low, dump_right, row_bottom + dump_high)
    if dump_box.right < dump_x - SELECT_DROP // 2:
        raise LayoutError("the sel_dump stack misses its drop")
    dump_landing = sheet.stack(dump_box, "Metal4", "TopMetal1")
    dump_tab = feed(sheet, dump_landing, top_plates["sel_dump"], "sel_dump")
    pos_landing = sheet.stack(pos_box, "Metal4", "TopMetal1")
    pos_tab = feed(sheet, pos_landing, pos_plate, "sel_pos")

    # damper capacitors over the row
    # Their top plates keep TM1.b from the sel_neg stacks below them.
    band_low = neg_landing.top + TOP_GAP - (damper.plate.bottom - damper.outline.bottom)
    for name, box in damp_stacks.items():
        plate = damper.put(sheet, box.center().x, band_low)
        feed(sheet, damp_landings[name], plate, f"damp_{name}")
    band_high = band_low + damper.outline.height()

    # VSS sheet on Metal5
    # Each stack through it sits in an island.
    islands = pya.Region()
    for box in [*damp_stacks.values(), neg_box, mirrored(neg_box), dump_box, pos_box]:
        islands.insert(box.enlarged(WIDE_GAP, WIDE_GAP))
    sheet.fill("Metal5", pya.Region(pya.Box(-half_width, sheet_high - WIDE_GAP, half_width, band_high)) - islands)

    # output stoppers over the cascodes
    # A stopper costs loss in proportion to the capacitance behind it, so only the collector pin and a stub up to
    # the lower head lie on that side. Everything from the upper head on is outp or outn.
    stopper_top = row + outline.top + IMPLANT_GAP + output_stopper.outline.height()
    port_heads = {}
    for x in (-1.5 * pitch, -0.5 * pitch, 0.5 * pitch, 1.5 * pitch):
        collector_head, port_heads[x] = output_stopper.put(sheet, x, stopper_top)
        sheet.rect("Metal1", column(x, row + collector.bottom, collector_head.top))

    # output tracks
    # outp and outn cross above the stoppers on two tracks. The stopper that rises to the lower track has the
    # longer trunk, so all four stoppers reach their ports over the same length.
    outp_low, outp_high = band(max(stopper_top + CLEAR, band_high + GAP), TRACK)
    outn_low, outn_high = band(outp_high + GAP, TRACK)
    vcc_low, vcc_high = band(outn_high + GAP, TRACK)
    height = vcc_high + GAP + RING
    for x, y_low, y_high in ((-1.5 * pitch, outp_low, outp_high), (-0.5 * pitch, outn_low, outn_high),
                             (0.5 * pitch, outp_low, outp_high), (1.5 * pitch, outn_low, outn_high)):
        sheet.rect("Metal1", column(x, port_heads[x].bottom, y_high))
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

    # substrate ring and rows
    corner = substrate_ring(sheet, half_width, height, (tail_row, input_row))

    # Metal5 down to the substrate
    # The rows under the select sheet give each bypass a return a few um from the pair; the sides carry the rest.
    sheet.twin_stack(pya.Box(-half_width, tail_bottom, -half_width + RING, band_high), "Metal1", "Metal5")
    for y in (tail_row, input_row):
        sheet.twin_stack(pya.Box(-half_width + RING, y + 70, -input_x - TRACK // 2 - GAP, y + RING - 70), "Metal1", "Metal5")
    under_tail = pya.Box(-input_x + TRACK // 2 + GAP, 70, input_x - TRACK // 2 - GAP, RING - 70)
    sheet.stack(under_tail, "Metal1", "Metal5")
    sheet.rect("Metal5", pya.Box(under_tail.left, under_tail.bottom, under_tail.right, tail_bottom))

    # ports
    sheet.port("inp", "Metal2", column(inputs.center().x, 0, RING))
    sheet.port("inn", "Metal2", mirrored(column(inputs.center().x, 0, RING)))
    sheet.port("outp", "Metal4", column(outputs.center().x, height - RING, height))
    sheet.port("outn", "Metal4", mirrored(column(outputs.center().x, height - RING, height)))
    sheet.port("vcc", "Metal2", pya.Box(supply.left, supply.bottom, supply.left + TRACK, supply.top))
    sheet.port("sel_pos", "TopMetal1", pos_tab)
    sheet.port("sel_neg", "TopMetal1", neg_tab)
    sheet.port("sel_dump", "TopMetal1", dump_tab)
    sheet.port("tail_bias", "Metal2", gate_pad)
    sheet.port("vss", "Metal1", corner)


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
    bypass = sheet.device("cmim", w=side, l=side)
    stopper = unit["input_stopper"]
    input_resistor = sheet.device("rppd", w=micrometres(stopper["width_um"]), l=micrometres(stopper["length_um"]), b="0")
    damper = unit["damper"]
    resistor = damper["resistor"]
    damper_resistor = sheet.device("rppd", w=micrometres(resistor["width_um"]), l=micrometres(resistor["length_um"]), b="0")
    side = micrometres(damper["side_um"])
    damper_capacitor = sheet.device("cmim", w=side, l=side)
    outlet = unit["output_stopper"]
    output_resistor = sheet.device("rppd", w=micrometres(outlet["width_um"]), l=micrometres(outlet["length_um"]), b="0")
    draw(sheet, npn, nmos, bypass, input_resistor, damper_resistor, damper_capacitor, output_resistor)
    sheet.write(output)


# KLayout runs the script as __main__, and a test imports it only for UNIT_KEYS.
if __name__ == "__main__":
    try:
        main(globals().get("sizes"), globals().get("output"))
    except Exception as error:
        print(f"vga_unit layout failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
