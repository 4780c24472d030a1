#!/usr/bin/env python3
import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

# numpy's BLAS starts a thread per core at import, and nothing here uses it
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import klayout.db as db  # noqa: E402
import numpy as np  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)

LU_B_REACH = 20.0

# the farthest N+ point is found to within this distance (um)
TOLERANCE = 1e-3


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: tuple
    space: float
    width: float
    run: float
    exempt: tuple = None


SPACING_RULES = (
    SpacingRule("M1.e", (8, 0), 0.22, 0.3, 1.0),
    SpacingRule("M1.f", (8, 0), 0.6, 10.0, 10.0),
    SpacingRule("M2.e", (10, 0), 0.24, 0.39, 1.0),
    SpacingRule("M2.f", (10, 0), 0.6, 10.0, 10.0),
    SpacingRule("M3.e", (30, 0), 0.24, 0.39, 1.0),
    SpacingRule("M3.f", (30, 0), 0.6, 10.0, 10.0),
    SpacingRule("M4.e", (50, 0), 0.24, 0.39, 1.0),
    SpacingRule("M4.f", (50, 0), 0.6, 10.0, 10.0),
    SpacingRule("M5.e", (67, 0), 0.24, 0.39, 1.0),
    SpacingRule("M5.f", (67, 0), 0.6, 10.0, 10.0),
    # TopMetal2 under IND (inductor turns) does not make a line wide
    SpacingRule("TM2.bR", (134, 0), 5.0, 5.0, 50.0, IND),
)


class InputError(Exception):
    pass


@dataclass
class Result:
    name: str
    value: float
    violations: list = field(default_factory=list)
    note: str = ""


def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable ({error})") from None
    cell = layout.cell(top)
    if cell is None:
        raise InputError(f"{path}: no cell named {top}")
    if shapes(layout, cell, ACTIV).is_empty():
        raise InputError(f"{path}: cell {top} holds no Activ")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def point_text(x, y):
    return f"({x:.3f}, {y:.3f}) um"


def box_text(box, dbu):
    box = box.to_dtype(dbu)
    return f"{point_text(box.left, box.bottom)} to {point_text(box.right, box.top)}"


# LU.b

def tie_segments(ties, dbu):
    edges = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for polygon in ties.each() for e in polygon.each_edge()]
    return np.array(edges, dtype=float).reshape(-1, 4) * dbu


def segment_distance(points, segments):
    start = segments[:, :2]
    vector = segments[:, 2:] - start
    offset = points[:, None, :] - start
    t = np.clip((offset * vector).sum(axis=-1) / (vector ** 2).sum(axis=1), 0.0, 1.0)
    gap = offset - t[..., None] * vector
    return np.hypot(gap[..., 0], gap[..., 1])


def nearby(segments, box, reach):
    low = np.minimum(segments[:, :2], segments[:, 2:])
    high = np.maximum(segments[:, :2], segments[:, 2:])
    gap_x = np.maximum.reduce([low[:, 0] - box.right, box.left - high[:, 0], np.zeros(len(segments))])
    gap_y = np.maximum.reduce([low[:, 1] - box.top, box.bottom - high[:, 1], np.zeros(len(segments))])
    return segments[np.hypot(gap_x, gap_y) <= reach]


def trapezoids(polygon, dbu):
    rows = []
    for piece in polygon.decompose_trapezoids():
        points = [(p.x * dbu, p.y * dbu) for p in piece.each_point()]
        low = min(y for _, y in points)
        high = max(y for _, y in points)
        bottom = [x for x, y in points if y == low]
        top = [x for x, y in points if y == high]
        rows.append((low, high, min(bottom), max(bottom), min(top), max(top)))
    return np.array(rows, dtype=float)


def trapezoid_points(pieces, u, v):
    low, high, bottom_left, bottom_right, top_left, top_right = pieces.T
    left = bottom_left + v * (top_left - bottom_left)
    right = bottom_right + v * (top_right - bottom_right)
    return np.stack([left + u * (right - left), low + v * (high - low)], axis=-1)


# the farthest point can lie inside the area, midway between two ties, so the corners alone do
# not settle it. The distance to one tie edge is convex and peaks at a corner of a cell, so a
# cell is dropped once the least of these corner peaks cannot beat the best point found.
def farthest_point(polygon, segments, dbu):
    corners = np.array([(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()])
    corner_distance = segment_distance(corners, segments).min(axis=1)
    best = corner_distance.max()
    spot = corners[corner_distance.argmax()]

    box = polygon.bbox().to_dtype(dbu)
    segments = nearby(segments, box, best + math.hypot(box.width(), box.height()))

    pieces = trapezoids(polygon, dbu)
    owner = np.arange(len(pieces))
    u0 = np.zeros(len(pieces))
    v0 = np.zeros(len(pieces))
    size = 1.0
    chunk = max(1, 200_000 // len(segments))
    while len(owner):
        alive = np.zeros(len(owner), dtype=bool)
        for i in range(0, len(owner), chunk):
            part = slice(i, i + chunk)
            cell = pieces[owner[part]]
            centres = trapezoid_points(cell, u0[part] + size / 2, v0[part] + size / 2)
            distance = segment_distance(centres, segments).min(axis=1)
            if distance.max() > best:
                best = distance.max()
                spot = centres[distance.argmax()]
            bound = np.zeros((len(cell), len(segments)))
            for du in (0.0, size):
                for dv in (0.0, size):
                    corner = trapezoid_points(cell, u0[part] + du, v0[part] + dv)
                    bound = np.maximum(bound, segment_distance(corner, segments))
            alive[part] = bound.min(axis=1) > best + TOLERANCE
        owner, u0, v0 = owner[alive], u0[alive], v0[alive]
        size /= 2
        owner = np.tile(owner, 4)
        u0 = np.concatenate([u0, u0 + size, u0, u0 + size])
        v0 = np.concatenate([v0, v0, v0 + size, v0 + size])
    return best, spot


def latchup(layout, cell):
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell

    if nplus.is_empty():
        return Result("LU.b", None, note="no N+ Activ outside NWell, nothing to judge")

    if ties.is_empty():
        violations = [f"N+ Activ with no substrate tie outside NWell, {box_text(p.bbox(), dbu)}"
                      for p in nplus.each()]
        return Result("LU.b", math.inf, violations)

    segments = tie_segments(ties, dbu)
    worst = 0.0
    violations = []
    for polygon in nplus.each():
        distance, (x, y) = farthest_point(polygon, segments, dbu)
        worst = max(worst, distance)
        if distance > LU_B_REACH:
            violations.append(f"N+ Activ {distance:.3f} um from the nearest substrate tie at "
                              f"{point_text(x, y)}, area {box_text(polygon.bbox(), dbu)}")
    return Result("LU.b", worst, violations)


# wide-metal spacing

# longest stretch of edge along the wide part, projected onto other
def wide_run(edge, other, wide):
    direction = other.d()
    length = other.length()
    longest = 0.0
    if length == 0:
        return longest
    for piece in (db.Edges([edge]) & wide).each():
        ends = [((p.x - other.p1.x) * direction.x + (p.y - other.p1.y) * direction.y) / length
                for p in (piece.p1, piece.p2)]
        longest = max(longest, min(length, max(ends)) - max(0.0, min(ends)))
    return longest


def wide_spacing(layout, cell, rule):
    dbu = layout.dbu
    metal = shapes(layout, cell, rule.layer)
    source = metal - shapes(layout, cell, rule.exempt) if rule.exempt else metal
    half = round(rule.width / 2 / dbu)
    space = round(rule.space / dbu)
    run = round(rule.run / dbu)

    # opening by half the width keeps the parts strictly wider than the width
    wide = source.sized(-half).sized(half) & source
    if wide.is_empty():
        return Result(rule.name, 0)

    # the layer's own space check sees every neighbour, notches of the wide line included. A
    # check of the layer against its own wide part misses two wide lines side by side, because
    # their coincident edges shield each other.
    near = metal.interacting(wide.sized(space))
    violations = []
    for pair in near.space_check(space, False, db.Region.Projection, None, None, None).each():
        length = max(wide_run(pair.first, pair.second, wide), wide_run(pair.second, pair.first, wide))
        if length > run:
            centre = pair.bbox().center().to_dtype(dbu)
            violations.append(f"space {pair.distance() * dbu:.3f} um beside a line wider than "
                              f"{rule.width:g} um over a run of {length * dbu:.3f} um at "
                              f"{point_text(centre.x, centre.y)}")
    return Result(rule.name, len(violations), violations)


def measure(layout, cell):
    results = [latchup(layout, cell)]
    results += [wide_spacing(layout, cell, rule) for rule in SPACING_RULES]
    return {result.name: result for result in results}


def report(results):
    lines = []
    for result in results.values():
        if result.value is None:
            lines.append(f"{result.name}: {result.note}")
        elif isinstance(result.value, int):
            lines.append(f"{result.name} = {result.value}")
        else:
            lines.append(f"{result.name} = {result.value:.3f}")
        lines += [f"  {result.name} violation: {text}" for text in result.violations]
    count = sum(len(result.violations) for result in results.values())
    lines.append(f"layout rules: {count} violations" if count else "layout rules: met")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of SG13G2 on a GDS cell.",
        epilog="exit status: 0 all rules met, 1 a violation, 2 a missing or unreadable file or cell, or no Activ")
    parser.add_argument("gds", help="layout file (GDS)")
    parser.add_argument("top", help="cell to measure, with its hierarchy")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.top)
    except InputError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    results = measure(layout, cell)
    print("\n".join(report(results)))
    return 1 if any(result.violations for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
