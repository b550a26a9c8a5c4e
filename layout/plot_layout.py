#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py : renders a GDS top cell to a small PNG
# ------------------------------------------------------------------------------
"""Usage: plot_layout.py LAYOUT.gds IMAGE.png (run with KLayout's Python)."""

import os
import pathlib
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 960, 500
LIMIT_BYTES = 200_000

# Layers shown, by GDS layer/datatype: wells, diffusion, poly, li, met1 to
# met4 and capm. Implants and markers would hide the drawing.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds, png):
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if properties.exists():
        view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(png), WIDTH, HEIGHT)
    size = pathlib.Path(png).stat().st_size
    if size > LIMIT_BYTES:
        sys.exit(f"{png}: {size} bytes, over {LIMIT_BYTES}")
    print(f"{png}: {size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
