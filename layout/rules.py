#!/usr/bin/env python3
"""Latch-up and wide-metal spacing rules."""
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# LU.b reach of a substrate tie, um
TIE_REACH = 20.0

# Worst distances are found by bisection to this step, um
BISECTION_STEP = 0.01

# Wide-metal spacing: layer, width above, parallel run above, space, um
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# Layers read from the kit's layer properties
SUBSTRATE_LAYERS = {
    "active": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
}
METAL_LAYERS = {name: f"{name}.drawing" for name, *_ in WIDE_RULES}


class RuleError(Exception):
    pass


def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set and no --layers file was given")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_map(path):
    """Layer names of a KLayout .lyp file, as {"Activ.drawing": (1, 0)}."""
    if not os.path.isfile(path):
        raise RuleError(f"no layer map {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"layer map {path} is unreadable ({error})") from None
    layers = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if name is None or source is None:
            continue
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    missing = [name for name in list(SUBSTRATE_LAYERS.values()) + list(METAL_LAYERS.values())
               if name not in layers]
    if missing:
        raise RuleError(f"layer map {path} has no {', '.join(missing)}")
    return layers


def open_cell(path, name):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"GDS {path} is unreadable ({error})") from None
    if name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, so give --cell")
        return layout, tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise RuleError(f"no cell {name} in {path}")
    return layout, cell


def shapes(layout, cell, layers, name):
    """Merged shapes of one named layer, flattened from the whole hierarchy."""
    number, datatype = layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(value, dbu):
    return value * dbu


def to_dbu(value, dbu):
    return int(round(value / dbu))


# LU.b

def substrate(layout, cell, layers):
    """N+ active outside NWell and p+ substrate ties, as the kit's deck derives them."""
    region = {key: shapes(layout, cell, layers, name) for key, name in SUBSTRATE_LAYERS.items()}

    # Derive PWell as the kit does
    # The kit cuts a 1 dbu rim off PWell along the DigiSub border, so it is cut here too.
    rim = region["digisub"] - region["digisub"].sized(-1)
    pwell = db.Region(cell.bbox()) - region["pwell_block"] - region["nwell"] - rim

    # Split active into N+ and p+
    nactive = region["active"] - (region["psd"] + region["nsd_block"])
    pactive = region["active"] & region["psd"]
    return (nactive & pwell).merged(), (pactive & pwell).merged()


def disk(radius, error=1):
    """Polygon inside a circle of this radius (dbu) that holds the circle shrunk by error.

    Returns the polygon and the radius of the circle that it surely holds.
    """
    sides = 8
    if radius > error:
        sides = max(sides, math.ceil(math.pi / math.acos(1.0 - error / radius)))
    sides = min(sides, 4096)

    # Round the corners towards the centre
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / sides)),
                       int(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points), int(radius * math.cos(math.pi / sides)) - 2


def reach(ties, radius, error=1):
    """Ties grown by a radius, and the radius that the growth surely covers."""
    polygon, covered = disk(radius, error)
    return ties.minkowski_sum(polygon), covered


def farthest(area, ties, low, high, step):
    """Largest distance (dbu) from a point of the area to the ties, by bisection.

    The area must stand out of the ties' reach at low and lie within it at high.
    Returns an upper bound within step of the distance, and a point farthest out.
    """
    point = area.bbox().center()
    while high - low > step:
        middle = (low + high) // 2

        # Grow the ties
        # A many-sided circle on every tie is slow, so the circle may fall short
        # of the radius by a quarter of the bracket, and low moves up only to
        # the radius that the circle surely covers.
        grown, covered = reach(ties, middle, max(1, (high - low) // 4))
        outside = area - grown
        if outside.is_empty():
            high = middle
        else:
            low = max(low, covered)
            point = next(outside.each()).bbox().center()
    return high, point


def bound(area_box, ties):
    """Distance (dbu) within which one tie surely reaches every point of the box."""
    corners = [area_box.p1, area_box.p2, db.Point(area_box.left, area_box.top),
               db.Point(area_box.right, area_box.bottom)]
    best = None
    for tie in ties.each():
        vertex = next(tie.each_point_hull())
        farthest_corner = max(corner.distance(vertex) for corner in corners)
        best = farthest_corner if best is None else min(best, farthest_corner)
    return int(math.ceil(best))


def check_latchup(layout, cell, layers):
    dbu = layout.dbu
    step = max(1, to_dbu(BISECTION_STEP, dbu))
    limit = to_dbu(TIE_REACH, dbu)
    nplus, ties = substrate(layout, cell, layers)
    print(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties")

    # Handle a cell with no N+ or no tie
    if nplus.is_empty():
        return [], 0.0
    if ties.is_empty():
        violations = [(polygon.bbox(), math.inf, polygon.bbox().center()) for polygon in nplus.each()]
        return violations, math.inf

    # Find N+ parts out of reach
    far = nplus - reach(ties, limit)[0]
    violations = []
    for area in nplus.interacting(far).each():
        part = far & db.Region(area)
        box = part.bbox()
        high = bound(box, ties) + to_dbu(1.0, dbu)
        nearby = ties.interacting(db.Region(box.enlarged(high, high)))
        distance, point = farthest(part, nearby, limit, high, step)
        violations.append((box, um(distance, dbu), point))

    # Find the worst distance of the cell
    if violations:
        worst = max(distance for _, distance, _ in violations)
    else:
        distance, _ = farthest(nplus, ties, 0, limit, step)
        worst = um(distance, dbu)
    return violations, worst


# Wide-metal spacing
#
# A part is wide where a square wider than the rule's width fits in the metal.
# Spaces are measured square to facing edges of the merged metal, with
# shielding, so corners that face each other with no parallel run are left to
# the ordinary space rules.  The run is the length of the stretch of edge along
# a wide part that faces the other edge, and a run broken by a jog counts piece
# by piece.  A gap that breaks more than one rule of a layer counts once, under
# the rule with the largest shortfall.

def along(point, edge):
    """Position of a point's foot on the edge's line, from the edge's start, in dbu."""
    length = edge.length()
    return ((point.x - edge.p1.x) * (edge.p2.x - edge.p1.x)
            + (point.y - edge.p1.y) * (edge.p2.y - edge.p1.y)) / length


def projection(segment, edge):
    """Length of the segment's projection onto the edge, in dbu."""
    if edge.length() == 0:
        return 0.0
    first, second = along(segment.p1, edge), along(segment.p2, edge)
    start, end = max(min(first, second), 0.0), min(max(first, second), edge.length())
    return max(end - start, 0.0)


def wide_run(pair, wide):
    """Longest stretch of a wide part's border facing the other edge of the pair.

    Returns its run in dbu and the middle of the gap beside it.
    """
    box = pair.bbox()
    run, place = 0.0, db.DPoint(box.center().x, box.center().y)
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for segment in (db.Edges([edge]) & wide).each():
            length = projection(segment, other)
            if length > run:
                centre = db.DPoint((segment.p1.x + segment.p2.x) / 2, (segment.p1.y + segment.p2.y) / 2)
                share = along(centre, other) / other.length()
                foot = db.DPoint(other.p1.x + share * (other.p2.x - other.p1.x),
                                 other.p1.y + share * (other.p2.y - other.p1.y))
                run, place = length, db.DPoint((centre.x + foot.x) / 2, (centre.y + foot.y) / 2)
    return run, place


def check_wide_space(layout, cell, layers):
    dbu = layout.dbu
    violations = []
    for name in dict.fromkeys(layer for layer, *_ in WIDE_RULES):
        metal = shapes(layout, cell, layers, METAL_LAYERS[name])
        print(f"wide spacing: {name} has {metal.count()} merged shapes")
        if metal.is_empty():
            continue

        # Find gaps under each rule
        found = []
        for layer, width, run, space in WIDE_RULES:
            if layer != name:
                continue
            half = to_dbu(width, dbu) // 2
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            run_dbu = to_dbu(run, dbu)
            pairs = metal.space_check(to_dbu(space, dbu), False, db.Metrics.Projection,
                                      None, run_dbu + 1, None)
            for pair in pairs.each():
                length, place = wide_run(pair, wide)
                if length > run_dbu:
                    found.append((pair, width, space, length, place))

        # Count each gap once
        # Every rule of a layer finds a gap as the same pair of edges.
        groups = {}
        for pair, width, space, length, place in found:
            box = pair.bbox()
            key = (box.left, box.bottom, box.right, box.top)
            distance = um(pair.distance(), dbu)
            if key not in groups or space - distance > groups[key][0]:
                groups[key] = (space - distance, name, width, space, distance, um(length, dbu), place)
        violations.extend(groups.values())
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--layers", help="KLayout layer properties of the kit (default: the kit's sg13g2.lyp)")
    arguments = parser.parse_args(argv)

    try:
        layer_map = arguments.layers or default_layer_map()
        layers = read_layer_map(layer_map)
        print(f"layer map {layer_map}")
        layout, cell = open_cell(arguments.gds, arguments.cell)
        dbu = layout.dbu
        print(f"checking cell {cell.name} of {arguments.gds}")

        # Refuse a cell with nothing to check
        # A cell drawn on other layer numbers would otherwise pass with no violations.
        names = list(SUBSTRATE_LAYERS.values()) + list(METAL_LAYERS.values())
        indices = [layout.find_layer(*layers[name]) for name in names]
        if all(index is None or cell.begin_shapes_rec(index).at_end() for index in indices):
            raise RuleError(f"cell {cell.name} has no shapes on the layers that the rules read")

        # Check LU.b
        latchup, latchup_worst = check_latchup(layout, cell, layers)
        latchup.sort(key=lambda violation: -violation[1])
        for box, distance, point in latchup:
            print(f"LU.b violation: N+ part ({um(box.left, dbu):.3f}, {um(box.bottom, dbu):.3f}) to "
                  f"({um(box.right, dbu):.3f}, {um(box.top, dbu):.3f}) um reaches {distance:.3f} um "
                  f"from the nearest substrate tie at ({um(point.x, dbu):.3f}, {um(point.y, dbu):.3f})")

        # Check wide-metal spacing
        spacing = check_wide_space(layout, cell, layers)
        spacing.sort(key=lambda violation: -violation[0])
        for shortfall, name, width, space, distance, run, centre in spacing:
            print(f"wide spacing violation: {name} space {distance:.3f} um under {space} um beside a part "
                  f"wider than {width} um, run {run:.3f} um, at ({um(centre.x, dbu):.3f}, "
                  f"{um(centre.y, dbu):.3f})")
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"lu_b_violations = {len(latchup)}")
    print(f"lu_b_worst_um = {latchup_worst:.3f}")
    print(f"wide_space_violations = {len(spacing)}")
    print(f"wide_space_worst_shortfall_um = {max([0.0] + [item[0] for item in spacing]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
