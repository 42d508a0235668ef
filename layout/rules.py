#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing, measured on the flattened top cell of a GDS."""

# The rules follow IHP's "SG13G2 Open Source Layout Rules" (Rev. 0.4): section 4.2 "Special Layer
# Configuration" for the derived layers, 5.16 "Metal1" (M1.e, M1.f), 5.17 "Metal(n=2-5)" (Mn.e, Mn.f),
# 5.25 "TopMetal2" (TM2.bR, a recommended rule, not checked within IND) and 7.2.2 "Additional Rules for
# Substrate and NWell Ties" (LU.b). Layer numbers are those of the kit's KLayout layer properties.

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# Rule, metal, width the line must exceed, run it must exceed, space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# The 20 um disc is a polygon inscribed in the circle, so a part can be flagged up to 2 nm early.
DISC_VERTICES = 512


class LayoutError(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise LayoutError(f"{path} has several top cells ({names}), choose one with --cell")
        top = tops[0]

    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} in {path} is empty")
    return layout, top


class Flat:
    """The top cell's shapes, flattened and merged, one region a layer."""

    def __init__(self, layout, top):
        self.layout, self.top, self.regions = layout, top, {}

    def __getitem__(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(*layer)
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[layer] = region.merged()
        return self.regions[layer]


def to_dbu(layout, value_um):
    steps = value_um / layout.dbu
    if abs(steps - round(steps)) > 1e-6:
        raise LayoutError(f"{value_um} um is off the database grid of {layout.dbu} um")
    return int(round(steps))


def um(value, layout):
    return value * layout.dbu


def place(point, layout):
    return f"({um(point.x, layout):.3f}, {um(point.y, layout):.3f}) um"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def segment_distance(point, edge):
    ax, ay = edge.p1.x, edge.p1.y
    dx, dy = edge.p2.x - ax, edge.p2.y - ay
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else ((point.x - ax) * dx + (point.y - ay) * dy) / length2
    t = min(1.0, max(0.0, t))
    return math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)


def disc(radius):
    # Truncate towards the centre to keep every vertex inside the circle
    points = []
    for k in range(DISC_VERTICES):
        angle = 2 * math.pi * k / DISC_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def reach_of(ties, radius):
    """Everything within radius of a tie."""
    # KLayout's Minkowski sum took a second on a 60 um tie ring, so we build the sum ourselves from a
    # disc on every corner and a band along every edge. The band spans the disc's extreme points across
    # the edge, which makes the union the exact sum.
    circle = disc(radius)
    corners = list(circle.each_point_hull())
    parts = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            nx, ny = -edge.dy(), edge.dx()
            high = max(corners, key=lambda q: q.x * nx + q.y * ny)
            low = min(corners, key=lambda q: q.x * nx + q.y * ny)
            parts.insert(circle.moved(edge.p1.x, edge.p1.y))
            parts.insert(db.Polygon([db.Point(edge.p1.x + high.x, edge.p1.y + high.y),
                                     db.Point(edge.p2.x + high.x, edge.p2.y + high.y),
                                     db.Point(edge.p2.x + low.x, edge.p2.y + low.y),
                                     db.Point(edge.p1.x + low.x, edge.p1.y + low.y)]))
    return parts.merged()


def farthest(area, ties, tie_edges, low):
    """The point of an area farthest from the ties, and its distance, by bisection on the reach."""
    # No point of the area is farther from a tie than the box's corner is, plus the box's diagonal. The
    # margin covers the disc's inscribed corners.
    box = area.bbox()
    corner = min(segment_distance(box.p1, edge) for edge in tie_edges)
    high = math.ceil(corner + box.p1.distance(box.p2)) + 4
    nearby = ties.interacting(db.Region(box.enlarged(high, high)))
    region, spot = db.Region(area), db.Region(area)
    while high - low > 1:
        middle = (low + high) // 2
        rest = region - reach_of(nearby, middle)
        if rest.is_empty():
            high = middle
        else:
            low, spot = middle, rest
    return spot.bbox().center(), high


def latchup(layout, shapes, plane):
    # Derived layers
    # A drawn PWell or nSD wins over NWell and the blocks, as in the layout rules' derived layers.
    # ThickGateOx plays no part, so 3.3 V devices are checked like the 1.2 V ones.
    pwell = (plane - shapes[NWELL] - shapes[PWELL_BLOCK]) + shapes[PWELL]
    nsd = (plane - shapes[PSD] - shapes[NSD_BLOCK]) + shapes[NSD]
    areas = (shapes[ACTIV] & nsd & pwell).merged()
    ties = (shapes[ACTIV] & shapes[PSD] & pwell).merged()

    # Parts beyond reach
    # Every part of an area must be in reach, so a long area can fail at its far end while its near end
    # touches the reach.
    reach = to_dbu(layout, TIE_REACH_UM)
    beyond = areas - reach_of(ties, reach)
    tie_edges = list(ties.edges().each())

    findings = []
    for area in areas.each():
        outside = beyond & db.Region(area)
        if outside.is_empty():
            continue
        if not tie_edges:
            findings.append((area.bbox().center(), "N+ area with no substrate tie in the layout"))
            continue
        point, distance = farthest(area, ties, tie_edges, reach)
        findings.append((point, f"N+ reaches {um(distance, layout):.3f} um from the nearest substrate tie"))

    summary = f"{plural(areas.count(), 'N+ area')}, {plural(ties.count(), 'tie')}"
    return summary, findings


def projected_run(pair):
    first, second = pair.first, pair.second
    dx, dy = first.p2.x - first.p1.x, first.p2.y - first.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ends = [((p.x - first.p1.x) * dx + (p.y - first.p1.y) * dy) / length for p in (second.p1, second.p2)]
    low, high = max(0.0, min(ends)), min(length, max(ends))
    return max(0.0, high - low)


def wide_spacing(layout, shapes, metal, width_um, run_um, space_um):
    drawn = shapes[METALS[metal]]
    candidates = drawn - shapes[IND] if metal == "TopMetal2" else drawn  # TM2.bR spares inductors

    # Wide parts by opening
    # Shrinking by half the limit removes a line of exactly the limit, so only wider lines remain.
    half = to_dbu(layout, width_um) / 2
    if half != int(half):
        raise LayoutError(f"{width_um} um is an odd number of database units")
    wide = candidates.sized(-int(half)).sized(int(half))

    # Shielding is off because the drawn line's own edges, which coincide with its wide part's, would
    # otherwise hide the space between two wide lines. Each such space then comes out twice.
    space = to_dbu(layout, space_um)
    pairs = drawn.separation_check(wide, space, metrics=db.Metrics.Projection, shielded=False)

    # Parallel run
    # The run is the overlap of two facing edges, so a neighbour with a jog has two shorter runs.
    run_limit = to_dbu(layout, run_um)

    findings, seen = [], set()
    for pair in pairs.each():
        run = projected_run(pair)
        box = pair.bbox()
        if run <= run_limit or str(box) in seen:
            continue
        seen.add(str(box))
        findings.append((box.center(), f"space {um(pair.distance(), layout):.3f} um < {space_um} um "
                                       f"over a run of {um(run, layout):.3f} um"))

    summary = f"{plural(wide.count(), metal + ' part')} wider than {width_um} um"
    return summary, findings


def measure(layout, top):
    shapes = Flat(layout, top)
    if all(shapes[layer].is_empty() for layer in [ACTIV] + list(METALS.values())):
        raise LayoutError(f"cell {top.name} has no Activ and no metal to measure")

    results = [("LU.b",) + latchup(layout, shapes, db.Region(top.bbox().enlarged(1, 1)))]
    for name, metal, width_um, run_um, space_um in WIDE_RULES:
        results.append((name,) + wide_spacing(layout, shapes, metal, width_um, run_um, space_um))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.cell)
        results = measure(layout, top)
    except LayoutError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    total = 0
    for name, summary, findings in results:
        print(f"{name}: {plural(len(findings), 'violation')} ({summary})")
        for point, text in findings:
            print(f"  {name} at {place(point, layout)}: {text}")
        total += len(findings)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
