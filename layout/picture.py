"""Layout pictures for the datasheet."""
import os
import sys

import klayout.lay as lay

# Render a GDS with the kit's layer colours (default: the drawn OTA)
gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/figures/ota_layout.png"
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (560, 900)
if not os.path.isfile(gds):
    sys.exit(f"picture: no layout at {gds} (run make layout or make flow-picture)")
print(f"picture: {gds} -> {png}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, width, height)
print("picture: written")
