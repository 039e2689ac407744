"""gm/ID tables of the hv devices, swept in ngspice at each corner of the limits file."""

import hashlib
import json
import os
import shutil
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .lookup import Table, TableError

FORMAT = 1  # raised whenever what a table holds changes
KIT = "ihp-sg13g2"
TABLES = spice.ROOT / "build" / "tables"
PLOTS = spice.ROOT / "build" / "plots"


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    lengths: tuple


DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", 1, (0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0)),
    "sg13_hv_pmos": Device("sg13_hv_pmos", -1, (0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0)),
}

# SWEEP GRID
# Voltages are magnitudes (VSG, VSD, VBS for the PMOS). Every quantity except the
# threshold is stored per um of width. The swept device has four fingers of 5 um,
# because the NMOS overlap capacitance has a part that does not grow with the
# finger count, and the hv narrow-width effect moves the current by a few percent
# between 5 and 10 um fingers. Devices sized from the tables keep 5 um fingers.
# Lengths are dense below 1 um, where the threshold rolls off, and VDS is dense up
# to 0.6 V, where the current turns from triode to saturation.
WIDTH = 20.0
FINGERS = 4
VGS = np.round(np.arange(67) * 0.05, 6)
VDS_SEGMENTS = ((0.0, 0.1, 0.0125), (0.125, 0.3, 0.025), (0.35, 0.6, 0.05), (0.7, 3.3, 0.1))
VDS = np.concatenate([np.round(np.arange(round((stop - start) / step) + 1) * step + start, 6)
                      for start, stop, step in VDS_SEGMENTS])
VSB = np.round(np.arange(17) * 0.125, 6)
FLICKER = {"sfl_100k": 1e5, "sfl_2meg": 2e6}

STORED = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "sth", *FLICKER)
INTENSIVE = ("vth",)

# Stored as float32 but for the noise densities, which fall below its range in
# deep weak inversion.
NOISE = ("sth", *FLICKER)

# PSP operating-point values read from each sweep. The PSP caps are intrinsic, so
# the overlap and drain junction parts are added to give terminal capacitances.
OPERATING = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd",
             "vth", "sid", "sfl")


def grid_description():
    return json.dumps({
        "format": FORMAT, "width": WIDTH, "fingers": FINGERS,
        "vgs": VGS.tolist(), "vds": VDS.tolist(), "vsb": VSB.tolist(),
        "flicker": FLICKER, "devices": {name: device.lengths for name, device in DEVICES.items()},
    }, sort_keys=True)


def model_hash(kit=KIT):
    return spice.model_hash(kit, grid_description())


def table_key(corner, kit=KIT):
    """Hash of the models, the grid, and the MOS section and temperature of the corner."""
    definition = json.dumps({"mos": corner.mos, "temp": corner.temp}, sort_keys=True)
    return hashlib.sha256((model_hash(kit) + definition).encode()).hexdigest()


def table_path(folder, device, corner, key):
    return Path(folder) / f"{corner}-{device}-{key[:16]}.npz"


def device(name):
    if name not in DEVICES:
        raise TableError(f"device {name!r} has no table (devices: {', '.join(DEVICES)})")
    return DEVICES[name]


# ONE SWEEP: ONE DEVICE, CORNER AND LENGTH, EVERY VSB

def _instance(device):
    return f"n.xm.n{device.name}"


def sweep_deck(device, corner, length):
    sign = "-" if device.polarity > 0 else ""
    step = (VGS[1] - VGS[0]) * device.polarity
    sweeps = []
    for segment, (start, stop, step_ds) in enumerate(VDS_SEGMENTS):
        sweeps += [f"  dc vg 0 {VGS[-1] * device.polarity:g} {step:g} vd {start * device.polarity:g} "
                   f"{stop * device.polarity:g} {step_ds * device.polarity:g}",
                   f"  write sweep_{{$&number}}_{segment}.raw"]
    saves = " ".join(f"@{_instance(device)}[{name}]" for name in OPERATING)
    model = f"xm:{device.name.replace('sg13_', 'sg13g2_')}_psp"
    return "\n".join([
        f"* gm/ID sweep of {device.name}, L = {length:g} um, corner {corner.name}",
        *corner.lines(),
        f".option itl1={spice.ITERATIONS_OP} itl2={spice.ITERATIONS_SWEEP}",
        "vd d 0 0",
        "vg g 0 0",
        "vb b 0 0",
        f"xm d g 0 b {device.name} w={WIDTH:g}u l={length:g}u ng={FINGERS}",
        ".control",
        "set num_threads=1",
        f"save v(g) v(d) {saves}",
        "let number = 0",
        "op",
        f"let flicker_exponent = @{model}[efo]",
        "print flicker_exponent",
        f"foreach vsb {' '.join(f'{value:g}' for value in VSB)}",
        f"  alter vb dc = {sign}$vsb",
        *sweeps,
        "  let number = number + 1",
        "  destroy all",
        "end",
        ".endc",
        ".end",
        "",
    ])


def read_sweep(folder, device, exponent):
    """Stored quantities of the raw files in folder, shaped (VSB, VDS, VGS), per um of width."""
    names = {name: f"@{_instance(device)}[{name}]" for name in OPERATING}
    planes = {name: [] for name in STORED}
    for index in range(VSB.size):
        parts = {name: [] for name in names}
        for segment, (start, stop, step) in enumerate(VDS_SEGMENTS):
            path = Path(folder) / f"sweep_{index}_{segment}.raw"
            drain = VDS[(VDS >= start - 1e-9) & (VDS <= stop + 1e-9)]
            raw = spice.read_raw(path, ["v(g)", "v(d)", *names.values()], drain.size * VGS.size)
            expected_gs = np.tile(VGS, drain.size) * device.polarity
            expected_ds = np.repeat(drain, VGS.size) * device.polarity
            if not (np.allclose(raw["v(g)"], expected_gs, atol=1e-6)
                    and np.allclose(raw["v(d)"], expected_ds, atol=1e-6)):
                raise spice.SpiceError(f"{path}: the swept voltages are not the table's grid")
            for name, vector in names.items():
                parts[name].append(raw[vector].reshape(drain.size, VGS.size))
        op = {name: np.concatenate(parts[name]) for name in names}
        values = {
            "id": op["ids"], "gm": op["gm"], "gds": op["gds"], "gmb": op["gmb"],
            "cgg": op["cgg"] + op["cgsol"] + op["cgdol"],
            "cgs": op["cgs"] + op["cgsol"],
            "cgd": op["cgd"] + op["cgdol"],
            "cdd": op["cdd"] + op["cgdol"] + op["cjd"],
            "vth": op["vth"],
            "sth": op["sid"],
        }
        for name, frequency in FLICKER.items():
            values[name] = op["sfl"] / frequency ** exponent
        for name in STORED:
            plane = values[name] if name in INTENSIVE else values[name] / WIDTH
            planes[name].append(plane)
    return {name: np.stack(planes[name]) for name in STORED}


def sweep(device_name, corner_name, length, folder, limits=spice.LIMITS, kit=KIT):
    """Runs and reads one sweep. Top level, so that a process pool can call it."""
    chosen = device(device_name)
    corner = spice.corner(corner_name, limits)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    result = spice.run(sweep_deck(chosen, corner, length), folder, kit)
    exponent = result.figures(["flicker_exponent"])["flicker_exponent"]
    if not 0.5 <= exponent <= 2.0:
        raise spice.SpiceError(f"{folder}: flicker exponent {exponent} of {device_name} is not plausible")
    planes = read_sweep(folder, chosen, exponent)
    for path in folder.glob("sweep_*.raw"):
        path.unlink()
    return planes


# WHOLE TABLES

def _report(line):
    print(line, flush=True)


def build(corner_names=None, *, folder=TABLES, workers=2, executor=None, force=False,
          limits=spice.LIMITS, kit=KIT, progress=_report):
    """Sweeps every device at each corner named (all of the limits file by default) and
    stores one compressed table per device and corner. A table whose key is current
    is kept unless force is set. Returns the table paths."""
    known = spice.corners(limits)
    names = list(known) if corner_names is None else list(corner_names)
    for name in names:
        spice.corner(name, limits)
    if not isinstance(workers, int) or workers < 1:
        raise TableError(f"workers must be a whole number of 1 or more, not {workers!r}")
    keys = {name: table_key(known[name], kit) for name in names}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    paths = {}
    tasks = []
    for corner_name in names:
        for device_name, chosen in DEVICES.items():
            path = table_path(folder, device_name, corner_name, keys[corner_name])
            paths[(device_name, corner_name)] = path
            if path.is_file() and not force:
                progress(f"tables: {corner_name} {device_name} is up to date")
                continue
            for length in chosen.lengths:
                tasks.append((device_name, corner_name, length))
    if not tasks:
        return list(paths.values())

    own = executor is None
    if own:
        executor = ProcessPoolExecutor(max_workers=workers)
    planes = {}
    try:
        futures = {}
        for device_name, corner_name, length in tasks:
            run_folder = folder / "runs" / f"{corner_name}-{device_name}-l{length:g}"
            future = executor.submit(sweep, device_name, corner_name, length, run_folder, limits, kit)
            futures[future] = (device_name, corner_name, length)
        for done, future in enumerate(as_completed(futures), 1):
            device_name, corner_name, length = futures[future]
            planes[futures[future]] = future.result()
            progress(f"tables: {corner_name} {device_name} L = {length:g} um swept ({done}/{len(tasks)})")
    finally:
        if own:
            executor.shutdown(cancel_futures=True)

    for (device_name, corner_name), path in paths.items():
        chosen = DEVICES[device_name]
        if (device_name, corner_name, chosen.lengths[0]) not in planes:
            continue
        corner = known[corner_name]
        arrays = {}
        for name in STORED:
            stacked = np.stack([planes[(device_name, corner_name, length)][name] for length in chosen.lengths])
            arrays[name] = stacked if name in NOISE else stacked.astype(np.float32)
        meta = {
            "device": device_name, "corner": corner_name, "temp": corner.temp, "mos": corner.mos,
            "kit": kit, "key": keys[corner_name], "width": WIDTH, "fingers": FINGERS,
            "stored": list(STORED), "intensive": list(INTENSIVE),
        }
        for stale in folder.glob(f"{corner_name}-{device_name}-*.npz"):
            stale.unlink()
        partial = path.with_suffix(".partial.npz")
        np.savez_compressed(partial, meta=np.array(json.dumps(meta)), l=np.array(chosen.lengths, dtype=float),
                            vsb=VSB, vds=VDS, vgs=VGS, **arrays)
        os.replace(partial, path)
        progress(f"tables: wrote {path}")
    return list(paths.values())


def load(device_name, corner_name, *, folder=TABLES, limits=spice.LIMITS, kit=KIT):
    """The table of a device at a corner, built from the current models."""
    device(device_name)
    corner = spice.corner(corner_name, limits)
    key = table_key(corner, kit)
    path = table_path(folder, device_name, corner_name, key)
    if not path.is_file():
        raise TableError(f"no table of {device_name} at {corner_name} for the current models and corner "
                         f"in {folder}; run make tables")
    table = Table.read(path)
    found = [table.meta.get(name) for name in ("key", "device", "corner", "temp", "mos")]
    if found != [key, device_name, corner_name, corner.temp, corner.mos]:
        raise TableError(f"{path}: its contents are not the table of {device_name} at {corner_name} "
                         f"for the current models")
    return table


# CHART

def chart(table, folder=PLOTS, vds=1.65, vsb=0.0):
    """gm/ID against ID/W, ft and gm/gds at one VDS and VSB, a curve for each length."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    column = int(np.argmin(np.abs(table.axes["vds"] - vds)))
    row = int(np.argmin(np.abs(table.axes["vsb"] - vsb)))
    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(14, 4.4), layout="constrained")
    colours = plt.cm.viridis(np.linspace(0.0, 0.9, table.axes["l"].size))
    for index, length in enumerate(table.axes["l"]):
        current = table.values["id"][index, row, column]
        gm = table.values["gm"][index, row, column]
        keep = current > 1e-12
        gm_id = gm[keep] / current[keep]
        colour = colours[index]
        left.semilogx(current[keep], gm_id, color=colour, label=f"L = {length:g} um")
        middle.semilogy(gm_id, gm[keep] / (2 * np.pi * table.values["cgg"][index, row, column][keep]), color=colour)
        right.semilogy(gm_id, gm[keep] / table.values["gds"][index, row, column][keep], color=colour)
    left.set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)")
    middle.set(xlabel="gm/ID (1/V)", ylabel="ft (Hz)")
    right.set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
    for axes in (left, middle, right):
        axes.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=8)
    figure.suptitle(f"{table.device} at {table.corner} ({table.meta['temp']:g} C), "
                    f"VDS = {table.axes['vds'][column]:g} V, VSB = {table.axes['vsb'][row]:g} V")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"gmid-{table.device}-{table.corner}.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
