# Routed ia_ctrl picture

import os

import pya

# Load the routed layout with the kit's colours
# The globals gds and png come from klayout -rd.
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(gds):
    raise SystemExit(f"no routed layout at {gds}")
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide wells, implants and the top metals, which cover the cells
for layer in view.each_layer():
    if layer.source_layer in (14, 31, 40, 51, 63, 32, 126, 134):
        layer.visible = False

view.zoom_fit()
view.save_image(png, 800, 800)
print(f"wrote {png}")
