# Layout picture

import os

import pya

# Read the options given with klayout -rd
# gds and png are required. hide adds layers to the hidden set, labels=0
# turns the text off, and width and height set the picture in pixels.
options = globals()
extra = [int(number) for number in str(options.get("hide", "")).split(",") if number.strip()]
labels = str(options.get("labels", "1")) != "0"
width = int(options.get("width", 900))
height = int(options.get("height", 800))
if not os.path.isfile(gds):
    raise SystemExit(f"no layout at {gds}")

# Load the layout with the kit's colours
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true" if labels else "false")

# Hide the wells and implants, which cover the devices
for layer in view.each_layer():
    if layer.source_layer in [14, 31, 40, 51, 63, 32] + extra:
        layer.visible = False

view.zoom_fit()
view.save_image(png, width, height)
print(f"wrote {png}")
