import argparse
import math
import os
import sys
import traceback

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

# metal stack from the bottom, each with the via up to the next metal
METALS = [(8, "Metal1"), (10, "Metal2"), (30, "Metal3"), (50, "Metal4"), (67, "Metal5"), (126, "TopMetal1")]
VIAS = [(19, "Via1"), (29, "Via2"), (49, "Via3"), (66, "Via4"), (125, "TopVia1")]
LABEL_DATATYPES = (25, 0)

REACH = 1.0

# An open ring is told from no ring by closing the tap over its gaps. Gaps up to
# twice the largest closing are found, a wider one reads as no ring.
CLOSINGS = (0.1, 0.5, 2.0)


class CheckError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({error})")
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise CheckError(f"{path}: no cell {cell_name} (top cells: {tops})")
    cell.flatten(True)
    return layout, cell


def net_at(l2n, metal, point):
    # probe_net also finds a shape one database unit away, so the hit is held to the
    # metal itself, edges included.
    net = l2n.probe_net(metal, point)
    if net is None:
        return None
    for polygon in l2n.shapes_of_net(net, metal, True).merged().each():
        if polygon.inside(point):
            return net
    return None


def read_labels(layout, cell, l2n, metals):
    """Names of the extracted nets by cluster id, from the labels on each metal, and the
    labels that lie on no metal of their layer."""
    names = {}
    strays = []
    for (number, name), metal in zip(METALS, metals):
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                point = text.trans.disp
                net = net_at(l2n, metal, point)
                if net is None:
                    strays.append((text.string, point, f"{number}/{datatype}", name))
                else:
                    names.setdefault(net.cluster_id, set()).add(text.string)
    return names, strays


class Extraction:
    """Nets of the flattened cell from GatPoly and the p+ tap up to TopMetal1, named
    by the labels on their metal."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n

        def layer(spec, name):
            return l2n.make_layer(layout.layer(*spec), name)

        activ = layer(ACTIV, "activ")
        gatpoly = layer(GATPOLY, "gatpoly")
        cont = layer(CONT, "cont")
        psd = layer(PSD, "psd")
        nwell = layer(NWELL, "nwell")
        self.metals = [layer((number, 0), name) for number, name in METALS]
        vias = [layer((number, 0), name) for number, name in VIAS]

        # Poly over Activ is channel, not p+, so a poly line across the ring opens it.
        self.gate = gatpoly & activ
        self.tap = (activ & psd) - nwell - gatpoly
        l2n.register(self.gate, "gate")
        l2n.register(self.tap, "tap")

        # connectivity
        for region in [self.gate, gatpoly, self.tap, cont, *self.metals, *vias]:
            l2n.connect(region)
        l2n.connect(self.gate, gatpoly)
        l2n.connect(gatpoly, cont)
        l2n.connect(self.tap, cont)
        l2n.connect(cont, self.metals[0])
        for below, via, above in zip(self.metals, vias, self.metals[1:]):
            l2n.connect(below, via)
            l2n.connect(via, above)
        l2n.extract_netlist()

        self.circuit = l2n.netlist().circuit_by_name(cell.name)
        self.cont = cont.dup().flatten()
        self.metal1 = self.metals[0].dup().flatten()
        self.names, self.stray_labels = read_labels(layout, cell, l2n, self.metals)

    def net_names(self, net):
        return self.names.get(net.cluster_id, set())

    def nets_named(self, name):
        return [net for net in self.circuit.each_net() if name in self.net_names(net)]

    def gates_of(self, net):
        return list(self.l2n.shapes_of_net(net, self.gate, True).merged().each())

    def all_gates(self):
        """Each gate of the cell with the names of its net."""
        return [(self.net_names(net), polygon) for net in self.circuit.each_net()
                for polygon in self.gates_of(net)]

    def net_of_tap(self, polygon):
        probe = db.Region(polygon)
        for net in self.circuit.each_net():
            shapes = self.l2n.shapes_of_net(net, self.tap, True)
            if not shapes.is_empty() and not shapes.interacting(probe).is_empty():
                return net
        return None


class Report:
    def __init__(self, dbu):
        self.dbu = dbu
        self.faults = []

    def point(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"

    def centre(self, box):
        return self.point(box.center())

    def span(self, box):
        return f"{self.point(box.p1)} to {self.point(box.p2)}"

    def fault(self, text):
        self.faults.append(text)


def hole_regions(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(n)))) for n in range(polygon.holes())]


def encloses(polygon, gate):
    inner = db.Region(gate)
    return any(not inner.inside(hole).is_empty() for hole in hole_regions(polygon))


def disk(radius, points=128):
    # The corners sit on the circle, so the chords fall inside it by under a nanometre.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


class RingCheck:
    def __init__(self, extraction, report, supply, pair):
        self.extraction = extraction
        self.report = report
        self.supply = supply
        self.pair = set(pair)
        self.gates = extraction.all_gates()
        self.dbu = extraction.dbu
        self.tap = extraction.tap.dup().flatten().merged()
        self.rings = [polygon for polygon in self.tap.each() if polygon.holes() > 0]
        self.closed = {}

    def ring_faults(self, ring):
        faults = []
        where = f"ring {self.report.span(ring.bbox())}"

        # contacts all round, each under Metal1
        body = db.Region(ring)
        contacts = self.extraction.cont & self.extraction.metal1 & body
        reach = round(REACH / self.dbu)
        covered = contacts.minkowski_sum(disk(reach)) if not contacts.is_empty() else db.Region()
        # Slivers of two database units left by the polygon disk are dropped.
        bare = (body - covered).sized(-2).sized(2)
        for stretch in bare.merged().each():
            faults.append(f"{where}: no contact within {REACH:g} um from {self.report.span(stretch.bbox())}")

        # A ring around more than the pair and its dummies (gates on the ring's net) is
        # not the pair's own, so an outer ring of the cell cannot stand in for it.
        foreign = [polygon for names, polygon in self.gates
                   if not names & (self.pair | {self.supply}) and encloses(ring, polygon)]
        if foreign:
            places = ", ".join(self.report.centre(polygon.bbox()) for polygon in foreign[:3])
            more = f" and {len(foreign) - 3} more" if len(foreign) > 3 else ""
            faults.append(f"{where}: also holds {len(foreign)} gates of other devices, at {places}{more}")

        # supply net
        net = self.extraction.net_of_tap(ring)
        names = self.extraction.net_names(net) if net is not None else set()
        if not names:
            faults.append(f"{where}: connects to no labelled metal, not to {self.supply}")
        elif self.supply not in names:
            faults.append(f"{where}: on net {', '.join(sorted(names))}, not {self.supply}")
        elif len(names) > 1:
            others = ", ".join(sorted(names - {self.supply}))
            faults.append(f"{where}: net {self.supply} is shorted to {others}")
        return faults

    def gap(self, gate):
        for closing in CLOSINGS:
            if closing not in self.closed:
                size = round(closing / self.dbu)
                self.closed[closing] = self.tap.sized(size).sized(-size).merged()
            for polygon in self.closed[closing].each():
                if polygon.holes() and encloses(polygon, gate):
                    return list((db.Region(polygon) - self.tap).merged().each())
        return []

    def run(self, gates):
        containing = [{index for index, ring in enumerate(self.rings) if encloses(ring, polygon)}
                      for _, polygon in gates]
        common = set.intersection(*containing)

        # one ring around all, good if any of them is
        if common:
            faults = [self.ring_faults(self.rings[index]) for index in sorted(common, key=self.area)]
            if [] not in faults:
                for listed in faults:
                    for fault in listed:
                        self.report.fault(fault)
            return

        # the ring around most of the gates, the smallest on a tie
        counts = {index: sum(index in found for found in containing) for index in range(len(self.rings))}
        chosen = None
        if counts and max(counts.values()) > 0:
            chosen = min(counts, key=lambda index: (-counts[index], self.area(index)))
            for fault in self.ring_faults(self.rings[chosen]):
                self.report.fault(fault)

        # gates left out
        for (name, polygon), found in zip(gates, containing):
            if chosen in found:
                continue
            where = f"{name} gate at {self.report.centre(polygon.bbox())}"
            if found:
                other = self.rings[min(found, key=self.area)]
                self.report.fault(f"{where}: in a different ring, {self.report.span(other.bbox())}, "
                                  f"from the other pair gates")
            elif gaps := self.gap(polygon):
                spans = "; ".join(self.report.span(gap.bbox()) for gap in gaps)
                self.report.fault(f"{where}: ring open, gap at {spans}")
            elif chosen is not None:
                self.report.fault(f"{where}: outside the ring {self.report.span(self.rings[chosen].bbox())}")
            elif self.rings:
                self.report.fault(f"{where}: outside every closed ring of p+ tap")
            else:
                self.report.fault(f"{where}: no ring")

    def area(self, index):
        return self.rings[index].bbox().area()


def subcircuit_mos(path, cell_name):
    """Drain, gate and source nets and finger count (ng, 1 where not given) of each MOS
    device of the cell's subcircuit in a SPICE netlist."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    inside = found = False
    lines = []
    for line in open(path, errors="replace").read().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell_name
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm" and len(words) > 5:
            if words[5].endswith(("nmos", "pmos")):
                fingers = 1
                for word in words[6:]:
                    key, _, value = word.partition("=")
                    if key.lower() == "ng":
                        try:
                            fingers = int(value)
                        except ValueError:
                            raise CheckError(f"{path}: {words[0]} has ng={value}, not a whole number") from None
                devices.append((words[1], words[2], words[3], fingers))
    if not found:
        raise CheckError(f"{path}: no subcircuit {cell_name}")
    return devices


def netlist_gates(path, cell_name, gate_names):
    """MOS fingers of the cell's subcircuit in a SPICE netlist, counted by gate net."""
    counts = dict.fromkeys(gate_names, 0)
    for _, gate, _, fingers in subcircuit_mos(path, cell_name):
        if gate in counts:
            counts[gate] += fingers
    return counts


def check(path, cell_name, gate_names, supply, netlist=None):
    layout, cell = load(path, cell_name)
    extraction = Extraction(layout, cell)
    report = Report(layout.dbu)

    def unnamed(name):
        strays = [f"label {name} at {report.point(point)} on {layer} is on no {metal}"
                  for text, point, layer, metal in extraction.stray_labels if text == name]
        report.fault(f"net {name}: no label on metal names it" + "".join(f", {stray}" for stray in strays))

    # pair gates, each a device of the netlist when one is given
    devices = netlist_gates(netlist, cell_name, gate_names) if netlist else None
    gates = []
    for name in gate_names:
        nets = extraction.nets_named(name)
        if not nets:
            unnamed(name)
            continue
        found = [polygon for net in nets for polygon in extraction.gates_of(net)]
        if not found:
            report.fault(f"net {name}: reaches no gate")
        elif devices is not None and devices[name] != len(found):
            report.fault(f"net {name}: {len(found)} gates in the layout, {devices[name]} MOS fingers "
                         f"in the netlist")
        gates.extend((name, polygon) for polygon in found)

    if gates:
        if not extraction.nets_named(supply):
            unnamed(supply)
        RingCheck(extraction, report, supply, gate_names).run(gates)
    return report.faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard ring around the input pair of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gates", required=True, help="comma-separated nets of the pair gates")
    parser.add_argument("--net", required=True, help="net of the ring")
    parser.add_argument("--netlist", help="extracted SPICE netlist whose MOS devices on the gate nets "
                        "must be the gates found")
    parser.add_argument("--figure", default="guard_ring_amp")
    options = parser.parse_args(argv)
    gate_names = [name.strip() for name in options.gates.split(",") if name.strip()]
    if not gate_names:
        parser.error("--gates names no net")

    try:
        faults = check(options.gds, options.cell, gate_names, options.net, options.netlist)
    except CheckError as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print(f"guard_ring: the check crashed on {options.gds}, no {options.figure} given", file=sys.stderr)
        return 1

    for fault in faults:
        print(fault)
    print(f"{options.figure} = {0 if faults else 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
