# Makes doc/plots/ring_core.png from build/layout/ring_core.gds (make layout-plot), run by klayout -zz.
import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/layout/ring_core.gds")
png = globals().get("png", "doc/plots/ring_core.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Implants, wells and marker layers hide the devices at this scale, so only the
# routing and device layers are shown.
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 760)
