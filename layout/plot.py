import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [("Activ", 1, 0, "#00c000"), ("GatPoly", 5, 0, "#d00000"), ("NWell", 31, 0, "#a0a0a0"),
          ("Metal1", 8, 0, "#0050ff"), ("Metal2", 10, 0, "#e0a000"), ("Metal3", 30, 0, "#00b0b0"),
          ("Metal4", 50, 0, "#b000b0"), ("Metal5", 67, 0, "#606000"), ("TopMetal1", 126, 0, "#804000")]


def render(gds, png, width=1600, height=1000, box=None):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for name, layer, datatype, color in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(color[1:], 16)
        node.frame_color = int(color[1:], 16)
        node.dither_pattern = 1 if name in ("NWell",) else 5
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    gds, png = sys.argv[1], sys.argv[2]
    box = [float(v) for v in sys.argv[3].split(",")] if len(sys.argv) > 3 else None
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    render(gds, png, box=box)
