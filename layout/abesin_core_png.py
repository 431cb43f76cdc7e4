import os

import pya

gds = os.environ.get("GDS", "build/layout/abesin_core.gds")
png = os.environ.get("PNG", "doc/abesin_core_layout.png")
layers = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
shown = {"64/18", "65/20", "64/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "66/13"}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# DNW, diffusion, poly, li and the metals only; markers and implants hidden
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = f"{props.source_layer}/{props.source_datatype}" in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 1000, 620)
