"""Render a drawn block's GDS to a small PNG with the kit's layer colours: plot.py GDS PNG [WIDTH HEIGHT]."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
# the default suits the tall comparator, whose height sets the scale
width, height = (int(v) for v in sys.argv[3:5]) if len(sys.argv) > 3 else (300, 1600)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
