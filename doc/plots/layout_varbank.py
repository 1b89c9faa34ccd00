import os

import pya

# Run as: klayout -zz -rd gds=build/layout/varbank.gds -rd png=doc/plots/layout_varbank.png -r doc/plots/layout_varbank.py
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 700, 1100)
