"""Command line of kakrxsizer."""

import argparse
import os
import sys
from pathlib import Path

from . import bias, design, lookup, loop, nodeset, predict as prediction, rerun as reruns, spice, tables as gmid, tia, views, xschem


def schematic(arguments):
    sizes = design.load(arguments.design)
    bank = design.feedback_bank(sizes, arguments.design)
    amp = design.amplifier(sizes, arguments.design)
    changed = xschem.write_parameters(Path(arguments.xschem) / "tia_fb.sch", views.tia_fb_instances(bank))
    xschem.write_layout_parameters(
        Path(arguments.layout) / "tia_fb.params.tcl", views.tia_fb_layout(bank, sizes["kit"]), arguments.design)
    print(f"tia_fb: schematic {'updated' if changed else 'unchanged'}, layout parameters written")
    xschem.write_layout_parameters(
        Path(arguments.layout) / "tia_amp.params.tcl", views.tia_amp_layout(amp, sizes["kit"]), arguments.design)
    bias_sizes = design.bias(sizes, arguments.design)
    xschem.write_layout_parameters(
        Path(arguments.layout) / "tia_bias.params.tcl", views.tia_bias_layout(bias_sizes, sizes["kit"]),
        arguments.design)
    decoder = design.decoder(sizes, arguments.design)
    xschem.write_layout_parameters(
        Path(arguments.layout) / "tia_dec.params.tcl", views.tia_dec_layout(decoder, sizes["kit"]), arguments.design)
    cells = {"tia_amp": views.tia_amp_instances(amp),
             "tia_bias": views.tia_bias_instances(bias_sizes),
             "tia_dec": views.tia_dec_instances(decoder)}
    for cell, instances in cells.items():
        changed = xschem.write_parameters(Path(arguments.xschem) / f"{cell}.sch", instances)
        print(f"{cell}: schematic {'updated' if changed else 'unchanged'}")


def guesses(arguments):
    paths = nodeset.write(arguments.design, arguments.folder, sorted(Path(arguments.benches).glob("*.sp")))
    print(f"nodeset: {', '.join(map(str, paths))} written")


def size(arguments):
    path, figures = tia.size(arguments.limits, arguments.output)
    worst = figures["corners"]["fast_hot"]
    print(f"size: {path} written; at fast_hot {worst['supply_ma']:.3f} mA with the bias share, "
          f"{figures['noise']['fast_hot']['total'] * 1e12:.3f} pA/rtHz at 50 kOhm")


def tables(arguments):
    corners = None if arguments.corner is None else [arguments.corner]
    paths = gmid.build(corners, folder=arguments.tables, workers=arguments.jobs, force=arguments.force)
    for path in paths:
        print(f"tables: chart {gmid.chart(lookup.Table.read(path), arguments.plots)}")


def predict(arguments):
    rows = prediction.measure(design.load(arguments.design), spice.corners(), arguments.netlist, arguments.runs)
    print(prediction.report(rows))
    missed = [row for row in rows if not row.held]
    if missed:
        raise prediction.PredictionError(f"{len(missed)} of {len(rows)} figures are past "
                                         f"{prediction.TOLERANCE:.0%} of their prediction")


def rerun(arguments):
    results, check = reruns.stand_in(arguments.bench, arguments.runs, arguments.limits, arguments.output)
    print(reruns.report(results, check))
    listed = reruns.pending_rows(arguments.pending)
    unlisted = [miss for result in results for miss in result.misses if miss.split(":")[0] not in listed]
    if unlisted:
        raise reruns.RerunError(f"{len(unlisted)} misses of rows not in {arguments.pending}: {'; '.join(unlisted)}")
    listed_misses = [miss for result in results for miss in result.misses]
    if listed_misses:
        print(f"every miss is of a row that {arguments.pending} holds")
    if check is not None and check[2]:
        raise reruns.RerunError(f"{check[0]} made again at {check[1]} does not give its own figures back")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kakrxsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("schematic", help="write sizes from the design file into the views")
    write.add_argument("--design", default="design/tia.toml")
    write.add_argument("--xschem", default="xschem")
    write.add_argument("--layout", default="build/layout")
    write.set_defaults(run=schematic)
    sweep = commands.add_parser("tables", help="build the gm/ID tables of the hv devices from ngspice sweeps")
    sweep.add_argument("--corner", help="one corner of the limits file (default: all)")
    sweep.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")
    sweep.add_argument("--tables", default="build/tables")
    sweep.add_argument("--plots", default="build/plots")
    sweep.add_argument("--force", action="store_true", help="sweep again even where a table is current")
    sweep.set_defaults(run=tables)
    sizing = commands.add_parser("size", help="size tia_amp, tia_bias and the feedback capacitors")
    sizing.add_argument("--limits", default=str(spice.LIMITS))
    sizing.add_argument("--output", default="build/design/tia.toml")
    sizing.set_defaults(run=size)
    check = commands.add_parser("predict", help="compare the predicted gm, fu and supply current with ngspice")
    check.add_argument("--design", default="design/tia.toml")
    check.add_argument("--netlist", default="build/netlist")
    check.add_argument("--runs", default="build/predict")
    check.set_defaults(run=predict)
    guess = commands.add_parser("nodeset", help="write the node guesses of the benches' operating point")
    guess.add_argument("--design", default="design/tia.toml")
    guess.add_argument("--benches", default="benches")
    guess.add_argument("--folder", default=nodeset.FOLDER)
    guess.set_defaults(run=guesses)
    again = commands.add_parser("rerun", help="run again the runs of a sign-off bench that ngspice stopped")
    again.add_argument("bench")
    again.add_argument("--runs", help="the bench's folder of the sign-off run (default: build/signoff/tia/spec/BENCH)")
    again.add_argument("--limits", nargs="+", default=[str(spice.LIMITS), "signoff/tia.toml"],
                       help="the limits file and the configuration with our own rows")
    again.add_argument("--output", help="default: build/rerun/BENCH")
    again.add_argument("--pending", default="signoff/pending",
                       help="the list of open rows, whose misses are printed and fail nothing")
    again.set_defaults(run=rerun)
    arguments = parser.parse_args(argv)
    if arguments.command == "rerun":
        arguments.runs = arguments.runs or f"build/signoff/tia/spec/{arguments.bench}"
        arguments.output = arguments.output or f"build/rerun/{arguments.bench}"
    try:
        arguments.run(arguments)
    except (design.DesignError, spice.SpiceError, lookup.TableError, tia.SizingError, bias.BiasError,
            loop.LoopError, prediction.PredictionError, nodeset.NodesetError, reruns.RerunError) as error:
        print(f"kakrxsizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
