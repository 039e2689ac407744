import argparse
import statistics
import sys
import traceback
from collections import defaultdict

import klayout.db as db

from guard_ring import METALS, VIAS, CheckError, load, read_labels, subcircuit_mos

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
POLYRES = (128, 0)

EQUAL_UM = 0.01
ROW_UM = 0.05    # devices of one row have their centres on one line


def mos(gate, drain):
    """A member found by the net of its gates and one net of its sources or drains."""
    return ("mos", gate, drain)


def rppd(first, last):
    """A member found by the two nets at the ends of its series chains."""
    return ("rppd", frozenset((first, last)))


# GROUPS OF EACH CELL
# "equal" holds the centroids of the members within 0.01 um in x and in y, "half" holds
# them within half the pitch of the group's units. Every row of a group must end in a
# dummy on its rail at both sides.

CELLS = {
    "tia_amp": ("matching_amp", [
        ("input pair", "equal", "vss", {"MI1": mos("in", "f1"), "MI2": mos("vref", "f2")}),
        ("mirror", "half", "vss", {"MNM1": mos("m2", "m1"), "MNM2": mos("m2", "m2")}),
        ("NMOS cascodes", "half", "vss", {"MNC1": mos("mir", "hi"), "MNC2": mos("mir", "mir")}),
        ("PMOS sources", "half", "vdd", {"MPS1": mos("vbp", "f1"), "MPS2": mos("vbp", "f2")}),
        ("PMOS cascodes", "half", "vdd", {"MPC1": mos("vcp", "hi"), "MPC2": mos("vcp", "mir")}),
    ]),
    "tia_fb": ("matching_fb", [
        ("feedback branches", "equal", "vss", {f"R{k}": rppd("in", f"x{k}") for k in range(4)}),
    ]),
    "tia_bias": ("matching_bias", [
        ("core", "half", "vss", {"MN1": mos("na", "na"), "MN2": mos("na", "pb"), "MNK": mos("na", "pk")}),
        ("stack", "half", "vss", {"MB": mos("mid", "mid"), "MBX": mos("midx", "midx")}),
        ("feed and boost", "half", "vdd",
         {"MPK": mos("pk", "pk"), "MPS": mos("pk", "vstack"), "MPB": mos("pk", "bd")}),
        ("reference mirror", "half", "vdd",
         {"MP1": mos("pb", "na"), "MP2": mos("pb", "pb"), "MPN": mos("pb", "vbn"), "MPR": mos("pb", "rr")}),
        ("stack resistors", "half", "vss", {"RT": rppd("vstack", "mid"), "RTX": rppd("vbx", "midx")}),
        ("degeneration", "half", "vss", {"RK": rppd("vdd", "sk"), "RSF": rppd("vdd", "ss"), "RB": rppd("vdd", "sb")}),
    ]),
}


class Devices:
    """MOS fingers and rppd segments of the flattened cell, with their nets named by the
    labels on the metal."""

    def __init__(self, layout, cell):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def layer(spec, name):
            return l2n.make_layer(layout.layer(*spec), name)

        activ = layer(ACTIV, "activ")
        gatpoly = layer(GATPOLY, "gatpoly")
        cont = layer(CONT, "cont")
        polyres = layer(POLYRES, "polyres")
        metals = [layer((number, 0), name) for number, name in METALS]
        vias = [layer((number, 0), name) for number, name in VIAS]

        # Magic draws an rppd body on the PolyRes marker alone, with GatPoly heads
        gate = gatpoly & activ
        poly = gatpoly - polyres
        body = polyres
        diffusion = activ - gatpoly
        for region, name in ((gate, "gate"), (poly, "poly"), (diffusion, "diffusion")):
            l2n.register(region, name)
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": diffusion, "G": gate, "P": poly})
        l2n.extract_devices(db.DeviceExtractorResistor("RES", 1.0), {"R": body, "C": poly})

        for region in [poly, diffusion, cont, *metals, *vias]:
            l2n.connect(region)
        l2n.connect(poly, cont)
        l2n.connect(diffusion, cont)
        l2n.connect(cont, metals[0])
        for below, via, above in zip(metals, vias, metals[1:]):
            l2n.connect(below, via)
            l2n.connect(via, above)
        l2n.extract_netlist()

        # The devices and nets below live only as long as the extraction.
        self.l2n = l2n
        self.dbu = layout.dbu
        self.circuit = l2n.netlist().circuit_by_name(cell.name)
        self.names, _ = read_labels(layout, cell, l2n, metals)
        self.units = activ.dup().flatten().merged()
        self.mos = []
        self.rppd = []
        for device in self.circuit.each_device():
            nets = {}
            for terminal in device.device_class().terminal_definitions():
                net = device.net_for_terminal(terminal.id())
                nets[terminal.name] = None if net is None else net.cluster_id
            centre = (device.trans.disp.x, device.trans.disp.y)    # in um
            entry = {"nets": nets, "centre": centre}
            (self.mos if device.device_class().name == "MOS" else self.rppd).append(entry)
        self.chains = self.trace_chains()

    def named(self, net):
        return self.names.get(net, set()) if net is not None else set()

    def trace_chains(self):
        """Names at the two ends of the series chain of each segment. A net inside a chain
        joins exactly two segment ends and nothing else."""
        ends_of_net = defaultdict(list)
        for index, entry in enumerate(self.rppd):
            for net in entry["nets"].values():
                if net is not None:
                    ends_of_net[net].append(index)
        others = {net for entry in self.mos for net in entry["nets"].values() if net is not None}

        def inner(net):
            return net is not None and len(ends_of_net[net]) == 2 and net not in others

        chains = {}
        for start, entry in enumerate(self.rppd):
            if start in chains:
                continue
            members = {start}
            ends = []
            for net in entry["nets"].values():
                previous = start
                while inner(net):
                    following = [index for index in ends_of_net[net] if index != previous][0]
                    if following in members:
                        break
                    members.add(following)
                    first, second = self.rppd[following]["nets"].values()
                    net = second if first == net else first
                    previous = following
                ends.append(frozenset(self.named(net)))
            for index in members:
                chains[index] = ends
        return chains

    def is_dummy(self, entry, rail):
        return all(rail in self.named(net) for net in entry["nets"].values())

    def member_of(self, kind, entry, index, selector):
        if kind == "mos":
            _, gate, drain = selector
            nets = entry["nets"]
            return gate in self.named(nets["G"]) and (drain in self.named(nets["S"]) or drain in self.named(nets["D"]))
        first_end, last_end = self.chains[index]
        a, b = sorted(selector[1])
        return a in first_end and b in last_end or a in last_end and b in first_end

    def unit_centre(self, point):
        """Centre of the diffusion of the unit that holds a MOS gate."""
        probe = db.Point(round(point[0] / self.dbu), round(point[1] / self.dbu))
        for polygon in self.units.each():
            if polygon.inside(probe):
                centre = polygon.bbox().center()
                return (centre.x * self.dbu, centre.y * self.dbu)
        return point


def rows_of(entries):
    """Entries grouped by the height of their centres."""
    rows = []
    for entry in sorted(entries, key=lambda entry: entry["centre"][1]):
        if rows and abs(rows[-1][0] - entry["centre"][1]) < ROW_UM:
            rows[-1][1].append(entry)
        else:
            rows.append([entry["centre"][1], [entry]])
    return [(y, sorted(members, key=lambda entry: entry["centre"][0])) for y, members in rows]


def check_group(devices, group, netlist=None):
    name, limit, rail, members = group
    kind = next(iter(members.values()))[0]
    pool = devices.mos if kind == "mos" else devices.rppd
    found = {member: [] for member in members}
    for index, entry in enumerate(pool):
        for member, selector in members.items():
            if devices.member_of(kind, entry, index, selector):
                found[member].append(entry)
                entry["member"] = (name, member)
                break
    faults = []
    missing = [member for member, entries in found.items() if not entries]
    if missing:
        return [f"{name}: no devices of {', '.join(missing)}"], ""

    # each MOS member holds as many fingers in the extracted netlist as here
    if netlist is not None and kind == "mos":
        for member, (_, gate, drain) in members.items():
            count = sum(fingers for d, g, s, fingers in netlist if g == gate and drain in (d, s))
            if count != len(found[member]):
                faults.append(f"{name}: {member} has {len(found[member])} fingers in the layout and {count} "
                              f"in the netlist")

    centroids = {member: (statistics.fmean(entry["centre"][0] for entry in entries),
                          statistics.fmean(entry["centre"][1] for entry in entries))
                 for member, entries in found.items()}
    # the worst pair by the measure of the limit: the larger of |dx| and |dy| for
    # "equal", the distance for "half"
    def apart(pair):
        dx, dy = (abs(centroids[pair[0]][k] - centroids[pair[1]][k]) for k in (0, 1))
        return max(dx, dy) if limit == "equal" else (dx ** 2 + dy ** 2) ** 0.5

    pairs = [(a, b) for i, a in enumerate(members) for b in list(members)[i + 1:]]
    worst = max(pairs, key=apart)
    dx = abs(centroids[worst[0]][0] - centroids[worst[1]][0])
    dy = abs(centroids[worst[0]][1] - centroids[worst[1]][1])

    # rows and their end dummies
    rows = 0
    pitches = []
    dummies_missing = []
    for y, row in rows_of(pool):
        inside = [entry for entry in row if entry.get("member", (None,))[0] == name]
        if not inside:
            continue
        rows += 1
        first = row.index(inside[0])
        last = row.index(inside[-1])
        for side, position in (("left", first - 1), ("right", last + 1)):
            if not 0 <= position < len(row) or not devices.is_dummy(row[position], rail):
                dummies_missing.append(f"{side} end of the row at y = {y:.3f} um")
        if kind == "mos":
            centres = sorted({devices.unit_centre(entry["centre"])[0] for entry in inside})
        else:
            centres = sorted(entry["centre"][0] for entry in inside)
        pitches.extend(b - a for a, b in zip(centres, centres[1:]))
    for missing_dummy in dummies_missing:
        faults.append(f"{name}: no dummy on {rail} at the {missing_dummy}")

    if limit == "equal":
        bound = f"at most {EQUAL_UM} um in x and in y"
        if dx > EQUAL_UM or dy > EQUAL_UM:
            faults.append(f"{name}: centroids of {worst[0]} and {worst[1]} apart by {dx:.3f} um in x and "
                          f"{dy:.3f} um in y, over {EQUAL_UM} um")
    else:
        pitch = statistics.median(pitches) if pitches else 0.0
        offset = apart(worst)
        bound = f"at most half the unit pitch of {pitch:.3f} um"
        if not pitches:
            faults.append(f"{name}: no unit pitch, every row holds one unit")
        elif offset > pitch / 2:
            faults.append(f"{name}: centroids of {worst[0]} and {worst[1]} apart by {offset:.3f} um, over half "
                          f"the unit pitch of {pitch:.3f} um")
    placed = ", ".join(f"{member} {len(found[member])} at ({x:.3f}, {y:.3f})"
                       for member, (x, y) in centroids.items())
    summary = (f"{name}: {placed}; largest offset {dx:.3f} um in x and {dy:.3f} um in y ({bound}); "
               f"{rows} rows, end dummies {'missing' if dummies_missing else 'on ' + rail}")
    return faults, summary


def check(path, cell_name, only=None, netlist_path=None):
    if cell_name not in CELLS:
        raise CheckError(f"no matched groups are listed for cell {cell_name}")
    figure, groups = CELLS[cell_name]
    if only is not None:
        groups = [group for group in groups if group[0] == only]
        if not groups:
            raise CheckError(f"cell {cell_name} has no group {only}")
    netlist = subcircuit_mos(netlist_path, cell_name) if netlist_path else None
    layout, cell = load(path, cell_name)
    devices = Devices(layout, cell)
    faults = []
    summaries = []
    for group in groups:
        group_faults, summary = check_group(devices, group, netlist)
        faults.extend(group_faults)
        if summary:
            summaries.append(summary)
    return figure, faults, summaries


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroids and end dummies of the matched groups of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--group", help="judge this group of the cell alone")
    parser.add_argument("--netlist", help="extracted SPICE netlist whose MOS devices of each member must be "
                        "as many as its fingers in the layout")
    options = parser.parse_args(argv)
    try:
        figure, faults, summaries = check(options.gds, options.cell, options.group, options.netlist)
    except CheckError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print(f"matching: the check crashed on {options.gds}, no figure given", file=sys.stderr)
        return 1
    for line in summaries + faults:
        print(line)
    print(f"{figure} = {0 if faults else 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
