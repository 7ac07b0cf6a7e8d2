#!/usr/bin/env python3
"""Latch-up and wide-metal rule measurement"""

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_GDS = Path("build") / "gds" / "por.gds"
DEFAULT_CELL = "por"
GDS_HEADER = b"\x00\x06\x00\x02"

# Layers from the SG13G2 Layout Rules, chapter 2 (Layer Table)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LU.b, SG13G2 Layout Rules section 7.2.2
TIE_DISTANCE = 20.0
CIRCLE_SIDES = 256
CIRCLE_SLACK = 1 / math.cos(math.pi / CIRCLE_SIDES)
SNAP_MARGIN = 2

# Wide-metal spacing, SG13G2 Layout Rules sections 5.16, 5.17 and 5.25
Rule = namedtuple("Rule", "name width run space")
Metal = namedtuple("Metal", "name layer exempt rules")
METALS = [
    Metal("Metal1", (8, 0), None, [Rule("M1.e", 0.3, 1.0, 0.22), Rule("M1.f", 10.0, 10.0, 0.6)]),
    Metal("Metal2", (10, 0), None, [Rule("M2.e", 0.39, 1.0, 0.24), Rule("M2.f", 10.0, 10.0, 0.6)]),
    Metal("Metal3", (30, 0), None, [Rule("M3.e", 0.39, 1.0, 0.24), Rule("M3.f", 10.0, 10.0, 0.6)]),
    Metal("Metal4", (50, 0), None, [Rule("M4.e", 0.39, 1.0, 0.24), Rule("M4.f", 10.0, 10.0, 0.6)]),
    Metal("Metal5", (67, 0), None, [Rule("M5.e", 0.39, 1.0, 0.24), Rule("M5.f", 10.0, 10.0, 0.6)]),
    # TM2.bR is not checked inside inductor areas
    Metal("TopMetal2", (134, 0), IND, [Rule("TM2.bR", 5.0, 50.0, 5.0)]),
]


class RuleError(Exception):
    pass


def log(message):
    print(f"rules: {message}", file=sys.stderr)


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def read_cell(path, name):
    try:
        with open(path, "rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise RuleError(f"{path}: no such file")
    except OSError as error:
        raise RuleError(f"{path}: cannot read: {error}")
    if header != GDS_HEADER:
        raise RuleError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read GDS: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise RuleError(f"{path}: no cell {name}")
    cell.flatten(True)
    return layout, cell


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def segment_distance(point, edge):
    ax, ay = edge.p1.x, edge.p1.y
    dx, dy = edge.p2.x - ax, edge.p2.y - ay
    px, py = point.x - ax, point.y - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else min(1.0, max(0.0, (px * dx + py * dy) / length))
    return math.hypot(px - t * dx, py - t * dy)


def point_distance(point, pieces):
    best = math.inf
    for piece in pieces:
        if piece.inside(point):
            return 0.0
        for edge in piece.each_edge():
            best = min(best, segment_distance(point, edge))
    return best


def circle(radius):
    step = 2 * math.pi / CIRCLE_SIDES
    return db.Polygon([
        db.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
        for i in range(CIRCLE_SIDES)
    ])


def covered(area, pieces, radius):
    # The circle is inscribed, so a covered area is within radius of a tie
    disc = circle(radius)
    reach = db.Region()
    for piece in pieces:
        reach.insert(piece.minkowski_sum(disc, False))
    return (area - reach).is_empty()


def tie_distance(polygon, pieces):
    """Largest distance (dbu) from a point of the polygon to the ties."""
    area = db.Region(polygon)
    box = polygon.bbox()
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]

    # Bound the search by one tie vertex
    upper = min(max(corner.distance(piece.point_hull(0)) for corner in corners) for piece in pieces)
    near = box.enlarged(math.ceil(upper), math.ceil(upper))
    pieces = [piece for piece in pieces if piece.bbox().touches(near)]

    # Try the farthest vertex first
    vertices = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        vertices.extend(polygon.each_point_hole(hole))
    lower = max(point_distance(vertex, pieces) for vertex in vertices)
    low = math.ceil(lower * CIRCLE_SLACK) + SNAP_MARGIN
    if covered(area, pieces, low):
        return lower

    # Bisect on the covering radius
    high = math.ceil(upper * CIRCLE_SLACK) + SNAP_MARGIN
    while high - low > 1:
        middle = (low + high) // 2
        if covered(area, pieces, middle):
            high = middle
        else:
            low = middle
    return float(high)


def measure_ties(layout, cell):
    dbu = layout.dbu
    activ = layer_region(layout, cell, ACTIV)
    psd = layer_region(layout, cell, PSD)
    wells = layer_region(layout, cell, NWELL) + layer_region(layout, cell, PWELL_BLOCK)

    # Derive N+ and substrate ties in the p-well as in section 4.2
    nplus = (activ - psd - layer_region(layout, cell, NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged()
    log(f"{plural(nplus.count(), 'N+ area')} outside wells, {plural(ties.count(), 'substrate tie')}")
    if nplus.is_empty():
        log("no N+ area outside wells, tie_distance_um is 0")
        return 0.0, 0
    if ties.is_empty():
        raise RuleError(f"{plural(nplus.count(), 'N+ area')} outside wells and no substrate tie")

    pieces = list(ties.decompose_convex_to_region().each())
    limit = TIE_DISTANCE / dbu
    worst = 0.0
    violations = 0
    for polygon in nplus.each():
        distance = tie_distance(polygon, pieces)
        box = polygon.bbox().to_dtype(dbu)
        if distance > limit:
            violations += 1
            log(f"LU.b: N+ area {box} reaches {distance * dbu:.3f} um from a tie")
        worst = max(worst, distance)
    log(f"LU.b: worst {worst * dbu:.3f} um, {plural(violations, 'area')} over {TIE_DISTANCE:g} um")
    return worst * dbu, violations


def measure_spacing(layout, cell):
    dbu = layout.dbu
    total = 0
    for name, layer, exempt, rules in METALS:
        metal = layer_region(layout, cell, layer)
        source = metal
        if exempt is not None:
            source = metal - layer_region(layout, cell, exempt)

        # Mark each gap once, whichever rules it breaks
        markers = db.Region()
        counts = []
        for rule in rules:
            half = round(rule.width / 2 / dbu)
            wide = source.sized(-half).sized(half)
            # Turn shielding off, since the wide part's own edges hide a gap between two wide lines
            pairs = metal.separation_check(
                other=wide,
                d=round(rule.space / dbu),
                whole_edges=False,
                metrics=db.Metrics.Projection,
                min_projection=round(rule.run / dbu) + 1,
                shielded=False,
            )
            found = pairs.polygons()
            counts.append(f"{rule.name} {found.merged().count()}")
            markers += found
        count = markers.merged().count()
        total += count
        log(f"{name}: {plural(count, 'wide-metal spacing violation')} ({', '.join(counts)})")
    return total


def check_netlist(path, cell_name):
    """The netlist that the layout was extracted to must hold the cell measured."""
    try:
        lines = path.read_text(encoding="ascii", errors="replace").splitlines()
    except OSError as error:
        raise RuleError(f"{path}: cannot read netlist: {error}")
    names = [line.split()[1].lower() for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if cell_name.lower() not in names:
        raise RuleError(f"{path}: no subcircuit {cell_name}")
    log(f"netlist {path} holds subcircuit {cell_name}")


def main():
    parser = argparse.ArgumentParser(description="Latch-up and wide-metal rule measurement")
    parser.add_argument("--gds", type=Path, help=f"layout (default {DEFAULT_GDS} in the project)")
    parser.add_argument("--cell", default=DEFAULT_CELL, help=f"cell to measure (default {DEFAULT_CELL})")
    parser.add_argument("--netlist", type=Path, help="extracted netlist that must hold the cell")
    arguments = parser.parse_args()
    path = arguments.gds if arguments.gds is not None else ROOT / DEFAULT_GDS

    try:
        if arguments.netlist is not None:
            check_netlist(arguments.netlist, arguments.cell)
        log(f"reading {path}, cell {arguments.cell}")
        layout, cell = read_cell(path, arguments.cell)
        distance, tie_violations = measure_ties(layout, cell)
        spacing_violations = measure_spacing(layout, cell)
    except (RuleError, RuntimeError) as error:
        log(str(error))
        return 1

    print(f"tie_distance_um = {distance:.3f}")
    print(f"tie_violations = {tie_violations}")
    print(f"spacing_violations = {spacing_violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
