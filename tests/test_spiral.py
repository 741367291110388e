import math
import os
import re
import subprocess

import klayout.db as db
import numpy as np
import pytest

import greenhouse
from altbeam import cli, kit, spice, spiral
from conftest import ROOT

SCRIPTS = {model: ROOT / "tests" / "cases" / f"draw_{model}.py" for model in ("inductor2", "inductor3")}
OUTPUT = ROOT / "build" / "tests" / "spiral"
KIT = kit.pdk_root() / "libs.tech" / "klayout"
TOP_VIA2 = 133
TEXT = (27, 25)

# w, s, d, turns: about 141 pH and 323 pH in one turn, 450 pH in two
GREENHOUSE_CASES = [(5.0, 2.1, 58.68, 1), (5.0, 2.1, 121.75, 1), (5.0, 2.1, 56.12, 2)]

# the design's f0
F0 = 24e9


def draw(width_um, space_um, diameter_um, turns, model="inductor2"):
    output = OUTPUT / f"{model}_{width_um:g}_{space_um:g}_{diameter_um:g}_{turns}.gds"
    for old in output.parent.glob(output.name + "*"):
        old.unlink()
    script = SCRIPTS[model]
    run = subprocess.run(
        ["klayout", "-zz", "-r", str(script), "-rd", f"w={width_um:g}u", "-rd", f"s={space_um:g}u",
         "-rd", f"d={diameter_um:g}u", "-rd", f"nr_r={turns}", "-rd", f"output={output}"],
        env=os.environ | {"KLAYOUT_PATH": str(KIT)}, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return output


def shapes(layout, layer, datatype=0):
    found = []
    iterator = layout.top_cell().begin_shapes_rec(layout.layer(layer, datatype))
    while not iterator.at_end():
        found.append(iterator.shape().polygon.transformed(iterator.trans()))
        iterator.next()
    return found


def traces(path):
    """The drawn TopMetal2 and TopMetal1 shapes as (layer, polygon), the pairs of them that touch on one metal or
    share a TopVia2, each with the box in um where they do, and the pins as name: (shape index, point in um)."""
    layout = db.Layout()
    layout.read(str(path))
    polygons = [(layer, polygon) for layer in greenhouse.METALS for polygon in shapes(layout, layer)]

    joins = {}
    for first, (layer, polygon) in enumerate(polygons):
        for second in range(first + 1, len(polygons)):
            other_layer, other = polygons[second]
            if layer == other_layer and not db.Region(polygon).interacting(db.Region(other)).is_empty():
                touch = (db.Region(polygon).sized(1) & db.Region(other).sized(1)).bbox()
                joins[(first, second)] = touch.to_dtype(layout.dbu)
    for cut in shapes(layout, TOP_VIA2):
        over = [index for index, (_, polygon) in enumerate(polygons)
                if not db.Region(polygon).interacting(db.Region(cut)).is_empty()]
        for a in over:
            for b in over:
                if a < b and polygons[a][0] != polygons[b][0]:
                    box = cut.bbox().to_dtype(layout.dbu)
                    joins[(a, b)] = joins[(a, b)] + box if (a, b) in joins else box

    pins = {}
    texts = layout.top_cell().begin_shapes_rec(layout.layer(*TEXT))
    while not texts.at_end():
        text = texts.shape().text.transformed(texts.trans())
        owners = [index for index, (_, polygon) in enumerate(polygons) if polygon.inside(db.Point(text.x, text.y))]
        assert len(owners) == 1, f"pin {text.string} lies on {len(owners)} traces"
        pins[text.string] = (owners[0], np.array([text.x, text.y]) * layout.dbu)
        texts.next()
    assert set(pins) in ({"LA", "LB"}, {"LA", "LB", "LC"})
    polygons = [(layer, polygon.to_dtype(layout.dbu)) for layer, polygon in polygons]
    return polygons, joins, pins


def current_path(path, width_um, ends=("LA", "LB")):
    """The drawn TopMetal2 and TopMetal1 traces as centrelines, joined where they touch on one metal or share a
    TopVia2, and walked from one pin to another, LA to LB unless ends names others. The centre tap of an
    inductor3 ends against the side of the outer turn, and its centreline reaches half a width on to meet
    the turn's."""
    polygons, joins, pins = traces(path)
    pieces = [(layer, greenhouse.centreline([np.array([point.x, point.y]) for point in polygon.each_point_hull()],
                                            width_um))
              for layer, polygon in polygons]
    start, end = ends
    return greenhouse.current_path(pieces, sorted(joins), pins[start], pins[end], reach=width_um / 2)


@pytest.mark.parametrize("width_um, space_um, diameter_um, turns", GREENHOUSE_CASES)
def test_inductance_against_greenhouse_sum(width_um, space_um, diameter_um, turns):
    geometry = spiral.Geometry(width_um, space_um, diameter_um, turns)
    path = current_path(draw(width_um, space_um, diameter_um, turns), width_um)
    summed = greenhouse.inductance(greenhouse.filaments(path, width_um))
    model = spiral.inductance(geometry)
    print(f"w {width_um} um, s {space_um} um, d {diameter_um} um, {turns} turns: model {model * 1e12:.2f} pH, "
          f"Greenhouse {summed * 1e12:.2f} pH, {len(path)} segments")
    assert 100e-12 < model < 500e-12
    assert model == pytest.approx(summed, rel=0.05)


@pytest.mark.parametrize("width_um, space_um, turns", [(2.0, 2.1, 1), (5.0, 2.1, 1), (5.0, 2.1, 2)])
def test_least_diameter_is_what_the_pcell_draws_for_a_smaller_d(width_um, space_um, turns):
    path = current_path(draw(width_um, space_um, 1.0, turns), width_um)
    # the innermost turn's upright sides, away from the leads at either end of the path
    sides = [abs(start[0]) for start, end, _ in path[1:-1] if abs(start[0] - end[0]) < 1e-6]
    drawn = 2 * min(sides) - width_um
    assert drawn == pytest.approx(spiral.least_diameter(width_um, space_um, turns), abs=0.002)


def test_least_inductor2_of_the_pcell_defaults():
    assert spiral.least_diameter(2.0, 2.1, 1) == pytest.approx(14.76)
    assert spiral.least_diameter(5.0, 2.1, 2) == pytest.approx(50.585)


def test_greenhouse_closed_forms_against_a_plain_sum():
    def plain(a, b, c, d, count=3000):
        middle = (np.arange(count) + 0.5) / count
        one, two = a + (b - a) * middle[:, None], c + (d - c) * middle[:, None]
        step = np.linalg.norm(b - a) * np.linalg.norm(d - c) / count ** 2
        return step * np.sum(1 / np.linalg.norm(one[:, None] - two[None], axis=2))

    a, b = np.zeros(3), np.array([10e-6, 0, 0])
    bend = b + 8e-6 * np.array([math.sqrt(0.5), math.sqrt(0.5), 0])
    far = float(np.linalg.norm(bend - a))
    assert greenhouse.meeting_integral(10e-6, 8e-6, far) == pytest.approx(plain(a, b, b, bend), rel=1e-3)
    c = b + np.array([3e-6, 2e-6, 0])
    d = c + 8e-6 * np.array([math.sqrt(0.5), math.sqrt(0.5), 0])
    assert greenhouse.neumann_integral(a, b, c, d) == pytest.approx(plain(a, b, c, d), rel=1e-4)
    low, high = np.array([2e-6, 7e-6, 0]), np.array([15e-6, 7e-6, 0])
    parallel = greenhouse._parallel_integral(10e-6, 2e-6, 15e-6, 7e-6)
    assert parallel == pytest.approx(plain(a, b, low, high), rel=1e-4)


def test_square_loop_against_its_closed_form():
    side, width, thickness = 100e-6, 5e-6, 3e-6
    corners = [np.array([x, y, 0.0]) * side for x, y in [(0, 0), (1, 0), (1, 1), (0, 1), (0, 0)]]
    bars = [(start, end, width, thickness, 134) for start, end in zip(corners, corners[1:])]
    closed = 2 * spiral.MU0 / math.pi * side * (math.log(side / (width + thickness)) + 0.7265
                                               + (width + thickness) / (3 * side))
    assert greenhouse.inductance(bars) == pytest.approx(closed, rel=1e-4)


def ac_run(folder, geometry, library=spiral.LIBRARY, skin=F0, frequency=F0):
    deck = f"""* inductor2 against altbeam.spiral
.param inductor2_skin_frequency={skin}
.include {library}
X1 p m 0 inductor2 w={geometry.width_um:g}u s={geometry.space_um:g}u d={geometry.diameter_um:g}u nr_r={geometry.turns} m=1
V1 p 0 dc 0 ac 1
V2 m 0 dc 0 ac 0
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let y11 = -i(v1)
let y21 = -i(v2)
let y11_real = real(y11)
let y11_imag = imag(y11)
let y21_real = real(y21)
let y21_imag = imag(y21)
echo "y11_real = $&y11_real"
echo "y11_imag = $&y11_imag"
echo "y21_real = $&y21_real"
echo "y21_imag = $&y21_imag"
.endc
.end
"""
    figures = spice.run(deck, folder, "inductor2_ac")
    y11_real, y11_imag, y21_real, y21_imag = spice.need(
        figures, ["y11_real", "y11_imag", "y21_real", "y21_imag"], "inductor2_ac")
    return complex(y11_real, y11_imag), complex(y21_real, y21_imag)


@pytest.mark.parametrize("case", [(5.0, 2.1, 58.68, 1), (5.0, 2.1, 56.12, 2), (5.0, 2.1, 84.76, 3)])
def test_library_mirrors_the_module_in_ngspice(tmp_path, case):
    geometry = spiral.Geometry(*case)
    y11, y21 = ac_run(tmp_path, geometry)
    matrix = spiral.admittance(geometry, F0, F0)
    assert abs(y11 - matrix[0, 0]) <= 0.01 * abs(matrix[0, 0])
    assert abs(y21 - matrix[1, 0]) <= 0.01 * abs(matrix[1, 0])


def test_library_takes_its_skin_frequency_from_the_bench(tmp_path):
    # At 60 GHz the network of a 24 GHz skin branch misses Y11 by about 10%.
    geometry = spiral.Geometry(5.0, 2.1, 58.68, 1)
    y11, _ = ac_run(tmp_path / "60", geometry, skin=60e9, frequency=60e9)
    matrix = spiral.admittance(geometry, 60e9, 60e9)
    assert abs(y11 - matrix[0, 0]) <= 0.01 * abs(matrix[0, 0])
    fixed = spiral.admittance(geometry, 60e9, F0)
    assert abs(y11 - fixed[0, 0]) > 0.05 * abs(fixed[0, 0])


def test_library_without_the_skin_frequency_fails(tmp_path):
    geometry = spiral.Geometry(5.0, 2.1, 58.68, 1)
    with pytest.raises(spice.SpiceError):
        ac_run(tmp_path, geometry, skin="{no_such_parameter}")


def test_library_without_its_feed_pair_breaks_the_mirror(tmp_path):
    text = spiral.LIBRARY.read_text()
    whole = ".param total_l={sheet_l + thickness_l + 2*(bar - parallel)}"
    assert whole in text
    planted = tmp_path / "inductor2.lib"
    planted.write_text(text.replace(whole, ".param total_l={sheet_l + thickness_l}"))
    geometry = spiral.Geometry(5.0, 2.1, 58.68, 1)
    y11, _ = ac_run(tmp_path / "run", geometry, planted)
    matrix = spiral.admittance(geometry, F0, F0)
    assert abs(y11 - matrix[0, 0]) > 0.01 * abs(matrix[0, 0])


def library_constants(library=spiral.LIBRARY):
    found = {}
    for line in library.read_text().splitlines():
        match = re.fullmatch(r"\.param (\w+)=([-+0-9.eE]+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def module_constants():
    expected = {
        "tm2_thickness": spiral.TOP_METAL2_THICKNESS, "tm1_thickness": spiral.TOP_METAL1_THICKNESS,
        "tm2_sheet": spiral.TOP_METAL2_SHEET, "tm1_sheet": spiral.TOP_METAL1_SHEET,
        "via_resistance": spiral.TOP_VIA2_RESISTANCE, "overlap_capacitance": spiral.TOP_METAL_OVERLAP,
        "oxide_permittivity": spiral.OXIDE_PERMITTIVITY, "substrate_resistivity": spiral.SUBSTRATE_RESISTIVITY,
        "tm1_height": spiral.TOP_METAL1_HEIGHT, "tm2_height": spiral.TOP_METAL2_HEIGHT,
        "pi": math.pi, "epsilon0": spiral.EPSILON0, "silicon_permittivity": spiral.SILICON_PERMITTIVITY,
        "bar_constant": spiral.BAR_CONSTANT,
        "sheet_c1": spiral.SHEET_COEFFICIENTS[0], "sheet_c2": spiral.SHEET_COEFFICIENTS[1],
        "sheet_c3": spiral.SHEET_COEFFICIENTS[2], "sheet_c4": spiral.SHEET_COEFFICIENTS[3],
        "step": spiral.STEP_UM * 1e-6, "lead_start": (spiral.LEAD_START_UM + spiral.TURN_BOTTOM_UM) * 1e-6,
        "via_pitch": spiral.VIA_PITCH_UM, "via_allowance": spiral.VIA_ALLOWANCE_UM,
    }
    expected.update({f"distance_a{index + 1}": divisor for index, divisor in enumerate(spiral.DISTANCE_SERIES)})
    return expected


def test_library_constants_are_the_modules():
    expected = module_constants()
    found = library_constants()
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-12, abs=0), name


def test_skin_branch_meets_the_resistance_and_inductance_at_its_frequency():
    geometry = spiral.Geometry(5.0, 2.1, 58.68, 1)
    values = spiral.elements(geometry, F0)
    omega = 2 * math.pi * F0
    series = values.resistance + 1j * omega * values.inductance + 1 / (
        1 / values.skin_resistance + 1 / (1j * omega * values.skin_inductance))
    assert series.real == pytest.approx(spiral.resistance(geometry, F0), rel=1e-12)
    assert series.imag / omega == pytest.approx(spiral.inductance(geometry), rel=1e-12, abs=0)
    assert spiral.resistance(geometry, 1.0) == pytest.approx(values.resistance, rel=1e-4)


def test_quality_at_low_frequency_against_hand_value():
    geometry = spiral.Geometry(5.0, 2.1, 58.68, 1)
    values = spiral.elements(geometry, F0)
    frequency = 10e6
    hand = 2 * math.pi * frequency * (values.inductance + values.skin_inductance) / values.resistance
    assert spiral.quality(geometry, frequency, F0) == pytest.approx(hand, rel=1e-3)
    matrix = spiral.admittance(geometry, frequency, F0)
    assert matrix.shape == (2, 2) and matrix.dtype == complex
    assert matrix[0, 1] == matrix[1, 0] and matrix[0, 0] == matrix[1, 1]


def test_pick_grows_the_diameter_with_the_target_in_either_order():
    first = spiral.pick(141e-12, 5.0, 2.1, 1)
    second = spiral.pick(323e-12, 5.0, 2.1, 1)
    assert spiral.pick(141e-12, 5.0, 2.1, 1) == first
    assert first.diameter_um < second.diameter_um
    for picked, target in ((first, 141e-12), (second, 323e-12)):
        error = abs(spiral.inductance(picked) - target)
        for neighbour in (picked.diameter_um - 0.01, picked.diameter_um + 0.01):
            other = spiral.Geometry(5.0, 2.1, round(neighbour, 2), 1)
            assert error <= abs(spiral.inductance(other) - target)


def test_pick_takes_the_nearer_of_two_grid_steps():
    low = spiral.Geometry(5.0, 2.1, 60.0, 1)
    high = spiral.Geometry(5.0, 2.1, 60.01, 1)
    below, above = spiral.inductance(low), spiral.inductance(high)
    assert spiral.pick(below + 0.4 * (above - below), 5.0, 2.1, 1) == low
    assert spiral.pick(below + 0.6 * (above - below), 5.0, 2.1, 1) == high


def test_pick_just_inside_the_least_diameter_and_just_below_it():
    least = spiral.Geometry(5.0, 2.1, 50.59, 2)
    smallest = spiral.inductance(least)
    assert spiral.pick(smallest, 5.0, 2.1, 2) == least
    with pytest.raises(spiral.SpiralError, match="below the smallest inductor2 of width 5.0 um, space 2.1 um and 2 turns"):
        spiral.pick(smallest * (1 - 1e-9), 5.0, 2.1, 2)


def test_pick_at_the_largest_diameter_and_past_it():
    largest = spiral.Geometry(5.0, 2.1, spiral.LARGEST_DIAMETER_UM, 1)
    reach = spiral.inductance(largest)
    assert spiral.pick(reach, 5.0, 2.1, 1) == largest
    with pytest.raises(spiral.SpiralError, match="above the search's reach"):
        spiral.pick(reach * (1 + 1e-9), 5.0, 2.1, 1)


@pytest.mark.parametrize("target, width, space, turns, message", [
    (141e-12, "5", 2.1, 1, "width '5' is not a number"),
    (141e-12, None, 2.1, 1, "width None is not a number"),
    (141e-12, math.nan, 2.1, 1, "width nan is not finite"),
    (141e-12, math.inf, 2.1, 1, "width inf is not finite"),
    (141e-12, -5.0, 2.1, 1, "width -5.0 is not positive"),
    (141e-12, 0.0, 2.1, 1, "width 0.0 is not positive"),
    (141e-12, 5.0, 2.0, 1, "space 2.0 um is below the PCell's least 2.1 um"),
    (141e-12, 5.0, 2.1, 0, "turn count 0 is not positive"),
    (141e-12, 5.0, 2.1, -1, "turn count -1 is not positive"),
    (141e-12, 5.0, 2.1, 1.5, "turn count 1.5 is not an integer"),
    (141e-12, 5.0, 2.1, True, "turn count True is not an integer"),
    (math.nan, 5.0, 2.1, 1, "target inductance nan is not finite"),
    (-141e-12, 5.0, 2.1, 1, "target inductance -1.41e-10 is not positive"),
])
def test_garbled_pick_fails(target, width, space, turns, message):
    with pytest.raises(spiral.SpiralError, match=re.escape(message)):
        spiral.pick(target, width, space, turns)


@pytest.mark.parametrize("width, space, diameter, turns, message", [
    (1.99, 2.1, 60.0, 1, "width 1.99 um is below the PCell's least 2.0 um"),
    (5.0, 2.095, 60.0, 1, "space 2.095 um is below the PCell's least 2.1 um"),
    (5.004, 2.1, 60.0, 1, "width 5.004 um is off the PCell's 10 nm grid"),
    (5.0, 2.101, 60.0, 1, "space 2.101 um is off the PCell's 5 nm grid"),
    (5.0, 2.1, 60.005, 1, "diameter 60.005 um is off the PCell's 10 nm grid"),
    (5.0, 2.1, 50.58, 2, "diameter 50.58 um is below 50.585 um"),
    (5.0, 2.1, "60", 1, "diameter '60' is not a number"),
    (5.0, math.nan, 60.0, 1, "space nan is not finite"),
])
def test_garbled_geometry_fails(width, space, diameter, turns, message):
    with pytest.raises(spiral.SpiralError, match=re.escape(message)):
        spiral.Geometry(width, space, diameter, turns)


def test_garbled_frequency_fails():
    geometry = spiral.Geometry(5.0, 2.1, 58.68, 1)
    for frequency in (0.0, -24e9, math.nan, "24e9"):
        with pytest.raises(spiral.SpiralError, match="frequency"):
            spiral.quality(geometry, frequency, F0)
        with pytest.raises(spiral.SpiralError, match="skin frequency"):
            spiral.quality(geometry, F0, frequency)


def test_command_prints_the_model_of_a_picked_spiral(capsys):
    assert cli.main(["spiral", "--width-um", "5", "--space-um", "2.1", "--turns", "1", "--target-ph", "141",
                     "--f0-ghz", "24"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()[1:])
    assert float(printed["diameter_um"]) == pytest.approx(58.68)
    assert float(printed["inductance_ph"]) == pytest.approx(141.0, abs=0.05)
    geometry = spiral.Geometry(5.0, 2.1, 58.68, 1)
    assert float(printed["quality"]) == pytest.approx(spiral.quality(geometry, F0, F0), rel=1e-5)


def test_command_refuses_a_garbled_spiral(capsys):
    assert cli.main(["spiral", "--width-um", "5", "--space-um", "2.1", "--turns", "2", "--diameter-um", "50",
                     "--f0-ghz", "24"]) == 1
    assert "altbeam: diameter 50.0 um is below 50.585 um" in capsys.readouterr().err


# inductor3, the centre-tapped spiral

# The cases span w 3 to 8 um and d 40 to 150 um, and hold the three of the Q table and a wider space.
TAPPED_CASES = [(3.0, 2.1, 40.0), (5.0, 2.1, 60.0), (5.0, 2.1, 80.0), (5.0, 2.1, 100.0), (8.0, 2.1, 150.0),
                (5.0, 4.0, 120.0)]


@pytest.mark.parametrize("width_um, space_um, diameter_um", TAPPED_CASES)
def test_tapped_inductance_against_greenhouse_sum(width_um, space_um, diameter_um):
    geometry = spiral.Geometry(width_um, space_um, diameter_um, 2, "inductor3")
    drawn = draw(width_um, space_um, diameter_um, 2, "inductor3")
    differential, half_a, half_b = (
        greenhouse.inductance(greenhouse.filaments(current_path(drawn, width_um, ends), width_um))
        for ends in (("LA", "LB"), ("LA", "LC"), ("LB", "LC")))
    half = (half_a + half_b) / 2
    summed_coupling = differential / (2 * half) - 1
    model, model_half = spiral.inductance(geometry), spiral.half_inductance(geometry)
    print(f"inductor3 w {width_um} um, s {space_um} um, d {diameter_um} um: differential model {model * 1e12:.2f} pH, "
          f"Greenhouse {differential * 1e12:.2f} pH ({model / differential - 1:+.2%}); half model "
          f"{model_half * 1e12:.2f} pH, Greenhouse {half_a * 1e12:.2f} and {half_b * 1e12:.2f} pH "
          f"({model_half / half - 1:+.2%}); k model {spiral.coupling(geometry):.3f}, Greenhouse {summed_coupling:.3f}")
    assert 200e-12 < model < 1500e-12
    assert model == pytest.approx(2 * model_half * (1 + spiral.coupling(geometry)), rel=1e-12)
    assert model == pytest.approx(differential, rel=0.05)
    assert model_half == pytest.approx(half, rel=0.05)
    assert spiral.coupling(geometry) == pytest.approx(summed_coupling, abs=0.03)


def test_tapped_three_turns_leave_the_outer_turn_out_of_the_path():
    """The PCell joins the bottom of the outer turn to the centre tap and to both ends of the second turn, and
    at the top gives each half of the outer turn a crossing to a fourth turn that it does not draw. Each half of
    the outer turn therefore meets the rest of the spiral only within a width of its bottom, beside the centre
    tap, and the rest of it hangs there carrying no current."""
    width_um, space_um = 5.0, 2.1
    polygons, joins, pins = traces(draw(width_um, space_um, 80.0, 3, "inductor3"))
    neighbours = {index: set() for index in range(len(polygons))}
    for a, b in joins:
        neighbours[a].add(b)
        neighbours[b].add(a)

    def reached(start, left_out):
        seen, stack = {start}, [start]
        while stack:
            for other in neighbours[stack.pop()] - seen - left_out:
                seen.add(other)
                stack.append(other)
        return seen

    def reach(polygon):
        return max(abs(polygon.bbox().left), abs(polygon.bbox().right))

    farthest = max(reach(polygon) for _, polygon in polygons)
    outer = {index for index, (_, polygon) in enumerate(polygons) if reach(polygon) > farthest - 1e-6}
    assert len(outer) == 2
    pin_shapes = {index for index, _ in pins.values()}
    assert pin_shapes <= reached(pins["LA"][0], set())
    for half in outer:
        bottom = polygons[half][1].bbox().bottom
        at_bottom = [other for other in neighbours[half] if joins[tuple(sorted((half, other)))].top
                     <= bottom + width_um + 0.01]
        assert at_bottom
        for other in neighbours[half] - set(at_bottom):
            # a crossing to nowhere
            assert not reached(other, {half}) & pin_shapes
    with pytest.raises(spiral.SpiralError, match="odd turn count such as 3"):
        spiral.Geometry(width_um, space_um, 85.0, 3, "inductor3")


@pytest.mark.parametrize("width_um, space_um", [(2.0, 2.1), (5.0, 2.1)])
def test_tapped_least_diameter_is_what_the_pcell_draws_for_a_smaller_d(width_um, space_um):
    path = current_path(draw(width_um, space_um, 1.0, 2, "inductor3"), width_um)
    sides = [abs(start[0]) for start, end, _ in path[1:-1] if abs(start[0] - end[0]) < 1e-6]
    drawn = 2 * min(sides) - width_um
    assert drawn == pytest.approx(spiral.least_diameter(width_um, space_um, 2, model="inductor3"), abs=0.002)


def test_least_inductor3_of_the_pcell_default():
    # the kit's Dmin of inductor3
    assert spiral.least_diameter(2.0, 2.1, 2, model="inductor3") == pytest.approx(25.84)
    assert spiral.least_diameter(5.0, 2.1, 2, model="inductor3") == pytest.approx(50.585)


def tapped_ac_run(folder, geometry, library=spiral.TAPPED_LIBRARY, skin=F0, frequency=F0, turns=None):
    """The 3 by 3 admittance of LA, LC and LB from three instances, each driven at one pin."""
    pins = ("la", "lc", "lb")
    lines = []
    for column, driven in enumerate(pins):
        nodes = [f"{pin}{column}" for pin in pins]
        lines.append(f"X{column} {' '.join(nodes)} 0 inductor3 w={geometry.width_um:g}u s={geometry.space_um:g}u "
                     f"d={geometry.diameter_um:g}u nr_r={turns or geometry.turns}")
        for row, node in enumerate(nodes):
            lines.append(f"V{row}{column} {node} 0 dc 0 ac {1 if row == column else 0}")
    measures = []
    for row in range(3):
        for column in range(3):
            name = f"y{row}{column}"
            measures += [f"let {name} = -i(v{row}{column})", f"let {name}_real = real({name})",
                         f"let {name}_imag = imag({name})", f'echo "{name}_real = ${name}_real"'.replace("$", "$&"),
                         f'echo "{name}_imag = ${name}_imag"'.replace("$", "$&")]
    newline = "\n"
    deck = f"""* inductor3 against altbeam.spiral
.param inductor3_skin_frequency={skin}
.include {library}
{newline.join(lines)}
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
{newline.join(measures)}
.endc
.end
"""
    figures = spice.run(deck, folder, "inductor3_ac")
    names = [f"y{row}{column}_{part}" for row in range(3) for column in range(3) for part in ("real", "imag")]
    values = spice.need(figures, names, "inductor3_ac")
    return np.array([complex(values[index], values[index + 1]) for index in range(0, 18, 2)]).reshape(3, 3)


@pytest.mark.parametrize("case", [(3.0, 2.1, 40.0), (5.0, 2.1, 80.0), (8.0, 2.1, 150.0)])
def test_tapped_library_mirrors_the_module_in_ngspice(tmp_path, case):
    geometry = spiral.Geometry(*case, 2, "inductor3")
    simulated = tapped_ac_run(tmp_path, geometry)
    matrix = spiral.admittance(geometry, F0, F0)
    assert matrix.shape == (3, 3)
    for row in range(3):
        for column in range(3):
            assert abs(simulated[row, column] - matrix[row, column]) <= 0.01 * abs(matrix[row, column]), (row, column)


def test_tapped_library_takes_its_skin_frequency_from_the_bench(tmp_path):
    geometry = spiral.Geometry(5.0, 2.1, 80.0, 2, "inductor3")
    simulated = tapped_ac_run(tmp_path / "60", geometry, skin=60e9, frequency=60e9)
    matrix = spiral.admittance(geometry, 60e9, 60e9)
    assert np.all(np.abs(simulated - matrix) <= 0.01 * np.abs(matrix))
    fixed = spiral.admittance(geometry, 60e9, F0)
    assert abs(simulated[0, 0] - fixed[0, 0]) > 0.05 * abs(fixed[0, 0])


def test_tapped_library_without_the_skin_frequency_fails(tmp_path):
    geometry = spiral.Geometry(5.0, 2.1, 80.0, 2, "inductor3")
    with pytest.raises(spice.SpiceError):
        tapped_ac_run(tmp_path, geometry, skin="{no_such_parameter}")


def test_tapped_library_refuses_other_turn_counts(tmp_path):
    geometry = spiral.Geometry(5.0, 2.1, 80.0, 2, "inductor3")
    with pytest.raises(spice.SpiceError, match="Error on line"):
        tapped_ac_run(tmp_path, geometry, turns=4)
    assert "unknown parameter (inf)" in (tmp_path / "inductor3_ac.log").read_text()


def test_tapped_library_without_its_gap_term_breaks_the_mirror(tmp_path):
    text = spiral.TAPPED_LIBRARY.read_text()
    whole = ".param total_l={sheet_l + thickness_l + gap_l + 2*(bar - parallel)}"
    assert whole in text
    planted = tmp_path / "inductor3.lib"
    planted.write_text(text.replace(whole, ".param total_l={sheet_l + thickness_l + 2*(bar - parallel)}"))
    geometry = spiral.Geometry(5.0, 2.1, 80.0, 2, "inductor3")
    simulated = tapped_ac_run(tmp_path / "run", geometry, planted)
    matrix = spiral.admittance(geometry, F0, F0)
    assert abs(simulated[0, 2] - matrix[0, 2]) > 0.01 * abs(matrix[0, 2])


def test_tapped_library_constants_are_the_modules():
    expected = module_constants()
    found = library_constants(spiral.TAPPED_LIBRARY)
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-12, abs=0), name


def test_tapped_skin_branches_meet_the_half_and_the_differential_inductance_at_their_frequency():
    geometry = spiral.Geometry(5.0, 2.1, 80.0, 2, "inductor3")
    values = spiral.elements(geometry, F0)
    omega = 2 * math.pi * F0

    def skin(resistance, inductance):
        return 1 / (1 / resistance + 1 / (1j * omega * inductance))

    half = values.resistance + skin(values.skin_resistance, values.skin_inductance)
    tap = values.tap_resistance + skin(values.tap_skin_resistance, values.tap_skin_inductance)
    mutual = values.coupling * values.inductance
    # half and differential paths
    one = half + 1j * omega * values.inductance + tap
    both = 2 * (half + 1j * omega * (values.inductance + mutual))
    assert one.imag / omega == pytest.approx(spiral.half_inductance(geometry), rel=1e-12)
    assert both.imag / omega == pytest.approx(spiral.inductance(geometry), rel=1e-12)
    assert both.real == pytest.approx(spiral.resistance(geometry, F0), rel=1e-12)
    assert 0 < values.coupling < 1


def test_tapped_quality_at_low_frequency_against_hand_value():
    geometry = spiral.Geometry(5.0, 2.1, 80.0, 2, "inductor3")
    values = spiral.elements(geometry, F0)
    frequency = 10e6
    inductance = 2 * (values.inductance * (1 + values.coupling) + values.skin_inductance)
    hand = 2 * math.pi * frequency * inductance / (2 * values.resistance)
    assert spiral.quality(geometry, frequency, F0) == pytest.approx(hand, rel=1e-3)
    matrix = spiral.admittance(geometry, frequency, F0)
    assert matrix.shape == (3, 3) and matrix.dtype == complex
    assert np.allclose(matrix, matrix.T, rtol=1e-12) and matrix[0, 0] == pytest.approx(matrix[2, 2], rel=1e-12)


def test_tapped_pick_grows_the_diameter_with_the_target_in_either_order():
    first = spiral.pick(480e-12, 5.0, 2.1, 2, "inductor3")
    second = spiral.pick(870e-12, 5.0, 2.1, 2, "inductor3")
    assert spiral.pick(480e-12, 5.0, 2.1, 2, model="inductor3") == first
    assert first.model == second.model == "inductor3"
    assert first.diameter_um < second.diameter_um
    for picked, target in ((first, 480e-12), (second, 870e-12)):
        error = abs(spiral.inductance(picked) - target)
        for neighbour in (picked.diameter_um - 0.01, picked.diameter_um + 0.01):
            other = spiral.Geometry(5.0, 2.1, round(neighbour, 2), 2, "inductor3")
            assert error <= abs(spiral.inductance(other) - target)


def test_tapped_pick_just_inside_the_least_diameter_and_just_below_it():
    least = spiral.Geometry(5.0, 2.1, 50.59, 2, "inductor3")
    smallest = spiral.inductance(least)
    assert spiral.pick(smallest, 5.0, 2.1, 2, "inductor3") == least
    with pytest.raises(spiral.SpiralError, match=re.escape(
            f"below the smallest inductor3 of width 5.0 um, space 2.1 um and 2 turns, {smallest * 1e12:.2f} pH "
            f"at d = 50.59 um")):
        spiral.pick(smallest * (1 - 1e-9), 5.0, 2.1, 2, "inductor3")
    with pytest.raises(spiral.SpiralError,
                       match=re.escape("diameter 50.58 um is below 50.585 um, the least inductor3")):
        spiral.Geometry(5.0, 2.1, 50.58, 2, "inductor3")


@pytest.mark.parametrize("width, space, diameter, turns, model, message", [
    (5.0, 2.1, 80.0, 1, "inductor3", "turn count 1 is below the inductor3 PCell's least 2"),
    (5.0, 2.1, 90.0, 3, "inductor3", "odd turn count such as 3"),
    (5.0, 2.1, 90.0, 4, "inductor3", "the inductor3 model holds 2 turns only, not 4"),
    (5.0, 2.1, 80.0, 2, "inductor4", "model 'inductor4' is not one of inductor2, inductor3"),
    (5.0, 2.1, 80.0, 2, None, "model None is not one of inductor2, inductor3"),
    (5.0, 2.1, 80.0, 2.0, "inductor3", "turn count 2.0 is not an integer"),
    (5.0, 2.1, "80", 2, "inductor3", "diameter '80' is not a number"),
    (5.0, 2.1, 80.005, 2, "inductor3", "diameter 80.005 um is off the PCell's 10 nm grid"),
])
def test_garbled_tapped_geometry_fails(width, space, diameter, turns, model, message):
    with pytest.raises(spiral.SpiralError, match=re.escape(message)):
        spiral.Geometry(width, space, diameter, turns, model)


@pytest.mark.parametrize("arguments, message", [
    ((600e-12, 5.0, 2.1, 1, "inductor3"), "turn count 1 is below the inductor3 PCell's least 2"),
    ((600e-12, 5.0, 2.1, 3, "inductor3"), "odd turn count such as 3"),
    ((600e-12, 5.0, 2.1, 2, "Inductor3"), "model 'Inductor3' is not one of inductor2, inductor3"),
    ((math.inf, 5.0, 2.1, 2, "inductor3"), "target inductance inf is not finite"),
    ((600e-12, 5.0, 0.0, 2, "inductor3"), "space 0.0 is not positive"),
    ((100e-9, 5.0, 2.1, 2, "inductor3"), "above the search's reach"),
])
def test_garbled_tapped_pick_fails(arguments, message):
    with pytest.raises(spiral.SpiralError, match=re.escape(message)):
        spiral.pick(*arguments)


def test_tapped_figures_refuse_an_inductor2():
    geometry = spiral.Geometry(5.0, 2.1, 58.68, 1)
    for figure in (spiral.half_inductance, spiral.coupling, spiral.common_inductance):
        with pytest.raises(spiral.SpiralError, match="is an inductor3 figure"):
            figure(geometry)
    with pytest.raises(spiral.SpiralError, match="turn count 1 is below the inductor3 PCell's least 2"):
        spiral.least_diameter(5.0, 2.1, 1, model="inductor3")


def test_command_prints_the_model_of_a_picked_tapped_spiral(capsys):
    assert cli.main(["spiral", "--model", "inductor3", "--width-um", "5", "--space-um", "2.1", "--turns", "2",
                     "--target-ph", "667.6", "--f0-ghz", "24"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "inductor3 at 24 GHz, skin branch at 24 GHz"
    printed = dict(line.split(" = ") for line in lines[1:])
    geometry = spiral.Geometry(5.0, 2.1, float(printed["diameter_um"]), 2, "inductor3")
    assert float(printed["diameter_um"]) == pytest.approx(80.0, abs=0.05)
    assert float(printed["inductance_ph"]) == pytest.approx(667.6, abs=0.1)
    assert float(printed["half_inductance_ph"]) == pytest.approx(spiral.half_inductance(geometry) * 1e12, rel=1e-5)
    assert float(printed["coupling"]) == pytest.approx(spiral.coupling(geometry), rel=1e-5)
    assert float(printed["quality"]) == pytest.approx(spiral.quality(geometry, F0, F0), rel=1e-5)


def test_command_refuses_a_garbled_tapped_spiral(capsys):
    assert cli.main(["spiral", "--model", "inductor3", "--width-um", "5", "--space-um", "2.1", "--turns", "3",
                     "--diameter-um", "90", "--f0-ghz", "24"]) == 1
    assert "altbeam: the inductor3 PCell joins both ends of the outer turn" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cli.main(["spiral", "--model", "inductor4", "--width-um", "5", "--space-um", "2.1", "--turns", "2",
                  "--diameter-um", "90", "--f0-ghz", "24"])
