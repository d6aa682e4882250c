#!/usr/bin/env python3
import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)   # PolyRes marker over each poly resistor body
EXTBLOCK = (111, 0)

# Magic writes rppd without EXTBlock, so the kit's deck would read it as a P+ diffusion.
# The block layer is put over every pSD area that a PolyRes marker touches.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()


def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


blocks = region(PSD).interacting(region(POLYRES)).merged()
if blocks.is_empty():
    sys.exit(f"{path}: no rppd found to block")
top.shapes(layout.layer(*EXTBLOCK)).insert(blocks)
layout.write(path)
