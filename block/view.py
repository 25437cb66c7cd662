import sys

import klayout.db as db

# The flow streams each I/O pin's stub on the pin purpose alone, with no
# drawn metal under the label, so the block view draws the same rectangles
# on the metal, as the level above connects them.
METALS = (68, 69, 70, 71, 72)
PIN, DRAWING = 16, 20

source, target, old, new = sys.argv[1:5]
layout = db.Layout()
layout.read(source)
top = layout.cell(old)
if top is None:
    sys.exit(f"no cell {old} in {source}")
top.name = new
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if info.datatype != PIN or info.layer not in METALS:
        continue
    drawing = layout.layer(info.layer, DRAWING)
    for shape in top.shapes(index).each():
        if not shape.is_text():
            top.shapes(drawing).insert(shape)
layout.write(target)
