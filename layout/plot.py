# ------------------------------------------------------------------------------
# plot.py  PNG view of a block layout
# ------------------------------------------------------------------------------
# Run with klayout -zz -r layout/plot.py -rd gds=... -rd png=...
import os

import pya

KIT = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
LYP = os.path.join(KIT, "tech/sg13g2.lyp")

gds = globals().get("gds", "build/layout/mambra_core.gds")
png = globals().get("png", "doc/mambra_core_layout.png")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# 800 pixels wide, as tall as the block's outline asks
box = view.active_cellview().cell.dbbox()
height = max(400, round(800 * box.height() / box.width() * 1.05))
view.save_image_with_options(png, 800, height, 0, 0, 0, pya.DBox(), False)
print(f"{png}: written from {gds}")
