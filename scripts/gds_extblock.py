"""Adds the EXTBlock layer that Magic's GDS output leaves off the kit's rppd resistors."""

import sys

import klayout.db as kdb

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18  # EXTBlock beyond the resistor's poly, as the kit's Magic output rules draw it


def main(path):
    layout = kdb.Layout()
    layout.read(path)
    gatpoly, polyres, extblock = (layout.layer(*spec) for spec in (GATPOLY, POLYRES, EXTBLOCK))
    margin = int(round(MARGIN_UM / layout.dbu))
    resistors = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        body = kdb.Region(cell.shapes(polyres))
        heads = kdb.Region(cell.shapes(gatpoly)).merged().interacting(body)
        cell.shapes(extblock).insert((body + heads).merged().sized(margin).merged())
        resistors += 1
    layout.write(path)
    print(f"{path}: EXTBlock added to {resistors} resistor cells")


if __name__ == "__main__":
    main(sys.argv[1])
