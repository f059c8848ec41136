# Layout picture

import os

import pya

# globals gds and png come from klayout -rd
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide the wells and implants, which cover the devices
for layer in view.each_layer():
    if layer.source_layer in (14, 31, 40, 51, 63, 32):
        layer.visible = False

view.zoom_fit()
view.save_image(png, 900, 800)
print(f"wrote {png}")
