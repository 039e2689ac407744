import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic writes rppd without EXTBlock, and without it the extraction finds no
# resistor. Rppd.d wants 0.18 um of EXTBlock around the resistor poly, and
# EXTB.b wants 0.31 um between EXTBlock shapes, so gaps up to that are closed.
ENCLOSURE = 0.18
MERGE = 0.16


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    dbu = layout.dbu
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        block = (bodies + heads).merged().sized(round(ENCLOSURE / dbu))
        block = block.sized(round(MERGE / dbu)).sized(-round(MERGE / dbu))
        cell.shapes(extblock).insert(block)

    # no timestamps, so every run writes the same file
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(target, options)


if __name__ == "__main__":
    main(*sys.argv[1:3])
