import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
MARKS = [(7, 0), (111, 0)]  # nSD and EXTBlock

source, target = sys.argv[1:]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
if bodies.is_empty():
    sys.exit(f"no resistor body in {source}")

# The kit's rhigh has nSD and EXTBlock exactly over its pSD. The pSD of the array is taken
# whole, so the marks have no gaps between segments.
cover = psd.interacting(bodies)
for mark in MARKS:
    top.shapes(layout.layer(*mark)).insert(cover)
layout.write(target)
