import os
import subprocess
import sys
import numpy as np

BAND = 13e-3
CORNERS = ["typical", "slow_cold", "fast_hot"]
TEMPLATE = open("wake.sp").read()

# Release at 11 us after 10 us of power-down; cold start releases at 0 with every node at 0 V.
BURST = dict(iinit="15u", tpd=1e-6, trel=11e-6)
COLD = dict(iinit="0", tpd=0.01e-6, trel=0.02e-6)

CASES = {
    "burst_plan": dict(BURST, feed=0.5, hold=0.0, win=(0.0, 0.3), iwin=87e-6, extra=0),
    "burst_fix": dict(BURST, feed=0.5, hold=0.6, win=None, iwin=15e-6, extra=0),
    "burst_fix_nodelay": dict(BURST, feed=0.5, hold=0.5, win=None, iwin=15e-6, extra=0),
    "cold_plan": dict(COLD, feed=0.5, hold=0.0, win=(0.0, 0.3), iwin=87e-6, extra=0),
    "cold_normal": dict(COLD, feed=0.5, hold=0.0, win=None, iwin=15e-6, extra=0),
    "cold_fix_plain": dict(COLD, feed=0.5, hold=0.5, win=(0.5, 0.8), iwin=87e-6, extra=0),
    "cold_fix_wide": dict(COLD, feed=0.5, hold=0.5, win=(0.5, 0.8), iwin=87e-6, extra=1632),
    "cold_fix_wide200": dict(COLD, feed=0.5, hold=0.5, win=(0.5, 0.8), iwin=200e-6, extra=4193),
}


def deck(name, corner, case):
    trel = case["trel"]
    win = case["win"]
    if win is None:
        twon, twoff = 1.0, 1.1  # past the end of the run
    else:
        twon, twoff = trel + win[0] * 1e-6, trel + win[1] * 1e-6
    extra = case["extra"]
    fields = dict(
        corner=corner,
        iwin=case["iwin"],
        iinit=case["iinit"],
        tpd=case["tpd"],
        trel=trel,
        tfeed=trel + case["feed"] * 1e-6,
        thold=trel + case["hold"] * 1e-6,
        twon=twon,
        twoff=twoff,
        wx=extra if extra else 10,
        ngx=max(1, round(extra / 34)) if extra else 1,
        tstop=trel + 8e-6,
        tbon=max(twon, trel + case["feed"] * 1e-6),
        iboost=case["iwin"] - 15e-6 if max(twon, trel + case["feed"] * 1e-6) < twoff else 0,
        out=f"{name}_{corner}.dat",
    )
    for key in ["tpd", "tfeed", "tbon", "twoff", "twon", "thold"]:
        fields[key + "1"] = fields[key] + 1e-9
    text = TEMPLATE
    for key, value in fields.items():
        text = text.replace("{" + key + "}", str(value))
    if not fields["iboost"]:
        text = text.replace("iboost 0 vstack pwl(0 0 {tbon} 0 {tbon1} {iboost} {twoff} {iboost} {twoff1} 0)".format(**fields), "iboost 0 vstack 0")
    if not extra:
        text = text.replace("swtop dtop vstack win 0 swon", "swtop dtop vstack 0 0 swon")
        text = text.replace("swbot dbot mid win 0 swon", "swbot dbot mid 0 0 swon")
    path = f"deck_{name}_{corner}.sp"
    open(path, "w").write(text)
    return path, fields


def ready_time(data, trel, vfinal):
    time, vref = data[:, 0], data[:, 1]
    outside = np.abs(vref - vfinal) > BAND
    after = time >= trel
    if not outside[after].any():
        return 0.0
    last = time[after][outside[after]][-1]
    return last - trel


names = sys.argv[1:] or list(CASES)
for name in names:
    for corner in CORNERS:
        path, fields = deck(name, corner, CASES[name])
        subprocess.run(["ngspice", "-b", path], capture_output=True, env=dict(os.environ, PDK="ihp-sg13g2"), check=True)
        data = np.loadtxt(fields["out"])
        time, vref = data[:, 0], data[:, 1]
        trel = fields["trel"]
        vfinal = vref[-1]
        v_before = np.interp(trel, time, vref) if name.startswith("burst") else 0.0
        v_win = np.interp(trel + 0.3e-6, time, vref)
        vcap_rel = np.interp(trel + 0.5e-6, time, data[:, 3])
        t_ready = ready_time(data, trel, vfinal)
        peak = vref[time >= trel].max() - vfinal
        low = vref[time >= trel + 0.3e-6].min() - vfinal
        print(f"{name:15s} {corner:9s} vfinal {vfinal:.4f} V  held {v_before:.4f}  at+0.3us {v_win:.4f}  "
              f"vcap at+0.5us {vcap_rel:.4f}  peak {peak*1e3:+7.1f} mV  low {low*1e3:+7.1f} mV  ready {t_ready*1e6:.3f} us")
