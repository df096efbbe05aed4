"""Command-line interface of chrel."""

import argparse
import os
import shutil
import sys
from pathlib import Path

from chrel import benches, mismatch, netlist, proof, runs, size, tables, wiring
from chrel import design as design_file
from chrel import shaper as shaper_file
from chrel import spec as spec_file
from chrel.models import check
from chrel.models import devices as model_devices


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


def _wiring(args):
    design = design_file.load(Path(args.folder) / "design.toml")
    found = wiring.measure(design, args.netlist)
    figure = wiring.cross_check(found, args.report, design.name) if args.report else None
    for line in wiring.table(found):
        print(line)
    if figure is not None:
        print(f"signoff_wiring_ff = {figure:.3f}")
    for line in wiring.coupling_table(found):
        print(line)
    for line in wiring.excess(found):
        print(f"chrel: {line}", file=sys.stderr)
    return 1 if found.over else 0


def _benches(args):
    for path in benches.build(args.folder, args.spec):
        print(f"bench {path}")


def _tables(args):
    spec = spec_file.load(args.spec)
    names = args.corners.split(",") if args.corners else list(spec.corners)
    for name in names:
        spec.corner(name)
    jobs = args.jobs or len(os.sched_getaffinity(0))
    tables.build(spec, names, args.out, jobs)
    for name in names:
        for line in tables.summary(tables.load(tables.path_of(args.out, name))):
            print(f"tables: {line}")
    mismatch.build(spec, args.out, jobs=jobs)


def _size(args):
    if args.design is None:
        raise size.SizeError("the search over sizings is not built yet; give a sizing with --design FILE")
    spec = spec_file.load(args.spec)
    shaper = shaper_file.load(args.spec)
    size.run(spec, shaper, args.design, args.topology, args.tables, args.out, args.against)


def _proof(args):
    proof.run(args.folder, args.signoff)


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

    command = commands.add_parser("wiring", help="hold the wiring of an extracted netlist to the design's allowance")
    command.add_argument("folder")
    command.add_argument("netlist")
    command.add_argument("--report", help="report.json of the sign-off run, to cross-check the total")
    command.set_defaults(run=_wiring)

    command = commands.add_parser("benches", help="check the shaper and write the bench decks into FOLDER/benches")
    command.add_argument("folder")
    command.add_argument("--spec", default="specs/trigger.toml")
    command.set_defaults(run=_benches)

    command = commands.add_parser("tables", help="sweep the devices at each corner and fit Pelgrom at tt")
    command.add_argument("--corners", help="comma-separated corners of the specification, default all")
    command.add_argument("--spec", default="specs/trigger.toml")
    command.add_argument("--out", default="build/tables")
    command.add_argument("--jobs", type=int, help="ngspice processes at once, default the cores this process may use")
    command.set_defaults(run=_tables)

    command = commands.add_parser("size", help="predict a sizing's figures at every corner from the device tables")
    command.add_argument("spec")
    command.add_argument("--topology", required=True, choices=sorted(design_file.TOPOLOGIES))
    command.add_argument("--design", help="the sizing to evaluate")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--out", default="out", help="predicted.toml goes into OUT/NAME")
    command.add_argument("--against", help="a transistor-level record of the sizing, to print the model checks")
    command.set_defaults(run=_size)

    command = commands.add_parser("proof", help="hold out/NAME/predicted.toml against signoff's extracted figures")
    command.add_argument("folder", help="out/NAME, holding predicted.toml")
    command.add_argument("signoff", help="signoff's build folder of the design, build/signoff/NAME")
    command.set_defaults(run=_proof)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (design_file.DesignError, benches.BenchError, shaper_file.ShaperError, spec_file.SpecError, tables.TableError,
            mismatch.MismatchError, size.SizeError, model_devices.ModelError, proof.ProofError, runs.RunError,
            check.CheckError) as error:
        print(f"chrel: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
