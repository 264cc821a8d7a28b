"""Draws a layout plot (doc/vref_core_layout.png, doc/vref_cal_layout.png) from a GDS with KLayout."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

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
WIDTH = 1400


def plot(gds, png, width=WIDTH):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"{gds}: no top cell")
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, name, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if layer in (31, 1) else 5
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(png, width, height)
    if not Path(png).is_file():
        raise SystemExit(f"KLayout wrote no {png}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH]")
    plot(sys.argv[1], sys.argv[2], *[int(w) for w in sys.argv[3:]])
