"""Command line of kakrxsizer."""

import argparse
import sys
from pathlib import Path

from . import design, views, xschem


def schematic(arguments):
    sizes = design.load(arguments.design)
    bank = design.feedback_bank(sizes, arguments.design)
    changed = xschem.write_parameters(Path(arguments.xschem) / "tia_fb.sch", views.tia_fb_instances(bank))
    xschem.write_layout_parameters(
        Path(arguments.layout) / "tia_fb.params.tcl", views.tia_fb_layout(bank, sizes["kit"]), arguments.design)
    print(f"tia_fb: schematic {'updated' if changed else 'unchanged'}, layout parameters written")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kakrxsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("schematic", help="write sizes from the design file into the views")
    write.add_argument("--design", default="design/tia.toml")
    write.add_argument("--xschem", default="xschem")
    write.add_argument("--layout", default="build/layout")
    write.set_defaults(run=schematic)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except design.DesignError as error:
        print(f"kakrxsizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
