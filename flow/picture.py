"""Picture of the routed stitia_cal for the datasheet."""
import os
import sys

import klayout.lay as lay

# Render the routed GDS with the kit's layer colours
gds = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/sky130hd/stitia_cal/base/6_final.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/figures/stitia_cal_layout.png"
if not os.path.isfile(gds):
    sys.exit(f"picture: no routed layout at {gds} (run make flow)")
print(f"picture: {gds} -> {png}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 640, 640)
print("picture: written")
