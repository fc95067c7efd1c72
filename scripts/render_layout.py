#!/usr/bin/env python3
"""Render a drawn block's GDS to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LONGEST_PX = 640
# Layers drawn in the picture, as GDS layer/datatype
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "66/44", "67/44", "68/44", "64/5", "93/44", "94/20"}


def render(gds, png, lyp):
    """Write png from the top cell of gds."""
    if not os.path.isfile(gds):
        raise SystemExit(f"render_layout: no GDS at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()

    # Hide the marker and text layers
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = f"{props.source_layer}/{props.source_datatype}" in SHOWN
        view.set_layer_properties(node, props)
        node.next()

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    scale = LONGEST_PX / max(box.width(), box.height())
    width_px, height_px = max(1, int(box.width() * scale)), max(1, int(box.height() * scale))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width_px, height_px)
    print(f"render_layout: {png}, {box.width():.2f} x {box.height():.2f} um")


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: render_layout.py CELL.gds CELL.png")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(lyp):
        raise SystemExit(f"render_layout: no layer properties at {lyp}")
    render(argv[1], argv[2], lyp)


if __name__ == "__main__":
    main(sys.argv)
