# Sampler layout picture
import os

import pya

GDS = os.environ.get("SAMPLER_GDS", "build/gds/sampler.gds")
PNG = os.environ.get("SAMPLER_PNG", "doc/sampler_layout.png")
WIDTH = int(os.environ.get("SAMPLER_PNG_WIDTH", "900"))
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# Draw every level of the hierarchy with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Keep the picture small enough to commit
box = view.box()
height = int(WIDTH * box.height() / box.width())
view.save_image(PNG, WIDTH, height)
print("render: %s, %d x %d px" % (PNG, WIDTH, height))
