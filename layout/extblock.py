"""Add the EXTBlock marker (111/0) that Magic leaves out of its rppd cells."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
PSD_OVER_UM = 0.18  # pSD enclosure of the poly, as the kit's rppd PCell draws it


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    polyres = layout.find_layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    marked = 0

    for cell in layout.each_cell():
        if polyres is None or cell.shapes(polyres).is_empty():
            continue
        if not cell.name.startswith("rppd"):
            sys.exit(f"extblock: PolyRes in cell {cell.name}, which is no rppd cell")
        body = db.Box()
        for layer in (GATPOLY, SALBLOCK, POLYRES):
            index = layout.find_layer(*layer)
            if index is not None:
                for shape in cell.shapes(index).each():
                    body += shape.bbox()
        over = round(PSD_OVER_UM / layout.dbu)
        cell.shapes(extblock).insert(body.enlarged(over, over))
        marked += 1

    layout.write(target)
    print(f"extblock: {marked} rppd cells marked in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    main(*sys.argv[1:])
