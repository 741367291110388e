import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from collections import Counter, namedtuple
from pathlib import Path

import klayout.db as db

from . import kit, netlist, spice
from .layout.drawing import DRAWING, LAYERS, NAME as LABEL_TYPE, PIN

MODELS = ("inductor2", "inductor3")
# the deck's device classes
DECK_CLASSES = {"inductor2": "inductor", "inductor3": "inductor3"}
# pins in instance order
TERMINALS = {"inductor2": ("P", "M"), "inductor3": ("LA", "LC", "LB")}
# The kit's deck misread every inductor3 of 3 or 5 turns in the survey of the "Spiral extraction" document.
READ_TURNS = {"inductor3": (2, 4)}
# pin layers
IND_PIN = (LAYERS["IND"], PIN)
IND_TEXT = (LAYERS["IND"], LABEL_TYPE)
TOP_PINS = {(LAYERS["TopMetal2"], PIN): "TopMetal2", (LAYERS["TopMetal1"], PIN): "TopMetal1"}
# The kit's deck joins every IND pin to TopMetal1 and to TopMetal2, so Magic is asked for both.
PIN_TYPES = "metal6,metal7,via5,via6"
TEXT = (LAYERS["TEXT"], DRAWING)
# EmWind
EMITTER_WINDOW = (33, DRAWING)
TIMEOUT_S = 600
# The kit's deck read one-turn spirals exactly, and two turns of d = 60 um with s 3 nm short and d 26 nm long.
# Two turns of w = 3 um and d = 25 um came out at the PCell's least, d = 34.122 um, which this bound must catch.
AGREEMENT = 0.01
PLACE_TOLERANCE_UM = 0.01

BIPOLAR = "npn13G2"
# The schematic gives an npn13G2 its Nx alone, for one row of the PCell's emitters of we = 0.07 um and le = 0.9 um.
EMITTER_SIZE_UM = (0.07, 0.9)
# Magic's types at an emitter window. Its emitter contact does not reach the metal1 above it.
EMITTER_METAL_TYPES = "metal1,via1"
EMITTER_TYPES = "nemitter,nemitterc,gemitterc"

NAME = re.compile(r"^[A-Za-z_]\w*$")
LABEL = re.compile(r"width=(\d+\.?\d*)\s+space=(\d+\.?\d*)\s+diameter=(\d+\.?\d*)\s+turns=(\d+)")
INSTANCE = re.compile(r"^\*\s*device instance \$(\d+) (\S+) \*(\S+) (\S+),(\S+) (\S+)\s*$")
PIN_LINE = re.compile(r"^pin (\d+):(.*)$")
RNODE = re.compile(r'^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)\b')
SCALE = re.compile(r"^scale \S+ \S+ (\S+)")
# extresist names the pieces of a net NET.n3 or NET.t0 and drops the # of Magic's own names.
PIECE = re.compile(r"\.[nt]\d+$")
EMITTER_LABEL = re.compile(r"\bAe=(\d+)\*(\d+)\*(\d+\.?\d*)\*(\d+\.?\d*)")
BODY = re.compile(r'^device rsubckt (\S+) .*?"([^"]+)" "([^"]+)" \S+ \S+ "([^"]+)" \S+ \S+ "([^"]+)"')

Pin = namedtuple("Pin", "left bottom right top types name")
Geometry = namedtuple("Geometry", "width space diameter turns")
Spiral = namedtuple("Spiral", "bbox pins drawn cell model")
Device = namedtuple("Device", "number kind x y geometry")
Bipolar = namedtuple("Bipolar", "where windows")
Emitter = namedtuple("Emitter", "bipolar nodes net")


class ExtractionError(Exception):
    pass


def wiring_capacitance(text, source="netlist"):
    """Sum of the netlist's C elements in farads."""
    total = 0.0
    for line in spice.logical_lines(text):
        if line[0] in "Cc":
            words = line.split()
            if len(words) < 4:
                raise ExtractionError(f"{source}: unreadable capacitor {line!r}")
            total += spice.value(words[3], source)
    return total


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except (OSError, ValueError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not text"
        raise ExtractionError(f"cannot read the {what} {path} ({reason})") from None


def read_schematic(path, cell):
    """The ports of cell and, for each spiral model, the nets of each of its instances in TERMINALS order."""
    ports = None
    spirals = {model: [] for model in MODELS}
    for line in spice.logical_lines(read_text(path, "schematic")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1:2] == [cell]:
            ports = spice.positional(words[2:])
            if not ports:
                raise ExtractionError(f"{path}: .subckt {cell} has no ports")
        elif ports is not None and keyword == ".ends":
            return ports, spirals
        elif ports is not None and keyword[0] == "x":
            names = spice.positional(words)
            model = names[-1]
            if model in spirals:
                count = len(TERMINALS[model])
                if len(names) != count + 3:
                    raise ExtractionError(f"{path}: {names[0]} is an {model} on {len(names) - 2} nodes, not {count + 1}")
                spirals[model].append(tuple(names[1:1 + count]))
    if ports is None:
        raise ExtractionError(f"{path} has no .subckt {cell}")
    raise ExtractionError(f"{path}: .subckt {cell} has no .ends")


def oriented(nets, expected, ports):
    """The kit's deck matches a spiral drawn the other way round, inductor2's P and M or inductor3's LA and LB
    exchanged, but the compare of an extracted netlist holds the schematic's order. Where the port nets fit a
    schematic instance of the model only the other way round, the nets are turned, which keeps LC in the middle."""
    def signature(names):
        return tuple(name if name in ports else None for name in names)

    ours = signature(base(name) for name in nets)
    forward = any(signature(found) == ours for found in expected)
    backward = any(signature(found) == ours[::-1] for found in expected)
    return nets[::-1] if backward and not forward else nets


def spiral_model(name):
    """The model of a PCell cell named after it, such as inductor3 or inductor3$2, or None."""
    for model in MODELS:
        if name == model or name.startswith(model + "$"):
            return model
    return None


def drawn_geometry(cell, text_layer, model):
    labels = [shape.text.string for shape in cell.shapes(text_layer).each()] if text_layer is not None else []
    for label in labels:
        match = LABEL.search(label)
        if match:
            return Geometry(*(match.group(index) for index in range(1, 5)))
    raise ExtractionError(f"the spiral cell {cell.name} has no {model} PCell label with its geometry")


def check_turns(model, drawn, where):
    turns = READ_TURNS.get(model)
    if turns is not None and int(drawn.turns) not in turns:
        raise ExtractionError(f"the {model} at {where} has {drawn.turns} turns, and the kit's KLayout LVS deck reads "
                              f"an {model} right only with {' or '.join(str(count) for count in turns)}")


def spiral_pins(layout, cell, placement, model):
    """The IND pins in the top cell's coordinates. An inductor2's come in the deck's terminal order (by left, then
    bottom edge) as P and M, an inductor3's as LA, LC and LB by the PCell's IND texts."""
    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).transformed(placement)

    boxes = sorted((polygon.bbox() for polygon in region(IND_PIN).merged().each()), key=lambda box: (box.left, box.bottom))
    where = placement.disp
    names = TERMINALS[model]
    if len(boxes) != len(names):
        raise ExtractionError(f"the spiral {cell.name} at ({where.x * layout.dbu:g}, {where.y * layout.dbu:g}) um "
                              f"shows {len(boxes)} IND pins, not {len(names)}")
    metals = []
    for box in boxes:
        found = [metal for layer, metal in TOP_PINS.items() if not region(layer).interacting(db.Region(box)).is_empty()]
        if len(found) != 1:
            raise ExtractionError(f"the IND pin {box} of {cell.name} lies on {len(found)} top-metal pins, not one")
        metals.append(found[0])

    # inductor3 pins by text
    if model == "inductor3":
        index = layout.find_layer(*IND_TEXT)
        # A vector takes a transformation's rotation and not its offset, so the text's place goes as a point.
        labels = [] if index is None else [(shape.text.string, placement * shape.text.trans.disp.to_p())
                                           for shape in cell.shapes(index).each(db.Shapes.STexts)]
        named = {}
        for box, metal in zip(boxes, metals):
            found = [text for text, point in labels if box.contains(point)]
            if len(found) != 1 or found[0] not in names or found[0] in named:
                raise ExtractionError(f"the IND pin {box} of {cell.name} carries the IND texts {found}, "
                                      f"not one of {', '.join(names)}")
            named[found[0]] = (box, metal)
        for name, metal in (("LA", "TopMetal1"), ("LC", "TopMetal2"), ("LB", "TopMetal1")):
            if named[name][1] != metal:
                raise ExtractionError(f"the {name} pin of {cell.name} lies on {named[name][1]}, not {metal}")
        boxes = [named[name][0] for name in names]

    # pins in um
    pins = []
    for box, name in zip(boxes, names):
        dbox = box.to_dtype(layout.dbu)
        pins.append(Pin(round(dbox.left, 4), round(dbox.bottom, 4), round(dbox.right, 4), round(dbox.top, 4),
                        PIN_TYPES, name))
    return pins


def emitter_count(cell, text_layer, where):
    """Nx of an npn13G2 PCell, from its label Ae=Nx*Ny*we*le."""
    labels = [shape.text.string for shape in cell.shapes(text_layer).each(db.Shapes.STexts)] \
        if text_layer is not None else []
    found = [match for match in map(EMITTER_LABEL.search, labels) if match]
    if len(found) != 1:
        raise ExtractionError(f"the {BIPOLAR} at {where} has {len(found)} PCell labels Ae=Nx*Ny*we*le, not one")
    count, rows, width, length = found[0].groups()
    if int(rows) != 1 or (float(width), float(length)) != EMITTER_SIZE_UM:
        raise ExtractionError(f"the {BIPOLAR} at {where} is drawn with Ny={rows} we={width} le={length}, and the "
                              f"extraction writes only one row of emitters of we={EMITTER_SIZE_UM[0]:g} and "
                              f"le={EMITTER_SIZE_UM[1]:g} um")
    return int(count)


def find_bipolars(layout, top):
    """Each npn13G2 PCell with its emitter windows in um, left to right."""
    text_layer = layout.find_layer(*TEXT)
    window_layer = layout.find_layer(*EMITTER_WINDOW)
    bipolars = []
    covered = db.Region()
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        child = iterator.inst_cell()
        if child.name == BIPOLAR or child.name.startswith(BIPOLAR + "$"):
            placement = iterator.trans() * iterator.inst_trans()
            corner = child.bbox().transformed(placement).to_dtype(layout.dbu)
            where = f"({corner.left:g}, {corner.bottom:g}) um"
            windows = db.Region() if window_layer is None else \
                db.Region(child.begin_shapes_rec(window_layer)).transformed(placement).merged()
            count = emitter_count(child, text_layer, where)
            if count < 1 or windows.count() != count:
                raise ExtractionError(f"the {BIPOLAR} at {where} shows {windows.count()} emitter windows "
                                      f"for Nx={count}")
            covered += windows
            boxes = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in windows.each()),
                           key=lambda box: (box.left, box.bottom))
            bipolars.append(Bipolar(where, boxes))
        iterator.next()

    # Magic's emitter of any other bipolar would go unmended.
    stray = db.Region() if window_layer is None else db.Region(top.begin_shapes_rec(window_layer)) - covered
    if not stray.is_empty():
        box = stray.bbox().to_dtype(layout.dbu)
        raise ExtractionError(f"the emitter window at ({box.left:g}, {box.bottom:g}) um lies in no {BIPOLAR} cell")
    bipolars.sort(key=lambda bipolar: (bipolar.windows[0].left, bipolar.windows[0].bottom))
    return bipolars


def strip_spirals(gds, cell, copy):
    """Writes copy flat and without the spirals. Texts of subcells go, so that a PCell's sub! names no net.
    Gives the spirals and the npn13G2 devices."""
    if not Path(gds).is_file():
        raise ExtractionError(f"cannot read the layout {gds} (no such file)")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractionError(f"cannot read the layout {gds}: {error}") from None
    if not layout.has_cell(cell):
        raise ExtractionError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    text_layer = layout.find_layer(*TEXT)
    bipolars = find_bipolars(layout, top)

    spirals = []
    cells = set()
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        child = iterator.inst_cell()
        model = spiral_model(child.name)
        if model is not None:
            placement = iterator.trans() * iterator.inst_trans()
            bbox = child.bbox().transformed(placement).to_dtype(layout.dbu)
            drawn = drawn_geometry(child, text_layer, model)
            check_turns(model, drawn, f"({bbox.left:g}, {bbox.bottom:g}) um")
            spirals.append(Spiral(bbox, spiral_pins(layout, child, placement, model), drawn, child.name, model))
            cells.add(child.cell_index())
        iterator.next()
    for index in cells:
        layout.prune_cell(index, -1)

    for other in layout.each_cell():
        if other.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                other.shapes(index).clear(db.Shapes.STexts)
    top.flatten(True)
    layout.write(str(copy))
    spirals.sort(key=lambda spiral: (spiral.bbox.left, spiral.bbox.bottom))
    return spirals, bipolars


def run(command, folder, timeout, name, log):
    try:
        process = subprocess.Popen(command, cwd=folder, env=spice.environment(), stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True,
                                   errors="replace", start_new_session=True)
    except OSError as error:
        raise ExtractionError(f"cannot start {name}: {error.strerror}") from None
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise ExtractionError(f"{name} timed out after {timeout:g} s") from None
    Path(log).write_text(output)
    if process.returncode != 0:
        raise ExtractionError(f"{name} failed with exit status {process.returncode}; its log is {log}")
    return output


def deck_report(gds, cell, folder, timeout):
    deck = kit.pdk_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not deck.is_file():
        raise ExtractionError(f"the kit has no KLayout LVS deck at {deck}")
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(deck), f"--layout={Path(gds).resolve()}", f"--topcell={cell}",
               f"--run_dir={folder.resolve()}", "--net_only", "--spice_comments"]
    run(command, folder, timeout, "the KLayout LVS deck", folder / "klayout.log")
    report = folder / f"{Path(gds).stem}_extracted.cir"
    if not report.is_file():
        raise ExtractionError(f"the KLayout LVS deck wrote no {report}")
    return report


def deck_geometry(words, source, number):
    parameters = {}
    for word in words:
        key, _, text = word.partition("=")
        if text:
            parameters[key.lower()] = text
    missing = [key for key in ("w", "s", "d", "nr_r") if key not in parameters]
    if missing:
        raise ExtractionError(f"{source}: inductor ${number} has no {', '.join(missing)}")
    lengths = [round(spice.value(parameters[key], source) * 1e6, 6) for key in ("w", "s", "d")]
    if not parameters["nr_r"].isdigit():
        raise ExtractionError(f"{source}: inductor ${number} has turns {parameters['nr_r']!r}")
    return Geometry(*lengths, int(parameters["nr_r"]))


def read_report(text, source, cell):
    """The inductors of the deck's netlist, each with its place in um and its geometry."""
    lines = text.splitlines()
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if not any(len(words) > 1 and words[1] == cell for words in heads):
        raise ExtractionError(f"{source}: no .SUBCKT {cell}")
    if not any(line.strip().lower().startswith(".ends") for line in lines):
        raise ExtractionError(f"{source}: the netlist has no .ENDS")

    devices = []
    for index, line in enumerate(lines):
        if not re.match(r"^\*\s*device instance", line):
            continue
        match = INSTANCE.match(line)
        if not match:
            raise ExtractionError(f"{source}:{index + 1}: unreadable device comment {line!r}")
        number, kind = match.group(1), match.group(6)
        x, y = (spice.value(match.group(group), source) for group in (4, 5))
        if not kind.lower().startswith("inductor"):
            continue
        # The deck wraps a long device line onto + lines, as it does once labels lengthen the net names.
        following = lines[index + 1].split() if index + 1 < len(lines) else []
        for extra in lines[index + 2:]:
            if not extra.startswith("+"):
                break
            following += extra[1:].split()
        if kind not in following or not following[0].endswith(f"${number}"):
            raise ExtractionError(f"{source}:{index + 2}: no device line for inductor ${number}")
        geometry = deck_geometry(following[following.index(kind) + 1:], source, number)
        devices.append(Device(number, kind, x, y, geometry))
    return devices


def agrees(drawn, reported):
    """drawn holds the PCell label's strings. Each length agrees within half its last digit and AGREEMENT of itself."""
    for text, number in zip(drawn[:3], reported[:3]):
        decimals = len(text.partition(".")[2])
        if abs(float(text) - number) > 0.5 * 10 ** -decimals + AGREEMENT * float(text):
            return False
    return int(drawn.turns) == reported.turns


def match_spirals(spirals, devices):
    found = []
    used = set()
    for spiral in spirals:
        box = spiral.bbox.enlarged(PLACE_TOLERANCE_UM, PLACE_TOLERANCE_UM)
        where = f"({spiral.bbox.left:g}, {spiral.bbox.bottom:g}) um"
        inside = [device for device in devices if box.contains(db.DPoint(device.x, device.y))]
        if not inside:
            raise ExtractionError(f"the KLayout LVS deck reports no {spiral.model} for the spiral {spiral.cell} at {where}")
        if len(inside) > 1:
            raise ExtractionError(f"the KLayout LVS deck reports {len(inside)} inductors in the spiral at {where}")
        device = inside[0]
        if device.kind != DECK_CLASSES[spiral.model]:
            raise ExtractionError(f"the KLayout LVS deck reads the {spiral.model} {spiral.cell} at {where} as an "
                                  f"{device.kind}, not an {DECK_CLASSES[spiral.model]}")
        if not agrees(spiral.drawn, device.geometry):
            drawn, reported = spiral.drawn, device.geometry
            raise ExtractionError(
                f"the spiral at {where} is drawn w={drawn.width} s={drawn.space} d={drawn.diameter} nr_r={drawn.turns} "
                f"but the KLayout LVS deck reads w={reported.width:g} s={reported.space:g} d={reported.diameter:g} "
                f"nr_r={reported.turns}")
        used.add(device.number)
        found.append(device.geometry)
    stray = [device for device in devices if device.number not in used]
    if stray:
        device = stray[0]
        models = [model for model, kind in DECK_CLASSES.items() if kind == device.kind]
        raise ExtractionError(f"the KLayout LVS deck reports an {device.kind} at ({device.x:g}, {device.y:g}) um "
                              f"where the layout has no {models[0] if models else device.kind} cell")
    return found


def run_magic(cell, pins, folder, resistance, timeout):
    rcfile = kit.pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise ExtractionError(f"the kit has no Magic start-up file at {rcfile}")
    script = folder / "extract.tcl"
    environment = netlist.environment()
    environment.trim_blocks = environment.lstrip_blocks = True
    template = environment.get_template("extraction.tcl.j2")
    script.write_text(template.render(gds=f"{cell}.gds", cell=cell, pins=pins, resistance=resistance))
    log = folder / "magic.log"
    output = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name], folder, timeout, "magic", log)

    problems = [line.strip() for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if problems:
        raise ExtractionError(f"magic: {problems[0]} (log {log})")
    if "extraction finished" not in output.splitlines():
        raise ExtractionError(f"magic stopped before the end of {script}; its log is {log}")

    nets = {}
    for line in output.splitlines():
        match = PIN_LINE.match(line)
        if match:
            nets[int(match.group(1))] = sorted(set(match.group(2).split()))
    return nets


def read_magic(path, cell):
    """The ports and the element lines of Magic's flat netlist."""
    ports = None
    body = []
    for line in spice.logical_lines(read_text(path, "Magic netlist")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None or words[1:2] != [cell]:
                raise ExtractionError(f"{path}: unexpected {line!r}")
            ports = words[2:]
        elif keyword == ".ends":
            break
        elif ports is not None:
            if keyword.startswith("."):
                raise ExtractionError(f"{path}: unexpected {line!r}")
            body.append(line)
    if ports is None:
        raise ExtractionError(f"{path} has no .subckt {cell}")
    return ports, body


def nodes(body):
    found = set()
    for line in body:
        words = line.split()
        found.update(word for word in words[1:] if "=" not in word)
    return found


def base(name):
    return PIECE.sub("", name).rstrip("#")


def capacitors(body, source):
    found = []
    for index, line in enumerate(body):
        if line[0] in "Cc":
            words = line.split()
            if len(words) < 4:
                raise ExtractionError(f"{source}: unreadable capacitor {line!r}")
            found.append((index, words[0], words[1], words[2], spice.value(words[3], source)))
    return found


def pair_totals(found):
    totals = {}
    for _, _, first, second, farads in found:
        pair = frozenset((base(first), base(second)))
        totals[pair] = totals.get(pair, 0.0) + farads
    return totals


def settle(resistive, plain, source):
    """Brings the capacitance between each pair of nets in the resistance run back to that of the plain run.

    extresist adds the coupling capacitance of every net that it splits to that net's substrate capacitance
    and still writes the coupling capacitors, so the split nets carry their coupling twice. Scaling each
    pair keeps extresist's spread over the pieces and Magic's plain totals."""
    found = capacitors(resistive, source)
    targets = pair_totals(capacitors(plain, source))
    totals = pair_totals(found)
    body = list(resistive)
    for index, name, first, second, farads in found:
        pair = frozenset((base(first), base(second)))
        total = totals[pair]
        scaled = farads * targets.get(pair, 0.0) / total if total else 0.0
        body[index] = f"{name} {first} {second} {scaled * 1e15:.6g}f"

    present = nodes(resistive)
    pieces = {}
    for node in sorted(present):
        pieces.setdefault(base(node), node)
    for number, (pair, farads) in enumerate(sorted(targets.items(), key=lambda item: sorted(item[0]))):
        if farads and not totals.get(pair):
            names = sorted(pair) if len(pair) == 2 else sorted(pair) * 2
            if any(name not in pieces for name in names):
                raise ExtractionError(f"{source}: no node of {' or '.join(names)} to hold {farads * 1e15:.6g} fF")
            body.append(f"Csettled{number} {pieces[names[0]]} {pieces[names[1]]} {farads * 1e15:.6g}f")
    return body


def resistor_bodies(path):
    """Body node of each resistor that Magic extracted as a subcircuit, with its two terminals."""
    bodies = {}
    for line in read_text(path, "Magic extraction").splitlines():
        match = BODY.match(line)
        if match:
            bodies[match.group(3)] = (match.group(4), match.group(5))
    return bodies


def terminals(line):
    words = line.split()
    return spice.positional(words)[1:-1] if line[0] in "Xx" else words[1:3]


def wired(body):
    """The nodes that an element other than a capacitor reaches."""
    found = set()
    for line in body:
        if line[0] not in "Cc":
            found.update(terminals(line))
    return found


def floating_pins(body, ports, pin_nets):
    """The indices of the spiral pins whose net no port, no other spiral pin and no element but a capacitor reaches."""
    reached = set(ports) | {base(node) for node in wired(body)}
    counts = Counter(base(net) for net in pin_nets)
    return [index for index, net in enumerate(pin_nets) if base(net) not in reached and counts[base(net)] == 1]


def emitter_probes(bipolars):
    """Two Magic queries at each emitter window, for the metal over it and for Magic's emitter under it."""
    return [Pin(round(window.left, 4), round(window.bottom, 4), round(window.right, 4), round(window.top, 4),
                types, "E") for bipolar in bipolars for window in bipolar.windows
            for types in (EMITTER_METAL_TYPES, EMITTER_TYPES)]


def emitter_nets(bipolars, answers):
    """For each npn13G2, Magic's emitter nodes and the one net of the metal over its windows. answers holds Magic's
    nets for emitter_probes in their order."""
    count = sum(len(bipolar.windows) for bipolar in bipolars)
    if len(answers) != 2 * count:
        raise ExtractionError(f"magic gave {len(answers)} answers for {count} emitter windows, not {2 * count}")
    found = []
    answers = iter(answers)
    for bipolar in bipolars:
        nets, nodes = set(), []
        for window in bipolar.windows:
            metal, emitter = next(answers), next(answers)
            where = f"emitter window at ({window.left:g}, {window.bottom:g}) um of the {BIPOLAR} at {bipolar.where}"
            if metal is None or emitter is None:
                raise ExtractionError(f"magic gave no answer for the {where}")
            if not metal:
                raise ExtractionError(f"no Metal1 covers the {where}")
            if len(emitter) != 1:
                raise ExtractionError(f"magic finds {len(emitter)} emitter nodes under the {where}, not one")
            nets.update(metal)
            nodes.append(emitter[0])
        if len(nets) != 1:
            raise ExtractionError(f"the emitters of the {BIPOLAR} at {bipolar.where} lie on {len(nets)} nets: "
                                  f"{', '.join(sorted(nets))}")
        found.append(Emitter(bipolar, nodes, nets.pop()))
    return found


def schematic_bipolars(path, cell):
    """The name and the collector, base and emitter nets of each npn13G2 of cell in the schematic."""
    found = []
    inside = False
    for line in spice.logical_lines(read_text(path, "schematic")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1:2] == [cell]
        elif inside and keyword == ".ends":
            return found
        elif inside and keyword[0] == "x":
            names = spice.positional(words)
            if names[-1].lower() == BIPOLAR.lower() and len(names) == 6:
                found.append((names[0], tuple(names[1:4])))
    raise ExtractionError(f"{path} has no .subckt {cell} with its .ends")


def named_bipolars(body, expected, source):
    """Each npn13G2 takes the schematic's instance name where one schematic instance alone fits its nets, so
    that a bench probes it as in the schematic. A net of Magic's own name fits any, one of the schematic's
    names only itself. A line that fits none or several keeps Magic's name."""
    schematic_nets = {net for _, nets in expected for net in nets}
    renamed = []
    taken = set()
    for line in body:
        names = spice.positional(line.split())
        if line[0] not in "Xx" or names[-1].lower() != BIPOLAR.lower():
            renamed.append(line)
            continue
        fits = [name for name, nets in expected
                if all(found == wanted or found not in schematic_nets for found, wanted in zip(names[1:4], nets))]
        if len(fits) == 1 and fits[0] not in taken:
            taken.add(fits[0])
            renamed.append(" ".join([fits[0], *line.split()[1:]]))
        else:
            renamed.append(line)
    counts = Counter(line.split()[0].lower() for line in renamed)
    clash = sorted(name for name in taken if counts[name.lower()] > 1)
    if clash:
        raise ExtractionError(f"{source}: the schematic name {clash[0]} is already an element of the extraction")
    return renamed


def mend_emitters(body, emitters, source, places=None):
    """Magic finds one emitter in an npn13G2 however many it has, leaves it off the metal above it, and writes le
    and we exchanged. Each npn13G2 line goes onto the metal's net, or its piece nearest the first window, with
    Nx as drawn and no sizes, and Magic's emitter nodes join that net. A capacitor between an emitter node and
    that net goes, since both its ends are now one node."""
    # emitter nodes onto metal
    present = nodes(body)
    joined, owners = {}, {}
    for number, emitter in enumerate(emitters):
        window = emitter.bipolar.windows[0]
        probe = Pin(window.left, window.bottom, window.right, window.top, EMITTER_METAL_TYPES, "E")
        net = pin_node(emitter.net, probe, places or {}, present)
        for node in emitter.nodes:
            joined[node] = net
            owners[node] = number

    # rewritten netlist lines
    mended = []
    found = Counter()
    for line in body:
        words = line.split()
        if line[0] in "Cc":
            first, second = (joined.get(node, node) for node in words[1:3])
            if first != second:
                mended.append(" ".join([words[0], first, second, *words[3:]]))
            continue
        names = spice.positional(words)
        if line[0] in "Xx" and names[-1].lower() == BIPOLAR.lower():
            if len(names) != 6:
                raise ExtractionError(f"{source}: {names[0]} is an {names[-1]} on {len(names) - 2} nodes, not 4")
            if names[3] not in owners:
                raise ExtractionError(f"{source}: the {names[-1]} {names[0]} has its emitter {names[3]} under no "
                                      f"emitter window of an {BIPOLAR} cell")
            emitter = emitters[owners[names[3]]]
            found[owners[names[3]]] += 1
            mended.append(f"{names[0]} {names[1]} {names[2]} {joined[names[3]]} {names[4]} {BIPOLAR} "
                          f"Nx={len(emitter.bipolar.windows)}")
            continue
        touched = [node for node in terminals(line) if node in joined]
        if touched:
            raise ExtractionError(f"{source}: {words[0]} reaches the emitter node {touched[0]} of the {BIPOLAR} at "
                                  f"{emitters[owners[touched[0]]].bipolar.where}")
        mended.append(line)

    # one device per bipolar
    for number, emitter in enumerate(emitters):
        if found[number] != 1:
            raise ExtractionError(f"{source}: magic finds {found[number]} npn13g2 in the {BIPOLAR} at "
                                  f"{emitter.bipolar.where}, not one")
    return mended


def open_emitters(body, ports, pin_nets, emitters):
    """The indices of the emitters whose net no port, no spiral pin and no element but their npn13G2 and
    capacitors reach."""
    counts = Counter(base(node) for line in body if line[0] not in "Cc" for node in terminals(line))
    reached = set(ports) | {base(net) for net in pin_nets}
    return [index for index, emitter in enumerate(emitters)
            if base(emitter.net) not in reached and counts[base(emitter.net)] < 2]


def spread_bodies(body, bodies, ports, source):
    """Magic gives a resistor's body a node of its own that only capacitors reach, which leaves the
    operating point without a solution. Each such capacitor goes half to either terminal. A node that
    only capacitors reach and that is no resistor body is an error. ports also holds the nets of the
    spiral pins, which the spiral lines reach later."""
    joined = set(ports) | wired(body)
    reached = set()
    for line in body:
        if line[0] in "Cc":
            reached.update(line.split()[1:3])
    floating = reached - joined
    stray = sorted(node for node in floating if node not in bodies)
    if stray:
        raise ExtractionError(f"{source}: only capacitors reach {', '.join(stray)}")
    spread = []
    for line in body:
        if line[0] not in "Cc":
            spread.append(line)
            continue
        name, first, second, farads = capacitors([line], source)[0][1:]
        ends = [bodies[node] if node in floating else (node, node) for node in (first, second)]
        for half, (one, other) in enumerate(zip(ends[0], ends[1])):
            if one != other:
                spread.append(f"{name}{'ab'[half]} {one} {other} {farads / 2 * 1e15:.6g}f")
    return spread


def rnodes(path):
    """Places in um of the pieces that extresist made, by name."""
    places = {}
    scale = None
    for line in read_text(path, "resistance file").splitlines():
        match = SCALE.match(line)
        if match:
            scale = float(match.group(1)) / 100
        match = RNODE.match(line)
        if match:
            if scale is None:
                raise ExtractionError(f"{path}: rnode before the scale line")
            places[match.group(1)] = (int(match.group(2)) * scale, int(match.group(3)) * scale)
    return places


def pin_node(net, pin, places, present):
    """The piece of net nearest to the pin, or net itself where extresist left it whole."""
    centre = ((pin.left + pin.right) / 2, (pin.bottom + pin.top) / 2)
    pieces = [name for name in places if base(name) == base(net) and name in present]
    if not pieces:
        return net
    return min(pieces, key=lambda name: (math.dist(places[name], centre), name))


def assemble(cell, ports, body, spirals, geometries, pin_nets, substrate):
    lines = [f"* {cell}, extracted by Magic, its spirals as KLayout's LVS deck reads them",
             f".subckt {cell} {' '.join(ports)}"]
    lines += body
    for number, (spiral, geometry, nets) in enumerate(zip(spirals, geometries, pin_nets), 1):
        lines.append(f"Xspiral{number} {' '.join(nets)} {substrate} {spiral.model} w={geometry.width:g}u "
                     f"s={geometry.space:g}u d={geometry.diameter:g}u nr_r={geometry.turns}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def inputs(cell, gds, schematic, substrate):
    """The cell's ports and the nets of its spirals in the schematic, once every input is found."""
    if not NAME.match(cell):
        raise ExtractionError(f"cell name {cell!r} is not a plain identifier")
    for tool in ("magic", "klayout"):
        if shutil.which(tool) is None:
            raise ExtractionError(f"{tool} is not on PATH")
    if not Path(gds).is_file():
        raise ExtractionError(f"cannot read the layout {gds} (no such file)")
    ports, expected = read_schematic(schematic, cell)
    if substrate not in ports:
        raise ExtractionError(f"the substrate net {substrate} is not a port of {cell} in {schematic}")
    return ports, expected


def extract(cell, gds, schematic, parasitics, substrate, work, timeout):
    times = {}
    ports, expected = inputs(cell, gds, schematic, substrate)
    # A report or netlist of an earlier run must not stand in for one that a tool failed to write.
    work.mkdir(parents=True, exist_ok=True)
    for name in ("capacitance.spice", "resistance.spice", f"{cell}.ext", f"{cell}.res.ext",
                 f"klayout/{Path(gds).stem}_extracted.cir"):
        (work / name).unlink(missing_ok=True)

    start = time.monotonic()
    spirals, bipolars = strip_spirals(gds, cell, work / f"{cell}.gds")
    times["copy without spirals"] = time.monotonic() - start

    start = time.monotonic()
    report = deck_report(gds, cell, work / "klayout", timeout)
    geometries = match_spirals(spirals, read_report(read_text(report, "KLayout report"), report, cell))
    times["KLayout LVS deck"] = time.monotonic() - start

    start = time.monotonic()
    pins = [(number, pin) for number, spiral in enumerate(spirals) for pin in spiral.pins]
    probes = [pin for _, pin in pins] + emitter_probes(bipolars)
    nets = run_magic(cell, probes, work, parasitics == "rc", timeout)
    magic_ports, plain = read_magic(work / "capacitance.spice", cell)
    emitters = emitter_nets(bipolars, [nets.get(index) for index in range(len(pins), len(probes))])
    plain = mend_emitters(plain, emitters, work / "capacitance.spice")

    # pin nets
    places = []
    found_nets = []
    for index, (number, pin) in enumerate(pins):
        spiral = spirals[number]
        where = f"{pin.name} pin of the spiral {spiral.cell} at ({spiral.bbox.left:g}, {spiral.bbox.bottom:g}) um"
        found = nets.get(index)
        if found is None:
            raise ExtractionError(f"magic gave no answer for the {where}")
        if not found:
            raise ExtractionError(f"no net touches the {where}")
        if len(found) > 1:
            raise ExtractionError(f"the {where} touches {len(found)} nets: {', '.join(found)}")
        places.append(where)
        found_nets.append(found[0])
    floating = floating_pins(plain, magic_ports, found_nets)
    if floating:
        index = floating[0]
        raise ExtractionError(f"the {places[index]} is on {found_nets[index]}, which reaches nothing but capacitors")
    opened = open_emitters(plain, magic_ports, found_nets, emitters)
    if opened:
        index = opened[0]
        raise ExtractionError(f"the emitter of the {BIPOLAR} at {emitters[index].bipolar.where} is on "
                              f"{emitters[index].net}, which reaches nothing but that {BIPOLAR} and capacitors")

    bodies = resistor_bodies(work / f"{cell}.ext")
    joined = list(magic_ports) + found_nets
    plain = spread_bodies(plain, bodies, joined, work / "capacitance.spice")
    body = plain
    pieces = {}
    if parasitics == "rc":
        _, resistive = read_magic(work / "resistance.spice", cell)
        pieces = rnodes(work / f"{cell}.res.ext")
        resistive = mend_emitters(resistive, emitters, work / "resistance.spice", pieces)
        resistive = spread_bodies(resistive, bodies, joined, work / "resistance.spice")
        body = settle(resistive, plain, work / "resistance.spice")
    times["Magic"] = time.monotonic() - start

    body = named_bipolars(body, schematic_bipolars(schematic, cell), work / "capacitance.spice")

    missing = [port for port in ports if port not in magic_ports]
    if missing:
        raise ExtractionError(f"the layout of {cell} labels no port {', '.join(missing)}")
    extra = [port for port in magic_ports if port not in ports]
    if extra:
        raise ExtractionError(f"the layout of {cell} labels {', '.join(extra)}, which the schematic does not list")

    # pin nodes
    present = nodes(body) | set(ports)
    spiral_nets = [[] for _ in spirals]
    for index, (number, pin) in enumerate(pins):
        node = pin_node(found_nets[index], pin, pieces, present)
        if node not in present:
            raise ExtractionError(f"the net {node} at the {places[index]} is not in Magic's netlist")
        spiral_nets[number].append(node)
    spiral_nets = [oriented(nets, expected[spiral.model], ports) for spiral, nets in zip(spirals, spiral_nets)]

    text = assemble(cell, ports, body, spirals, geometries, spiral_nets, substrate)
    return text, spirals, bipolars, times


def write(output, text):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    try:
        partial.write_text(text)
        os.replace(partial, output)
    finally:
        partial.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altbeam.extraction",
                                     description="extracted netlist of a cell with inductor2 and inductor3 spirals")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--parasitics", choices=("c", "rc"), default="c")
    parser.add_argument("--substrate", default="vss", help="net of the spirals' substrate terminal, a port of the cell")
    parser.add_argument("--work", help="folder for the copy, the scripts and the logs; extraction/CELL beside the "
                                       "output's folder unless given")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds for each tool run")
    arguments = parser.parse_args(argv)

    # The previous output stays while an input is missing, and goes once a tool runs, so that a
    # failed run leaves no netlist of an older layout behind.
    output = Path(arguments.output)
    work = Path(arguments.work) if arguments.work else output.parent.parent / "extraction" / arguments.cell
    try:
        inputs(arguments.cell, Path(arguments.gds), Path(arguments.schematic), arguments.substrate)
        output.unlink(missing_ok=True)
        text, spirals, bipolars, times = extract(arguments.cell, Path(arguments.gds), Path(arguments.schematic),
                                                 arguments.parasitics, arguments.substrate, work, arguments.timeout)
        write(output, text)
    except (ExtractionError, kit.KitError, spice.SpiceError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    counts = Counter(spiral.model for spiral in spirals)
    summary = ", ".join(f"{counts[model]} {model}" for model in MODELS if counts[model]) or "no spiral"
    if bipolars:
        summary += f", {len(bipolars)} {BIPOLAR}"
    print(f"wrote {output}: {summary}, wiring capacitance {wiring_capacitance(text) * 1e15:.2f} fF")
    for step, seconds in times.items():
        print(f"{step}: {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
