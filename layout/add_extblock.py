#!/usr/bin/env python3
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)   # PolyRes marker over each poly resistor body
EXTBLOCK = (111, 0)

# Magic writes rppd and rhigh without EXTBlock, so the kit's deck would read them as P+ diffusion.
# The block layer is put over every pSD area that a PolyRes marker touches. Magic also writes rhigh
# without its nSD, which tells it from rppd, so nSD is copied from the pSD of every rhigh cell.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()


def region(layer, cell=top):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


blocks = region(PSD).interacting(region(POLYRES)).merged()
if blocks.is_empty():
    sys.exit(f"{path}: no poly resistor found to block")
top.shapes(layout.layer(*EXTBLOCK)).insert(blocks)

high = db.Region()
instances = top.begin_instances_rec()
while not instances.at_end():
    cell = instances.inst_cell()
    if cell.name.startswith("rhigh"):
        high.insert(region(PSD, cell).transformed(instances.trans() * instances.inst_trans()))
    instances.next()
if not high.is_empty():
    top.shapes(layout.layer(*NSD)).insert(high.merged())
layout.write(path)
