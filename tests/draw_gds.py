"""draw_gds: a GDS of boxes for the tests, drawn with klayout.db."""
# usage: $PYTHON_EXE tests/draw_gds.py OUT.gds '[[layer, datatype, x1, y1, x2, y2], ...]' (um)
# The cell is named as the file; an empty list writes a cell with no shapes.
import json
import os
import sys

import klayout.db as db

out, boxes = sys.argv[1], json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(os.path.splitext(os.path.basename(out))[0])
for layer, datatype, x1, y1, x2, y2 in boxes:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(out)
print(f"draw_gds: {len(boxes)} boxes into {out}")
