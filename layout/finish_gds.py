"""Finish Magic's GDS of the TIA for the kit's DRC and LVS.

Magic writes an rppd resistor as GatPoly heads, PolyRes body, pSD and
SalBlock, but no EXTBlock (111/0), which the kit's decks need over the whole
resistor: EXTBlock enclosing its poly by 0.18 um (Rppd.d). Neighbouring
units' blocks are merged so that no gap under EXTB.b (0.31 um) remains.

usage: python3 finish_gds.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
EXT_ENCLOSURE_UM = 0.18   # Rppd.d
EXT_SPACE_UM = 0.31       # EXTB.b: gaps narrower than this are filled


def region(layout, cell, lp):
    return db.Region(cell.begin_shapes_rec(layout.layer(*lp)))


def main(src, dst):
    layout = db.Layout()
    layout.read(src)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "tia":
        sys.exit(f"finish_gds: expected one top cell 'tia' in {src}, got {[c.name for c in tops]}")
    top = tops[0]
    dbu = layout.dbu

    poly = (region(layout, top, GATPOLY) + region(layout, top, POLYRES)).merged()
    body = poly & region(layout, top, PSD) & region(layout, top, SALBLOCK)
    resistors = poly.interacting(body)
    if resistors.is_empty():
        sys.exit(f"finish_gds: no rppd found in {src}")

    grow = int(round(EXT_ENCLOSURE_UM / dbu))
    close = int(round(EXT_SPACE_UM / 2 / dbu)) + 1
    ext = resistors.sized(grow).sized(close).sized(-close)
    ext = (ext + region(layout, top, EXTBLOCK)).merged()
    top.shapes(layout.layer(*EXTBLOCK)).clear()
    top.shapes(layout.layer(*EXTBLOCK)).insert(ext)
    layout.write(dst)
    print(f"finish_gds: EXTBlock over {resistors.count()} rppd, {ext.count()} shape(s) -> {dst}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
