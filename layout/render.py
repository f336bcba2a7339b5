# Sampler layout picture
import os

import pya

GDS = os.environ.get("SAMPLER_GDS", "build/gds/sampler.gds")
PNG = os.environ.get("SAMPLER_PNG", "doc/sampler_layout.png")
WIDTH = int(os.environ.get("SAMPLER_PNG_WIDTH", "800"))
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# Draw every level of the hierarchy in the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Fit the cell with a small margin and keep its aspect ratio
bbox = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
height = int(WIDTH * bbox.height() / bbox.width())
view.zoom_box(bbox)
view.save_image(PNG, WIDTH, height)
print("render: %s, %d x %d px, %d bytes" % (PNG, WIDTH, height, os.path.getsize(PNG)))
