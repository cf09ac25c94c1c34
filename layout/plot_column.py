"""Draws the column from its GDS into doc/column_layout.png with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/saurel_column.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/column_layout.png"
colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the column is tall and narrow, so the picture keeps its aspect
box = view.cellview(0).layout().top_cell().dbbox()
height = 1600
width = int(height * 1.04 * box.width() / box.height())
view.save_image(png, width, height)
