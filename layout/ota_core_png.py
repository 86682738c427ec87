# ------------------------------------------------------------------
# ota_core_png.py  picture of the drawn OTA core
# ------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# transistors and wiring; fill, marker and text layers left out
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, size, size)
