#!/usr/bin/env python3
"""Measures two of the kit's rules on a drawn cell: latch-up tie distance (LU.b) and the
space beside wide metal lines. Prints each figure against its rule; exits 1 on a miss."""
import argparse
import sys

import klayout.db as db
import numpy

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)

# LU.b: N+ active outside the n-well lies within this distance of a substrate tie
TIE_DISTANCE_UM = 20.0

# space beside a wide line: (layer, width above, run above, space), widest case last
WIDE_RULES = {
    "Metal1": ((8, 0), [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    "Metal2": ((10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    "Metal3": ((30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    "Metal4": ((50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    "Metal5": ((67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    "TopMetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}

# spaces are searched up to this far beside each wide line
SEARCH_UM = 2.0


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def sample_points(polygons, pitch):
    """Grid points inside the polygons, plus every vertex, in um."""
    points = []
    for polygon in polygons.each():
        box = polygon.bbox()
        xs = numpy.arange(box.left, box.right + 1, pitch)
        ys = numpy.arange(box.bottom, box.top + 1, pitch)
        for x in xs:
            for y in ys:
                if polygon.inside(db.Point(int(x), int(y))):
                    points.append((x, y))
        points += [(point.x, point.y) for point in polygon.each_point_hull()]
    return numpy.array(points, dtype=float)


def segments(polygons):
    found = []
    for polygon in polygons.each():
        for edge in polygon.each_edge():
            found.append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return numpy.array(found, dtype=float)


def farthest_from(points, targets, target_segments):
    """Largest distance from any point to the nearest target polygon (0 inside one), in dbu."""
    if len(points) == 0:
        return 0.0
    if len(target_segments) == 0:
        return float("inf")
    start, end = target_segments[:, :2], target_segments[:, 2:]
    span = end - start
    length = numpy.maximum((span ** 2).sum(axis=1), 1e-12)
    worst = 0.0
    for x, y in points:
        if targets.interacting(db.Region(db.Box(int(x), int(y), int(x) + 1, int(y) + 1))).count():
            continue
        offset = numpy.array([x, y]) - start
        along = numpy.clip((offset * span).sum(axis=1) / length, 0.0, 1.0)
        nearest = start + span * along[:, None]
        worst = max(worst, numpy.sqrt(((nearest - numpy.array([x, y])) ** 2).sum(axis=1)).min())
    return worst


def tie_distance_um(layout, cell):
    activ = region(layout, cell, ACTIV)
    well = region(layout, cell, NWELL)
    implant = region(layout, cell, PSD)
    nplus = activ - implant - well
    ties = (activ & implant - well).interacting(region(layout, cell, CONT))
    if nplus.is_empty():
        return None
    dbu = layout.dbu
    points = sample_points(nplus, max(1, int(round(0.05 / dbu))))
    return farthest_from(points, ties, segments(ties)) * dbu


def on_wide_part(metal, edge, width):
    """True where the metal reaches more than width inward from this edge."""
    dx, dy = edge.dx(), edge.dy()
    length = (dx * dx + dy * dy) ** 0.5
    if length == 0:
        return False
    nx, ny = dy / length, -dx / length
    depth = width + 1
    trim = min(1.0, length / 4)
    ux, uy = dx / length * trim, dy / length * trim
    corners = [
        (edge.p1.x + ux, edge.p1.y + uy),
        (edge.p2.x - ux, edge.p2.y - uy),
        (edge.p2.x - ux + nx * depth, edge.p2.y - uy + ny * depth),
        (edge.p1.x + ux + nx * depth, edge.p1.y + uy + ny * depth),
    ]
    strip = db.Region(db.Polygon([db.Point(int(round(x)), int(round(y))) for x, y in corners]))
    return (strip - metal).is_empty()


def wide_spaces_um(layout, cell, layer, rules):
    """For each (width, run, space) rule: the smallest space found beside a line wider than
    width over a run longer than run, in um, or None where no such pair lies within the search."""
    metal = region(layout, cell, layer)
    dbu = layout.dbu
    results = []
    for width, run, space in rules:
        pairs = metal.space_check(int(round(SEARCH_UM / dbu)), False, db.Region.Projection, None,
                                  int(round(run / dbu)) + 1, None)
        smallest = None
        for pair in pairs.each():
            if on_wide_part(metal, pair.first, width / dbu) or on_wide_part(metal, pair.second, width / dbu):
                distance = pair.distance() * dbu
                smallest = distance if smallest is None else min(smallest, distance)
        results.append((width, run, space, smallest))
    return results


def check(path):
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    misses = 0
    distance = tie_distance_um(layout, cell)
    if distance is None:
        print(f"{cell.name}: LU.b no N+ active outside the n-well")
    else:
        met = distance <= TIE_DISTANCE_UM
        misses += not met
        print(f"{cell.name}: LU.b farthest N+ from a substrate tie {distance:.3f} um (at most {TIE_DISTANCE_UM}) {'met' if met else 'MISSED'}")
    for name, (layer, rules) in WIDE_RULES.items():
        for width, run, space, smallest in wide_spaces_um(layout, cell, layer, rules):
            if smallest is None:
                print(f"{cell.name}: {name} no line wider than {width} um with a neighbour within {SEARCH_UM} um over {run} um")
                continue
            met = smallest >= space - 1e-9
            misses += not met
            print(f"{cell.name}: {name} smallest space beside a line wider than {width} um over {run} um: {smallest:.3f} um (at least {space}) {'met' if met else 'MISSED'}")
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()
    misses = 0
    for path in arguments.gds:
        try:
            misses += check(path)
        except RuntimeError as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 1
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
