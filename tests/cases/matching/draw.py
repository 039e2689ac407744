"""Draws a GDS case for tests/test_matching.py: MOS fingers and rppd segments, each on its
own diffusion or poly, with its nets named by labels on their Metal1 pads.

    $PYTHON_EXE tests/cases/matching/draw.py NAME PATH
"""

import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
LABEL = (8, 25)
POLYRES = (128, 0)

PITCH = 3.0
DUMMY = ("vss", "vss", "vss")

# input pair members: gate, source, drain
A = ("in", "tail", "f1")
B = ("vref", "tail", "f2")
# mirror members
M = ("m2", "vss", "m1")
N = ("m2", "vss", "m2")
# core members of tia_bias
CORE = {"A": ("na", "vss", "na"), "B": ("na", "rs", "pb"), "K": ("na", "vss", "pk")}


class Drawing:
    def __init__(self, cell_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell_name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def pad(self, x, y, net, poly=False):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cell.shapes(self.layout.layer(*LABEL)).insert(db.DText(net, db.DTrans(x, y)))

    def finger(self, x, y, nets, length=1.0, width=5.0):
        gate, source, drain = nets
        self.box(ACTIV, x - length / 2 - 0.6, y - width / 2, x + length / 2 + 0.6, y + width / 2)
        self.box(GATPOLY, x - length / 2, y - width / 2 - 0.3, x + length / 2, y + width / 2 + 0.8)
        self.pad(x, y + width / 2 + 0.5, gate)
        self.pad(x - length / 2 - 0.35, y, source)
        self.pad(x + length / 2 + 0.35, y, drain)

    def row(self, y, fingers, start=0.0, shifts=None):
        shifts = shifts or {}
        for index, nets in enumerate(fingers):
            self.finger(start + index * PITCH + shifts.get(index, 0.0), y, nets)

    def segment(self, x, y, length=10.0):
        """An rppd body with its two heads; returns the head pads' heights."""
        self.box(POLYRES, x - 0.5, y, x + 0.5, y + length)
        self.box(GATPOLY, x - 0.5, y - 0.5, x + 0.5, y)
        self.box(GATPOLY, x - 0.5, y + length, x + 0.5, y + length + 0.5)
        return y - 0.25, y + length + 0.25

    def head(self, x, y, net=None):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL1, x - 0.2, y - 0.15, x + 0.2, y + 0.15)
        if net:
            self.cell.shapes(self.layout.layer(*LABEL)).insert(db.DText(net, db.DTrans(x, y)))

    def resistors(self, order, chains):
        """Segments in a row by the letters of order, D for a dummy on vss. Each letter's
        chains take its segments two at a time, joined at the top."""
        taken = {}
        for index, letter in enumerate(order):
            x = index * PITCH
            low, high = self.segment(x, 0.0)
            if letter == "D":
                self.head(x, low, "vss")
                self.head(x, high, "vss")
                continue
            first, last = chains[letter]
            count = taken.get(letter, 0)
            taken[letter] = count + 1
            self.head(x, high)
            self.head(x, low, first if count % 2 == 0 else last)
            if count % 2 == 1:
                self.box(METAL1, x - PITCH - 0.2, high - 0.15, x + 0.2, high + 0.15)

    def write(self, path):
        self.layout.write(path)


def pair(rows, shifts=None, right_dummy=True):
    drawing = Drawing("tia_amp")
    for number, letters in enumerate(rows):
        fingers = [DUMMY] + [A if letter == "A" else B for letter in letters] + [DUMMY] * right_dummy
        drawing.row(number * 10.0, fingers, shifts=(shifts or {}).get(number))
    return drawing


def mirror(letters, shifts=None):
    drawing = Drawing("tia_amp")
    fingers = [DUMMY] + [M if letter == "A" else N for letter in letters] + [DUMMY]
    drawing.row(0.0, fingers, shifts=shifts)
    return drawing


CASES = {
    "pair_good": lambda: pair(["ABBA", "BAAB"]),
    "pair_aabb": lambda: pair(["AABB", "AABB"]),
    # the second A of the lower row moved right, its centroid by a quarter of the move
    "pair_inside_equal": lambda: pair(["ABBA", "BAAB"], {0: {4: 0.036}}),
    "pair_past_equal": lambda: pair(["ABBA", "BAAB"], {0: {4: 0.044}}),
    "pair_right_dummy_missing": lambda: pair(["ABBA", "BAAB"], right_dummy=False),
    "pair_no_devices": lambda: pair(["", ""]),
    "mirror_good": lambda: mirror("ABBA"),
    "mirror_ab_ab": lambda: mirror("ABAB"),
    # the last unit and the right dummy moved right, the centroid offset by half the move
    "mirror_inside_half": lambda: mirror("ABBA", {4: 2.98, 5: 2.98}),
    "mirror_past_half": lambda: mirror("ABBA", {4: 3.02, 5: 3.02}),
    "stack_resistors_good": None,
    "stack_resistors_apart": None,
}


def core(letters):
    drawing = Drawing("tia_bias")
    drawing.row(0.0, [DUMMY] + [CORE[letter] for letter in letters] + [DUMMY])
    return drawing


def core_rows(lower, upper):
    """Two rows of core members, F for a device of no member between them."""
    drawing = Drawing("tia_bias")
    letters = dict(CORE, F=("pd", "vss", "vss"))
    for number, row in enumerate((lower, upper)):
        drawing.row(number * 10.0, [DUMMY] + [letters[letter] for letter in row] + [DUMMY])
    return drawing


# MN1 (A) at (3, 0), MN2 (B) at (15, 0) and MNK (K) at (12, 10): MN1 and MN2 are furthest
# apart in x, 12 um, but MN1 and MNK are furthest apart, 13.454 um
CASES["core_diagonal"] = lambda: core_rows("AFFFB", "FFFK")


# MN1 (A) and MN2 (B) furthest apart in one, MN2 and MNK (K) in the other
CASES["core_good"] = lambda: core("ABKKBA")
CASES["core_first_pair_apart"] = lambda: core("AAKKBB")
CASES["core_last_pair_apart"] = lambda: core("BBAAKK")


def stack_resistors(order):
    drawing = Drawing("tia_bias")
    drawing.resistors(order, {"X": ("vbx", "midx"), "T": ("vstack", "mid")})
    return drawing


CASES["stack_resistors_good"] = lambda: stack_resistors("DXXTTXXD")
CASES["stack_resistors_apart"] = lambda: stack_resistors("DTTXXXXD")


def main(name, path):
    if name not in CASES:
        raise SystemExit(f"no case {name}")
    CASES[name]().write(path)


if __name__ == "__main__":
    main(*sys.argv[1:3])
