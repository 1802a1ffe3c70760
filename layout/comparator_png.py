import os

import pya

# gds and png come from klayout's -rd options
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# the MIM stack hides the devices, so only its outlines are kept
for layer in view.each_layer():
    if layer.source_layer in (36, 67, 126, 129, 133, 125):
        layer.fill_color = layer.frame_color
        layer.dither_pattern = 1
view.save_image(png, 720, 920)
