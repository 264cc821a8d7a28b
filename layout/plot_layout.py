"""Draws a layout plot (doc/vref_core_layout.png, doc/vref_cal_layout.png) from a GDS with KLayout.
Given the schematic that the layout draws, it names every unit by its device in the circuit (from
the matching check's assignment), the ports on their labels, and adds a scale bar."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
import match_check  # noqa: E402

# layer, datatype, name, colour; drawn bottom to top
LAYERS = [
    (31, 0, "NWell", 0xd0e8d0),
    (1, 0, "Activ", 0x40a040),
    (26, 0, "TRANS", 0x2060c0),
    (5, 0, "GatPoly", 0xd04040),
    (28, 0, "SalBlock", 0xe0a040),
    (8, 0, "Metal1", 0x4060e0),
    (10, 0, "Metal2", 0xa050c0),
    (30, 0, "Metal3", 0x20a0a0),
    (50, 0, "Metal4", 0xc08020),
]
NAMES = (255, 0)
DUMMIES = (255, 1)
BACKING = (255, 2)
WIDTH = 1400

# text sizes (um) and the space kept for the ports' names left of the cell
LARGEST_TEXT = 5.0
SMALLEST_TEXT = 1.2
PORT_TEXT = 3.0
PORT_SPACE = 25.0
SCALE_UM = 50.0


def text(shapes, string, x, y, size, upright=False, backing=None):
    """A centred text; on a white box of its extent where a backing is given."""
    if backing is not None:
        along, across = 0.45 * len(string) * size + 0.3, 0.55 * size + 0.2
        dx, dy = (across, along) if upright else (along, across)
        backing.insert(db.DBox(x - dx, y - dy, x + dx, y + dy))
    rotation = db.DTrans.R90 if upright else db.DTrans.R0
    label = db.DText(string, db.DTrans(rotation, db.DVector(x, y)))
    label.size = size
    label.halign = db.HAlign.HAlignCenter
    label.valign = db.VAlign.VAlignCenter
    shapes.insert(label)


def name_units(layout, top, gds, schematic):
    names = top.shapes(layout.layer(*NAMES))
    dummies = top.shapes(layout.layer(*DUMMIES))
    backing = top.shapes(layout.layer(*BACKING))
    for name, box in match_check.unit_labels(gds, top.name, schematic):
        string = name or "d"
        long_side, short_side = max(box.width(), box.height()), min(box.width(), box.height())
        size = min(LARGEST_TEXT, 0.8 * short_side, long_side / (0.7 * len(string) + 0.3))
        size = max(size, SMALLEST_TEXT)
        upright = box.height() > box.width() and box.width() < 0.7 * len(string) * size
        text(dummies if name is None else names, string, box.center().x, box.center().y, size, upright,
             backing)


def name_ports(layout, top, schematic):
    """Port names left of the cell, spread apart and joined to their labels by leader lines."""
    pins = match_check.subckt_pins(schematic, top.name)
    ports = sorted((point.y * layout.dbu, string) for _, string, point in match_check.top_labels(layout, top)
                   if string in pins)
    missing = sorted(set(pins) - {string for _, string in ports})
    if missing:
        raise SystemExit(f"no label for port {' '.join(missing)} in {top.name}")
    left = top.dbbox().left
    placed = []
    for y, _ in ports:
        placed.append(max(y, placed[-1] + 1.6 * PORT_TEXT) if placed else y)
    drift = (sum(placed) - sum(y for y, _ in ports)) / len(ports)
    shapes = top.shapes(layout.layer(*NAMES))
    for (y, string), at in zip(ports, placed):
        at -= drift
        leader = [db.DPoint(left, y), db.DPoint(left - 3.0, y), db.DPoint(left - 6.0, at),
                  db.DPoint(left - 8.0, at)]
        shapes.insert(db.DPath(leader, 0.25))
        label = db.DText(string, db.DTrans(db.DVector(left - 9.0, at)))
        label.size = PORT_TEXT
        label.halign = db.HAlign.HAlignRight
        label.valign = db.VAlign.VAlignCenter
        shapes.insert(label)


def scale_bar(layout, top):
    box = top.dbbox()
    shapes = top.shapes(layout.layer(*NAMES))
    shapes.insert(db.DBox(box.left, box.bottom - 5.0, box.left + SCALE_UM, box.bottom - 4.0))
    text(shapes, f"{SCALE_UM:g} um", box.left + SCALE_UM / 2, box.bottom - 8.0, PORT_TEXT)


def plot(gds, png, width=WIDTH, schematic=None):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    cellview = view.cellview(0)
    layout = cellview.layout()
    top = cellview.cell
    if top is None:
        raise SystemExit(f"{gds}: no top cell")
    box = top.dbbox()
    layers = list(LAYERS)
    if schematic is not None:
        try:
            name_units(layout, top, gds, schematic)
            name_ports(layout, top, schematic)
        except match_check.InputError as error:
            raise SystemExit(f"plot_layout: {error}")
        scale_bar(layout, top)
        box = db.DBox(box.left - PORT_SPACE, box.bottom - 11.0, box.right, box.top)
        layers += [(*BACKING, "backing", 0xffffff), (*NAMES, "names", 0x000000),
                   (*DUMMIES, "dummies", 0x808080)]
    height = max(200, int(width * box.height() / box.width()))

    view.max_hier()
    view.clear_layers()
    for layer, datatype, name, colour in layers:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if (layer, datatype) in ((31, 0), (1, 0), NAMES, BACKING) else 5
        node.transparent = (layer, datatype) != BACKING
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if schematic is None:
        view.set_config("text-visible", "false")
    else:
        # no layer above shows the kit's or the labels' texts, so only the names added here
        # appear, in a font that follows their sizes
        view.set_config("text-visible", "true")
        view.set_config("text-font", "2")
        view.set_config("apply-text-trans", "true")
        view.set_config("text-color", "#000000")
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(png, width, height)
    if not Path(png).is_file():
        raise SystemExit(f"KLayout wrote no {png}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4, 5):
        raise SystemExit("usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH [SCHEMATIC.spice]]")
    arguments = sys.argv[1:]
    plot(arguments[0], arguments[1], *[int(w) for w in arguments[2:3]], *arguments[3:])
