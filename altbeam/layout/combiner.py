import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from altbeam.layout.drawing import (RING, TOP_METAL_WIDTH, Bipolar, Capacitor, LayoutError, Resistor,  # noqa: E402
                                    Sheet, TappedSpiral, mirrored, read_sizes, snap, substrate_ring)
from altbeam.units import micrometres  # noqa: E402

# in nm
# rf traces
TRACE = 5000
TRACK = 1000

# spacings
KEEP = 2000  # from a spiral's IND keep-out to anything but its own leads
TOP_GAP = 1640  # TM1.b
TOP2_GAP = 2000  # TM2.b
TRUNK_GAP = 5000  # TM2.bR, between traces 5 um wide that run side by side
WIDE_GAP = 700  # Metal5 beside a sheet over 10 um wide (Mn.f)
SLIVER = 100  # half of M5.a
GAP = 400
IMPLANT_GAP = 400  # between the pSD of a resistor and of a transistor (pSD.b, EXTB.c)
BLOCK_GAP = 420  # SalBlock space (Sal.b), between the stopper and the degeneration below it

# spiral leads
# Other top metal keeps PIN_CLEAR off the keep-out, past the pin, so a lead meets it through its TopVia2 cuts alone.
PIN_CLEAR = 2000
LANDING = 5000
LEAD = PIN_CLEAR + LANDING
HALO = 320  # how far the TopMetal1 of a stack reaches past its box

# stacks and tabs
STACK = 1500
FEED = 2600
TAB_OVERLAP = 1000
GATE_STRAP = 520  # poly joining the tail fingers, one row of contacts high
DRAIN_PAD = 290  # Metal1 widened over a tail drain to hold a Via1
EMITTER_PAD = 1500  # Metal1 from a degeneration head to the far edge of its stack
DAMPER_PAD = 3000  # Metal1 from a damper head to the far edge of its stack, so that the two landings keep TM1.b

COMBINER_KEYS = [
    "tank.spiral.model", "tank.spiral.width_um", "tank.spiral.space_um", "tank.spiral.diameter_um", "tank.spiral.turns",
    "load.spiral.model", "load.spiral.width_um", "load.spiral.space_um", "load.spiral.diameter_um", "load.spiral.turns",
    "load.capacitor.side_um", "coupling.side_um", "feed.width_um", "feed.length_um", "bypass.side_um",
    "emitter_fingers", "degeneration.width_um", "degeneration.length_um", "tail.width_um", "tail.length_um",
    "tail.fingers", "damper.side_um", "damper.resistor.width_um", "damper.resistor.length_um", "shunt.width_um",
    "shunt.length_um", "stopper.width_um", "stopper.length_um",
]
SPIRAL_MODEL = "inductor3"
# The kit's inductor3 breaks TM2.b at its crossings with an odd number of turns, and its LVS deck misreads those.
TURNS = (2, 4)


class Half:
    """Draws one half into a cell of its own, then places it and its mirror image about x = 0 and flattens both
    into the top cell, so that the two halves cannot differ."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.top = sheet.top

    def __enter__(self):
        self.cell = self.sheet.layout.create_cell("combiner_half")
        self.sheet.top = self.cell
        return self.sheet

    def __exit__(self, kind, value, trace):
        self.sheet.top = self.top
        if kind is None:
            for turn in (pya.Trans.R0, pya.Trans.M90):
                self.top.insert(pya.CellInstArray(self.cell.cell_index(), pya.Trans(turn))).flatten(1)
        self.sheet.layout.delete_cell(self.cell.cell_index())
        return False


def column(x, y_low, y_high, width=TRACK):
    return pya.Box(snap(x - width / 2), y_low, snap(x + width / 2), y_high)


def bridge(sheet, landing, away):
    """Carries a centre tap's TopMetal1 landing on past the TopMetal1 leads beside it and back up to TopMetal2, clear
    of the tap's own TopMetal2. Gives the box of the TopVia2 cuts, where the vcc trunk starts."""
    half = max(landing.width(), TRACE) // 2
    if away > 0:
        narrow = pya.Box(landing.left, landing.bottom, landing.right, landing.top + TOP_GAP)
        cuts = pya.Box(-TRACE // 2, landing.top + TOP2_GAP, TRACE // 2, landing.top + TOP2_GAP + LANDING)
        wide = pya.Box(-half, narrow.top, half, cuts.top)
    else:
        narrow = pya.Box(landing.left, landing.bottom - TOP_GAP, landing.right, landing.top)
        cuts = pya.Box(-TRACE // 2, landing.bottom - TOP2_GAP - LANDING, TRACE // 2, landing.bottom - TOP2_GAP)
        wide = pya.Box(-half, cuts.bottom, half, narrow.bottom)
    sheet.rect("TopMetal1", narrow)
    sheet.rect("TopMetal1", wide)
    sheet.cuts("TopVia2", cuts)
    return cuts


def tab(sheet, landing, plate, name):
    """A TopMetal1 tab from a stack's landing beside a top plate, left of it, straight onto it."""
    if landing.bottom < plate.bottom or landing.top > plate.top:
        raise LayoutError(f"the {name} stack at y = {landing.center().y} nm lies beside no part of its capacitor's "
                          f"top plate")
    return sheet.rect("TopMetal1", pya.Box(landing.left, landing.bottom, plate.left + TAB_OVERLAP, landing.top))


def feed(sheet, landing, plate, name):
    """A TopMetal1 tab from a stack's landing straight up or down onto a top plate, as wide as the two overlap."""
    left, right = max(landing.left, plate.left), min(landing.right, plate.right)
    if right - left < TOP_METAL_WIDTH:
        raise LayoutError(f"the {name} stack at x = {landing.center().x} nm misses its capacitor's top plate")
    if plate.bottom > landing.top:
        return sheet.rect("TopMetal1", pya.Box(left, landing.bottom, right, plate.bottom + TAB_OVERLAP))
    return sheet.rect("TopMetal1", pya.Box(left, plate.top - TAB_OVERLAP, right, landing.top))


def draw(sheet, devices, coils):
    # devices
    tank = TappedSpiral(sheet, devices["tank"], coils["tank"])
    load = TappedSpiral(sheet, devices["load"], coils["load"])
    npn = Bipolar(sheet, devices["npn"])
    coupling, load_cap = Capacitor(sheet, devices["coupling"]), Capacitor(sheet, devices["load_cap"])
    bypass, damper_cap = Capacitor(sheet, devices["bypass"]), Capacitor(sheet, devices["damper_cap"])
    base_feed, degeneration = Resistor(sheet, devices["feed"]), Resistor(sheet, devices["degeneration"])
    damper, shunt = Resistor(sheet, devices["damper"]), Resistor(sheet, devices["shunt"])
    stopper = Resistor(sheet, devices["stopper"])
    nmos = devices["nmos"]

    # tail leg shapes
    active = sheet.shapes(nmos, "Activ").bbox()
    strips = sorted((polygon.bbox() for polygon in sheet.shapes(nmos, "Metal1").each()), key=lambda box: box.left)
    fingers = sorted((polygon.bbox() for polygon in sheet.shapes(nmos, "GatPoly").each()), key=lambda box: box.left)
    if len(strips) != len(fingers) + 1:
        raise LayoutError(f"the tail leg shows {len(strips)} source and drain strips for {len(fingers)} fingers")

    # drawn spans
    inset = bypass.plate.bottom - bypass.outline.bottom
    npn_half = npn.outline.right
    degeneration_span = degeneration.upper.bottom - degeneration.lower.top
    damper_span = damper.upper.bottom - damper.lower.top
    shunt_span = shunt.upper.bottom - shunt.lower.top
    stopper_span = stopper.upper.bottom - stopper.lower.top

    # centre column
    half_column = snap(max(bypass.outline.width(), damper_cap.outline.width(),
                           damper.pad_width(STACK) + 2 * WIDE_GAP) / 2)

    # tank shunt
    shunt_inner = max(tank.pins["LC"].width(), TRACE) // 2 + TOP2_GAP + HALO
    shunt_pad = max(TRACE, snap(TRACE + shunt_inner - shunt_span / 2))
    shunt_outer = snap(shunt_span / 2) + shunt_pad

    # distances from the centre line
    lane_inner = max(half_column + WIDE_GAP, snap(active.width() / 2) + GAP, shunt_outer + GAP)
    degeneration_reach = degeneration_span + 2 * EMITTER_PAD
    lane_outer = lane_inner + max(FEED, degeneration_reach)
    stopper_reach = FEED + stopper_span + stopper.lower.top - stopper.outline.bottom
    npn_edge = npn.outline.right - npn.emitter.center().x
    widest = max(coupling.outline.width(), load_cap.outline.width())
    riser_half = max(TRACE, coupling.plate.width(), load_cap.plate.width()) // 2
    reaches = [coil.pins["LB"].right for coil in (tank, load)]
    pair_x = snap(max(lane_outer + GAP + npn_half,
                      lane_outer + HALO + TOP_GAP + widest // 2,
                      max(reaches) + TOP_GAP + max(coupling.plate.width(), load_cap.plate.width()) // 2,
                      TRACE // 2 + TRUNK_GAP + riser_half,
                      lane_inner + stopper_reach + IMPLANT_GAP + npn_edge))
    feed_x = pair_x + npn_half + IMPLANT_GAP + snap(base_feed.outline.width() / 2)
    out_inner = pair_x + max(riser_half, load_cap.outline.width() // 2) + TOP2_GAP
    channel_half = max(feed_x + FEED, out_inner + TRACE)
    for name, coil in (("tank", tank), ("load", load)):
        if coil.pins["LB"].left - coil.pins["LC"].right < TOP2_GAP:
            raise LayoutError(f"the {name} spiral's leads stand closer than TM2.b beside its centre tap")

    # heights above the tank
    # A TopMetal1 bridge carries vcc past the tank's leads, so the column's first top plate starts above it.
    lower_row = snap(KEEP + 30)
    bridge_top = LEAD + TOP2_GAP + LANDING
    tail_y = lower_row + 2 * RING - active.bottom
    gate_top = tail_y + fingers[0].top + GATE_STRAP
    shunt_low = max(LEAD + TOP2_GAP, gate_top + 2 * GAP)
    gate_stack_low = max(bridge_top + TOP_GAP + HALO, shunt_low + TRACE + GAP)
    tail_bottom = gate_stack_low + STACK + WIDE_GAP
    tail_plate_bottom = max(tail_bottom + inset, bridge_top + TOP_GAP)
    tail_bottom = tail_plate_bottom - inset
    base_bottom = tail_bottom + bypass.outline.height() + WIDE_GAP
    base_plate_top = base_bottom + bypass.outline.height() - inset
    cascode_bottom_least = base_bottom + bypass.outline.height() + WIDE_GAP

    # pair and cascode
    base_route = npn.base.top - TRACK // 2
    pair_pitch = npn.outline.height()
    base_stack_height = TRACK
    coupling_top_from_pair = npn.outline.bottom - GAP - base_stack_height
    lowest_pair = KEEP + coupling.outline.height() - coupling_top_from_pair
    cascode_bottom = max(cascode_bottom_least,
                         lowest_pair + pair_pitch + base_route - STACK // 2 - HALO - inset - GAP)
    cascode_plate = (cascode_bottom + inset, cascode_bottom + bypass.outline.height() - inset)
    cascode_stack_low = cascode_plate[0] + HALO + GAP
    cascode_y = cascode_stack_low + STACK // 2 - base_route
    pair_y = cascode_y - pair_pitch

    # base bias stack
    bias_stack_low = min(snap(pair_y + npn.emitter.center().y - STACK // 2), base_plate_top - HALO - GAP - STACK)

    # stopper
    stopper_low = cascode_stack_low + STACK // 2 - (stopper.lower.center().x - stopper.outline.left)
    degeneration_top = pair_y + npn.emitter.center().y + degeneration.outline.right - degeneration.lower.center().x
    if stopper_low - degeneration_top < BLOCK_GAP:
        raise LayoutError(f"the cascode's stopper comes {(stopper_low - degeneration_top) / 1000:g} um from the "
                          f"degeneration below it, under Sal.b")

    # damper
    damper_low = cascode_bottom + bypass.outline.height() + WIDE_GAP
    damper_start = damper_low + DAMPER_PAD
    damper_cap_bottom = damper_start + damper_span + DAMPER_PAD + WIDE_GAP
    damper_plate_top = damper_cap_bottom + damper_cap.plate.top - damper_cap.outline.bottom

    # channel height
    # A collector stack on the pin, 0.25 um over the emitter's Metal2, fails stability at fast_cold (review T7).
    collector_stack = (cascode_y + npn.outline.top, cascode_y + npn.outline.top + TRACE)
    channel = max(damper_plate_top + TOP_GAP + bridge_top, collector_stack[1] + GAP + load_cap.outline.height() + KEEP)
    channel = snap(channel)

    # cell extent
    half_width = max(tank.outline.width() // 2, load.outline.width() // 2, channel_half) + KEEP + RING
    half_width = snap(half_width)
    low = RING + KEEP + tank.outline.height()
    high = low + channel
    height = high + load.outline.height() + KEEP + RING

    # spirals
    tank_trans, load_trans = pya.Trans(pya.Trans.M0, 0, low), pya.Trans(pya.Trans.R0, 0, high)
    tank.put(sheet, tank_trans)
    load.put(sheet, load_trans)

    # centre taps and vcc trunk
    tank_tap = tank.lead(sheet, tank_trans, "LC", LEAD, LANDING)
    load_tap = load.lead(sheet, load_trans, "LC", LEAD, LANDING)
    lower_cuts, upper_cuts = bridge(sheet, tank_tap, 1), bridge(sheet, load_tap, -1)
    trunk = sheet.rect("TopMetal2", pya.Box(lower_cuts.left, lower_cuts.bottom, upper_cuts.right, upper_cuts.top))

    # tank shunt
    left_stack, right_stack = shunt.put_with_pads(sheet, low + shunt_low + TRACE // 2, -snap(shunt_span / 2), TRACE,
                                                  shunt_pad, lying=True)
    for box in (left_stack, right_stack):
        sheet.stack(box, "Metal1", "TopMetal2")
        sheet.rect("TopMetal2", pya.Box(box.left, low + LEAD - TRACE, box.right, box.top))

    # bypass column
    tail_top_plate = bypass.put(sheet, 0, low + tail_bottom)
    cascode_top_plate = bypass.put(sheet, 0, low + cascode_bottom)
    damper_top_plate = damper_cap.put(sheet, 0, low + damper_cap_bottom)
    base_top_plate = bypass.put(sheet, 0, low + base_bottom)

    # tail leg
    tail_x = -snap(active.center().x)
    sheet.place(nmos, tail_x, low + tail_y)
    strips = [box.moved(tail_x, low + tail_y) for box in strips]
    fingers = [box.moved(tail_x, low + tail_y) for box in fingers]
    row_low = low + lower_row
    for strip in strips[0::2]:
        sheet.rect("Metal1", pya.Box(strip.left, row_low + RING // 2, strip.right, strip.bottom + 100))
    poly = sheet.rect("GatPoly", pya.Box(fingers[0].left, fingers[0].top, fingers[-1].right, fingers[0].top + GATE_STRAP))
    gate = sheet.rect("Metal1", sheet.cuts("Cont", poly).enlarged(50, 95))
    gate_pad = sheet.stack(column(0, gate.bottom, gate.top), "Metal1", "Metal2")
    gate_stack = column(0, low + gate_stack_low, low + gate_stack_low + STACK, FEED)
    sheet.rect("Metal2", pya.Box(gate_pad.left, gate_pad.bottom, gate_pad.right, gate_stack.top))
    gate_landing = sheet.stack(gate_stack, "Metal2", "TopMetal1")
    tail_tab = feed(sheet, gate_landing, tail_top_plate, "tail_bias")

    # drain bus
    middle = strips[1].center().y
    bus = pya.Box(-lane_inner - TRACK, middle - TRACK // 2, lane_inner + TRACK, middle + TRACK // 2)
    sheet.rect("Metal2", bus)
    for strip in strips[1::2]:
        # The PCell's strips are one contact wide, too narrow for a Via1.
        sheet.stack(column(strip.center().x, strip.bottom + 200, strip.top - 200, DRAIN_PAD), "Metal1", "Metal2")

    # damper
    lower_stack, upper_stack = damper.put_with_pads(sheet, 0, low + damper_start, STACK, DAMPER_PAD)
    lower_landing = sheet.stack(lower_stack, "Metal1", "TopMetal1")
    upper_landing = sheet.stack(upper_stack, "Metal1", "TopMetal1")
    feed(sheet, lower_landing, cascode_top_plate, "damper")
    feed(sheet, upper_landing, damper_top_plate, "damper")

    # vss column
    row_high = high - lower_row - RING
    islands = pya.Region()
    for box in (gate_stack, lower_stack, upper_stack, left_stack, right_stack):
        islands.insert(box.enlarged(WIDE_GAP, WIDE_GAP))
    column_metal = pya.Region(pya.Box(-half_column, row_low, half_column, row_high + RING)) - islands
    # An island that nearly reaches the column's edge would leave a sliver under M5.a.
    sheet.fill("Metal5", column_metal.sized(-SLIVER).sized(SLIVER))
    for y in (row_low, row_high):
        sheet.stack(pya.Box(-half_column, y + 70, half_column, y + RING - 70), "Metal1", "Metal5")

    # one half
    with Half(sheet):
        # tank lead and row
        tank_landing = tank.lead(sheet, tank_trans, "LA", LEAD, LANDING)
        tank_row = sheet.rect("TopMetal2", pya.Box(-half_width, tank_landing.bottom,
                                                   max(tank_landing.right, TRACE - shunt_outer), tank_landing.top))

        # pair and cascode
        pair = npn.put(sheet, -pair_x, low + pair_y)
        cascode = npn.put(sheet, -pair_x, low + cascode_y)
        rise = sheet.stack(column(-pair_x, pair["C"].bottom, pair["C"].bottom + STACK // 2), "Metal1", "Metal2")
        sheet.rect("Metal2", column(-pair_x, rise.bottom, cascode["E"].top))

        # coupling capacitor under the base
        base_stack = column(-pair_x, low + pair_y + npn.outline.bottom - GAP - base_stack_height,
                            low + pair_y + npn.outline.bottom - GAP)
        sheet.stack(base_stack, "Metal1", "Metal5")
        sheet.rect("Metal1", pya.Box(base_stack.left, base_stack.bottom, base_stack.right, pair["B"].top))
        coupling_plate = coupling.put(sheet, -pair_x, base_stack.bottom - coupling.outline.height())
        sheet.rect("Metal5", pya.Box(base_stack.left, base_stack.bottom - WIDE_GAP, base_stack.right, base_stack.top))
        sheet.rect("TopMetal2", pya.Box(-pair_x - riser_half, tank_row.bottom, -pair_x + riser_half, coupling_plate.top))
        sheet.cuts("TopVia2", coupling_plate)

        # base feed
        base_bar = sheet.rect("Metal1", pya.Box(-feed_x - base_feed.lower.width() // 2, pair["B"].top - TRACK,
                                                pair["B"].right, pair["B"].top))
        feed_top = base_bar.center().y - base_feed.upper.center().y + base_feed.outline.top
        feed_low = base_feed.put(sheet, -feed_x, feed_top)[0]
        feed_bottom = feed_top - base_feed.outline.height()
        feed_stack = column(-feed_x, feed_bottom - GAP - STACK, feed_bottom - GAP)
        sheet.rect("Metal1", pya.Box(feed_low.left, feed_stack.bottom, feed_low.right, feed_low.top))
        sheet.stack(feed_stack, "Metal1", "Metal3")

        # degeneration
        emitter_y = pair["E"].center().y
        start = -lane_inner - degeneration_span - EMITTER_PAD
        emitter_stack, tail_stack = degeneration.put_with_pads(sheet, emitter_y, start, TRACK, EMITTER_PAD, lying=True)
        sheet.stack(emitter_stack, "Metal1", "Metal2")
        sheet.stack(tail_stack, "Metal1", "Metal2")
        sheet.rect("Metal2", pya.Box(emitter_stack.left, pair["E"].bottom, pair["E"].center().x, pair["E"].top))
        sheet.rect("Metal2", pya.Box(tail_stack.right - TRACK, min(bus.bottom, tail_stack.bottom), tail_stack.right,
                                     max(bus.top, tail_stack.top)))

        # cascode bias through the stopper
        base = cascode["B"]
        cascode_stack = pya.Box(-lane_inner - FEED, low + cascode_stack_low, -lane_inner, low + cascode_stack_low + STACK)
        base_pad = stopper.put_with_pads(sheet, base.top - TRACK // 2, cascode_stack.left - stopper_span, TRACK, TRACK,
                                         lying=True)[0]
        sheet.rect("Metal1", pya.Box(base.right, base.top - TRACK, base_pad.right, base.top))
        cascode_landing = sheet.stack(cascode_stack, "Metal1", "TopMetal1")
        cascode_tab = tab(sheet, cascode_landing, cascode_top_plate, "cascode_bias")

        # collector and load capacitor
        collector_pin = cascode["C"]
        sheet.rect("Metal1", pya.Box(collector_pin.left, collector_pin.bottom, collector_pin.right,
                                     low + collector_stack[0]))
        collector = sheet.stack(column(-pair_x, low + collector_stack[0], low + collector_stack[1], TRACE),
                                "Metal1", "TopMetal2")
        load_landing = load.lead(sheet, load_trans, "LA", LEAD, LANDING)
        load_plate = load_cap.put(sheet, -pair_x, high - KEEP - load_cap.outline.height())
        sheet.rect("TopMetal2", pya.Box(-pair_x - riser_half, collector.bottom, -pair_x + riser_half, load_landing.top))
        sheet.rect("TopMetal2", pya.Box(-pair_x, load_landing.bottom, load_landing.right, load_landing.top))
        sheet.cuts("TopVia2", load_plate)

        # output
        out_stack = pya.Box(-out_inner - TRACE, load_landing.bottom, -out_inner, load_landing.top)
        sheet.rect("Metal5", pya.Box(out_stack.left, out_stack.bottom, -pair_x, out_stack.top))
        sheet.stack(out_stack, "Metal5", "TopMetal2")
        out_row = sheet.rect("TopMetal2", pya.Box(-half_width, out_stack.bottom, out_stack.right, out_stack.top))

        # base bias
        bias_stack = pya.Box(-lane_inner - FEED, low + bias_stack_low, -lane_inner, low + bias_stack_low + STACK)
        sheet.rect("Metal3", pya.Box(-feed_x - TRACK // 2, min(feed_stack.bottom, bias_stack.bottom), -feed_x + TRACK // 2,
                                     max(feed_stack.top, bias_stack.top)))
        sheet.rect("Metal3", pya.Box(-feed_x - TRACK // 2, bias_stack.bottom, bias_stack.right, bias_stack.top))
        bias_landing = sheet.stack(bias_stack, "Metal3", "TopMetal1")
        bias_tab = tab(sheet, bias_landing, base_top_plate, "base_bias")

    # substrate ring and rows
    corner = substrate_ring(sheet, half_width, height, (row_low, row_high))

    # ports
    for name, box in (("tankp", tank_row), ("outp", out_row)):
        pin = pya.Box(box.left, box.bottom, box.left + TRACE, box.top)
        sheet.port(name, "TopMetal2", pin)
        sheet.port(name[:-1] + "n", "TopMetal2", mirrored(pin))
    sheet.port("vcc", "TopMetal2", pya.Box(trunk.left, trunk.center().y - TRACE // 2, trunk.right,
                                           trunk.center().y + TRACE // 2))
    sheet.port("cascode_bias", "TopMetal1", cascode_tab)
    sheet.port("base_bias", "TopMetal1", bias_tab)
    sheet.port("tail_bias", "TopMetal1", tail_tab)
    sheet.port("vss", "Metal1", corner)

    # net names
    # The stability bench finds each MIM's branch by these names and the gain bench its probes. They make no ports.
    sheet.name("damp", "Metal1", pya.Point(0, upper_stack.bottom - GAP))
    for net, metal, point in (("base", "Metal1", pya.Point(-pair_x, base_stack.top + GAP // 2)),
                              ("collector", "TopMetal2", pya.Point(-pair_x, collector.top + GAP // 2)),
                              ("emitter", "Metal2", pya.Point(snap((emitter_stack.left + pair["E"].center().x) / 2),
                                                              emitter_y)),
                              ("bottom", "Metal2", pya.Point(-pair_x, snap((rise.bottom + cascode["E"].top) / 2)))):
        sheet.name(f"{net}_p", metal, point)
        sheet.name(f"{net}_n", metal, pya.Point(-point.x, point.y))
    sheet.name("tail", "Metal2", pya.Point(tail_stack.right - TRACK // 2, tail_stack.center().y))


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def main(sizes, output):
    if not sizes or not output:
        raise LayoutError("give -rd sizes=SIZES.json -rd output=CELL.gds")
    combiner = read_sizes(sizes, "combiner", COMBINER_KEYS)
    coils = {name: combiner[name]["spiral"] for name in ("tank", "load")}
    for name, coil in coils.items():
        if coil["model"] != SPIRAL_MODEL:
            raise LayoutError(f"{sizes} gives combiner.{name}.spiral.model = {coil['model']!r}; the combiner draws "
                              f"{SPIRAL_MODEL} spirals")
        if not whole(coil["turns"]) or coil["turns"] not in TURNS:
            raise LayoutError(f"{sizes} gives combiner.{name}.spiral.turns = {coil['turns']!r}; the combiner draws "
                              f"{SPIRAL_MODEL} spirals of {' or '.join(str(turns) for turns in TURNS)} turns, which "
                              f"the kit's DRC and LVS decks pass")
    fingers = {"emitter_fingers": combiner["emitter_fingers"], "tail.fingers": combiner["tail"]["fingers"]}
    for key, value in fingers.items():
        if not whole(value) or value < 1:
            raise LayoutError(f"{sizes} gives combiner.{key} = {value!r}, not a whole number")
    if fingers["tail.fingers"] % 2:
        raise LayoutError(f"{sizes} gives combiner.tail.fingers = {fingers['tail.fingers']}; the tail leg stands on "
                          f"the centre line with a source at each end, which takes an even number")

    sheet = Sheet("combiner")
    devices = {}
    for name, coil in coils.items():
        devices[name] = sheet.device(SPIRAL_MODEL, w=micrometres(coil["width_um"]), s=micrometres(coil["space_um"]),
                                     d=micrometres(coil["diameter_um"]), nr_r=coil["turns"])
    devices["npn"] = sheet.device("npn13G2", Nx=combiner["emitter_fingers"])
    tail = combiner["tail"]
    devices["nmos"] = sheet.device("nmos", w=micrometres(tail["width_um"]), l=micrometres(tail["length_um"]),
                                   ng=tail["fingers"])
    for name, side in (("coupling", combiner["coupling"]["side_um"]), ("load_cap", combiner["load"]["capacitor"]["side_um"]),
                       ("bypass", combiner["bypass"]["side_um"]), ("damper_cap", combiner["damper"]["side_um"])):
        devices[name] = sheet.device("cmim", w=micrometres(side), l=micrometres(side))
    for name, resistor in (("feed", combiner["feed"]), ("degeneration", combiner["degeneration"]),
                           ("damper", combiner["damper"]["resistor"]), ("shunt", combiner["shunt"]),
                           ("stopper", combiner["stopper"])):
        devices[name] = sheet.device("rppd", w=micrometres(resistor["width_um"]), l=micrometres(resistor["length_um"]),
                                     b="0")
    draw(sheet, devices, coils)
    sheet.write(output)


# KLayout runs the script as __main__, and a test imports it only for COMBINER_KEYS.
if __name__ == "__main__":
    try:
        main(globals().get("sizes"), globals().get("output"))
    except Exception as error:
        print(f"combiner layout failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
