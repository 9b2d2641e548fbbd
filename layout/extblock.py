# ----------------------------------------------------------------------------
# layout/extblock.py   EXTBlock over rppd resistors in Magic's GDS
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

SALBLOCK = (28, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    """Covers every pSD shape that meets a SalBlock shape with EXTBlock; returns the count."""
    layout = db.Layout()
    layout.read(path)
    salblock = layout.find_layer(*SALBLOCK)
    psd = layout.find_layer(*PSD)
    if salblock is None or psd is None:
        return 0
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        blocks = db.Region(cell.shapes(salblock))
        if blocks.is_empty():
            continue
        covers = db.Region(cell.shapes(psd)).interacting(blocks)
        covers.merge()
        cell.shapes(extblock).insert(covers)
        count += covers.count()
    layout.write(path)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py GDS EXPECTED_COUNT")
    found = add_extblock(sys.argv[1])
    expected = int(sys.argv[2])
    if found != expected:
        sys.exit(f"extblock.py: {found} EXTBlock shapes written, {expected} expected")
    print(f"extblock.py: {found} EXTBlock shape(s) written to {sys.argv[1]}")
