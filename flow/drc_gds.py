# drc_gds.py: the GDS that the KLayout deck checks (flow/flow.tcl, before the DRC). The flow's
# GDS (the platform's def2stream with its asap7.lyt) draws the block's own pins on each metal's pin
# datatype (251) only, and part of each port's pin shape lies outside its wire on the drawing
# datatype 0, the only one the deck reads. This copies the top cell's own pin shapes of M1 to M9
# (layers 19, 20, 30, ..., 90, datatype 251) onto datatype 0 of the same layer, so that the deck
# checks the ports' metal too; the kit's cells are left as they are. Everything else is unchanged.
# Usage: $PYTHON_EXE flow/drc_gds.py IN.gds OUT.gds
import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("usage: drc_gds.py IN.gds OUT.gds")
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"error: {sys.argv[1]} has {len(tops)} top cells, not one")
top = tops[0]
copied = 0
for metal in (19, 20, 30, 40, 50, 60, 70, 80, 90):
    pins = layout.find_layer(metal, 251)
    if pins is None:
        continue
    drawn = layout.layer(metal, 0)
    for shape in top.shapes(pins).each():
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            top.shapes(drawn).insert(shape)
            copied += 1
layout.write(sys.argv[2])
print(f"drc_gds: {copied} pin shapes of {top.name} copied onto the drawing datatype")
