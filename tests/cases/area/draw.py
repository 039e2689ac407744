"""Draws a GDS case for tests/test_area.py.

    $PYTHON_EXE tests/cases/area/draw.py NAME PATH
"""

import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)
MIM = (36, 0)


def box(cell, layout, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def known(layout):
    """A 40 by 25 um cell: two rppd bodies of 2 by 10 um 0.48 um apart, a 4 by 4 um MIM
    plate over them and a 5 by 5 um one beside them, and a 2 by 0.5 um gate."""
    cell = layout.create_cell("known")
    box(cell, layout, POLYRES, 0, 0, 2, 10)
    box(cell, layout, POLYRES, 2.48, 0, 4.48, 10)
    box(cell, layout, MIM, 0.24, 3, 4.24, 7)
    box(cell, layout, MIM, 20, 0, 25, 5)
    box(cell, layout, ACTIV, 30, 0, 32, 3)
    box(cell, layout, GATPOLY, 29.8, 1, 32.2, 1.5)
    box(cell, layout, ACTIV, 0, 24, 40, 25)
    return cell


def main(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    if name == "known":
        known(layout)
    elif name == "empty":
        layout.create_cell("empty")
    elif name == "two_tops":
        known(layout)
        other = layout.create_cell("other")
        box(other, layout, ACTIV, 0, 0, 1, 1)
    else:
        raise SystemExit(f"no case {name}")
    layout.write(path)


if __name__ == "__main__":
    main(*sys.argv[1:3])
