import os
import sys

import klayout.db as db
import klayout.lay as lay

# A square image of a leaf's GDS, sized so that the longer side has `size` pixels
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if len(sys.argv) < 2:
    sys.exit("usage: plot_layout.py CELL [SIZE]")
cell = sys.argv[1]
size = int(sys.argv[2]) if len(sys.argv) > 2 else 700
gds = os.path.join(root, "build", "layout", f"{cell}.gds")
png = os.path.join(root, "doc", f"{cell}_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(gds):
    sys.exit(f"{gds} is missing: run make layout")

layout = db.Layout()
layout.read(gds)
box = layout.top_cell().dbbox()
width = size if box.width() >= box.height() else max(1, round(size * box.width() / box.height()))
height = size if box.height() >= box.width() else max(1, round(size * box.height() / box.width()))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
