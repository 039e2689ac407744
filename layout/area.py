"""Area of a built cell split into rppd bodies, cap_cmim plates, MOS gates and the rest.

    $PYTHON_EXE layout/area.py GDS [--cell NAME]

Prints one 'name = value' line per figure, in um2. A cell whose GDS cannot be read, or that
has no shapes, fails.
"""

import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)
MIM = (36, 0)


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def split(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable GDS ({error})") from error
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise ValueError(f"{path}: no cell {cell_name}")
    box = cell.dbbox()
    if box.empty():
        raise ValueError(f"{path}: cell {cell.name} is empty")

    square = layout.dbu ** 2
    bodies = _region(layout, cell, POLYRES)
    closing = round(0.3 / layout.dbu)    # closes the 0.48 um between segments of one array
    arrays = bodies.sized(closing).sized(-closing)
    plates = _region(layout, cell, MIM)
    gates = _region(layout, cell, GATPOLY) & _region(layout, cell, ACTIV)
    figures = {
        "width_um": box.width(),
        "height_um": box.height(),
        "box_um2": box.width() * box.height(),
        "rppd_um2": bodies.area() * square,
        "cmim_um2": plates.area() * square,
        "cmim_over_rppd_um2": (plates & arrays).area() * square,
        "gate_um2": gates.area() * square,
    }
    figures["rest_um2"] = figures["box_um2"] - figures["rppd_um2"] - figures["gate_um2"] \
        - (figures["cmim_um2"] - figures["cmim_over_rppd_um2"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    try:
        figures = split(arguments.gds, arguments.cell)
    except ValueError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
