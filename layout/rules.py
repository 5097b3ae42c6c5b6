#!/usr/bin/env python3
"""Own check of latch-up tie distance and wide-metal spacing."""

# The rules follow the kit's document "SG13G2 Layout Rules" (Rev. 0.4), with
# LU.b in section 7.2.2, M1.e and M1.f in 5.16, Mn.e and Mn.f in 5.17, TM2.bR in
# 5.25 and the derived layers in 4.2. N+ active, substrate tie and the wide-line
# filter are derived as in the kit's KLayout DRC deck.

import os
import sys

# Keep numpy on one core, because OpenBLAS starts a thread per core on import
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import klayout.db as db
import numpy

from gds_cell import read_cell

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

LU_B_LIMIT = 20.0
TOLERANCE = 0.001

# Rule, layer, width exceeded, parallel run exceeded, minimum space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class Unchecked(Exception):
    pass


def show(name, value):
    print(f"{name} = {value}", flush=True)


def key(rule):
    return rule.lower().replace(".", "_")


def load(path, cell_name):
    layout, cell = read_cell(path, cell_name, Unchecked)
    cell.flatten(True)
    if cell.bbox().empty():
        raise Unchecked(f"cell {cell.name} in {path} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def um(value, dbu):
    return f"{value * dbu:.3f}"


def place(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


# Latch-up tie distance (LU.b)

def segments(polygons, dbu):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
            for polygon in polygons.each() for edge in polygon.each_edge()]
    return numpy.array(rows, float).reshape(-1, 4) * dbu


def distances(points, lines):
    start = lines[:, :2]
    span = lines[:, 2:] - start
    length = numpy.maximum((span ** 2).sum(1), 1e-12)
    result = numpy.empty(len(points))
    chunk = max(1, 2_000_000 // len(lines))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :]
        along = numpy.clip(((block - start) * span).sum(2) / length, 0.0, 1.0)
        nearest = start + along[..., None] * span
        result[first:first + chunk] = numpy.sqrt(((block - nearest) ** 2).sum(2)).min(1)
    return result


def trapezoids(areas, dbu):
    # Rows hold y bottom, y top, x bottom left, x bottom right, x top left, x top right
    rows, owners = [], []
    for number, polygon in enumerate(areas.each()):
        for piece in polygon.decompose_trapezoids():
            points = [(point.x, point.y) for point in piece.each_point()]
            bottom = min(y for _, y in points)
            top = max(y for _, y in points)
            low = [x for x, y in points if y == bottom]
            high = [x for x, y in points if y == top]
            rows.append((bottom, top, min(low), max(low), min(high), max(high)))
            owners.append(number)
    return numpy.array(rows, float).reshape(-1, 6) * dbu, numpy.array(owners, int)


def corners(pieces):
    bottom, top, bottom_left, bottom_right, top_left, top_right = pieces.T
    return numpy.stack([
        numpy.stack([bottom_left, bottom], 1), numpy.stack([bottom_right, bottom], 1),
        numpy.stack([top_right, top], 1), numpy.stack([top_left, top], 1)], 1)


def quarter(pieces):
    bottom, top, bottom_left, bottom_right, top_left, top_right = pieces.T
    middle = (bottom + top) / 2
    middle_left = (bottom_left + top_left) / 2
    middle_right = (bottom_right + top_right) / 2
    halves = [(bottom, middle, bottom_left, bottom_right, middle_left, middle_right),
              (middle, top, middle_left, middle_right, top_left, top_right)]
    quarters = []
    for low, high, low_left, low_right, high_left, high_right in halves:
        low_middle = (low_left + low_right) / 2
        high_middle = (high_left + high_right) / 2
        quarters.append(numpy.stack([low, high, low_left, low_middle, high_left, high_middle], 1))
        quarters.append(numpy.stack([low, high, low_middle, low_right, high_middle, high_right], 1))
    return numpy.concatenate(quarters)


def farthest_points(areas, ties, dbu, limit):
    """Largest distance to the ties over each area, and the point where it occurs.

    The figure is exact for the worst area and for every area over the limit, and
    a lower bound below the limit for the others.
    """
    lines = segments(ties, dbu)
    pieces, owners = trapezoids(areas, dbu)
    count = areas.count()
    worst = numpy.full(count, -1.0)
    where = numpy.zeros((count, 2))
    if len(lines) == 0:
        return numpy.full(count, numpy.inf), where

    # Split pieces until none can change the result by more than the tolerance.
    # A piece's bound is its centre's distance plus its radius, since distance
    # changes no faster than position.
    while len(pieces):
        points = corners(pieces)
        centres = points.mean(1)
        candidates = numpy.concatenate([centres[:, None, :], points], 1)
        values = distances(candidates.reshape(-1, 2), lines).reshape(-1, 5)
        best = values.argmax(1)
        lower = values[numpy.arange(len(values)), best]
        numpy.maximum.at(worst, owners, lower)
        winners = numpy.flatnonzero(lower >= worst[owners])
        where[owners[winners]] = candidates[winners, best[winners]]

        radius = numpy.sqrt(((points - centres[:, None, :]) ** 2).sum(2)).max(1)
        upper = values[:, 0] + radius
        open_pieces = (upper > worst.max() + TOLERANCE) | (
            (upper > limit) & (upper > worst[owners] + TOLERANCE))
        pieces = quarter(pieces[open_pieces])
        owners = numpy.tile(owners[open_pieces], 4)
    return worst, where


def check_latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    wells = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    pplus = activ & region(layout, cell, PSD)
    nplus = activ - (region(layout, cell, PSD) + region(layout, cell, NSD_BLOCK))
    ties = pplus - wells
    areas = nplus - wells

    show("lu_b_nplus_areas", areas.count())
    show("lu_b_tie_areas", ties.count())
    show("lu_b_limit_um", f"{LU_B_LIMIT:.3f}")
    if areas.is_empty():
        show("lu_b_worst_um", "none (no N+ active outside an n-well)")
        return True
    if ties.is_empty():
        show("lu_b_worst_um", "inf (no substrate tie)")
        print(f"LU.b violated: {areas.count()} N+ areas within "
              f"{areas.bbox().to_dtype(dbu)} and no substrate tie")
        return False

    worst, where = farthest_points(areas, ties, dbu, LU_B_LIMIT)
    index = int(worst.argmax())
    show("lu_b_worst_um", f"{worst[index]:.3f}")
    show("lu_b_worst_at_um", place(where[index]))

    broken = set(numpy.flatnonzero(worst > LU_B_LIMIT))
    for number, polygon in enumerate(areas.each()):
        if number in broken:
            box = polygon.bbox().to_dtype(dbu)
            print(f"LU.b violated: Activ N+ area {box} has its farthest point "
                  f"{place(where[number])} at {worst[number]:.3f} um from a substrate tie")
    show("lu_b_violations", len(broken))
    return len(broken) == 0


# Wide-metal spacing
#
# The kit's deck measures these rules as the separation between the metal and its own wide
# part. Each edge of the wide part lies on an edge of the metal, and the separation check
# counts such a coincident edge as a shield, so two wide lines facing each other are not
# reported. Here every pair of facing metal edges closer than the limit comes from the space
# check of the metal alone, where only metal shields, and a pair counts when the part of one
# of its edges that runs along a wide line projects onto the other edge over more than the
# parallel-run limit.

def along_lines(edges):
    """Index edges by the line they lie on: Manhattan ones by axis and offset, others in a list."""
    lines, slanted = {}, []
    for edge in edges.each():
        if edge.p1.y == edge.p2.y:
            lines.setdefault(("h", edge.p1.y), []).append(sorted((edge.p1.x, edge.p2.x)))
        elif edge.p1.x == edge.p2.x:
            lines.setdefault(("v", edge.p1.x), []).append(sorted((edge.p1.y, edge.p2.y)))
        else:
            slanted.append(edge)
    return lines, slanted


def shared_parts(edge, index):
    """Parts of edge that lie on an indexed edge, as (x1, y1, x2, y2) in database units."""
    lines, slanted = index
    parts = []
    if edge.p1.y == edge.p2.y:
        low, high = sorted((edge.p1.x, edge.p2.x))
        for start, end in lines.get(("h", edge.p1.y), []):
            if min(high, end) > max(low, start):
                parts.append((max(low, start), edge.p1.y, min(high, end), edge.p1.y))
    elif edge.p1.x == edge.p2.x:
        low, high = sorted((edge.p1.y, edge.p2.y))
        for start, end in lines.get(("v", edge.p1.x), []):
            if min(high, end) > max(low, start):
                parts.append((edge.p1.x, max(low, start), edge.p1.x, min(high, end)))
    else:
        for other in slanted:
            if edge.side_of(other.p1) == 0 and edge.side_of(other.p2) == 0:
                parts.extend((part.p1.x, part.p1.y, part.p2.x, part.p2.y)
                             for part in (db.Edges([edge]) & db.Edges([other])).each())
    return parts


def projection(segment, target):
    """Length of the projection of one segment onto another, both as (x1, y1, x2, y2)."""
    x1, y1, x2, y2 = target
    length = numpy.hypot(x2 - x1, y2 - y1)
    if length == 0:
        return 0.0
    ux, uy = (x2 - x1) / length, (y2 - y1) / length
    ends = [(px - x1) * ux + (py - y1) * uy for px, py in (segment[:2], segment[2:])]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def coordinates(edge):
    return (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)


def beside_wide_line(pair, index, run):
    """Whether a wide line's part of one edge and the other edge run parallel over more than run."""
    for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in shared_parts(near, index):
            if max(projection(part, coordinates(far)), projection(coordinates(far), part)) > run:
                return True
    return False


def check_spacing(layout, cell, rule):
    name, layer_name, layer, width, run, space = rule
    dbu = layout.dbu
    prefix = key(name)
    metal = region(layout, cell, layer).merged()
    source = metal - region(layout, cell, IND) if name.startswith("TM2") else metal

    # Keep only parts wider than the limit, as the kit's deck does
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    show(f"{prefix}_wide_lines", wide.count())
    if wide.is_empty():
        show(f"{prefix}_violations", 0)
        show(f"{prefix}_smallest_space_um", f"none (no {layer_name} line wider than {width} um)")
        return True
    index = along_lines(wide.edges())
    limit = round(run / dbu)

    # Search twice the limit to report the nearest neighbour
    def pairs(distance):
        found = metal.space_check(
            round(distance / dbu), False, db.Region.Euclidian, None, limit + 1, None)
        return [pair for pair in found.each() if beside_wide_line(pair, index, limit)]

    violations = pairs(space)
    nearby = [pair.distance() for pair in pairs(2 * space)]
    show(f"{prefix}_violations", len(violations))
    if nearby:
        show(f"{prefix}_smallest_space_um", um(min(nearby), dbu))
    else:
        show(f"{prefix}_smallest_space_um", f"none within {2 * space:.3f} um")
    for pair in violations:
        centre = pair.bbox().to_dtype(dbu).center()
        print(f"{name} violated: {layer_name} space {um(pair.distance(), dbu)} um "
              f"< {space} um beside a line wider than {width} um "
              f"at {place((centre.x, centre.y))}")
    return not violations


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py LAYOUT.gds [CELL]")
        return 2
    try:
        layout, cell = load(arguments[0], arguments[1] if len(arguments) == 2 else None)
    except Unchecked as error:
        print(f"unchecked: {error}")
        return 2
    show("cell", cell.name)

    # Check every rule and count the failures
    try:
        print("checking LU.b", flush=True)
        results = {"LU.b": check_latchup(layout, cell)}
        for rule in SPACING_RULES:
            print(f"checking {rule[0]}", flush=True)
            results[rule[0]] = check_spacing(layout, cell, rule)
    except Exception as error:
        print(f"unchecked: the check stopped: {error!r}")
        return 2

    failed = [name for name, held in results.items() if not held]
    show("rules_checked", len(results))
    show("rules_failed", len(failed))
    if failed:
        print(f"summary: FAIL, {len(failed)} of {len(results)} rules broken ({' '.join(failed)})")
        return 1
    print(f"summary: PASS, all {len(results)} rules hold")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
