import json
import os
from collections import namedtuple
from pathlib import Path

import pya

from ..units import micrometres

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
GRID = 5

# gds numbers of sg13g2.map
# TEXT holds the labels that the PCells write themselves, such as the inductor2 geometry.
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29,
    "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "MIM": 36,
    "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134, "IND": 27, "TEXT": 63,
}
DRAWING, PIN, NAME = 0, 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# in nm
# An array with more than crowded rows and columns takes the wider space (Cnt.b1, V1.b1, Vn.b1).
# The enclosures are the end-of-line values, used on all four sides.
Cut = namedtuple("Cut", "size space crowded crowded_space below above")
CUT_RULES = {
    "Cont": Cut(160, 180, 4, 200, 70, 50),
    "Via1": Cut(190, 220, 3, 290, 50, 50),
    "Via2": Cut(190, 220, 3, 290, 50, 50),
    "Via3": Cut(190, 220, 3, 290, 50, 50),
    "Via4": Cut(190, 220, 3, 290, 50, 50),
    "TopVia1": Cut(420, 420, None, 420, 100, 420),
    "TopVia2": Cut(900, 1060, None, 1060, 500, 500),
}
TOP_METAL_WIDTH = 1640
TOP_METAL2_WIDTH = 2000
RING = 600  # substrate ring and rows, one column of contacts 220 nm in from each edge
COIL_TOLERANCE = 20  # the PCell truncates half the diameter to 5 nm


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def mirrored(box):
    return pya.Box(-box.right, box.bottom, -box.left, box.top)


def cut_array(cut, box, enclosure=None):
    """Where Sheet.cuts puts its cuts in box: their pitch, their columns and rows, and the box around them."""
    rule = CUT_RULES[cut]
    enclosure = max(rule.below, rule.above) if enclosure is None else enclosure
    inner = box.enlarged(-enclosure, -enclosure)
    space = rule.space
    counts = [max(0, (length + space) // (rule.size + space)) for length in (inner.width(), inner.height())]
    if rule.crowded is not None and min(counts) > rule.crowded:
        space = rule.crowded_space
        counts = [max(0, (length + space) // (rule.size + space)) for length in (inner.width(), inner.height())]
    if min(counts) == 0:
        raise LayoutError(f"no {cut} fits in {box}")
    spans = [count * rule.size + (count - 1) * space for count in counts]
    left = snap(inner.left + (inner.width() - spans[0]) / 2)
    bottom = snap(inner.bottom + (inner.height() - spans[1]) / 2)
    return rule.size + space, counts, pya.Box(left, bottom, left + spans[0], bottom + spans[1])


def top_landing(box):
    """The TopMetal1 that Sheet.stack lays over a stack on box, enclosing its TopVia1 and at least TM1.a wide."""
    rule = CUT_RULES["TopVia1"]
    grown = cut_array("TopVia1", box, rule.below)[2].enlarged(rule.above, rule.above)
    half = max(grown.width(), TOP_METAL_WIDTH) // 2
    return pya.Box(grown.center().x - half, grown.bottom, grown.center().x + half, grown.top)


def read_sizes(path, block, keys):
    """Each key is a dotted path inside block, such as "tail.width_um". Check on entry every key the script reads."""
    path = Path(path)
    try:
        sizes = json.loads(path.read_text())
    except OSError as error:
        raise LayoutError(f"cannot read the sizes file {path}: {error.strerror}") from None
    except ValueError as error:
        raise LayoutError(f"{path} is not valid JSON: {error}") from None

    found = sizes.get(block) if isinstance(sizes, dict) else None
    if not isinstance(found, dict):
        raise LayoutError(f"{path} has no {block} block")
    for key in keys:
        value = found
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise LayoutError(f"{path} has no {block}.{key}")
            value = value[part]
    return found


class Sheet:
    def __init__(self, name):
        if pya.Library.library_by_name(LIBRARY, TECHNOLOGY) is None:
            raise LayoutError(f"the PCell library {LIBRARY} is not loaded; point KLAYOUT_PATH at the kit's libs.tech/klayout")
        self.layout = pya.Layout()
        self.layout.technology_name = TECHNOLOGY
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name, datatype=DRAWING):
        return self.layout.layer(LAYERS[name], datatype)

    def device(self, pcell, **parameters):
        # KLayout hands back an empty cell when the PCell's own code fails.
        cell = self.layout.create_cell(pcell, LIBRARY, parameters)
        if cell is None:
            raise LayoutError(f"{LIBRARY} has no PCell {pcell}")
        if cell.bbox().empty():
            raise LayoutError(f"the PCell {pcell} drew nothing for {parameters}")
        return cell

    def place(self, cell, x, y, mirror=False, upright=False):
        """mirror flips the cell about its y axis, upright turns it a quarter counter-clockwise."""
        flip = pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0)
        turn = pya.Trans(pya.Trans.R90 if upright else pya.Trans.R0)
        return self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y) * flip * turn)).trans

    def shapes(self, cell, name, datatype=DRAWING):
        return pya.Region(cell.begin_shapes_rec(self.layer(name, datatype))).merged()

    def rect(self, name, box):
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty {name} rectangle {box}")
        self.top.shapes(self.layer(name)).insert(box)
        return box

    def fill(self, name, region):
        if region.is_empty():
            raise LayoutError(f"empty {name} fill")
        self.top.shapes(self.layer(name)).insert(region.merged())
        return region

    def twin(self, name, box):
        """Draws box and its mirror image about x = 0."""
        self.rect(name, box)
        self.rect(name, mirrored(box))
        return box

    def cuts(self, cut, box, enclosure=None):
        """Draws only the cuts, centred in box. The layers above and below must cover box."""
        size = CUT_RULES[cut].size
        pitch, counts, extent = cut_array(cut, box, enclosure)
        shapes = self.top.shapes(self.layer(cut))
        for column in range(counts[0]):
            for row in range(counts[1]):
                x, y = extent.left + column * pitch, extent.bottom + row * pitch
                shapes.insert(pya.Box(x, y, x + size, y + size))
        return extent

    def stack(self, box, lower, upper, flush=False):
        """Metal from lower to upper over box, joined by cut arrays. Gives the upper metal's box.
        TopMetal1 grows past box to enclose its cuts and to reach its least width, unless flush keeps it on box.
        TopMetal2 always lies on box, which must then be at least TM2.a wide."""
        metal = self.rect(lower, box)
        for level in range(METALS.index(lower), METALS.index(upper)):
            if METALS[level + 1] == "TopMetal1" and flush:
                self.cuts("TopVia1", box)
                metal = self.rect("TopMetal1", box)
            elif METALS[level + 1] == "TopMetal1":
                self.cuts("TopVia1", box, CUT_RULES["TopVia1"].below)
                metal = self.rect("TopMetal1", top_landing(box))
            elif METALS[level + 1] == "TopMetal2":
                if min(box.width(), box.height()) < TOP_METAL2_WIDTH:
                    raise LayoutError(f"a TopMetal2 landing on {box} is narrower than TM2.a")
                self.cuts("TopVia2", box & metal)
                metal = self.rect("TopMetal2", box)
            else:
                self.cuts(CUTS[level], box)
                metal = self.rect(METALS[level + 1], box)
        return metal

    def twin_stack(self, box, lower, upper):
        self.stack(box, lower, upper)
        self.stack(mirrored(box), lower, upper)
        return box

    def port(self, name, metal, box):
        """Draws only the pin and its label. The caller draws the metal under them."""
        self.top.shapes(self.layer(metal, PIN)).insert(box)
        centre = box.center()
        self.top.shapes(self.layer(metal, NAME)).insert(pya.Text(name, pya.Trans(centre.x, centre.y)))

    def name(self, net, metal, point):
        """Draws a label without a pin on the metal under point, which names its net without making it a port."""
        spot = pya.Region(pya.Box(point, point).enlarged(1, 1))
        if pya.Region(self.top.shapes(self.layer(metal))).interacting(spot).is_empty():
            raise LayoutError(f"no {metal} lies under the name {net} at ({point.x}, {point.y}) nm")
        self.top.shapes(self.layer(metal, NAME)).insert(pya.Text(net, pya.Trans(point.x, point.y)))

    def write(self, path):
        """Write through a temporary name, so that a failed run leaves no GDS behind."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".partial")
        try:
            options = pya.SaveLayoutOptions()
            options.format = "GDS2"
            self.layout.write(str(partial), options)
            os.replace(partial, path)
        finally:
            partial.unlink(missing_ok=True)
        return path


def coil_width(width, space, diameter, turns):
    """How wide the inductor2 and inductor3 PCells draw their TopMetal2 for these sizes, all in nm."""
    return diameter + 2 * turns * width + 2 * (turns - 1) * (space + 10)


def check_diameter(sheet, cell, coil, model):
    # Below its least diameter the PCell draws the least and labels the asked-for one, and LVS reads the drawn one.
    width, space, diameter = (round(coil[key] * 1000) for key in ("width_um", "space_um", "diameter_um"))
    turns = coil["turns"]
    expected = coil_width(width, space, diameter, turns)
    drawn = sheet.shapes(cell, "TopMetal2").bbox().width()
    if abs(drawn - expected) > COIL_TOLERANCE:
        raise LayoutError(f"{model} drew a coil {drawn / 1000:g} um across for d = {coil['diameter_um']:g} um "
                          f"and {turns} turns, not {expected / 1000:g} um; the diameter is below the kit's least")


class Spiral:
    """The inductor2 PCell draws its coil above y = 0 inside the IND octagon, whose bounding box starts at y = 0,
    and two leads that reach 1 um below it. The pins lie on TopMetal2 for one turn and on TopMetal1 for more."""

    def __init__(self, sheet, cell, coil):
        pins = sorted((polygon.bbox() for polygon in sheet.shapes(cell, "IND", PIN).each()), key=lambda box: box.left)
        if len(pins) != 2:
            raise LayoutError(f"inductor2 shows {len(pins)} lead pins, not two")
        self.leads = pins
        self.lead_metal = "TopMetal2" if not sheet.shapes(cell, "TopMetal2", PIN).is_empty() else "TopMetal1"
        self.keep_out = sheet.shapes(cell, "IND")
        self.outline = self.keep_out.bbox()
        self.cell = cell
        check_diameter(sheet, cell, coil, "inductor2")

    def put(self, sheet, trans):
        """Places the spiral. Gives its two lead pins in the top cell, nearer the centre line first."""
        sheet.top.insert(pya.CellInstArray(self.cell.cell_index(), trans))
        return sorted((trans * pin for pin in self.leads), key=lambda box: abs(box.center().x))


class TappedSpiral:
    """The inductor3 PCell draws its coil like inductor2, above y = 0 inside the IND octagon, and three leads that
    reach 1 um below it. LA on the left and LB on the right lie on TopMetal1, and the centre tap LC runs between
    them on TopMetal2, one coil space from each. The IND texts of the PCell name the three pins."""

    LEAD_METALS = {"LA": "TopMetal1", "LC": "TopMetal2", "LB": "TopMetal1"}

    def __init__(self, sheet, cell, coil):
        boxes = [polygon.bbox() for polygon in sheet.shapes(cell, "IND", PIN).each()]
        labels = [(text.text.string, text.text.trans.disp) for text in cell.shapes(sheet.layer("IND", NAME)).each()
                  if text.is_text()]
        self.pins = {}
        for box in boxes:
            names = [name for name, point in labels if box.contains(point)]
            if len(names) != 1 or names[0] not in self.LEAD_METALS or names[0] in self.pins:
                raise LayoutError(f"the inductor3 pin {box} carries the IND texts {names}, not one of LA, LC and LB")
            self.pins[names[0]] = box
        if len(self.pins) != len(self.LEAD_METALS):
            raise LayoutError(f"inductor3 shows the pins {sorted(self.pins)}, not LA, LC and LB")
        for name, box in self.pins.items():
            if sheet.shapes(cell, self.LEAD_METALS[name], PIN).interacting(pya.Region(box)).is_empty():
                raise LayoutError(f"the inductor3 pin {name} lies off {self.LEAD_METALS[name]}")
        self.keep_out = sheet.shapes(cell, "IND")
        self.outline = self.keep_out.bbox()
        self.cell = cell
        check_diameter(sheet, cell, coil, "inductor3")

    def put(self, sheet, trans):
        """Places the spiral. Gives its LA, LC and LB pins in the top cell, by name."""
        sheet.top.insert(pya.CellInstArray(self.cell.cell_index(), trans))
        return {name: trans * box for name, box in self.pins.items()}

    def lead(self, sheet, trans, name, length, landing):
        """Draws the lead of the pin name of the spiral that trans placed: the pin's own metal from the edge of the
        IND octagon length nm outwards, and over its last landing nm the other top metal, joined to it by TopVia2
        cuts. Gives the landing in the top cell, from which the route goes on in the other metal.

        The kit's LVS deck joins every IND pin, LA, LB and LC alike, to TopMetal1 and to TopMetal2 wherever either
        touches the pin's box, which reaches 1 um out of the octagon. The landing keeps clear of that box, so that
        the cuts are the only joint between the route and the pin, and a pin without them floats. The lead stops
        at the octagon, because the deck counts top metal inside it as coil and then misreads the spiral."""
        pin = self.pins[name]
        own = self.LEAD_METALS[name]
        other = "TopMetal1" if own == "TopMetal2" else "TopMetal2"
        edge = self.outline.bottom
        end = pya.Box(pin.left, edge - length, pin.right, edge - length + landing)
        if end.top >= pin.bottom:
            raise LayoutError(f"the {name} landing of inductor3 reaches its IND pin, where the kit's deck joins "
                              f"{other} without the TopVia2 cuts")
        sheet.rect(own, trans * pya.Box(pin.left, edge - length, pin.right, edge))
        sheet.rect(other, trans * end)
        sheet.cuts("TopVia2", trans * end)
        return trans * end


class Resistor:
    """The rppd PCell draws the body from y = 0 to l with a Metal1 head below and above it, both w wide."""

    def __init__(self, sheet, cell):
        heads = sorted((polygon.bbox() for polygon in sheet.shapes(cell, "Metal1").each()), key=lambda box: box.bottom)
        if len(heads) != 2:
            raise LayoutError(f"rppd shows {len(heads)} Metal1 heads, not two")
        self.lower, self.upper = heads
        self.span = self.upper.bottom - self.lower.top
        self.outline = cell.bbox()
        self.cell = cell

    def put(self, sheet, x, top):
        """Places the resistor centred on x with its outline's top on top. Gives its heads in the top cell."""
        shift = pya.Trans(snap(x - self.outline.center().x), top - self.outline.top)
        sheet.place(self.cell, shift.disp.x, shift.disp.y)
        return shift * self.lower, shift * self.upper

    def stand(self, sheet, left, top):
        """Places the resistor upright, its left head's outer edge on left and its outline's top on top.
        Gives its left and right heads in the top cell."""
        turn = pya.Trans(pya.Trans.R90)
        heads = sorted((turn * self.lower, turn * self.upper), key=lambda box: box.left)
        shift = pya.Trans(left - heads[0].left, top - (turn * self.outline).top)
        sheet.place(self.cell, shift.disp.x, shift.disp.y, upright=True)
        return [shift * head for head in heads]

    def pad_width(self, trace):
        """The pads of put_with_pads are as wide as the heads, and at least trace wide."""
        return max(self.lower.width(), trace)

    def put_with_pads(self, sheet, across, start, trace, pad, lying=False):
        """Places the resistor across the centre line across, with its lower head ending at start towards the body.
        Lying, the resistor is mirrored about the diagonal, so that x and y change places and the lower head is the
        left one. Draws a Metal1 pad, pad long and pad_width(trace) wide, from each head away from the body.
        Gives the pads' far ends, each trace long, for the stacks, the lower or left one first."""
        shift = pya.Trans(snap(across - self.lower.center().x), start - self.lower.top)
        turn = pya.Trans(pya.Trans.M45 if lying else pya.Trans.R0)
        sheet.top.insert(pya.CellInstArray(self.cell.cell_index(), turn * shift))
        lower, upper = shift * self.lower, shift * self.upper
        left = lower.left if lower.width() >= trace else snap(lower.center().x - trace / 2)
        right = left + self.pad_width(trace)
        for box in (pya.Box(left, lower.top - pad, right, lower.top), pya.Box(left, upper.bottom, right, upper.bottom + pad)):
            sheet.rect("Metal1", turn * box)
        return (turn * pya.Box(left, lower.top - pad, right, lower.top - pad + trace),
                turn * pya.Box(left, upper.bottom + pad - trace, right, upper.bottom + pad))


class Capacitor:
    """The cmim PCell's outline is its Metal5 bottom plate, with the TopMetal1 top plate inside."""

    def __init__(self, sheet, cell):
        self.plate = sheet.shapes(cell, "TopMetal1").bbox()
        self.outline = cell.bbox()
        self.cell = cell

    def put(self, sheet, x, bottom):
        """Places the capacitor centred on x with its bottom plate's lower edge on bottom. Gives its top plate."""
        shift = pya.Trans(snap(x - self.outline.center().x), bottom - self.outline.bottom)
        sheet.place(self.cell, shift.disp.x, shift.disp.y)
        return shift * self.plate

    def put_in(self, sheet, outline, mirror=False):
        """Places the capacitor on the outline box given in the top cell, mirrored about its y axis if asked.
        Gives its top plate."""
        flip = pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0)
        drawn = flip * self.outline
        trans = sheet.place(self.cell, outline.left - drawn.left, outline.bottom - drawn.bottom, mirror)
        return trans * self.plate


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


def substrate_ring(sheet, half_width, height, rows=()):
    """ptap1 RING wide around the box from -half_width to half_width and from 0 to height, and across it from each
    height in rows. Gives the Metal1 of its lower left corner, for the vss pin."""
    pieces = [
        (2 * half_width, RING, -half_width, 0),
        (2 * half_width, RING, -half_width, height - RING),
        (RING, height - 2 * RING, -half_width, RING),
        (RING, height - 2 * RING, half_width - RING, RING),
    ]
    pieces += [(2 * (half_width - RING), RING, -half_width + RING, y) for y in rows]
    for width, length, x, y in pieces:
        sheet.place(sheet.device("ptap1", w=micrometres(width / 1000), l=micrometres(length / 1000)), x, y)

    # The PCell's Metal1 is one contact wide and stops short where the pieces meet, so lay a wider strip over all.
    ring = pya.Box(-half_width, 0, half_width, height).enlarged(-70, -70)
    inner = ring.enlarged(-(RING - 140), -(RING - 140))
    strips = [pya.Box(ring.left, ring.bottom, ring.right, inner.bottom), pya.Box(ring.left, inner.top, ring.right, ring.top),
              pya.Box(ring.left, ring.bottom, inner.left, ring.top), pya.Box(inner.right, ring.bottom, ring.right, ring.top)]
    strips += [pya.Box(ring.left, y + 70, ring.right, y + RING - 70) for y in rows]
    for box in strips:
        sheet.rect("Metal1", box)
    return pya.Box(ring.left, ring.bottom, inner.left, inner.bottom)
