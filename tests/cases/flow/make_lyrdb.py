# make_lyrdb.py: writes the KLayout report databases drc4.lyrdb and drc0.lyrdb in this folder, the
# fixtures of tests/flow.test, with KLayout's own rdb module (the format the DRC deck writes).
# Run: $PYTHON_EXE tests/cases/flow/make_lyrdb.py
# drc4: four markers, three of a rule whose name is blank (as the deck prints M1.S.2), two of them
# at the top level and one in a kit cell, and one of M2.W.1 at the top level. drc0: none.
import os
import klayout.db as db
import klayout.rdb as rdb

here = os.path.dirname(os.path.abspath(__file__))

r = rdb.ReportDatabase("ASAP7 DRC runset")
top = r.create_cell("guphi_ctrl")
tie = r.create_cell("TIEHIx1_ASAP7_75t_R")
blank = r.create_category("  ")
blank.description = "M1.S.2 : Min. spacing between two M1' edges, when one edge is > 36 nm : 25nm"
width = r.create_category("M2.W.1")
width.description = "M2.W.1 : Min. width of M2 : 18nm"


def add(cell, category, box):
    item = r.create_item(cell.rdb_id(), category.rdb_id())
    item.add_value(db.DBox(*box))


add(top, blank, (0, 0, 0.01, 0.02))
add(top, blank, (1, 0, 1.01, 0.02))
add(tie, blank, (0, 0, 0.01, 0.02))
add(top, width, (2, 2, 2.2, 2.01))
r.save(os.path.join(here, "drc4.lyrdb"))

empty = rdb.ReportDatabase("ASAP7 DRC runset")
empty.create_cell("guphi_ctrl")
empty.create_category("M2.W.1")
empty.save(os.path.join(here, "drc0.lyrdb"))
