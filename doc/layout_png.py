# Picture of a drawn block for the documents, run as:
#   klayout -zz -r doc/layout_png.py -rd gds=build/layout/CELL.gds -rd png=doc/plots/CELL_layout.png

import os

import pya

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 800

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(TECH)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

box = view.box()
height = max(200, round(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)
