# ------------------------------------------------------------------------------------------------
# extblock.py : adds EXTBlock over the rppd resistors of a Magic GDS
# ------------------------------------------------------------------------------------------------
# Magic writes the resistor body (PolyRes, 128/0) but no EXTBlock (111/0), without which the
# resistor is no device. EXTBlock covers the body's poly, grown by 0.18 um as the PDK's cells draw it.
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if body.is_empty():
    sys.exit("extblock: no resistor body in " + path)
block = (poly.interacting(body) + body).merged().sized(180)
top.shapes(layout.layer(111, 0)).insert(block.merged())
layout.write(path)
