"""The extracted netlist with the parallel fingers of MOS merged into one device.

Magic extracts every finger as a device of its own, so the extracted tia holds about ten
times the MOS of its schematic, and a transient bench of four copies ran 3.6 min against
the schematic's 45 s. Fingers of one model, width and length whose gate, bulk and the two
ends of the channel are on the same nets are merged into one device of ng fingers, with
the sum of their widths and of their junction areas and perimeters, as the schematic
gives a device of ng fingers. A finger whose ends are swapped is merged with its drain
and source figures swapped. With --nets, only fingers whose drain, gate and source nets
all match the regular expression are merged. Every other line is written as it was.

Run as: python3 layout/fingers.py [--nets REGEX] EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SIZES = ("w", "l")
SUMS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class FingerError(Exception):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip(), re.IGNORECASE)
    if not match:
        raise FingerError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def lines_of(text, where):
    """Statements, with continuation lines joined to theirs."""
    statements = []
    for number_, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not statements:
                raise FingerError(f"{where}: line {number_} continues no statement")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:].strip())
        else:
            statements.append((number_, line))
    return statements


def parse_mos(line, where):
    words = line.split()
    names = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if len(names) != 5 or names[4] not in MOS:
        return None
    values = {}
    for word in params:
        key, _, value = word.partition("=")
        values[key.lower()] = value
    for key in (*SIZES, *SUMS):
        if key not in values:
            raise FingerError(f"{where}: {words[0]} has no {key}")
    if "ng" in values and number(values["ng"], where) != 1:
        raise FingerError(f"{where}: {words[0]} already has {values['ng']} fingers")
    figures = {key: number(values[key], where) for key in (*SIZES, *SUMS)}
    return {"name": words[0], "nets": names[:4], "model": names[4], "figures": figures,
            "rest": {key: value for key, value in values.items() if key not in (*SIZES, *SUMS, "ng")}}


def merge(text, where="netlist", nets=None):
    """The netlist text with parallel MOS fingers merged, only those on nets that all match
    the compiled expression nets where given; returns it and the counts of the fingers
    merged and of the devices they became."""
    out, groups = [], {}
    for number_, line in lines_of(text, where):
        place = f"{where}: line {number_}"
        stripped = line.strip()
        if stripped[:1].lower() != "x":
            out.append(line)
            continue
        device = parse_mos(stripped, place)
        if device is None:
            out.append(line)
            continue
        drain, gate, source, bulk = device["nets"]
        if nets is not None and not all(nets.fullmatch(net) for net in (drain, gate, source)):
            out.append(line)
            continue
        key = (device["model"], gate, bulk, tuple(sorted((drain, source))),
               round(device["figures"]["w"] * 1e9), round(device["figures"]["l"] * 1e9),
               tuple(sorted(device["rest"].items())))
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(device)
    fingers = sum(len(group) for group in groups.values())
    text_out = []
    for item in out:
        if isinstance(item, tuple):
            text_out.append(render(groups[item]))
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", fingers, len(groups)


def render(group):
    first = group[0]
    drain, gate, source, bulk = first["nets"]
    totals = {key: 0.0 for key in SUMS}
    for device in group:
        swapped = device["nets"][0] != drain
        for key in SUMS:
            totals[SWAPPED[key] if swapped else key] += device["figures"][key]
    width = first["figures"]["w"] * len(group)
    words = [first["name"], drain, gate, source, bulk, first["model"]]
    words += [f"{key}={totals[key]:.6g}" for key in SUMS]
    words += [f"w={width:.6g}", f"l={first['figures']['l']:.6g}", f"ng={len(group)}"]
    words += [f"{key}={value}" for key, value in first["rest"].items()]
    return " ".join(words)


def main(arguments):
    nets = None
    if arguments[:1] == ["--nets"]:
        if len(arguments) < 2:
            raise FingerError("--nets needs a regular expression")
        try:
            nets = re.compile(arguments[1])
        except re.error as error:
            raise FingerError(f"--nets {arguments[1]!r}: {error}") from None
        arguments = arguments[2:]
    if len(arguments) != 2:
        raise FingerError(__doc__.strip().splitlines()[-1])
    source, target = map(Path, arguments)
    if not source.is_file():
        raise FingerError(f"{source}: extracted netlist not found")
    merged, fingers, devices = merge(source.read_text(), str(source), nets)
    if fingers == 0:
        raise FingerError(f"{source}: no MOS finger to merge")
    which = f" on nets {nets.pattern}" if nets else ""
    header = (f"* Written by layout/fingers.py from {source}: {fingers} MOS fingers{which} merged into "
              f"{devices} devices. Do not edit.\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + merged)
    print(f"fingers: {fingers} MOS fingers{which} in {source} merged into {devices} devices in {target}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FingerError as error:
        sys.exit(f"fingers: {error}")
