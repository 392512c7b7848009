"""Add the EXTBlock layer that Magic leaves out of rppd resistors"""

import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    # copy every PolyRes shape onto EXTBlock, cell by cell
    added = 0
    if polyres is not None:
        for cell in layout.each_cell():
            for shape in cell.shapes(polyres).each():
                cell.shapes(extblock).insert(shape)
                added += 1
    layout.write(path)
    print(f"fix_gds: {added} EXTBlock shapes added to {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: fix_gds.py GDS")
    main(sys.argv[1])
