# =============================================================================
# extblock.py              EXTBlock over the rppd resistors of a GDS
# =============================================================================

"""Magic writes rppd without the EXTBlock layer (111/0) that marks a resistor for extraction, so the
layer is drawn here over each rppd cell's pSD and SalBlock, as the kit's own cell draws it."""

import sys

import klayout.db as db

PSD       = (14, 0)
SALBLOCK  = (28, 0)
EXTBLOCK  = (111, 0)


def mark(path):
    layout = db.Layout()
    layout.read(path)
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region()
        for layer in (PSD, SALBLOCK):
            region += db.Region(cell.shapes(layout.layer(*layer)))
        if region.is_empty():
            raise SystemExit(f"{path}: {cell.name} has no pSD or SalBlock")
        cell.shapes(extblock).insert(region.merged())
        marked += 1
    if marked == 0:
        raise SystemExit(f"{path}: no rppd cell found")
    layout.write(path)
    print(f"{path}: EXTBlock drawn in {marked} rppd cells")


if __name__ == "__main__":
    mark(sys.argv[1])
