import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)

WIDTH = 0.36
PITCH = 0.5
CONTACT = 0.16
PSD_OVERLAP = 0.1


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("amp")
        self.device = self.nmos()

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def region(self, cell, layer, region):
        cell.shapes(self.layout.layer(*layer)).insert(region)

    def contact(self, cell, layer, x, y):
        half = CONTACT / 2
        self.box(cell, layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))

    def nmos(self):
        cell = self.layout.create_cell("nmos")
        self.box(cell, ACTIV, 0, 0, 2.0, 1.0)
        self.box(cell, GATPOLY, 0.775, -0.3, 1.225, 1.3)
        self.box(cell, GATPOLY, 0.7, 1.3, 1.3, 1.8)
        self.contact(cell, CONT, 1.0, 1.55)
        self.box(cell, METAL1, 0.85, 1.4, 1.15, 1.7)
        for x in (0.3, 1.7):
            self.contact(cell, CONT, x, 0.5)
            self.box(cell, METAL1, x - 0.15, 0.35, x + 0.15, 0.65)
        return cell

    def place(self, x, y):
        self.top.insert(db.DCellInstArray(self.device.cell_index(), db.DTrans(x, y)))

    def gate_wire(self, x, y, name, labelled=True, datatype=25):
        self.contact(self.top, VIA1, x + 1.0, y + 1.55)
        self.box(self.top, METAL2, x + 0.85, y + 1.4, x + 1.15, y + 6.0)
        if not labelled:
            return
        if name == "in":
            self.contact(self.top, VIA2, x + 1.0, y + 5.8)
            self.box(self.top, METAL3, x + 0.8, y + 5.5, x + 1.2, y + 6.5)
            self.label((METAL3[0], datatype), name, x + 1.0, y + 6.2)
        else:
            self.label((METAL2[0], datatype), name, x + 1.0, y + 5.8)

    def ring(self, x1, y1, x2, y2, bare_side=None, gap=None):
        """A p+ ring whose contact line runs from (x1, y1) to (x2, y2)."""
        half = WIDTH / 2
        outer = db.DBox(x1 - half, y1 - half, x2 + half, y2 + half)
        inner = db.DBox(x1 + half, y1 + half, x2 - half, y2 - half)
        dbu = self.layout.dbu
        ring = db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))
        activ = ring.dup()
        if gap is not None:
            activ -= db.Region(db.DBox(*gap).to_itype(dbu))
        self.region(self.top, ACTIV, activ)
        self.region(self.top, METAL1, ring)
        self.region(self.top, PSD, ring.sized(round(PSD_OVERLAP / dbu)))

        columns = round((x2 - x1) / PITCH)
        rows = round((y2 - y1) / PITCH)
        points = set()
        for k in range(columns + 1):
            points.add((x1 + k * PITCH, y1))
            points.add((x1 + k * PITCH, y2))
        for k in range(1, rows):
            if bare_side != "left":
                points.add((x1, y1 + k * PITCH))
            if bare_side != "right":
                points.add((x2, y1 + k * PITCH))
        for x, y in sorted(points):
            self.contact(self.top, CONT, round(x, 3), round(y, 3))


def draw(case, path):
    drawing = Drawing()
    ring_label = {"vdd": "vdd", "floating": None, "to_vdd": None}.get(case, "vss")
    vref_x = {"moved": 10.0, "two_rings": 6.0}.get(case, 4.0)

    drawing.place(0, 0)
    drawing.place(vref_x, 0)
    datatype = 0 if case == "text_on_metal" else 25
    drawing.gate_wire(0, 0, "in", datatype=datatype)
    drawing.gate_wire(vref_x, 0, "vref", labelled=case != "no_label", datatype=datatype)

    if case == "two_rings":
        drawing.ring(-1.0, -1.0, 3.0, 2.5)
        drawing.ring(5.0, -1.0, 9.0, 2.5)
        drawing.label(METAL1_LABEL, "vss", -1.0, 0.5)
        drawing.label(METAL1_LABEL, "vss", 9.0, 0.5)
    elif case == "dummy":
        drawing.ring(-8.0, -2.0, 8.0, 4.0)
        drawing.label(METAL1_LABEL, "vss", -8.18, 0.5)
    elif case not in ("no_ring", "outer_only"):
        gap = (3.25, -2.3, 3.255, -1.7) if case in ("gap", "outer_and_open") else None
        bare_side = "right" if case == "three_sides" else None
        drawing.ring(-2.0, -2.0, 8.0, 4.0, bare_side=bare_side, gap=gap)
        # on the outer edge of the ring's Metal1, as a label at a pin edge would be
        if ring_label:
            drawing.label(METAL1_LABEL, ring_label, -2.18, 0.5)

    # a third device with its own gate net, in an outer ring of the whole cell
    if case in ("outer_only", "outer_and_open", "outer_and_good"):
        drawing.place(14.0, 0)
        drawing.gate_wire(14.0, 0, "vbn")
        drawing.ring(-4.0, -4.0, 18.0, 8.0)
        drawing.label(METAL1_LABEL, "vss", -4.18, 0.5)

    # a dummy inside the pair's ring, its gate on vss
    if case == "dummy":
        drawing.place(-6.0, 0)
        drawing.gate_wire(-6.0, 0, "vss")

    if case == "to_vdd":
        drawing.contact(drawing.top, VIA1, -2.0, 1.5)
        drawing.box(drawing.top, METAL2, -4.0, 1.35, -1.85, 1.65)
        drawing.label(METAL2_LABEL, "vdd", -3.8, 1.5)

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(path, options)


CASES = ("good", "no_ring", "gap", "moved", "three_sides", "vdd", "to_vdd", "floating", "two_rings", "no_label",
         "text_on_metal", "outer_only", "outer_and_open", "outer_and_good", "dummy")

if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit(f"usage: draw.py {{{','.join(CASES)}}} OUT.gds")
    draw(*sys.argv[1:])
