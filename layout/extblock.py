"""Add EXTBlock (111/0) to the resistors that Magic's rppd generator drew, over their pSD,
as the kit's own rppd has it. Magic has no such layer, and without it no resistor is found."""

import sys

import klayout.db as db

for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    implant, block = layout.layer(14, 0), layout.layer(111, 0)
    for cell in layout.each_cell():
        if cell.name.startswith("rppd_") and cell.shapes(block).is_empty():
            cell.shapes(block).insert(db.Region(cell.shapes(implant)))
    layout.write(path)
