# ----------------------------------------------------------------------------------------------------------------------
# hood_esd_plot.py : picture of the drawn clamp core
# ----------------------------------------------------------------------------------------------------------------------
import os

import pya

gds   = "build/layout/hood_esd.gds"
png   = "doc/hood_esd_layout.png"
size  = (900, 820)
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Activ, GatPoly, NWell, resistor, Metal2, TopMetal1, TopMetal2, MIM and the labels
shown = {(1, 0), (5, 0), (31, 0), (128, 0), (10, 0), (126, 0), (134, 0), (36, 0), (134, 25), (10, 25)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current().dup()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, *size)
