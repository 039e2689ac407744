"""Mismatch estimate of vref after the window, pair by pair, from the kit's own mismatch
parameters."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import bias, spice


class MismatchError(Exception):
    pass


# KIT PARAMETERS

MOS_FILE = "sg13g2_moshv_mismatch.lib"
RES_FILE = "resistors_mod_mismatch.lib"
MOS_NAMES = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")
RES_NAMES = ("smm_rsh", "smm_w", "smm_l")
RPPD_DW = 0.006   # um the kit adds to the drawn width of rppd


@dataclass(frozen=True)
class Mos:
    """Per-device mismatch of one hv MOS type: threshold (V um) and mobility factor
    (relative, um) over the root of the area, and absolute width and length (m)."""
    delvto: float
    factuo: float
    dw: float
    dl: float


@dataclass(frozen=True)
class Rppd:
    """r3_cmc mismatch of rppd: sheet resistance (%, over the root of the area in um2),
    width and length (um, over the root of the other side in um)."""
    rsh: float
    w: float
    l: float


def _number(text, name, source):
    try:
        value = float(text)
    except ValueError:
        raise MismatchError(f"{source}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise MismatchError(f"{source}: {name} = {text} is not a finite, non-negative number")
    return value


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: mismatch file not found")
    return path.read_text(errors="replace")


def read_mos(path, device):
    """Mismatch parameters of sg13g2_hv_nmos or sg13g2_hv_pmos from the kit's .param lines."""
    text = _read(path)
    values = {}
    for name in MOS_NAMES:
        found = re.findall(rf"^\s*\.param\s+{device}_{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise MismatchError(f"{path}: {device}_{name} is set {len(found)} times, not once")
        values[name] = _number(found[0], f"{device}_{name}", path)
    return Mos(delvto=values["delvto_mm"], factuo=values["factuo_mm"], dw=values["dw_mm"], dl=values["dl_mm"])


def read_rppd(path):
    """Mismatch parameters of the res_rppd model card (r3_cmc)."""
    text = _read(path)
    card = re.search(r"^\.model\s+res_rppd\s+r3_cmc\b(.*?)(?=^[^+\s]|\Z)", text, re.MULTILINE | re.DOTALL)
    if not card:
        raise MismatchError(f"{path}: no .model res_rppd r3_cmc card")
    values = {}
    for name in RES_NAMES:
        found = re.findall(rf"^\+\s*{name}\s*=\s*([^\s;]+)", card.group(1), re.MULTILINE)
        if len(found) != 1:
            raise MismatchError(f"{path}: {name} is set {len(found)} times in res_rppd, not once")
        values[name] = _number(found[0], name, path)
    return Rppd(rsh=values["smm_rsh"], w=values["smm_w"], l=values["smm_l"])


def kit(kit_name="ihp-sg13g2"):
    """The hv NMOS, hv PMOS and rppd mismatch parameters of a kit."""
    models = spice.kit_folder(kit_name) / "models"
    return {"nmos": read_mos(models / MOS_FILE, "sg13g2_hv_nmos"),
            "pmos": read_mos(models / MOS_FILE, "sg13g2_hv_pmos"),
            "rppd": read_rppd(models / RES_FILE)}


# ONE DEVICE

def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MismatchError(f"{name} must be a positive number, not {value!r}")


def mos_sigma(params, w, l):
    """Standard deviations of threshold (V) and of relative current factor for one device of
    total width w and length l (um), as the kit draws them: delvto and factuo over the root
    of the area, and the width and length errors relative to their sizes."""
    _positive(w=w, l=l)
    root = math.sqrt(w * l)
    vt = params.delvto / root
    beta = math.hypot(params.factuo / root, params.dw * 1e6 / w, params.dl * 1e6 / l)
    return vt, beta


def rppd_sigma(params, w, l, count=1):
    """Relative standard deviation of an rppd of drawn width w and length l (um), count in
    parallel, from r3_cmc's sheet, width and length terms."""
    _positive(w=w, l=l, count=count)
    weff = w + RPPD_DW
    sheet = params.rsh / 100 / math.sqrt(weff * l * count)
    width = params.w / (weff * math.sqrt(l * count))
    length = params.l / (l * math.sqrt(weff * count))
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


def ratio_sigma(first, second, gm_id, degeneration=0.0, resistors=(0.0, 0.0)):
    """Relative standard deviation of the current ratio of two devices at the same gate
    voltage, from their (threshold, current factor) sigmas and their gm/ID (1/V). With
    source resistors that drop degeneration (V), of relative sigmas resistors, each term
    of the devices is divided by 1 + gm R and the resistors add theirs times gm R."""
    gm_r = gm_id * degeneration
    devices = gm_id ** 2 * (first[0] ** 2 + second[0] ** 2) + first[1] ** 2 + second[1] ** 2
    return math.sqrt(devices + gm_r ** 2 * (resistors[0] ** 2 + resistors[1] ** 2)) / (1 + gm_r)


def diode_sigma(first, second, gm_id):
    """Standard deviation (V) of the gate-source difference of two diodes at their current
    ratio, from their (threshold, current factor) sigmas and their gm/ID (1/V)."""
    return math.sqrt(first[0] ** 2 + second[0] ** 2 + (first[1] ** 2 + second[1] ** 2) / gm_id ** 2)


# THE VREF PATH

@dataclass(frozen=True)
class StackPoint:
    """The stack at one corner: its feed (A), the drop across its resistor (V), the gm/ID
    (1/V) of the feed source and of the diode, and the drop across the feed's source
    resistor (V)."""
    feed: float
    drop: float
    gm_id_feed: float
    gm_id_diode: float
    degeneration: float


POINT_PRINT = ("feed", "drop", "gm_id_feed", "gm_id_diode", "degeneration")


def stack_point(corner, sizes, folder):
    """Operating point of the stack in tia_bias with pd low, from ngspice."""
    deck = "\n".join([
        *bias.deck_head(corner, sizes, "tia_bias stack"),
        ".control", "set num_threads=1", "op",
        "let feed = abs(@n.x1.xmps.nsg13_hv_pmos[ids])",
        "let drop = v(x1.vstack) - v(x1.mid)",
        "let gm_id_feed = @n.x1.xmps.nsg13_hv_pmos[gm] / feed",
        "let gm_id_diode = @n.x1.xmb.nsg13_hv_nmos[gm] / abs(@n.x1.xmb.nsg13_hv_nmos[ids])",
        "let degeneration = v(vdd) - v(x1.ss)",
        *(f"print {name}" for name in POINT_PRINT),
        ".endc", ".end", ""])
    return StackPoint(**spice.run(deck, Path(folder)).figures(POINT_PRINT))


def contributions(sizes, point, params):
    """Standard deviation (V) of vref after the window against the stack, by device pair.

    The window leaves vref at the units' voltage. The boost's ratio to the feed moves it by
    the stack's I dV/dI (the resistor's drop plus 1 / (gm/ID) of the diode), the units'
    rppd by the resistor's drop, and the units' diode by its gate-source voltage. cap_cmim
    moves no DC voltage here, and the unit switch and its replica, a few millivolts each,
    are left out."""
    _positive(feed=point.feed, drop=point.drop, gm_id_feed=point.gm_id_feed, gm_id_diode=point.gm_id_diode,
              degeneration=point.degeneration)
    try:
        devices = {role: sizes["devices"][role] for role in ("feed_p", "boost", "stack", "units")}
        stack, units = sizes["resistors"]["stack"], sizes["resistors"]["units"]
        feed_r, boost_r = sizes["resistors"]["degeneration"], sizes["resistors"]["boost_degeneration"]
    except (KeyError, TypeError) as error:
        raise MismatchError(f"the bias sizes lack {error}") from None

    def mos(kind, role):
        return mos_sigma(params[kind], devices[role]["w"], devices[role]["l"])

    def rppd(size):
        return rppd_sigma(params["rppd"], size["w"], size["l"], size.get("count", 1))

    stack_volts = point.drop + 1 / point.gm_id_diode     # I dV/dI of the stack
    ratio = ratio_sigma(mos("pmos", "feed_p"), mos("pmos", "boost"), point.gm_id_feed, point.degeneration,
                        (rppd(feed_r), rppd(boost_r)))
    resistor = math.hypot(rppd(stack), rppd(units))
    return {
        "boost/feed sources": ratio * stack_volts,
        "units/stack resistor": resistor * point.drop,
        "units/stack diode": diode_sigma(mos("nmos", "stack"), mos("nmos", "units"), point.gm_id_diode),
    }


def total(parts):
    """Root sum of squares of independent contributions."""
    if not parts:
        raise MismatchError("no contributions to add")
    return math.sqrt(sum(value ** 2 for value in parts.values()))


def estimate(corner, sizes, folder, kit_name="ihp-sg13g2"):
    """Contributions by pair and their total (V) at a corner, for a design's bias sizes."""
    parts = contributions(sizes, stack_point(corner, sizes, folder), kit(kit_name))
    return parts, total(parts)
