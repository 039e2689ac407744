"""Table lookups against ngspice operating points at random biases."""

import argparse
import tempfile

import numpy as np

from kakrxsizer import spice, tables

QUANTITIES = ("id", "gm", "gds", "cgg")
FLOOR = 1e-8  # A/um; below it the device is too far off to size with

# The biases of the hand check in tests/test_tables.py
POINTS = {
    "sg13_hv_nmos": {"l": 1.0, "vgs": 0.8137, "vds": 1.2371, "vsb": 0.3129},
    "sg13_hv_pmos": {"l": 0.5, "vgs": 1.0913, "vds": 1.4633, "vsb": 0.4417},
}
FINGERS = ((40.0, 8), (20.0, 2), (2.0, 1))


# Kinds of draw: lengths of the table or between them, VDS over its range or below 0.2 V
KINDS = {"table": (False, 3.3), "between": (True, 3.3), "table, low VDS": (False, 0.2)}


def random_biases(table, rng, count, between, vds_top):
    lengths = table.axes["l"]
    for _ in range(count):
        if between:
            length = float(np.exp(rng.uniform(np.log(lengths[0]), np.log(lengths[-1]))))
        else:
            length = float(rng.choice(lengths))
        yield {"l": round(length, 3), "vgs": round(float(rng.uniform(0.2, 3.3)), 4),
               "vds": round(float(rng.uniform(0.0, vds_top)), 4), "vsb": round(float(rng.uniform(0.0, 2.0)), 4)}


def operating_points(device, corner, biases, folder, shapes=None):
    """Figures of one op run with a device at each bias, of the table's shape unless
    shapes gives (W, fingers) for each."""
    sign = 1 if device == "sg13_hv_nmos" else -1
    shapes = shapes or [(tables.WIDTH, tables.FINGERS)] * len(biases)
    lines = [f"* {len(biases)} operating points of {device} at {corner.name}", *corner.lines()]
    prints = []
    for index, bias in enumerate(biases):
        lines += [f"vd{index} d{index} 0 {sign * bias['vds']}",
                  f"vg{index} g{index} 0 {sign * bias['vgs']}",
                  f"vb{index} b{index} 0 {-sign * bias['vsb']}",
                  f"xm{index} d{index} g{index} 0 b{index} {device} w={shapes[index][0]:g}u "
                  f"l={bias['l']}u ng={shapes[index][1]}"]
        probe = f"@n.xm{index}.n{device}"
        prints += [f"let id{index} = {probe}[ids]", f"let gm{index} = {probe}[gm]",
                   f"let gds{index} = {probe}[gds]",
                   f"let cgg{index} = {probe}[cgg] + {probe}[cgsol] + {probe}[cgdol]",
                   f"print id{index} gm{index} gds{index} cgg{index}"]
    deck = "\n".join([*lines, ".control", "set num_threads=1", "op", *prints, ".endc", ".end", ""])
    run = spice.run(deck, folder)
    names = [f"{name}{index}" for index in range(len(biases)) for name in QUANTITIES]
    return run.figures(names)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, default=150)
    parser.add_argument("--seed", type=int, default=11)
    arguments = parser.parse_args()
    rng = np.random.default_rng(arguments.seed)

    print("| device | corner | draw | points | id | gm | gds | cgg |")
    print("|---|---|---|---|---|---|---|---|")
    outliers = []
    for device in tables.DEVICES:
        for corner_name in spice.corners():
            table = tables.load(device, corner_name)
            corner = spice.corner(corner_name)
            for kind, (between, vds_top) in KINDS.items():
                biases = list(random_biases(table, rng, arguments.count, between, vds_top))
                with tempfile.TemporaryDirectory() as folder:
                    figures = operating_points(device, corner, biases, folder)
                worst = dict.fromkeys(QUANTITIES, 0.0)
                used = 0
                for index, bias in enumerate(biases):
                    if figures[f"id{index}"] / tables.WIDTH < FLOOR:
                        continue
                    used += 1
                    for name in QUANTITIES:
                        error = table(name, **bias, w=tables.WIDTH) / figures[f"{name}{index}"] - 1
                        worst[name] = max(worst[name], abs(error))
                        if abs(error) > 0.02:
                            outliers.append((device, corner_name, name, error, bias))
                print(f"| {device} | {corner_name} | {kind} | {used} | "
                      + " | ".join(f"{worst[name]:.2%}" for name in QUANTITIES) + " |", flush=True)

    print()
    for device, corner_name, name, error, bias in outliers:
        print(f"- {device} at {corner_name}: {name} {error:+.1%} at "
              + ", ".join(f"{key} {value:g}" for key, value in bias.items()))

    print()
    print("| device | W | fingers | id | gm | cgg |")
    print("|---|---|---|---|---|---|")
    for device, bias in POINTS.items():
        table = tables.load(device, "typical")
        with tempfile.TemporaryDirectory() as folder:
            figures = operating_points(device, spice.corner("typical"), [bias] * len(FINGERS), folder, FINGERS)
        for index, (width, fingers) in enumerate(FINGERS):
            errors = [table(name, **bias, w=width) / figures[f"{name}{index}"] - 1 for name in ("id", "gm", "cgg")]
            print(f"| {device} | {width:g} um | {fingers} | " + " | ".join(f"{error:+.2%}" for error in errors) + " |")


if __name__ == "__main__":
    main()
