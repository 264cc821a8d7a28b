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
CIRCLE_POINTS = 256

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


def grown(ties, radius):
    """Every point within radius (dbu) of the ties, with a polygon of CIRCLE_POINTS sides."""
    if radius <= 0:
        return ties.dup()
    step = 2 * math.pi / CIRCLE_POINTS
    # circumscribed, so the polygon's sides lie on or outside the true circle
    reach = radius / math.cos(step / 2)
    circle = db.Polygon([db.Point(reach * math.cos((k + 0.5) * step), reach * math.sin((k + 0.5) * step))
                         for k in range(CIRCLE_POINTS)])
    return ties.minkowski_sum(circle).merged()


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
    """Largest distance (dbu) from any N+ point to the nearest tie, by bisection on the grown ties."""
    extent = nplus.bbox() + ties.bbox()
    low = 0
    high = int(math.hypot(extent.width(), extent.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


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
