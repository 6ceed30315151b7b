"""Layout pictures for the datasheet."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0

if len(sys.argv) < 5:
    sys.exit("usage: picture.py OUT.png WIDTH HEIGHT LAYOUT.gds [LAYOUT.gds ...]")
png = sys.argv[1]
width, height = int(sys.argv[2]), int(sys.argv[3])
sources = sys.argv[4:]
for gds in sources:
    if not os.path.isfile(gds):
        sys.exit(f"picture: no layout at {gds} (run make layout or make flow-picture)")

# Place several layouts side by side, bottoms aligned, each under its own name
# Each block is read into a layout of its own and copied, because two blocks' generated
# device cells can share a name and differ.
layout = db.Layout()
if len(sources) == 1:
    layout.read(sources[0])
else:
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    text_layer = layout.layer(70, 5)
    x = 0.0
    for gds in sources:
        part = db.Layout()
        part.read(gds)
        source_top = part.top_cell()
        cell = layout.create_cell(source_top.name)
        cell.copy_tree(source_top)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        label = db.DText(source_top.name, db.DTrans(x + box.width() / 2, -16.0))
        label.size = 10.0
        label.halign = db.HAlign.HAlignCenter
        top.shapes(text_layer).insert(label)
        print(f"picture: {source_top.name} {box.width():.1f} x {box.height():.1f} um from {gds}")
        x += box.width() + GAP_UM

# Render with the kit's layer colours
print(f"picture: -> {png}")
view = lay.LayoutView()
view.show_layout(layout, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("apply-text-trans", "true")
view.set_config("text-font", "1")
view.zoom_fit()
view.save_image(png, width, height)
print("picture: written")
