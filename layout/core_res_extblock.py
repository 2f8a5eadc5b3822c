"""EXTBlock on the rppd resistors of core_res."""
import sys

import klayout.db as db

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

# draw EXTBlock over each resistor's own pSD, as the kit's PCell does
# Magic leaves it out of rppd, while the kit's deck (Rppd.d) and Magic's own GDS reader (pres)
# both need it. Magic writes the pSD as the resistor's poly grown by 0.18 um.
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
ext = psd.interacting(body)
top.shapes(layout.layer(111, 0)).insert(ext)
layout.write(gds)
print(f"{gds}: EXTBlock over {ext.count()} resistor pSD region(s)")
