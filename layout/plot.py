# ----------------------------------------------------------------------------------------------------------------------
# plot.py : picture of a drawn cell, by KLayout
# ----------------------------------------------------------------------------------------------------------------------
# klayout -zz -rd cell=NAME [-rd size=WxH] -r layout/plot.py: build/layout/NAME.gds to doc/NAME_layout.png
import os

import pya

cell  = globals().get("cell") or "hood_esd"
size  = tuple(int(value) for value in (globals().get("size") or "900x820").split("x"))
gds   = f"build/layout/{cell}.gds"
png   = globals().get("png") or f"doc/{cell}_layout.png"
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
