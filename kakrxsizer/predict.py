"""The sizing tool's predictions of tia_amp against the ngspice operating point."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import design, spice

TOLERANCE = 0.2
FIGURES = ("gm_input_ms", "gm_follower_ms", "fu_mhz", "amp_supply_ma",
           "vbn_v", "vbp_v", "tail_v", "fold_v", "high_v", "mirror_v")


class PredictionError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    predicted: float
    measured: float

    @property
    def error(self):
        return (self.measured - self.predicted) / self.predicted

    @property
    def held(self):
        return abs(self.error) <= TOLERANCE


def predicted(sizes, corner, path="design"):
    """The design file's figures at one corner that the deck measures, and its bias."""
    try:
        figures = sizes["figures"][corner]
    except (KeyError, TypeError):
        raise PredictionError(f"{path}: no figures for corner {corner}") from None
    wanted = {*FIGURES, "i_n_ua", "i_p_ua", "vcp_v"}
    values = {}
    for name in sorted(wanted):
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PredictionError(f"{path}: figures.{corner}.{name} is {value!r}, not a number above 0")
        values[name] = float(value)
    return values


def deck(corner, values, sizes, netlists):
    """Two copies of tia_amp on ideal bias sources: A closes its loop through tia_fb at
    6.25 kOhm for the operating point, and B takes A's input voltage through a
    controlled source and runs open loop into 2 pF for fu."""
    amp = design.amplifier(sizes)
    tail = amp["devices"]["tail"]
    source = amp["devices"]["source"]
    netlists = Path(netlists).resolve()
    return "\n".join([
        f"* tia_amp operating point and fu at {corner.name}",
        *corner.lines(),
        f".include {netlists / 'tia_amp.spice'}",
        f".include {netlists / 'tia_fb.spice'}",
        "",
        "* BIAS FROM IDEAL SOURCES",
        f"vdd vdd 0 {corner.vdd:g}",
        f"vdda vdda 0 {corner.vdd:g}",
        f"vddb vddb 0 {corner.vdd:g}",
        f"in_ref vdd vbn {values['i_n_ua']:.6g}u",
        f"xbn vbn vbn 0 0 sg13_hv_nmos w={tail['w'] / tail['ng']:g}u l={tail['l']:g}u ng=1 m=1",
        f"ip_ref vbp 0 {values['i_p_ua']:.6g}u",
        f"xbp vbp vbp vdd vdd sg13_hv_pmos w={source['w'] / source['ng']:g}u l={source['l']:g}u ng=1 m=1",
        f"vcp vcp 0 {values['vcp_v']:.6g}",
        f"vref vref 0 {amp['vref']:g}",
        "vpd pd 0 0",
        "",
        "* A: CLOSED LOOP AT 6.25 KOHM",
        "xa ina vref pd vbn vbp vcp outa vdda 0 tia_amp",
        "xfa ina outa vdd 0 0 0 vdd 0 tia_fb",
        "csa ina 0 3p",
        "cla outa 0 2p",
        "",
        "* B: OPEN LOOP",
        "eb inb_dc 0 ina 0 1",
        "vb inb inb_dc dc 0 ac 1",
        "xb inb vref pd vbn vbp vcp outb vddb 0 tia_amp",
        "clb outb 0 2p",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let gm_input_ms = @n.xa.xmi1.nsg13_hv_nmos[gm] * 1e3",
        "let gm_follower_ms = @n.xa.xmf.nsg13_hv_nmos[gm] * 1e3",
        "let amp_supply_ma = -i(vdda) * 1e3",
        "let offset_b_mv = (v(outb) - v(outa)) * 1e3",
        "let vbn_v = v(vbn)",
        "let vbp_v = v(vbp)",
        "let tail_v = v(xa.tail)",
        "let fold_v = v(xa.f1)",
        "let high_v = v(xa.hi)",
        "let mirror_v = v(xa.mir)",
        "print gm_input_ms gm_follower_ms amp_supply_ma offset_b_mv",
        "print vbn_v vbp_v tail_v fold_v high_v mirror_v",
        "ac dec 50 100k 1g",
        "meas ac fu_hz when vm(outb)=1 fall=1",
        "let fu_mhz = fu_hz / 1e6",
        "print fu_mhz",
        ".endc",
        ".end",
        ""])


def measure(sizes, corners, netlists, folder, names=None):
    """Rows of predicted and measured figures at each corner, one ngspice run each."""
    rows = []
    for name in names or list(corners):
        if name not in corners:
            raise PredictionError(f"corner {name!r} is not in the limits file")
        values = predicted(sizes, name)
        run = spice.run(deck(corners[name], values, sizes, netlists), Path(folder) / name)
        measured = run.figures([*FIGURES, "offset_b_mv"])
        if abs(measured["offset_b_mv"]) > 50:
            raise PredictionError(f"{name}: the open-loop copy sits {measured['offset_b_mv']:.1f} mV "
                                  f"from the closed-loop one, so its fu is not read at the same bias")
        rows += [Row(name, figure, values[figure], measured[figure]) for figure in FIGURES]
    return rows


def report(rows):
    lines = [f"{'corner':10} {'figure':16} {'predicted':>10} {'ngspice':>10} {'error':>8}"]
    for row in rows:
        mark = "" if row.held else f"  past {TOLERANCE:.0%}"
        lines.append(f"{row.corner:10} {row.figure:16} {row.predicted:10.4g} {row.measured:10.4g} "
                     f"{row.error:+8.1%}{mark}")
    return "\n".join(lines)
