# Routed controller picture

# Run in KLayout from the project's root: klayout -zz -r flow/plot_layout.py [-rd gds=GDS] [-rd png=PNG]
import os
import sys

import pya

WIDTH = 640
HEIGHT = 640

gds_path = globals().get("gds", "build/flow/results/sky130hd/march_bist/base/6_final.gds")
png_path = globals().get("png", "doc/bist_layout.png")
lyp_path = globals().get("lyp", os.path.join(os.environ.get("FLOW_HOME", ""), "platforms/sky130hd/sky130hd.lyp"))

for path in (gds_path, lyp_path):
    if not os.path.isfile(path):
        print(f"plot_layout: {path} is missing", file=sys.stderr)
        sys.exit(1)

# load the layout with the platform's colours
view = pya.LayoutView()
view.load_layout(gds_path)
view.load_layer_props(lyp_path)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# write the picture
view.save_image(png_path, WIDTH, HEIGHT)
print(f"plot_layout: wrote {png_path}")
