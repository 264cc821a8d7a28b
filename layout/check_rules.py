#!/usr/bin/env python3
"""LU.b and wide-metal spacing of IHP SG13G2, measured on a GDS apart from the kit's deck."""
import math
import sys

import klayout.db as db

# GDS numbers from the kit's layer map (libs.tech/klayout/tech/sg13g2.map)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
TRANS = (26, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

NEEDED = {"Activ": ACTIV, "Cont": CONT, "Metal1": METAL1, "pSD": PSD}

LU_B_UM = 20.0
CIRCLE_SIDES = 128
COARSE_SIDES = 24

# name, layer, wider than (um), parallel run above (um), least space (um)
WIDE_RULES = [
    ("metal1_wide", METAL1, 0.3, 1.0, 0.22),
    ("metal1_wide10", METAL1, 10.0, 10.0, 0.6),
    ("metal2_wide", METAL2, 0.39, 1.0, 0.24),
    ("metal2_wide10", METAL2, 10.0, 10.0, 0.6),
    ("metal3_wide", METAL3, 0.39, 1.0, 0.24),
    ("metal3_wide10", METAL3, 10.0, 10.0, 0.6),
    ("metal4_wide", METAL4, 0.39, 1.0, 0.24),
    ("metal4_wide10", METAL4, 10.0, 10.0, 0.6),
    ("metal5_wide", METAL5, 0.39, 1.0, 0.24),
    ("metal5_wide10", METAL5, 10.0, 10.0, 0.6),
    ("topmetal2_wide", TOPMETAL2, 5.0, 50.0, 5.0),
]

# spaces up to this multiple of the rule are measured, for the worst figure
WINDOW = 2.0


class InputError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise InputError(f"{path} has no cell {top_name}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merged_semantics = True
    return shapes.merged()


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


def convex_corners(polygon):
    """Corners where the polygon's inside turns away, on its hull and on its holes' edges."""
    contours = [(list(polygon.each_point_hull()), 1)]
    contours += [(list(polygon.each_point_hole(n)), -1) for n in range(polygon.holes())]
    for points, sense in contours:
        count = len(points)
        twice_area = sum(points[i].x * points[(i + 1) % count].y - points[(i + 1) % count].x * points[i].y
                         for i in range(count))
        for i in range(count):
            before, here, after = points[i - 1], points[i], points[(i + 1) % count]
            turn = (here.x - before.x) * (after.y - here.y) - (here.y - before.y) * (after.x - here.x)
            if turn * twice_area * sense > 0:
                yield here


def grown(ties, radius, sides=CIRCLE_SIDES):
    """Every point within radius (dbu) of the ties: each edge swept sideways, a disc on each
    convex corner. Discs are circumscribed, so they reach up to 1 / cos(pi / sides) too far."""
    if radius <= 0:
        return ties.dup()
    step = 2 * math.pi / sides
    reach = radius / math.cos(step / 2)
    disc = [(reach * math.cos((k + 0.5) * step), reach * math.sin((k + 0.5) * step))
            for k in range(sides)]
    # a Minkowski sum of a whole tie ring with a disc took minutes; the same area from its
    # edges and corners takes seconds
    pieces = db.Region()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            dx, dy = edge.dx(), edge.dy()
            length = math.hypot(dx, dy)
            if length == 0:
                continue
            nx, ny = -dy * radius / length, dx * radius / length
            pieces.insert(db.Polygon([db.Point(edge.x1 + nx, edge.y1 + ny),
                                      db.Point(edge.x2 + nx, edge.y2 + ny),
                                      db.Point(edge.x2 - nx, edge.y2 - ny),
                                      db.Point(edge.x1 - nx, edge.y1 - ny)]))
        for corner in convex_corners(polygon):
            pieces.insert(db.Polygon([db.Point(corner.x + x, corner.y + y) for x, y in disc]))
    return (pieces + ties).merged()


def lu_b(layout, top):
    activ = region(layout, top, ACTIV)
    wells = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    bipolar = region(layout, top, TRANS)
    psd = region(layout, top, PSD)
    contacts = region(layout, top, CONT)

    # the npn13G2 cell's collector and emitter Activ lie inside TRANS and are no MOS N+
    outside = activ - wells - bipolar
    nplus = (outside - psd - region(layout, top, NSD_BLOCK)).merged()

    # rppd's pSD and contacts sit on poly, so a tie needs its contact on the P+ Activ itself
    pplus = (outside & psd).merged()
    ties = pplus.interacting(contacts & pplus)

    figures = {"lu_b_nplus_areas": nplus.count(), "lu_b_ties": ties.count()}
    if nplus.is_empty():
        figures["lu_b_violations"] = 0
        return figures
    if ties.is_empty():
        figures["lu_b_violations"] = nplus.count()
        return figures

    far = nplus - grown(ties, to_dbu(layout, LU_B_UM))
    figures["lu_b_violations"] = far.count()
    figures["lu_b_worst_um"] = farthest(nplus, ties) * layout.dbu
    return figures


def farthest(nplus, ties):
    """Largest distance (dbu) from any N+ point to the nearest tie, by bisection on the grown
    ties: coarse discs first, then fine ones inside the bracket that the coarse ones leave."""

    def covered(radius, sides):
        return (nplus - grown(ties, radius, sides)).is_empty()

    def bisect(low, high, sides):
        while high - low > 1:
            middle = (low + high) // 2
            if covered(middle, sides):
                high = middle
            else:
                low = middle
        return low, high

    extent = nplus.bbox() + ties.bbox()
    low, high = bisect(0, int(math.hypot(extent.width(), extent.height())) + 1, COARSE_SIDES)
    stretch = 1 / math.cos(math.pi / COARSE_SIDES)
    return bisect(low, int(high * stretch) + 1, CIRCLE_SIDES)[1]


def wide_spacing(layout, top, layer, wider_um, run_um, space_um, window):
    metal = region(layout, top, layer)
    if metal.is_empty():
        return 0, None
    half = to_dbu(layout, wider_um) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None
    run = to_dbu(layout, run_um) + 1

    # the wide parts lie on the metal itself, which would shield every measurement
    def pairs(distance):
        return metal.separation_check(wide, distance, min_projection=run, shielded=False)

    # two wide parts face each other twice (metal to wide, wide to metal): count marker areas
    violations = pairs(to_dbu(layout, space_um)).polygons(1).merged().count()
    measured = pairs(to_dbu(layout, space_um * window))
    least = min((pair.distance() for pair in measured.each()), default=None)
    return violations, None if least is None else least * layout.dbu


def check(path, top_name):
    layout, top = load(path, top_name)
    missing = [name for name, layer in NEEDED.items() if region(layout, top, layer).is_empty()]
    if missing:
        raise InputError(f"{path}, cell {top_name}: no shapes on {', '.join(missing)}")

    figures = lu_b(layout, top)
    total = 0
    for name, layer, wider, run, space in WIDE_RULES:
        violations, least = wide_spacing(layout, top, layer, wider, run, space, WINDOW)
        figures[f"{name}_violations"] = violations
        if least is not None:
            figures[f"{name}_worst_um"] = least
        total += violations
    figures["metal_wide_violations"] = total
    return figures


def main(argv):
    if len(argv) != 3:
        print("usage: check_rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    try:
        figures = check(argv[1], argv[2])
    except InputError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
