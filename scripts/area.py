import sys

import klayout.db as db

# The area of a GDS's top cell at its bounding box, in um2
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"{sys.argv[1]}: {len(tops)} top cells, not one")
box = tops[0].dbbox()
if box.empty():
    sys.exit(f"{sys.argv[1]}: the top cell is empty")
print(f"area_um2 = {box.width() * box.height():.3f}")
