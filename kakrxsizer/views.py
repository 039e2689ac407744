"""Device parameters of each cell, as the schematic and the layout generator take them."""

from .topology import DECODER, TOPOLOGY


def _um(value):
    return f"{value:.6g}u"


def _mos(size):
    return {"w": _um(size["w"]), "l": _um(size["l"]), "ng": str(size["ng"]), "m": "1"}


def tia_fb_instances(bank):
    """Schematic instance name to its parameters, for xschem/tia_fb.sch."""
    instances = {}
    unit = {"w": _um(bank["unit_w"]), "l": _um(bank["unit_l"]), "b": "0", "m": "1"}
    for branch, count in enumerate(bank["units"]):
        for index in range(count):
            instances[f"R{branch}_{index}"] = dict(unit)
    instances["RD0"] = dict(unit)
    instances["RD1"] = dict(unit)

    cf = bank["cf"]
    for branch in range(4):
        side = _um(cf["side"][branch])
        instances[f"C{branch}"] = {"w": side, "l": side, "m": str(cf["count"][branch])}
        instances[f"MN{branch}"] = _mos(bank["switch_nmos"])
        instances[f"MP{branch}"] = _mos(bank["switch_pmos"])
        instances[f"MNI{branch}"] = _mos(bank["inverter_nmos"])
        instances[f"MPI{branch}"] = _mos(bank["inverter_pmos"])
    return instances


# schematic instance of each device role, both halves of the differential pair
AMP_INSTANCES = {
    "input": ("MI1", "MI2"),
    "tail": ("MT",),
    "source": ("MPS1", "MPS2"),
    "pcascode": ("MPC1", "MPC2"),
    "ncascode": ("MNC1", "MNC2"),
    "mirror": ("MNM1", "MNM2"),
    "follower": ("MF",),
    "sink": ("MFS",),
    "pulldown": ("MPD", "MPH"),
}


def tia_amp_instances(amp):
    """Schematic instance name to its parameters, for xschem/tia_amp.sch."""
    instances = {}
    for role, names in AMP_INSTANCES.items():
        for name in names:
            instances[name] = _mos(amp["devices"][role])
    side = _um(amp["cc_side"])
    instances["CC"] = {"w": side, "l": side, "m": str(amp["cc_count"])}
    return instances


def tia_amp_layout(amp, kit):
    """Tcl variables for layout/tia_amp.tcl: each device role as a dict, and cc."""
    variables = {"kit": kit}
    for role in AMP_INSTANCES:
        variables[role] = _tcl_dict(amp["devices"][role])
    variables["cc_side"] = f"{amp['cc_side']:.6g}"
    variables["cc_count"] = str(amp["cc_count"])
    return variables


def _tcl_dict(size, keys=("w", "l", "ng")):
    return "{" + " ".join(f"{key} {size[key]}" for key in keys) + "}"


def tia_fb_layout(bank, kit):
    """Tcl variables for layout/tia_fb.tcl, in the order they are written."""
    cf = bank["cf"]
    return {
        "kit": kit,
        "unit_w": f"{bank['unit_w']:.6g}",
        "unit_l": f"{bank['unit_l']:.6g}",
        "units": "{" + " ".join(str(count) for count in bank["units"]) + "}",
        "cf_side": "{" + " ".join(f"{side:.6g}" for side in cf["side"]) + "}",
        "cf_count": "{" + " ".join(str(count) for count in cf["count"]) + "}",
        "sw_nmos": _tcl_dict(bank["switch_nmos"]),
        "sw_pmos": _tcl_dict(bank["switch_pmos"]),
        "inv_nmos": _tcl_dict(bank["inverter_nmos"]),
        "inv_pmos": _tcl_dict(bank["inverter_pmos"]),
    }


def _rppd(size):
    return {"w": _um(size["w"]), "l": _um(size["l"]), "b": "0", "m": str(size.get("count", 1))}


def _square(size):
    side = _um(size["side"])
    return {"w": side, "l": side, "m": str(size["count"])}


def tia_bias_instances(sizes):
    """Schematic instance name to its parameters, for xschem/tia_bias.sch."""
    instances = {}
    for name, role, _ in TOPOLOGY:
        if name.startswith("M"):
            instances[name] = _mos(sizes["devices"][role])
        elif name.startswith("R"):
            instances[name] = _rppd(sizes["resistors"][role])
        else:
            instances[name] = _square(sizes["capacitors"][role])
    return instances


def _nested(table, keys):
    return "{" + " ".join(f"{role} {_tcl_dict(size, keys)}" for role, size in table.items()) + "}"


def tia_bias_layout(sizes, kit):
    """Tcl variables for layout/tia_bias.tcl: dicts of the device, resistor and capacitor roles."""
    return {
        "kit": kit,
        "devices": _nested(sizes["devices"], ("w", "l", "ng")),
        "resistors": _nested(sizes["resistors"], ("w", "l", "count")),
        "capacitors": _nested(sizes["capacitors"], ("side", "count")),
    }


def tia_dec_layout(decoder, kit):
    """Tcl variables for layout/tia_dec.tcl: a dict of the device roles."""
    return {"kit": kit, "devices": _nested(decoder, ("w", "l", "ng"))}


def tia_dec_instances(decoder):
    """Schematic instance name to its parameters, for xschem/tia_dec.sch."""
    return {name: _mos(decoder[role]) for name, role, _ in DECODER}
