#!/usr/bin/env python3
"""LU.b: how far each part of N+ Activ outside an n-well lies from the nearest substrate tie.

Each piece of N+ Activ is cut into rectangles, and a branch-and-bound search over them finds
the point farthest from every tie edge. The distance to one edge is convex, so its largest value
on a rectangle is at a corner, which bounds every point inside; rectangles that cannot beat the
best point so far are dropped, the others are halved. Run as: $PYTHON_EXE rules/lu_b.py GDS TOPCELL
"""

import heapq
import math
import sys

from layout_input import ACTIV, NWELL, PSD, PASS, VIOLATION, cannot_judge, open_top, run

# LU.b: Max. space from any portion of N+Activ inside PWell to a pSD-PWell tie
LU_B = 20.0

# the search stops when no rectangle can beat the best point by more than this, in database units
RESOLUTION = 0.5
# a search still open after this many steps cannot judge its piece
MAX_STEPS = 200000


class Unresolved(Exception):
    def __init__(self, lower, upper):
        super().__init__(lower, upper)
        self.lower = lower
        self.upper = upper


def segment_distance(point, segment):
    (px, py), (ax, ay, bx, by) = point, segment
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def boxes(polygon):
    """The polygon cut into rectangles (x0, y0, x1, y1), or None when it is not Manhattan."""
    if not all(edge.dx() == 0 or edge.dy() == 0 for edge in polygon.each_edge()):
        return None
    return [(box.left, box.bottom, box.right, box.top)
            for piece in polygon.decompose_trapezoids()
            for box in [piece.bbox()]]


def bounds(box, segments):
    """(upper, lower, corner): no point of the box lies farther than upper from every segment,
    and the corner lies exactly lower from the nearest one."""
    x0, y0, x1, y1 = box
    corners = ((x0, y0), (x1, y0), (x0, y1), (x1, y1))
    distances = [[segment_distance(corner, segment) for corner in corners] for segment in segments]
    upper = min(max(row) for row in distances)
    nearest = [min(row[k] for row in distances) for k in range(4)]
    k = max(range(4), key=lambda k: nearest[k])
    return upper, nearest[k], corners[k]


def halves(box, segments):
    """The box cut in two across x or across y, whichever bounds its halves more tightly. A
    ridge between two parallel tie edges is then cut along its length, not into squares."""
    x0, y0, x1, y1 = box
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    cuts = [((x0, y0, xm, y1), (xm, y0, x1, y1)), ((x0, y0, x1, ym), (x0, ym, x1, y1))]
    measured = []
    for cut in cuts:
        found = [(bounds(half, segments), half) for half in cut]
        uppers = [bounded[0] for bounded, _ in found]
        size = cut[0][2] - cut[0][0] + cut[0][3] - cut[0][1]
        measured.append(((max(uppers), sum(uppers), size), found))
    return min(measured, key=lambda entry: entry[0])[1]


def farthest(rectangles, segments):
    """The point of the rectangles farthest from every segment, and its distance."""
    queue = []
    best = (-1.0, None)
    for box in rectangles:
        # only the segments that can be nearest to some point of this box
        upper, _, _ = bounds(box, segments)
        corners = ((box[0], box[1]), (box[2], box[1]), (box[0], box[3]), (box[2], box[3]))
        diagonal = math.dist(corners[0], corners[3])
        near = [segment for segment in segments
                if min(segment_distance(corner, segment) for corner in corners)
                <= upper + diagonal]
        upper, lower, corner = bounds(box, near)
        best = max(best, (lower, corner))
        heapq.heappush(queue, (-upper, len(queue), box, near))
    count = len(queue)
    for _ in range(MAX_STEPS):
        if not queue or -queue[0][0] - best[0] <= RESOLUTION:
            return best[1], best[0]
        _, _, box, near = heapq.heappop(queue)
        for (upper, lower, corner), half in halves(box, near):
            best = max(best, (lower, corner))
            if upper - best[0] > RESOLUTION:
                count += 1
                heapq.heappush(queue, (-upper, count, half, near))
    raise Unresolved(best[0], -queue[0][0])


def at(top, point):
    return f"({top.um(point[0]):.3f}, {top.um(point[1]):.3f}) um"


def main():
    top = open_top("lu_b.py", sys.argv[1:])

    # N+ Activ: Activ outside pSD and NWell. The gate area counts, because LU.b speaks of any
    # portion of N+Activ and the kit derives it the same way (Activ not under pSD).
    activ = top.region(ACTIV)
    psd = top.region(PSD)
    nwell = top.region(NWELL)
    n_activ = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()

    if n_activ.is_empty():
        print(f"LU.b {top.name}: no N+ Activ outside an n-well, nothing to measure")
        print(f"LU.b {top.name}: 0 violations, no N+ Activ")
        return PASS

    if ties.is_empty():
        for polygon in n_activ.each():
            print(f"LU.b violation: N+ Activ at {top.at(polygon.bbox().center())} "
                  f"has no substrate tie in {top.name}")
        print(f"LU.b {top.name}: {n_activ.count()} violations, no substrate tie in the cell")
        return VIOLATION

    segments = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]

    # every piece of N+ Activ with its farthest point
    violations = 0
    worst = (-1.0, None)
    for polygon in n_activ.each():
        rectangles = boxes(polygon)
        if rectangles is None:
            cannot_judge("lu_b.py", f"N+ Activ at {top.at(polygon.bbox().center())} is not Manhattan")
        try:
            point, figure = farthest(rectangles, segments)
        except Unresolved as open_search:
            cannot_judge("lu_b.py", f"the farthest point of N+ Activ at "
                         f"{top.at(polygon.bbox().center())} lies between "
                         f"{top.um(open_search.lower):.3f} um and {top.um(open_search.upper):.3f} um")
        worst = max(worst, (figure, point))
        if top.um(figure) > LU_B:
            violations += 1
            print(f"LU.b violation: N+ Activ at {at(top, point)} lies {top.um(figure):.3f} um "
                  f"from the nearest substrate tie (max {LU_B:g} um)")

    figure, point = worst
    print(f"LU.b {top.name}: {violations} violations, largest distance {top.um(figure):.3f} um "
          f"at {at(top, point)} (max {LU_B:g} um)")
    return VIOLATION if violations else PASS


if __name__ == "__main__":
    run("lu_b.py", main)
