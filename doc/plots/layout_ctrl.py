import pya

# Run as: klayout -zz -rd gds=build/flow/results/sky130hd/qpll_ctrl/base/6_final.gds -rd png=doc/plots/layout_ctrl.png -r doc/plots/layout_ctrl.py
# Only the metal layers are drawn, because the well, implant and li1 layers hide the routing at
# this size.
LAYERS = [
    ("met1", 68, 20, 0x2060ff),
    ("met2", 69, 20, 0xe03030),
    ("met3", 70, 20, 0x20a040),
    ("met4", 71, 20, 0xc08000),
    ("met5", 72, 20, 0x8040c0),
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.clear_layers()
for name, layer, datatype, color in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 600, 600)
