# ============================================================================
# plot.py   PNG view of a GDS in the kit's layer colours
# ============================================================================

import os

import pya

WIDTH = int(globals().get("width", "800"))

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.active_cellview().cell.dbbox()
box = box.enlarged(box.width() * 0.01, box.height() * 0.01)
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(output, WIDTH, height)
