"""Wake-up estimate of the TIA from the charge on its bias lines and the currents that
move it: restart of the reference, the ready delay, the vref window with its precharge,
and the loop settling to 1%."""

import math
from dataclasses import dataclass

from . import bias as bias_cell

SETTLE = math.log(100)   # time constants to 1%


def line_time(capacitance, swing, current):
    """Time (s) for current to move a line of capacitance through swing."""
    if current <= 0:
        raise ValueError(f"a line with {current:g} A never moves")
    return capacitance * abs(swing) / current


@dataclass
class Estimate:
    core: float        # s, the start-up device lifts the NMOS line and the core turns the PMOS line
    lines: float       # s, the amplifier's vbn and vbp lines after the core
    ready: float       # s from release to the ready edge
    window: float      # s from release until the hold switch and bypass close
    precharge: float   # s to charge an empty filter capacitor in the window
    slew: float        # s for hi to climb from vss to its running voltage
    settle: dict       # setting: s of linear settling to 1%
    burst: dict        # setting: wake after a burst, vref held
    cold: dict         # setting: release to a settled out from cold, vref precharged

    def as_dict(self):
        return {"core_us": self.core * 1e6, "lines_us": self.lines * 1e6, "ready_us": self.ready * 1e6,
                "window_us": self.window * 1e6, "precharge_us": self.precharge * 1e6,
                "slew_us": self.slew * 1e6,
                **{f"burst_{setting}_us": value * 1e6 for setting, value in self.burst.items()},
                **{f"cold_{setting}_us": value * 1e6 for setting, value in self.cold.items()}}


def _gates(table, devices, vgs, vds):
    """Gate capacitance (F) of (length, width) devices with one gate voltage."""
    return sum(table("cgg", l=l, vds=vds, vsb=0.0, vgs=vgs, w=w) for l, w in devices)


def estimate(book, corner, vdd, reference, amp, bandwidths):
    """Wake-up estimate at one corner. amp holds the amplifier's device sizes, its cc (F),
    its hi voltage and PMOS source current at the corner; bandwidths gives each setting's
    closed-loop -3 dB frequency (Hz) at the corner."""
    sizes = reference.sizes
    point = reference.points[corner]
    devices = sizes["devices"]
    nmos, pmos = book("nmos", corner), book("pmos", corner)
    res_scale, cap_scale = reference.scales[corner]

    def size(role):
        return devices[role]["l"], devices[role]["w"]

    # the start-up device lifts the NMOS line, then the core pulls its PMOS line down
    na = _gates(nmos, [size("core_n"), size("core_n2"), size("core_n"), size("vbp_copy"),
                       size("startup_sense")], point.na, point.na)
    pb = _gates(pmos, [size("core_p")] * 3 + [size("ready_copy")], vdd - point.pb, vdd - point.pb)
    core = line_time(na, point.na, reference.start[corner]) + line_time(pb, vdd - point.pb, point.i_n)

    # the amplifier's lines, each from the rail that power-down holds it at
    vbn = _gates(nmos, [size("vbn_diode"), (1.0, amp["tail"]["w"]), (1.0, amp["sink"]["w"])], point.vbn, point.vbn)
    vbp = _gates(pmos, [size("vbp_diode"), (1.0, 2 * amp["source"]["w"])], vdd - point.vbp, vdd - point.vbp)
    lines = max(line_time(vbn, point.vbn, point.i_n),
                line_time(vbp, vdd - point.vbp, point.i_p * bias_cell.VBP_FINGERS))

    # the ready load charges to the detector's threshold, about half its running voltage
    detector = (_gates(nmos, [size("ready_nmos")], bias_cell.READY_VOLTS / 2, vdd / 2)
                + _gates(pmos, [size("ready_pmos")], vdd - bias_cell.READY_VOLTS / 2, vdd / 2))
    copy = point.i_n * devices["ready_copy"]["ng"] / devices["core_p"]["ng"]
    ready = core + line_time(detector, bias_cell.READY_VOLTS / 2, copy)
    window = (ready + bias_cell.delay_time(sizes, "start", res_scale, cap_scale)
              + bias_cell.delay_time(sizes, "lead", res_scale, cap_scale))
    filter_c = sizes["capacitors"]["filter"]
    capacitance = bias_cell.cmim(filter_c["side"], filter_c["count"]) * cap_scale
    knee = bias_cell.knee_voltage(sizes, point, res_scale)
    precharge = bias_cell.precharge_time(capacitance, reference.ratio * reference.unit_c[corner], knee,
                                         point.vref, reference.ratio * point.feed)

    # hi climbs from vss on the PMOS source current into cc, then the loop settles
    slew = line_time(amp["cc"], amp["high"], amp["source_current"])
    settle = {setting: SETTLE / (2 * math.pi * bandwidth) for setting, bandwidth in bandwidths.items()}
    burst = {setting: core + lines + slew + value for setting, value in settle.items()}
    cold = {setting: max(window + precharge, core + lines + slew) + value for setting, value in settle.items()}
    return Estimate(core=core, lines=lines, ready=ready, window=window, precharge=precharge, slew=slew,
                    settle=settle, burst=burst, cold=cold)
