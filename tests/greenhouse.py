import heapq
import math

import numpy as np

from altbeam import spiral

# gds layer: name, thickness and height of the bottom in metres
METALS = {
    134: ("TopMetal2", spiral.TOP_METAL2_THICKNESS, spiral.TOP_METAL2_HEIGHT),
    126: ("TopMetal1", spiral.TOP_METAL1_THICKNESS, spiral.TOP_METAL1_HEIGHT),
}
TOLERANCE_UM = 0.002
GAUSS_POINTS = 8


class GreenhouseError(Exception):
    pass


def centreline(points, width):
    """Centre points of a trace polygon of one width: the midpoints of the vertex pairs between its two end edges."""
    count = len(points)
    if count < 4 or count % 2:
        raise GreenhouseError(f"a polygon of {count} points is no trace")
    points = np.asarray(points, dtype=float)
    lengths = [np.linalg.norm(points[(index + 1) % count] - points[index]) for index in range(count)]
    for first in range(count // 2):
        last = first + count // 2
        if abs(lengths[first] - width) > TOLERANCE_UM or abs(lengths[last] - width) > TOLERANCE_UM:
            continue
        one = [points[(first + 1 + step) % count] for step in range(count // 2)]
        other = [points[(first - step) % count] for step in range(count // 2)]
        if all(np.linalg.norm(a - b) >= width - TOLERANCE_UM for a, b in zip(one, other)):
            return [(a + b) / 2 for a, b in zip(one, other)]
    raise GreenhouseError(f"no two end edges {width} um long split the polygon {points.tolist()}")


def _meeting(line, other):
    """Where two centrelines meet: a crossing or touching point, or the middle of a collinear overlap."""
    found = []
    for p, q in zip(line, line[1:]):
        for a, b in zip(other, other[1:]):
            r, t = q - p, b - a
            denominator = r[0] * t[1] - r[1] * t[0]
            offset = a - p
            if abs(denominator) > 1e-12:
                along = (offset[0] * t[1] - offset[1] * t[0]) / denominator
                across = (offset[0] * r[1] - offset[1] * r[0]) / denominator
                slack = TOLERANCE_UM / min(np.linalg.norm(r), np.linalg.norm(t))
                if -slack <= along <= 1 + slack and -slack <= across <= 1 + slack:
                    found.append(p + along * r)
            elif abs(offset[0] * r[1] - offset[1] * r[0]) / np.linalg.norm(r) < TOLERANCE_UM:
                unit = r / np.linalg.norm(r)
                span = sorted([np.dot(a - p, unit), np.dot(b - p, unit)])
                start, end = max(0.0, span[0]), min(np.linalg.norm(r), span[1])
                if end >= start - TOLERANCE_UM:
                    found.append(p + unit * (start + end) / 2)
    distinct = []
    for point in found:
        if all(np.linalg.norm(point - other_point) > TOLERANCE_UM for other_point in distinct):
            distinct.append(point)
    if len(distinct) != 1:
        raise GreenhouseError(f"two joined centrelines meet at {len(distinct)} points")
    return distinct[0]


def _reached(line, other, reach):
    """line with one end carried straight on, by at most reach, onto the centreline of other, where a trace
    ends against the side of a wider junction such as a T; None where no end reaches."""
    for index, outward in ((0, line[0] - line[1]), (-1, line[-1] - line[-2])):
        unit = outward / np.linalg.norm(outward)
        tip = line[index]
        for a, b in zip(other, other[1:]):
            t = b - a
            denominator = unit[0] * t[1] - unit[1] * t[0]
            if abs(denominator) < 1e-12:
                continue
            offset = a - tip
            ahead = (offset[0] * t[1] - offset[1] * t[0]) / denominator
            across = (offset[0] * unit[1] - offset[1] * unit[0]) / denominator
            if TOLERANCE_UM < ahead <= reach + TOLERANCE_UM and 0 <= across <= 1:
                carried = [np.array(point) for point in line]
                carried[index] = tip + unit * ahead
                return carried
    return None


def current_path(pieces, joins, start, end, reach=0.0):
    """Segments (start, end, layer) that carry the current, in order from start to end.

    pieces are (layer, centre points), joins pairs of piece indexes that touch, start and end the
    (piece, point) of the two pins. Stubs past a junction carry no current and drop out. Where two joined
    centrelines do not meet, an end of one is carried on by at most reach, in um, onto the other: a trace
    that ends against the side of another, as the centre tap meets the outer turn, reaches half a width."""
    pieces = [(layer, [np.asarray(point, dtype=float) for point in line]) for layer, line in pieces]
    for first, second in joins:
        try:
            _meeting(pieces[first][1], pieces[second][1])
            continue
        except GreenhouseError:
            if reach <= 0:
                raise
        for one, other in ((first, second), (second, first)):
            carried = _reached(pieces[one][1], pieces[other][1], reach)
            if carried is not None:
                pieces[one] = (pieces[one][0], carried)
                break
        else:
            raise GreenhouseError(f"joined centrelines {first} and {second} neither meet nor reach within {reach} um")
    breaks = {index: [(0.0, ("vertex", index, 0))] for index in range(len(pieces))}
    points = {}
    for index, (_, line) in enumerate(pieces):
        travelled = 0.0
        for step in range(len(line)):
            if step:
                travelled += np.linalg.norm(line[step] - line[step - 1])
            breaks[index].append((travelled, ("vertex", index, step)))
            points[("vertex", index, step)] = line[step]
    for first, second in joins:
        point = _meeting(pieces[first][1], pieces[second][1])
        node = ("join", first, second)
        points[node] = point
        for index in (first, second):
            breaks[index].append((_position(pieces[index][1], point), node))

    edges = {}
    for index, marks in breaks.items():
        layer = pieces[index][0]
        marks = sorted(set(marks), key=lambda mark: mark[0])
        for (here, a), (there, b) in zip(marks, marks[1:]):
            if a != b:
                edges.setdefault(a, []).append((there - here, b, layer))
                edges.setdefault(b, []).append((there - here, a, layer))

    source, target = (_nearest_end(pieces, *pin) for pin in (start, end))
    distance, previous = {source: 0.0}, {}
    queue = [(0.0, 0, source)]
    counter = 1
    while queue:
        travelled, _, node = heapq.heappop(queue)
        if node == target:
            break
        if travelled > distance[node]:
            continue
        for length, neighbour, layer in edges.get(node, []):
            if travelled + length < distance.get(neighbour, math.inf):
                distance[neighbour] = travelled + length
                previous[neighbour] = (node, layer)
                heapq.heappush(queue, (travelled + length, counter, neighbour))
                counter += 1
    if target not in previous:
        raise GreenhouseError("no path joins the two pins")

    segments = []
    node = target
    while node != source:
        before, layer = previous[node]
        segments.append((points[before], points[node], layer))
        node = before
    return _merged(segments[::-1])


def _position(line, point):
    travelled = 0.0
    for p, q in zip(line, line[1:]):
        length = np.linalg.norm(q - p)
        along = np.dot(point - p, q - p) / length
        if -TOLERANCE_UM <= along <= length + TOLERANCE_UM and \
                np.linalg.norm(p + (q - p) * along / length - point) < TOLERANCE_UM:
            return travelled + along
        travelled += length
    raise GreenhouseError(f"{point} is off its centreline")


def _nearest_end(pieces, index, point):
    line = pieces[index][1]
    step = 0 if np.linalg.norm(line[0] - point) <= np.linalg.norm(line[-1] - point) else len(line) - 1
    return ("vertex", index, step)


def _merged(segments):
    merged = []
    for start, end, layer in segments:
        if np.linalg.norm(end - start) < TOLERANCE_UM:
            continue
        if merged:
            last_start, last_end, last_layer = merged[-1]
            one, two = last_end - last_start, end - start
            sine = (one[0] * two[1] - one[1] * two[0]) / (np.linalg.norm(one) * np.linalg.norm(two))
            if last_layer == layer and abs(sine) < 1e-9 and np.dot(one, two) > 0:
                merged[-1] = (last_start, end, layer)
                continue
        merged.append((start, end, layer))
    return merged


def filaments(segments, width_um):
    """Segments in um on gds layers to filaments in metres at the middle of each metal's thickness."""
    bars = []
    for start, end, layer in segments:
        _, thickness, height = METALS[layer]
        z = height + thickness / 2
        bars.append((np.array([*start * 1e-6, z]), np.array([*end * 1e-6, z]), width_um * 1e-6, thickness, layer))
    return bars


def self_inductance(bar):
    start, end, width, thickness, _ = bar
    length = np.linalg.norm(end - start)
    return spiral.MU0 / (2 * math.pi) * length * (math.log(2 * length / (width + thickness))
                                                   + spiral.BAR_CONSTANT + (width + thickness) / (3 * length))


def _parallel_integral(length, low, high, distance):
    """Integral of 1/r over x in (0, length) and y in (low, high) for parallel lines a distance apart."""
    def antiderivative(u):
        if distance == 0:
            return abs(u) * math.log(abs(u)) if u else 0.0
        return u * math.asinh(u / distance) - math.sqrt(u * u + distance * distance)
    return (antiderivative(length - low) - antiderivative(length - high)
            - antiderivative(-low) + antiderivative(-high))


def meeting_integral(first, second, far):
    """Grover's closed form of the integral of 1/r over two filaments from a common point, far apart at their ends."""
    return 2 * (first * math.atanh(second / (first + far)) + second * math.atanh(first / (second + far)))


def neumann_integral(a, b, c, d):
    """Integral of 1/r over the segments a-b and c-d by Gauss-Legendre quadrature, in pieces no longer than
    their least distance."""
    gap = _segment_distance(a, b, c, d)
    nodes, weights = np.polynomial.legendre.leggauss(GAUSS_POINTS)

    def samples(p, q):
        length = np.linalg.norm(q - p)
        parts = max(1, math.ceil(length / max(gap, 1e-9)))
        edges = np.linspace(0, 1, parts + 1)
        where = (edges[:-1, None] + (edges[1:, None] - edges[:-1, None]) * (nodes[None, :] + 1) / 2).ravel()
        weight = np.tile(weights / 2, parts) / parts * length
        return p + (q - p) * where[:, None], weight

    one, one_weight = samples(a, b)
    two, two_weight = samples(c, d)
    distance = np.linalg.norm(one[:, None, :] - two[None, :, :], axis=2)
    return float(one_weight @ (1 / distance) @ two_weight)


def _segment_distance(a, b, c, d):
    best = math.inf
    for t in np.linspace(0, 1, 65):
        point = a + (b - a) * t
        along = np.clip(np.dot(point - c, d - c) / np.dot(d - c, d - c), 0, 1)
        best = min(best, np.linalg.norm(c + (d - c) * along - point))
    return best


def mean_distance(distance, width):
    """Greenhouse's geometric mean distance of two equal bars side by side."""
    ratio = (width / distance) ** 2
    return distance * math.exp(-sum(ratio ** (power + 1) / divisor
                                    for power, divisor in enumerate(spiral.DISTANCE_SERIES)))


def mutual_inductance(one, two):
    """Signed partial mutual inductance of two filaments carrying current from start to end."""
    a, b, width, _, layer = one
    c, d, other_width, _, other_layer = two
    first, second = b - a, d - c
    length, other_length = np.linalg.norm(first), np.linalg.norm(second)
    unit, other_unit = first / length, second / other_length
    cosine = float(np.dot(unit, other_unit))
    if abs(cosine) < 1e-9:
        return 0.0
    scale = spiral.MU0 / (4 * math.pi)
    if np.linalg.norm(np.cross(unit, other_unit)) < 1e-9:
        offset = c - a
        across = offset - np.dot(offset, unit) * unit
        distance = float(np.linalg.norm(across))
        if layer == other_layer and width == other_width and distance > width:
            distance = mean_distance(distance, width)
        elif distance < 1e-12:
            distance = 0.0
        ends = sorted([float(np.dot(c - a, unit)), float(np.dot(d - a, unit))])
        return scale * cosine * _parallel_integral(length, ends[0], ends[1], distance)
    for here, there in ((a, c), (a, d), (b, c), (b, d)):
        if np.linalg.norm(here - there) < TOLERANCE_UM * 1e-6:
            far = np.linalg.norm((a + b - here) - (c + d - there))
            return scale * cosine * meeting_integral(length, other_length, far)
    return scale * cosine * neumann_integral(a, b, c, d)


def inductance(bars):
    """Greenhouse's sum: every self term and every mutual term, twice for each pair."""
    total = sum(self_inductance(bar) for bar in bars)
    for index, bar in enumerate(bars):
        for other in bars[index + 1:]:
            total += 2 * mutual_inductance(bar, other)
    return total
