"""The sizing tool's loop model against a Middlebrook loop-gain probe and the closed
loop in ngspice, on the schematic netlists of tia_amp and tia_fb."""

import argparse
import tempfile
from pathlib import Path

import numpy as np

from kakrxsizer import design, loop, spice

ROOT = Path(__file__).resolve().parents[2]
SETTINGS = ("6k25", "12k5", "25k", "50k")


def deck(corner, figures, sizes, netlists):
    amp = design.amplifier(sizes)
    tail, source = amp["devices"]["tail"], amp["devices"]["source"]
    lines = [f"* loop gain and closed loop of tia_amp with tia_fb at {corner.name}", *corner.lines(),
             f".include {netlists / 'tia_amp.spice'}", f".include {netlists / 'tia_fb.spice'}",
             # the open branches of tia_fb start the operating point with a singular matrix
             ".options rshunt=1e15",
             f"vdd vdd 0 {corner.vdd:g}",
             f"in_ref vdd vbn {figures['i_n_ua']}u",
             f"xbn vbn vbn 0 0 sg13_hv_nmos w={tail['w'] / tail['ng']:g}u l={tail['l']:g}u ng=1 m=1",
             f"ip_ref vbp 0 {figures['i_p_ua']}u",
             f"xbp vbp vbp vdd vdd sg13_hv_pmos w={source['w'] / source['ng']:g}u l={source['l']:g}u ng=1 m=1",
             f"vcp vcp 0 {figures['vcp_v']}", f"vref vref 0 {amp['vref']}", "vpd pd 0 0"]
    for k in range(4):
        select = " ".join("vdd" if j == k else "0" for j in range(4))
        lines += [
            # probe between the amplifier output x and the feedback bank y
            f"xa{k} in{k} vref pd vbn vbp vcp x{k} vdd 0 tia_amp",
            f"vinj{k} y{k} x{k} dc 0 ac 1",
            f"iinj{k} 0 x{k} dc 0 ac 0",
            f"xf{k} in{k} y{k} {select} vdd 0 tia_fb",
            f"cs{k} in{k} 0 3p", f"cl{k} x{k} 0 2p",
            # closed loop with the sensor model
            f"xc{k} ic{k} vref pd vbn vbp vcp oc{k} vdd 0 tia_amp",
            f"xfc{k} ic{k} oc{k} {select} vdd 0 tia_fb",
            f"csc{k} ic{k} 0 3p", f"clc{k} oc{k} 0 2p", f"iin{k} 0 ic{k} dc 0 ac 0"]
    lines += [".control", "set num_threads=1", "op", "ac dec 100 1k 10g"]
    lines += [f"let tv{k} = -v(x{k})/v(y{k})" for k in range(4)]
    lines += [f"alter vinj{k} acmag=0" for k in range(4)] + [f"alter iinj{k} acmag=1" for k in range(4)]
    lines += ["ac dec 100 1k 10g"]
    # current into the amplifier side over current into the bank
    lines += [f"let ti{k} = -(1 + i(vinj{k}))/i(vinj{k})" for k in range(4)]
    # 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)
    lines += [f"let t{k} = (ac1.tv{k}*ti{k} - 1)/(ac1.tv{k} + ti{k} + 2)" for k in range(4)]
    lines += ["wrdata loop.txt " + " ".join(f"t{k}" for k in range(4))]
    lines += [f"alter iinj{k} acmag=0" for k in range(4)] + [f"alter iin{k} acmag=1" for k in range(4)]
    lines += ["ac dec 100 1k 10g", "wrdata closed.txt " + " ".join(f"v(oc{k})" for k in range(4))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--design", default=str(ROOT / "design" / "tia.toml"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist"))
    arguments = parser.parse_args()
    sizes = design.load(arguments.design)
    print("| corner | setting | margin, probe | margin, model | crossover, probe | crossover, model "
          "| bandwidth, ngspice | bandwidth, model |")
    print("|---|---|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as folder:
        for name, corner in spice.corners().items():
            figures = sizes["figures"][name]
            run = spice.run(deck(corner, figures, sizes, Path(arguments.netlist).resolve()), Path(folder) / name)
            gains = np.loadtxt(run.folder / "loop.txt")
            closed = np.loadtxt(run.folder / "closed.txt")
            for k, setting in enumerate(SETTINGS):
                frequencies = gains[:, 0]
                crossover, margin = loop.margin(frequencies, gains[:, 1 + 3 * k] + 1j * gains[:, 2 + 3 * k])
                _, edge, _ = loop.bandwidth(frequencies, closed[:, 1 + 3 * k] + 1j * closed[:, 2 + 3 * k])
                print(f"| {name} | {setting} | {margin:.1f} | {figures[f'pm_{setting}_deg']:.1f} "
                      f"| {crossover / 1e6:.1f} | {figures[f'crossover_{setting}_mhz']:.1f} "
                      f"| {edge / 1e6:.2f} | {figures[f'bw_{setting}_mhz']:.2f} |")


if __name__ == "__main__":
    main()
