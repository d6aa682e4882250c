#!/usr/bin/env python3
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
TEXT_LAYER = (8, 25)   # Metal1 text, used here for the block names only
GAP_UM = 20.0

# The given blocks side by side at one scale, bottoms aligned, each named below itself.
png, gds_files = sys.argv[1], sys.argv[2:]
if not gds_files:
    sys.exit("usage: plot_blocks.py OUT.png BLOCK.gds ...")
sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("drawn_blocks")
text_layer = sheet.layer(*TEXT_LAYER)
x = 0.0
for path in gds_files:
    if not os.path.isfile(path):
        sys.exit(f"no GDS at {path}")
    block = db.Layout()
    block.read(path)
    source = block.top_cell()
    cell = sheet.create_cell(source.name)
    cell.copy_tree(source)
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    top.shapes(text_layer).insert(db.DText(source.name, db.DTrans(x, -10.0), 6.0, 0))
    print(f"{source.name}: {box.width():.1f} um x {box.height():.1f} um")
    x += box.width() + GAP_UM

with tempfile.TemporaryDirectory() as folder:
    merged = os.path.join(folder, "drawn_blocks.gds")
    sheet.write(merged)
    view = lay.LayoutView()
    view.load_layout(merged, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    view.zoom_fit()
    view.save_image(png, 1600, 420)
print(f"wrote {png}")
