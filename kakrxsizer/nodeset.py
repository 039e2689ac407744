"""Node guesses (.nodeset) for the operating point of the benches, from the figures of the
design file."""

import math
import re
from pathlib import Path

from . import design
from .topology import DECODER_INPUTS

# The wake bench holds four copies side by side, each at its own gain code (g1, g0), and
# every other bench one copy that steps through the codes, so that one guesses only the
# nodes that no code moves
COPIES = {"x6k25": (0, 0), "x12k5": (0, 1), "x25k": (1, 0), "x50k": (1, 1)}
STEPPED = "xtia"
LOOP = "xloop"    # the stepped copy of tia_loop in the loop bench
CELLS = ("tia", "tia_loop")
FOLDER = "build/benches"
FILES = {"tia.nodeset": tuple(COPIES), "xtia.nodeset": (STEPPED,), "xloop.nodeset": (LOOP,)}    # file to copies

HIGH, LOW = "high", "low"

# node inside a copy of tia: a figure of [figures.typical] or a logic level
NODES = {
    # REFERENCE LINES
    "vref": "vref_v",
    "vbn": "vbn_v",
    "vbp": "vbp_v",
    "vcp": "vcp_v",
    # TIA_AMP
    "xamp.tail": "tail_v",
    "xamp.f1": "fold_v",
    "xamp.f2": "fold_v",
    "xamp.hi": "high_v",
    "xamp.mir": "mirror_v",
    "xamp.m1": "mirror_gate_v",
    "xamp.m2": "mirror_gate_v",
    # TIA_BIAS CORE, STACK AND WINDOW. The core's NMOS line na is left free: set to its
    # typical value it stopped the operating point at slow_cold, 57 mV away in weak inversion.
    "xbias.pb": "bias.pb_v",
    "xbias.pk": "bias.pk_v",
    "xbias.rr": "bias.ready_v",
    "xbias.mid": "bias.knee_v",
    "xbias.vstack": "vref_v",
    "xbias.vfilt": "vref_v",
    "xbias.su": LOW,
    "xbias.bd": LOW,
    "xbias.vbx": LOW,
    "xbias.midx": LOW,
    "xbias.sx": LOW,
    "xbias.sr": LOW,
    # TIA_BIAS LOGIC, WINDOW CLOSED
    "xbias.ready": HIGH,
    "xbias.rdb": LOW,
    **{f"xbias.n{index}": HIGH for index in range(1, 5)},
    "xbias.d1": HIGH, "xbias.d1b": LOW, "xbias.d1s": HIGH, "xbias.d1sb": LOW,
    "xbias.d2": HIGH, "xbias.d2b": LOW, "xbias.d2s": HIGH, "xbias.d2sb": LOW,
    "xbias.boost": LOW, "xbias.boostb": HIGH, "xbias.bypass": LOW, "xbias.hold": HIGH, "xbias.pdb": HIGH,
    "xbias.g1a": HIGH, "xbias.g1b": LOW, "xbias.g2a": HIGH, "xbias.g2b": LOW, "xbias.g3a": HIGH,
}

# With no input current every node of tia_fb sits at vref, whichever branch is selected.
# Left free in the stepped copy, the series nodes of a branch just selected gave a singular
# matrix in the first Newton solve, and ngspice went on through gmin stepping.
# The loop bench always gets the extracted tia_fb, whose series nodes have other names, and
# ngspice-45 stops its KLU solve with "out of memory" where a .nodeset sits on a series node
# between rppd units of the schematic, so the loop copy leaves them out.
UNITS = (1, 2, 4, 8)    # rppd units in series in each branch, as tia_fb.sch draws them
BANK = {f"xfb.x{branch}": "vref_v" for branch in range(len(UNITS))}
SERIES = {f"xfb.r{branch}_{index}": "vref_v" for branch, count in enumerate(UNITS) for index in range(1, count)}


class NodesetError(Exception):
    pass


def _decoder(code):
    """Logic levels of tia_dec and the switch drivers of tia_fb for a gain code (g1, g0)."""
    g1, g0 = code
    nets = {"g1": g1, "g0": g0, "g1b": not g1, "g0b": not g0}
    levels = {"xdec.g0b": HIGH if nets["g0b"] else LOW, "xdec.g1b": HIGH if nets["g1b"] else LOW}
    # select k is nor(first, second, pd), with the PMOS stack a, b from vdd
    for index, (first, second) in enumerate(DECODER_INPUTS):
        selected = not nets[first] and not nets[second]
        levels[f"s{index}"] = HIGH if selected else LOW
        levels[f"xfb.sb{index}"] = LOW if selected else HIGH
        levels[f"xdec.b{index}"] = HIGH if selected else LOW
        if not nets[first]:
            levels[f"xdec.a{index}"] = HIGH
        elif not nets[second]:
            levels[f"xdec.a{index}"] = LOW
    return levels


def _nodes(copy):
    if copy == STEPPED:
        return {**NODES, **BANK, **SERIES}
    if copy == LOOP:
        return {**NODES, **BANK}
    return {**NODES, **_decoder(COPIES[copy])}


def required(copy):
    """Every node the file sets for a copy, relative to the copy."""
    return tuple(_nodes(copy))


def values(sizes, path="design"):
    """Voltage (V) of every node of each copy at typical."""
    supply = design._number(sizes, "figures.typical.vdd_v", path)
    result = {}
    for copy in (*COPIES, STEPPED, LOOP):
        result[copy] = {}
        for node, source in _nodes(copy).items():
            if source == HIGH:
                result[copy][node] = supply
            elif source == LOW:
                result[copy][node] = 0.0
            else:
                result[copy][node] = design._number(sizes, f"figures.typical.{source}", path)
    return result


def render(sizes, source="design/tia.toml", copies=tuple(COPIES)):
    lines = [f"* Written by kakrxsizer nodeset (make netlist) from {source}, figures at typical. Do not edit.",
             f"* One .nodeset line for each copy of tia: {', '.join(copies)}."]
    for copy, nodes in values(sizes, source).items():
        if copy not in copies:
            continue
        items = [f"v({copy}.{node})={value:.4g}" for node, value in nodes.items()]
        lines.append(".nodeset " + items[0])
        lines += [f"+ {item}" for item in items[1:]]
    return "\n".join(lines) + "\n"


# CHECK

def parse(text, path):
    """Node name to its value as written, from .nodeset lines and their continuations."""
    statements, nodes = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1][1].append(stripped[1:])
        elif stripped.lower().startswith(".nodeset"):
            statements.append((number, [stripped[len(".nodeset"):]]))
        else:
            raise NodesetError(f"{path}: line {number} is not a .nodeset line: {stripped!r}")
    for number, parts in statements:
        for item in " ".join(parts).split():
            match = re.fullmatch(r"v\(([^()]+)\)=(.*)", item, re.IGNORECASE)
            if not match:
                raise NodesetError(f"{path}: .nodeset at line {number} holds {item!r}, not v(node)=value")
            nodes[match.group(1).lower()] = match.group(2)
    return nodes


def copies_of(deck_text):
    """Instance names of tia, or of tia_loop, in a deck."""
    found = []
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() in CELLS:
            found.append(words[0].lower())
    return found


def check(folder, decks):
    """Every deck finds a number for every node of each of its copies in the file that it
    includes, and holds no copy that the file does not cover."""
    folder = Path(folder)
    for deck in decks:
        deck = Path(deck)
        text = deck.read_text()
        for name, covered in FILES.items():
            if f"$ROOT/{FOLDER}/{name}" not in text:
                continue
            path = folder / name
            if not path.is_file():
                raise NodesetError(f"{path}: nodeset file not found")
            nodes = parse(path.read_text(), path)
            for copy in copies_of(text):
                if copy not in covered:
                    raise NodesetError(f"{deck}: copy {copy} is none of {', '.join(covered)}, which {name} covers")
                for node in required(copy):
                    key = f"{copy}.{node}"
                    if key not in nodes:
                        raise NodesetError(f"{path} lacks {key}, which {deck} needs")
                    try:
                        value = float(nodes[key])
                    except ValueError:
                        value = math.nan
                    if not math.isfinite(value):
                        raise NodesetError(f"{path}: {key} is {nodes[key]!r}, not a number")


def write(design_path, folder, decks):
    """The nodeset files into folder, checked against the decks."""
    sizes = design.load(design_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, copies in FILES.items():
        (folder / name).write_text(render(sizes, design_path, copies))
    check(folder, decks)
    return [folder / name for name in FILES]
