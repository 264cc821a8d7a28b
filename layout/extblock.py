"""Adds EXTBlock (111/0) over every rppd that Magic wrote without it, as the kit's own rppd
cell has it: the union of the resistor's pSD and SalBlock."""
import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    salblock = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    if not resistors:
        raise SystemExit(f"{source}: no rppd cell")
    for cell in resistors:
        region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))
        if region.is_empty():
            raise SystemExit(f"{source}: {cell.name} has neither pSD nor SalBlock")
        cell.shapes(extblock).insert(region.merged())
    layout.write(target)
    return len(resistors)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: extblock.py MAGIC.gds OUT.gds")
    count = add_extblock(sys.argv[1], sys.argv[2])
    print(f"EXTBlock added to {count} rppd cell(s)")
