import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "layout", "ota.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc", "ota_layout.png")
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, size, size)
