"""Draws the MSB segment's GDS as a small PNG with the kit's layer colours.

make plots generates doc/layout_tx_seg_t.png with it.
"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 1200, max(200, round(1200 * box.height() / box.width())))
print(f"wrote {png}")
