# ==============================================================================
# finish_gds.py      add the rppd EXTBlock layer to Magic's GDS
# ==============================================================================
"""Magic leaves EXTBlock (111/0) out of the rppd resistors it writes, and the
kit's LVS deck needs it to recognise them. It is drawn over the pSD shape of
each resistor, as the kit's own PCell does."""
import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def finish(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
    salblock = db.Region(top.begin_shapes_rec(layout.layer(*SALBLOCK))).merged()
    if salblock.is_empty():
        raise SystemExit(f"{path}: no SalBlock, so no rppd was drawn")
    blocks = psd.interacting(salblock)
    if blocks.count() != salblock.count():
        raise SystemExit(f"{path}: {salblock.count()} resistor bodies but "
                         f"{blocks.count()} pSD shapes around them")
    top.shapes(layout.layer(*EXTBLOCK)).insert(blocks)
    layout.write(path)
    return blocks.count()


if __name__ == "__main__":
    count = finish(sys.argv[1])
    print(f"EXTBlock over {count} resistors")
