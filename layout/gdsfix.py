"""dco_core GDS fix-up (generated GDS; run after Magic by make layout).

Magic writes the kit's rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0), which
the kit's LVS deck needs to find them: each is added over the resistor cell's pSD (14/0), as the
kit's PCells draw them. Usage: $PYTHON_EXE layout/gdsfix.py FILE.gds
"""
import sys

import klayout.db as db

PSD, NSD, EXTB = (14, 0), (7, 0), (111, 0)

ly = db.Layout()
ly.read(sys.argv[1])
psd = ly.layer(*PSD)
added = 0
for cell in ly.each_cell():
    name = cell.name
    if not (name.startswith("rppd_") or name.startswith("rhigh_")):
        continue
    shapes = db.Region(cell.shapes(psd))
    targets = [EXTB] + ([NSD] if name.startswith("rhigh_") else [])
    for lay in targets:
        cell.shapes(ly.layer(*lay)).insert(shapes)
        added += 1
ly.write(sys.argv[1])
print(f"gdsfix: {added} layers added in resistor cells of {sys.argv[1]}")
