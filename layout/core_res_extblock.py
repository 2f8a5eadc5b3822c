"""Adds EXTBlock (111/0) to the rppd resistors of a GDS that Magic wrote (layout/core_res.tcl).

Magic's IHP output leaves EXTBlock out of rppd; the kit's deck (Rppd.d: 0.18 um round the poly)
and Magic's own GDS reader (pres = PolyRes and EXTBlock and SalBlock and pSD) both need it.
EXTBlock is drawn where the kit's PCell draws it: over each resistor's own pSD, which Magic
writes as the resistor's poly (body and heads) grown by 0.18 um. Usage: python3 THIS FILE.gds
"""
import sys

import klayout.db as db

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
ext = psd.interacting(body)
top.shapes(layout.layer(111, 0)).insert(ext)
layout.write(gds)
print(f"{gds}: EXTBlock over {ext.count()} resistor pSD region(s)")
