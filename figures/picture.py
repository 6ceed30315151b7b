"""Layout pictures for the datasheet."""
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0
LABEL_PT = 18
BAND_PX = 34
OVERSAMPLING = 3

if len(sys.argv) < 5:
    sys.exit("usage: picture.py OUT.png WIDTH HEIGHT LAYOUT.gds [LAYOUT.gds ...]")
png = sys.argv[1]
width, height = int(sys.argv[2]), int(sys.argv[3])
sources = sys.argv[4:]
for gds in sources:
    if not os.path.isfile(gds):
        sys.exit(f"picture: no layout at {gds} (run make layout or make flow-picture)")

# Find the label font
font = subprocess.run(["fc-match", "-f", "%{file}", "DejaVu Sans"], capture_output=True, text=True).stdout
if not os.path.isfile(font):
    sys.exit("picture: no font file found by fc-match")

# Place the layouts side by side, bottoms aligned
# Each block is read into a layout of its own and copied, because two blocks' generated
# device cells can share a name and differ.
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("blocks")
labels = []
x = 0.0
for gds in sources:
    part = db.Layout()
    part.read(gds)
    source_top = part.top_cell()
    cell = layout.create_cell(source_top.name)
    cell.copy_tree(source_top)
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    labels.append((source_top.name, x + box.width() / 2))
    print(f"picture: {source_top.name} {box.width():.1f} x {box.height():.1f} um from {gds}")
    x += box.width() + GAP_UM

# Render with the kit's layer colours, above a band left for the labels
# The layout's own texts are hidden: KLayout draws them in a pixel font that does not read
# at this scale ("ota" came out as "aia").
print(f"picture: -> {png}")
view = lay.LayoutView()
view.show_layout(layout, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Frame the blocks with a margin, at the picture's own aspect ratio
# Spare height goes above the blocks, so that the names sit close under them.
shown = top.dbbox().enlarged(0.03 * max(top.dbbox().width(), top.dbbox().height()))
aspect = width / (height - BAND_PX)
if shown.width() < aspect * shown.height():
    shown = shown.enlarged((aspect * shown.height() - shown.width()) / 2, 0)
else:
    shown = db.DBox(shown.left, shown.bottom, shown.right, shown.bottom + shown.width() / aspect)
view.save_image_with_options(png, width, height - BAND_PX, 0, OVERSAMPLING, 0, shown, False)

# Write each block's name under its centre in the band
command = ["convert", png, "-background", "#ffffff", "-gravity", "north", "-extent", f"{width}x{height}",
           "-font", font, "-pointsize", str(LABEL_PT), "-fill", "#202020"]
for name, centre in labels:
    offset = round((centre - shown.center().x) / shown.width() * width)
    command += ["-annotate", f"{offset:+d}{height - BAND_PX + 4:+d}", name]
# Keep a palette of 128 colours, because the oversampled edges of a routed block otherwise
# triple the file's size.
subprocess.run(command + ["-strip", "-colors", "128", f"PNG8:{png}"], check=True)
print(f"picture: written, {os.path.getsize(png) // 1024} kB")
