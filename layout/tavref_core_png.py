# Draws doc/tavref_core_layout.png from the built GDS: klayout -zz -r layout/tavref_core_png.py
import os

import pya

GDS = "build/layout/tavref_core.gds"
PNG = "doc/tavref_core_layout.png"

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1400, 720)
