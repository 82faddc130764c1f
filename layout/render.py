# klayout -zz -r layout/render.py -rd cell=kw_amp1
# writes doc/CELL_layout.png from build/layout/CELL.gds; the png is generated
import os

import pya

cell = globals().get("cell") or os.environ["CELL"]
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(os.path.join(root, "build/layout", cell + ".gds"), True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc", cell + "_layout.png"), 640, 640)
