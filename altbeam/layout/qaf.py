import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from altbeam.layout.drawing import (GRID, RING, Capacitor, LayoutError, Resistor, Sheet, Spiral, mirrored,  # noqa: E402
                                    read_sizes, snap, substrate_ring)
from altbeam.units import micrometres  # noqa: E402

# in nm
TRACE = 5000  # RF traces on TopMetal1 and TopMetal2, wide enough for 2 by 2 TopVia2 cuts
PAIR_GAP = 2000  # between the two traces of a pair (TM2.b)
TOP_GAP = 1640  # TopMetal1 space (TM1.b)
GAP = 2000
KEEP = 2000  # from a spiral's IND keep-out to anything but its own leads
PAD = 6000  # Metal1 from a resistor head to the far edge of the stack on it, so that two stacks keep TM2.b
LEAD_DROP = 6000  # TopMetal1 along a lead on TopMetal1 from the keep-out's edge, which holds its TopVia2 cuts
TAB_OVERLAP = 1000  # strap or lane laid over a capacitor plate
BRIDGE = 8000  # inner edge of the TopMetal1 bridge that takes inn under inp, right of the centre

QAF_KEYS = ["spiral.width_um", "spiral.space_um", "spiral.diameter_um", "spiral.turns", "capacitor.side_um",
            "resistor_i.width_um", "resistor_i.length_um", "resistor_q.width_um", "resistor_q.length_um"]


def left_of_centre(inner, outer, y_low, y_high):
    """A box from inner to outer nm left of the centre line."""
    return pya.Box(-outer, y_low, -inner, y_high)


def flipped(box, y_middle):
    """The mirror image of box about the line y = y_middle."""
    return pya.Box(box.left, 2 * y_middle - box.top, box.right, 2 * y_middle - box.bottom)


def lead(sheet, spiral, pin, y_end):
    """TopMetal2 from the keep-out's edge along a lead's pin to y_end. A lead on TopMetal1 also gets TopMetal1
    under the part of its pin outside the keep-out, and TopVia2 cuts between the two just beyond. The kit's LVS
    deck joins the pin to both metals there."""
    upward = pin.center().y < y_end
    edge = pin.top - 1000 if upward else pin.bottom + 1000
    if spiral.lead_metal == "TopMetal1":
        drop = pya.Box(pin.left, edge, pin.right, edge + LEAD_DROP if upward else edge - LEAD_DROP)
        sheet.cuts("TopVia2", sheet.rect("TopMetal1", drop))
    return sheet.rect("TopMetal2", pya.Box(pin.left, min(edge, y_end), pin.right, max(edge, y_end)))


def draw(sheet, spiral, capacitor, resistor_i, resistor_q):
    offset = spiral.leads[1].center().x
    lead_half = spiral.leads[1].width() // 2
    size = spiral.outline.height()
    radius = spiral.outline.right
    cap_width, cap_height = capacitor.outline.width(), capacitor.outline.height()
    # straps on each top plate
    strap_width = (capacitor.plate.width() - TOP_GAP) // 2 // GRID * GRID

    # pair rows
    upper_row = (PAIR_GAP // 2, PAIR_GAP // 2 + TRACE)
    lower_row = (-upper_row[1], -upper_row[0])

    # upper channel heights
    # R_I hangs from the upper row on its pads. Over it a lane carries the capacitor's bottom plate in from the
    # inner lead, on Metal5 in the I half and through R_Q in the Q half, and the capacitor sits beside the lane
    # as low as the strap from the lower capacitor allows.
    resistor_top = upper_row[1] + PAD - TRACE + resistor_i.span + PAD
    lane_low = resistor_top + GAP
    lane_high = lane_low + resistor_q.pad_width(TRACE)
    cap_low = max(upper_row[1] + TOP_GAP, lane_high - cap_height)
    half_channel = max(cap_low + cap_height, lane_high) + KEEP
    if spiral.lead_metal == "TopMetal1":
        half_channel = max(half_channel, lane_high + TOP_GAP + LEAD_DROP)
    half_channel = snap(half_channel)

    # distances from the centre line
    # From the centre out: the input risers and the bridge, the spiral leads, R_I under the outer lead and R_Q in
    # the lane, the capacitors and their fine-tune rooms.
    axis = snap(max(radius + upper_row[1] + KEEP, BRIDGE + TRACE + GAP + offset + lead_half))
    inner_lead = (axis - offset - lead_half, axis - offset + lead_half)
    outer_lead = (axis + offset - lead_half, axis + offset + lead_half)
    lane_reach = inner_lead[0] + PAD + resistor_q.span + PAD
    cap_inner = max(outer_lead[0] + resistor_i.pad_width(TRACE), outer_lead[1], lane_reach) + GAP
    room_inner = cap_inner + cap_width + GAP
    half_width = max(axis + radius + KEEP, room_inner + cap_width + GAP) + RING

    # heights from the bottom edge
    channel_low = RING + KEEP + size
    middle = channel_low + half_channel
    channel_high = middle + half_channel
    height = channel_high + size + KEEP + RING
    upper = (middle + upper_row[0], middle + upper_row[1])
    lower = (middle + lower_row[0], middle + lower_row[1])
    lane = (middle + lane_low, middle + lane_high)
    bridge_low = lower[0] - PAIR_GAP - TRACE
    if bridge_low < channel_low + KEEP:
        raise LayoutError("the input bridge reaches the lower spirals")

    # spirals
    # The upper spirals hang their leads down into the channel, the lower ones are their mirror images about it.
    keep_out = pya.Region()
    leads = {}
    for name, trans in (("upper_i", pya.Trans(pya.Trans.R0, -axis, channel_high)),
                        ("lower_i", pya.Trans(pya.Trans.M0, -axis, channel_low)),
                        ("upper_q", pya.Trans(pya.Trans.M90, axis, channel_high)),
                        ("lower_q", pya.Trans(pya.Trans.R180, axis, channel_low))):
        leads[name] = spiral.put(sheet, trans)
        keep_out.insert(spiral.keep_out.transformed(trans))

    # input risers
    # The I half takes inp on the upper row and inn on the lower one, the Q half the other way round, so inn
    # crosses under inp on a TopMetal1 bridge right of the centre line.
    inn_riser = sheet.rect("TopMetal2", pya.Box(-upper_row[1], 0, -upper_row[0], lower[1]))
    inp_riser = sheet.rect("TopMetal2", pya.Box(upper_row[0], 0, upper_row[1], upper[1]))
    sheet.rect("TopMetal2", pya.Box(-inner_lead[1], upper[0], upper_row[1], upper[1]))
    sheet.rect("TopMetal2", pya.Box(-inner_lead[1], lower[0], -upper_row[0], lower[1]))
    sheet.rect("TopMetal2", pya.Box(upper_row[0], lower[0], inner_lead[1], lower[1]))
    sheet.rect("TopMetal2", pya.Box(BRIDGE, upper[0], inner_lead[1], upper[1]))
    sheet.stack(pya.Box(inn_riser.left, bridge_low, inn_riser.right, bridge_low + TRACE), "TopMetal1", "TopMetal2")
    sheet.rect("TopMetal1", pya.Box(inn_riser.left, bridge_low, BRIDGE + TRACE, bridge_low + TRACE))
    sheet.rect("TopMetal1", pya.Box(BRIDGE, bridge_low, BRIDGE + TRACE, upper[1]))
    sheet.stack(pya.Box(BRIDGE, upper[0], BRIDGE + TRACE, upper[1]), "TopMetal1", "TopMetal2")

    # inner leads to the inputs
    for name, y_end in (("upper_i", upper[0]), ("lower_i", lower[1]), ("upper_q", upper[0]), ("lower_q", lower[1])):
        lead(sheet, spiral, leads[name][0], y_end)

    # R_I at the outer I leads
    centre = -(outer_lead[0] + resistor_i.pad_width(TRACE) // 2)
    row_stack, lead_stack = resistor_i.put_with_pads(sheet, centre, upper[1] + PAD - TRACE, TRACE, PAD)
    sheet.stack(row_stack, "Metal1", "TopMetal2", flush=True)
    sheet.stack(lead_stack, "Metal1", "TopMetal2", flush=True)
    lead(sheet, spiral, leads["upper_i"][1], lead_stack.bottom)
    lead_stack, row_stack = resistor_i.put_with_pads(sheet, centre, lower[0] - PAD + TRACE - resistor_i.span, TRACE, PAD)
    sheet.stack(row_stack, "Metal1", "TopMetal2", flush=True)
    sheet.stack(lead_stack, "Metal1", "TopMetal2", flush=True)
    lead(sheet, spiral, leads["lower_i"][1], lead_stack.top)

    # outer Q leads
    lead(sheet, spiral, leads["upper_q"][1], upper[0])
    lead(sheet, spiral, leads["lower_q"][1], lower[1])

    # output rows
    outputs = {name: sheet.twin("TopMetal2", left_of_centre(outer_lead[0], half_width, *row))
               for name, row in (("upper", upper), ("lower", lower))}

    # capacitors and fine-tune rooms
    # Each capacitor's fine-tune room is the box beside it on the far side from the spiral leads, as wide as its
    # outline and reaching from the output row to the capacitor's far edge. The trim puts two MIM capacitors and
    # an NMOS switch there, fed from the bottom plate on Metal5 and from the top plate on TopMetal1.
    upper_cap = left_of_centre(cap_inner, cap_inner + cap_width, middle + cap_low, middle + cap_low + cap_height)
    room = left_of_centre(room_inner, room_inner + cap_width, upper[1], upper_cap.top)
    caps = {"upper_i": upper_cap, "lower_i": flipped(upper_cap, middle),
            "upper_q": mirrored(upper_cap), "lower_q": flipped(mirrored(upper_cap), middle)}
    rooms = [room, flipped(room, middle), mirrored(room), flipped(mirrored(room), middle)]
    plates = {name: capacitor.put_in(sheet, box, name.endswith("_q")) for name, box in caps.items()}

    # I bottom plates on Metal5
    lane_box = left_of_centre(inner_lead[0], cap_inner + TAB_OVERLAP, *lane)
    for box in (lane_box, flipped(lane_box, middle)):
        sheet.rect("Metal5", box)
        sheet.stack(pya.Box(-inner_lead[1], box.bottom, -inner_lead[0], box.top), "Metal5", "TopMetal2", flush=True)

    # R_Q in the Q lanes
    for across in ((lane[0] + lane[1]) / 2, 2 * middle - (lane[0] + lane[1]) / 2):
        lead_stack, plate_stack = resistor_q.put_with_pads(sheet, across, inner_lead[0] + PAD, TRACE, PAD, lying=True)
        sheet.stack(lead_stack, "Metal1", "TopMetal2", flush=True)
        sheet.stack(plate_stack, "Metal1", "Metal5")
        sheet.rect("Metal5", pya.Box(plate_stack.left, plate_stack.bottom, cap_inner + TAB_OVERLAP, plate_stack.top))

    # straps to the far outputs
    # The upper capacitor feeds the lower row from the inner part of its plate, the lower one the upper row from
    # the outer part, each strap crossing under the near output on TopMetal1.
    plate, plate_low = plates["upper_i"], plates["lower_i"]
    strap = sheet.twin("TopMetal1", pya.Box(plate.right - strap_width, lower[0], plate.right, plate.bottom + TAB_OVERLAP))
    sheet.twin_stack(pya.Box(strap.left, lower[0], strap.right, lower[1]), "TopMetal1", "TopMetal2")
    strap = sheet.twin("TopMetal1", pya.Box(plate_low.left, plate_low.top - TAB_OVERLAP, plate_low.left + strap_width,
                                            upper[1]))
    sheet.twin_stack(pya.Box(strap.left, upper[0], strap.right, upper[1]), "TopMetal1", "TopMetal2")

    # substrate ring
    corner = substrate_ring(sheet, half_width, height)

    # empty keep-outs and rooms
    drawn = pya.Region()
    for index in sheet.layout.layer_indexes():
        drawn.insert(sheet.top.shapes(index))
    for instance in sheet.top.each_inst():
        if instance.cell_index != spiral.cell.cell_index():
            drawn.insert(instance.bbox())
    for name, region in (("a spiral's keep-out", keep_out), ("a fine-tune room", pya.Region(rooms))):
        intrusion = drawn & region
        if not intrusion.is_empty():
            raise LayoutError(f"{name} holds other shapes, at {intrusion.bbox()}")

    # ports
    sheet.port("inn", "TopMetal2", pya.Box(inn_riser.left, 0, inn_riser.right, TRACE))
    sheet.port("inp", "TopMetal2", pya.Box(inp_riser.left, 0, inp_riser.right, TRACE))
    for name, twin, row in (("in", "qn", outputs["upper"]), ("ip", "qp", outputs["lower"])):
        box = pya.Box(row.left, row.bottom, row.left + TRACE, row.top)
        sheet.port(name, "TopMetal2", box)
        sheet.port(twin, "TopMetal2", mirrored(box))
    sheet.port("vss", "Metal1", corner)


def main(sizes, output):
    if not sizes or not output:
        raise LayoutError("give -rd sizes=SIZES.json -rd output=CELL.gds")
    qaf = read_sizes(sizes, "qaf", QAF_KEYS)
    coil = qaf["spiral"]
    if not isinstance(coil["turns"], int) or isinstance(coil["turns"], bool) or coil["turns"] < 1:
        raise LayoutError(f"{sizes} gives qaf.spiral.turns = {coil['turns']!r}, not a whole number of turns")

    sheet = Sheet("qaf")
    spiral = sheet.device("inductor2", w=micrometres(coil["width_um"]), s=micrometres(coil["space_um"]),
                          d=micrometres(coil["diameter_um"]), nr_r=coil["turns"])
    side = micrometres(qaf["capacitor"]["side_um"])
    capacitor = sheet.device("cmim", w=side, l=side)
    resistors = []
    for key in ("resistor_i", "resistor_q"):
        resistor = qaf[key]
        resistors.append(sheet.device("rppd", w=micrometres(resistor["width_um"]), l=micrometres(resistor["length_um"]),
                                      b="0"))
    draw(sheet, Spiral(sheet, spiral, coil), Capacitor(sheet, capacitor), *(Resistor(sheet, cell) for cell in resistors))
    sheet.write(output)


# KLayout runs the script as __main__, and a test imports it only for QAF_KEYS.
if __name__ == "__main__":
    try:
        main(globals().get("sizes"), globals().get("output"))
    except Exception as error:
        print(f"qaf layout failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
