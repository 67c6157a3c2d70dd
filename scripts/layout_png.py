"""PNG of a GDS with the kit's layer colours: klayout -zz -r scripts/layout_png.py -rd gds=... -rd png=..."""

import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1600

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox()
view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
view.save_image(png, WIDTH, int(WIDTH * (box.height() + 0.02 * box.width()) / (1.02 * box.width())))  # noqa: F821
