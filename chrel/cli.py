"""Command-line interface of chrel."""

import argparse
import shutil
import sys
from pathlib import Path

from chrel import design as design_file
from chrel import netlist


def _netlist(args):
    design = design_file.load(args.design)
    folder = Path(args.out or Path("out") / design.name)
    folder.mkdir(parents=True, exist_ok=True)
    if Path(args.design).resolve() != (folder / "design.toml").resolve():
        shutil.copyfile(args.design, folder / "design.toml")
    path = netlist.write(design, folder)
    print(f"netlist {path}")


def _layout(args):
    from chrel.layout import floorplan

    folder = Path(args.folder)
    design = design_file.load(folder / "design.toml")
    gds, area = floorplan.write(design, folder)
    print(f"layout {gds}")
    print(f"area_um2 = {area:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chrel")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the SPICE netlist of a design file")
    command.add_argument("design")
    command.add_argument("-o", "--out", help="folder, default out/NAME")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("layout", help="draw the GDS of out/NAME and print its area")
    command.add_argument("folder")
    command.set_defaults(run=_layout)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except design_file.DesignError as error:
        print(f"chrel: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
