# Draws doc/tavref_layout.png, every drawn block side by side from its built GDS in the order of
# BLOCKS, bottom edges aligned and 10 um apart: klayout -zz -r layout/blocks_png.py
import os

import pya

BLOCKS = ["tavref_core", "tavref_bias", "tavref_start", "tavref_trim", "tavref_tmux"]
PNG = "doc/tavref_layout.png"
GAP_UM = 10.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("tavref_blocks")
x = 0.0
for block in BLOCKS:
    source = pya.Layout()
    source.read(f"build/layout/{block}.gds")
    cell = layout.create_cell(block)
    cell.copy_tree(source.cell(block))
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1600, 260)
