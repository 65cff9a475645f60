import sys

import klayout.db as db

# Magic writes rhigh without nSD and EXTBlock; both follow the pSD box of each segment as in the kit's PCell
source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
resistors = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
marker = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).interacting(resistors)
if resistors.is_empty() or marker.is_empty():
    sys.exit(f"{source}: no rhigh found")
for number, datatype in ((7, 0), (111, 0)):
    top.shapes(layout.layer(number, datatype)).insert(marker)
layout.write(target)
