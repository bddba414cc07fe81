# Layout picture for the docs: klayout -zz -rd gds=IN.gds -rd png=OUT.png -r scripts/layout_png.py
import os

import pya

tech_dir = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
properties = os.path.join(tech_dir, "sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 900)
