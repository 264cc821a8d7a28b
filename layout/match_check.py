#!/usr/bin/env python3
"""Centroids of the matched groups of a drawn cell, and the metal over each of their units, from
the cell's GDS and the schematic that it draws.

Each unit (a MOS channel, a resistor body, an npn13G2) is given to a device of the schematic by
its terminal nets, which the layout's labels name. Units in series through unlabelled nets (the
resistor strings) count as one device with the named nets at its ends."""
import math
import re
import sys
from collections import defaultdict

import klayout.db as db

# the GDS reader and its error are the rule check's, beside this script
from check_rules import InputError, load

# GDS numbers from the kit's layer map (libs.tech/klayout/tech/sg13g2.map)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
TRANS = (26, 0)
NWELL = (31, 0)
EMWIND = (33, 0)
POLYRES = (128, 0)

# metals bottom up, each with the via above it; labels sit on the drawing or the text datatype
METALS = [
    ("metal1", (8, 0), (19, 0)),
    ("metal2", (10, 0), (29, 0)),
    ("metal3", (30, 0), (49, 0)),
    ("metal4", (50, 0), (66, 0)),
    ("metal5", (67, 0), (125, 0)),
    ("topmetal1", (126, 0), (133, 0)),
    ("topmetal2", (134, 0), None),
]
TEXT_DATATYPE = 25

# matched groups: each member's figure name, its name in the circuit, and the schematic's
# instance names (without the leading X) that make it up; a MOS unit drawn as halves is named
# with the half's index (MP1A_1, MP1A_2)
GROUPS = [
    ("npn", [("q1", "Q1", r"Q1_\d+"), ("q2", "Q2", r"Q2_\d+"), ("q3", "Q3", r"Q3_\d+")]),
    ("resistors", [("r_ptat", "R_PTAT", r"RP\d+"), ("r_ctat", "R_CTAT", r"RC\d+"),
                   ("r_out", "R_OUT", r"RO\d+")]),
    ("mirror", [("mp1", "MP1", r"MP1[A-Z]?(_\d+)?"), ("mp2", "MP2", r"MP2[A-Z]?(_\d+)?"),
                ("mp3", "MP3", r"MP3[A-Z]?(_\d+)?")]),
    ("cascode", [("mc1", "MC1", r"MC1[A-Z]?(_\d+)?"), ("mc2", "MC2", r"MC2[A-Z]?(_\d+)?"),
                 ("mc3", "MC3", r"MC3[A-Z]?(_\d+)?")]),
    ("nmos", [("mn1", "MN1", r"MN1[A-Z]?(_\d+)?"), ("mn2", "MN2", r"MN2[A-Z]?(_\d+)?")]),
]

# schematic models: kind and the terminals compared (bulk, body and substrate are not drawn apart)
MODELS = {
    "sg13_hv_nmos": ("nmos", 3), "sg13_lv_nmos": ("nmos", 3),
    "sg13_hv_pmos": ("pmos", 3), "sg13_lv_pmos": ("pmos", 3),
    "rppd": ("res", 2), "rsil": ("res", 2), "rhigh": ("res", 2),
    "npn13g2": ("npn", 3),
}

# drawn and schematic sizes of a member agree within this share
SIZE_TOLERANCE = 0.01

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise InputError(f"not a number: {text}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def read_schematic(path, cell):
    """Instances of the subcircuit cell: name, kind, class size, nets compared, drawn size."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside = False
    devices = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            if inside:
                break
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        model = positional[-1].lower()
        if model not in MODELS:
            continue
        kind, count = MODELS[model]
        nets = positional[:count]
        multiplier = spice_number(params.get("m", "1"))
        if kind == "npn":
            size = spice_number(params.get("nx", "1")) * multiplier
            klass = (kind, None)
        else:
            try:
                width = spice_number(params["w"]) * 1e6
                length = spice_number(params["l"]) * 1e6
            except KeyError:
                raise InputError(f"{path}: {words[0]} has no w or l")
            size = width * length * multiplier
            klass = (kind, round(width if kind == "res" else length, 3))
        devices.append({"name": words[0][1:], "class": klass, "nets": nets, "size": size})
    if not devices:
        raise InputError(f"{path}: no device of subcircuit {cell}")
    return devices


def subckt_pins(path, cell):
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                    return words[2:]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    raise InputError(f"{path}: no subcircuit {cell}")


def top_labels(layout, top):
    """Labels of the top cell only (the device cells carry their own pin names), by metal."""
    labels = []
    for name, drawing, _ in METALS:
        for datatype in (drawing[1], TEXT_DATATYPE):
            index = layout.find_layer(drawing[0], datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    disp = shape.text.trans.disp
                    labels.append((name, shape.text_string, db.Point(disp.x, disp.y)))
    return labels


class Extraction:
    """The cell flattened, its conductors joined into nets, and the labels' names on them."""

    def __init__(self, layout, top):
        labels = top_labels(layout, top)
        top.flatten(-1, True)
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n.threads = 1

        def layer(pair, name):
            index = layout.find_layer(*pair)
            if index is None:
                index = layout.layer(*pair)
            return self.l2n.make_layer(index, name)

        activ = layer(ACTIV, "activ")
        gatpoly = layer(GATPOLY, "gatpoly")
        polyres = layer(POLYRES, "polyres")
        trans = layer(TRANS, "trans")
        self.nwell = layer(NWELL, "nwell")
        self.cont = layer(CONT, "cont")
        self.emwind = layer(EMWIND, "emwind")
        self.trans = trans
        self.polyres = polyres

        # resistor bodies conduct nothing here; an npn's own diffusions are reached through its
        # metal1 only, so that its terminals stay apart
        self.poly = gatpoly - polyres
        self.gate = self.poly & activ
        self.sd = activ - gatpoly - trans
        self.l2n.register(self.poly, "poly")
        self.l2n.register(self.gate, "gate")
        self.l2n.register(self.sd, "sd")
        self.metal = {}
        previous_via = None
        for name, drawing, via in METALS:
            metal = layer(drawing, name)
            self.metal[name] = metal
            self.l2n.connect(metal)
            if previous_via is not None:
                self.l2n.connect(previous_via, metal)
            if via is not None:
                previous_via = layer(via, name + "_via")
                self.l2n.connect(metal, previous_via)
        metal1 = self.metal["metal1"]
        for conductor in (self.sd, self.poly, self.cont, self.emwind):
            self.l2n.connect(conductor)
        self.l2n.connect(self.sd, self.cont)
        self.l2n.connect(self.poly, self.cont)
        self.l2n.connect(self.cont, metal1)
        self.l2n.connect(self.emwind, metal1)
        self.l2n.extract_netlist()

        self.names = {}
        for metal, text, point in labels:
            net = self.l2n.probe_net(self.metal[metal], point)
            if net is None:
                raise InputError(f"label {text} at {point.x * self.dbu:.3f}, {point.y * self.dbu:.3f} "
                                 f"lies on no {metal}")
            known = self.names.setdefault(net.cluster_id, text)
            if known != text:
                raise InputError(f"labels {known} and {text} name one net")

    def net(self, region, point):
        found = self.l2n.probe_net(region, point)
        return None if found is None else found.cluster_id

    def um(self, value):
        return value * self.dbu


def flat(region):
    """A plain region of the polygons of one of the extraction's layers, merged."""
    return db.Region(list(region.each())).merged()


def inside_point(polygon):
    """A point inside a polygon: the middle of its first trapezoid."""
    for piece in polygon.decompose_trapezoids():
        box = piece.bbox()
        return box.center()
    return polygon.bbox().center()


def centroid_area(polygon):
    """Area and centroid (dbu) of a polygon, holes included, from its trapezoids."""
    total = 0.0
    sx = sy = 0.0
    for piece in polygon.decompose_trapezoids():
        points = list(piece.each_point())
        twice = 0.0
        cx = cy = 0.0
        for i, a in enumerate(points):
            b = points[(i + 1) % len(points)]
            cross = a.x * b.y - b.x * a.y
            twice += cross
            cx += (a.x + b.x) * cross
            cy += (a.y + b.y) * cross
        if twice == 0:
            continue
        area = twice / 2
        total += area
        sx += cx / 6
        sy += cy / 6
    if total == 0:
        raise InputError(f"a unit of no area at {polygon.bbox()}")
    return abs(total), (sx / total, sy / total)


def units(extraction):
    """Each drawn unit: kind and size class, its terminals' nets (None: nothing conducts), body."""
    found = []
    gates = flat(extraction.gate)
    sd = flat(extraction.sd)
    nwell = flat(extraction.nwell)
    for gate in gates.each():
        body = db.Region(gate)
        kind = "pmos" if (body - nwell).is_empty() else "nmos"
        ends = sd.interacting(body)
        if ends.count() != 2:
            raise InputError(f"channel at {gate.bbox()} has {ends.count()} source or drain areas")
        centres = [piece.bbox().center() for piece in ends.each()]
        box = gate.bbox()
        across_x = abs(centres[0].x - centres[1].x) >= abs(centres[0].y - centres[1].y)
        length = box.width() if across_x else box.height()
        nets = [extraction.net(extraction.poly, inside_point(gate))]
        nets += [extraction.net(extraction.sd, inside_point(piece)) for piece in ends.each()]
        found.append({"class": (kind, round(extraction.um(length), 3)), "nets": nets, "body": gate})

    poly = flat(extraction.poly)
    for body_polygon in flat(extraction.polyres).each():
        body = db.Region(body_polygon)
        heads = poly.interacting(body)
        if heads.count() != 2:
            raise InputError(f"resistor at {body_polygon.bbox()} has {heads.count()} heads")
        centres = [piece.bbox().center() for piece in heads.each()]
        box = body_polygon.bbox()
        across_x = abs(centres[0].x - centres[1].x) >= abs(centres[0].y - centres[1].y)
        width = box.height() if across_x else box.width()
        nets = [extraction.net(extraction.poly, inside_point(piece)) for piece in heads.each()]
        found.append({"class": ("res", round(extraction.um(width), 3)), "nets": nets, "body": body_polygon})

    touches = flat(extraction.cont) + flat(extraction.emwind)
    for device in flat(extraction.trans).each():
        body = db.Region(device)
        nets = set()
        for piece in (touches & body).merged().each():
            nets.add(extraction.net(extraction.metal["metal1"], inside_point(piece)))
        found.append({"class": ("npn", None), "nets": sorted(nets, key=str), "body": device})
    return found


def group_of(name):
    for group, members in GROUPS:
        for member, _, pattern in members:
            if re.fullmatch(pattern, name):
                return group, member
    return None


def owner_of(name):
    """A group member, or for a device in no group ("", its name without an index)."""
    return group_of(name) or ("", re.sub(r"_\d+$", "", name))


def circuit_name(owner):
    group, member = owner
    for name, members in GROUPS:
        for figure, label, _ in members:
            if (name, figure) == (group, member):
                return label
    return member


class Joined:
    def __init__(self, count):
        self.parent = list(range(count))

    def find(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def components(items, key_nets, named):
    """Items of one class joined through nets that carry no label: (indices, signature)."""
    joined = Joined(len(items))
    first = {}
    for i, item in enumerate(items):
        for net in key_nets(item):
            if not named(net):
                tag = (item["class"], net)
                if tag in first:
                    joined.join(i, first[tag])
                else:
                    first[tag] = i
    parts = defaultdict(list)
    for i in range(len(items)):
        parts[joined.find(i)].append(i)
    result = []
    for members in parts.values():
        nets = frozenset(n for i in members for n in key_nets(items[i]) if named(n))
        result.append((members, (items[members[0]]["class"], nets)))
    return result


def assign(extraction, drawn, devices):
    """The owner of each drawn unit (None for a dummy), and each group member's units."""
    labels = set(extraction.names.values())

    def layout_name(net):
        return extraction.names.get(net)

    schematic = components(devices, lambda d: d["nets"], lambda n: n in labels)
    owners = defaultdict(set)
    for indices, signature in schematic:
        for i in indices:
            owners[signature].add(owner_of(devices[i]["name"]))

    def unit_nets(unit):
        # unlabelled nets stay apart by their own identity; floating terminals never join
        return [("net", n) if layout_name(n) is None else layout_name(n)
                for n in unit["nets"] if n is not None] or [("floating", id(unit))]

    for unit in drawn:
        unit["key"] = unit_nets(unit)
        unit["owner"] = None
    layout = components(drawn, lambda u: u["key"], lambda n: isinstance(n, str))
    members = defaultdict(list)
    for indices, signature in layout:
        owner = owners.get(signature)
        if not owner:
            continue
        if len(owner) > 1:
            names = sorted(circuit_name(o) for o in owner)
            box = drawn[indices[0]]["body"].bbox()
            raise InputError(f"units at {extraction.um(box.center().x):.2f}, "
                             f"{extraction.um(box.center().y):.2f} could be {' or '.join(names)}: "
                             f"label the nets that tell them apart")
        (owner,) = owner
        for i in indices:
            drawn[i]["owner"] = owner
        if owner[0]:
            members[owner].extend(drawn[i] for i in indices)

    # every member must be drawn in full, and nothing more: npn units by count, others by area
    wanted = defaultdict(float)
    counted = {}
    for device in devices:
        owner = group_of(device["name"])
        if owner:
            wanted[owner] += device["size"]
            counted[owner] = device["class"][0] == "npn"
    for owner, size in wanted.items():
        units_of = members.get(owner, [])
        if counted[owner]:
            got, unit = len(units_of), "units"
        else:
            got, unit = sum(unit_area(u) for u in units_of) * extraction.dbu ** 2, "um2"
        if abs(got - size) > SIZE_TOLERANCE * size:
            raise InputError(f"{circuit_name(owner)}: the drawn units give {got:.4g} {unit}, "
                             f"the schematic {size:.4g}")
    return members


def unit_area(unit):
    return centroid_area(unit["body"])[0]


def metal_over(extraction, bodies):
    """Metal area over each body, by layer (um2)."""
    result = [dict() for _ in bodies]
    region = db.Region()
    for body in bodies:
        region.insert(body)
    for name, _, _ in METALS:
        metal = flat(extraction.metal[name]) & region
        for i, body in enumerate(bodies):
            result[i][name] = (metal & db.Region(body)).area() * extraction.dbu ** 2
    return result


def analyse(gds, top_name, schematic):
    devices = read_schematic(schematic, top_name)
    layout, top = load(gds, top_name)
    extraction = Extraction(layout, top)
    drawn = units(extraction)
    if not drawn:
        raise InputError(f"{gds}, cell {top_name}: no device drawn")
    members = assign(extraction, drawn, devices)
    return devices, extraction, drawn, members


def unit_labels(gds, top_name, schematic):
    """Every drawn unit's name in the circuit (None for a dummy) and its body's box in um."""
    _, extraction, drawn, _ = analyse(gds, top_name, schematic)
    return [(None if u["owner"] is None else circuit_name(u["owner"]),
             u["body"].bbox().to_dtype(extraction.dbu)) for u in drawn]


def measure(gds, top_name, schematic):
    devices, extraction, drawn, members = analyse(gds, top_name, schematic)

    # a group is measured over the members that the schematic has; one it lacks is left out,
    # and a row on it then finds no figure
    present = {group_of(d["name"]) for d in devices} - {None}
    figures = {}
    for group, names in GROUPS:
        centres = {}
        spreads = defaultdict(list)
        for member, _, _ in names:
            if (group, member) not in present:
                continue
            units_of = members[(group, member)]
            total = sx = sy = 0.0
            for unit in units_of:
                area, (x, y) = centroid_area(unit["body"])
                total += area
                sx += area * x
                sy += area * y
            centres[member] = (extraction.um(sx / total), extraction.um(sy / total))
            metals = metal_over(extraction, [u["body"] for u in units_of])
            totals = [sum(m.values()) for m in metals]
            for m in metals:
                for layer, area in m.items():
                    spreads[layer].append(area)
            figures[f"{member}_units"] = len(units_of)
            figures[f"{member}_x_um"] = centres[member][0]
            figures[f"{member}_y_um"] = centres[member][1]
            figures[f"{member}_metal_min_um2"] = min(totals)
            figures[f"{member}_metal_max_um2"] = max(totals)
        if not centres:
            continue
        points = list(centres.values())
        figures[f"{group}_centroid_um"] = max(math.dist(a, b) for a in points for b in points)
        figures[f"{group}_metal_um2"] = max(max(v) - min(v) for v in spreads.values())
    return figures


def main(argv):
    if len(argv) != 4:
        print("usage: match_check.py GDS TOPCELL SCHEMATIC.spice", file=sys.stderr)
        return 2
    try:
        figures = measure(*argv[1:])
    except InputError as error:
        print(f"match_check: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
