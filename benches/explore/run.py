import argparse
import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from chrel import design as design_file
from chrel import first
from chrel import shaper as shaper_file
from chrel import spec as spec_file
import circuits

SPEC = ROOT / "specs" / "trigger.toml"
MEASURES = ("delay", "ramp", "supply", "window")
ERRORS = (first.RunError, design_file.DesignError, spec_file.SpecError, shaper_file.ShaperError, KeyError, ValueError)


# BLOCKS
def namespace(name, topology, source, table):
    """The parts of a chrel design that chrel.first reads, for a device table of circuits.py."""
    module = SimpleNamespace(PORTS=circuits.PORTS, TERMINALS={device: row[4] for device, row in table.items()})
    return SimpleNamespace(
        name=name, topology=topology, source=source, module=module, devices=circuits.devices(table),
    )


def block(candidate, settings):
    table = circuits.override(circuits.CANDIDATES[candidate], settings)
    return namespace("block", candidate, "benches/explore/circuits.py", table), table


def design_table(design):
    terminals = design.module.TERMINALS
    return {
        name: (device.model, device.w, device.l, device.nf, terminals[name])
        for name, device in design.devices.items()
    }


def design_block(path, settings):
    loaded = design_file.load(path)
    if tuple(loaded.module.PORTS) != circuits.PORTS:
        raise first.RunError(f"{path}: ports {' '.join(loaded.module.PORTS)} differ from the benches")
    table = circuits.override(design_table(loaded), settings)
    return namespace(loaded.name, loaded.topology, loaded.source, table), table, loaded


def parse_pairs(items, what):
    pairs = {}
    for item in items:
        key, sign, value = item.partition("=")
        try:
            pairs[key] = float(value)
        except ValueError:
            raise first.RunError(f"{what} {item!r} is not NAME=NUMBER") from None
        if not key or not sign:
            raise first.RunError(f"{what} {item!r} is not NAME=NUMBER")
    return pairs


def add_base_arguments(parser):
    parser.add_argument("candidate", nargs="?", choices=sorted(circuits.CANDIDATES),
                        help="a candidate of circuits.py, or none with --design")
    parser.add_argument("--design", help="design file to run in place of a candidate")
    parser.add_argument("--set", action="append", default=[], metavar="DEVICE.FIELD=VALUE")
    parser.add_argument("--cap", action="append", default=[], metavar="NODE=FF",
                        help="wiring on an internal net in fF, added to the design's table or replacing its value")
    parser.add_argument("--no-wiring", action="store_true", help="leave out the wiring table of --design")


def base(args):
    """Block, device table, wiring and folder name of a candidate or a design file."""
    if (args.candidate is None) == (args.design is None):
        raise first.RunError("give either a candidate or --design")
    caps = parse_pairs(args.cap, "--cap")
    if args.design:
        design, table, loaded = design_block(args.design, args.set)
        wiring = {} if args.no_wiring else dict(loaded.wiring)
        folder = loaded.name
    else:
        design, table = block(args.candidate, args.set)
        wiring = {}
        folder = args.candidate
    wiring |= caps
    first.wiring_lines(design, wiring)
    return design, table, wiring, folder


# RUNS AND FIGURES
def context(design, spec, corner_name, args, root, wiring, netlist=None, shaper=None):
    corner = spec.corner(corner_name)
    return first.Context(
        design, spec, corner_name, corner["process"],
        corner["vdd"] if args.vdd is None else args.vdd,
        corner["temp"] if args.temp is None else args.temp,
        args.samples, root, first.MAX_JOBS, tuple(int(item) for item in args.pulses.split(",")),
        netlist, wiring, shaper,
    )


def report(label, measure, figures, failures, samples, keep=()):
    """Prints the figures of one measure, leaving out those of single seeds unless their names start with keep."""
    for name, value in figures.items():
        if samples and "_seed" in name and not name.startswith(tuple(keep)):
            continue
        print(f"{label}.{name} = {first._format(value)}")
    for failure in failures:
        print(f"{label}.{measure} failed: {failure}")
    sys.stdout.flush()
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/explore/run.py")
    add_base_arguments(parser)
    parser.add_argument("measures", help="comma-separated, from " + ", ".join(MEASURES))
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--pulses", default="1,2")
    parser.add_argument("--tag", default="base")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    args = parser.parse_intermixed_args(argv)

    try:
        design, table, wiring, folder = base(args)
        unknown = [name for name in args.measures.split(",") if name not in MEASURES]
        if unknown:
            raise first.RunError(f"unknown measure {unknown[0]}")
        spec = spec_file.load(SPEC)
        shaper = shaper_file.checked(SPEC)
        corners = args.corners.split(",")
        for name in corners:
            spec.corner(name)
    except ERRORS as error:
        print(f"run: {error}", file=sys.stderr)
        return 2
    root = ROOT / "build" / "explore" / folder / args.tag
    root.mkdir(parents=True, exist_ok=True)
    (root / "block.spice").write_text(circuits.subckt(design.name, table))
    print(f"gate_area_um2 = {circuits.gate_area(table):.1f}")
    status = 0
    for corner_name in corners:
        run_context = context(design, spec, corner_name, args, root, wiring, shaper=shaper)
        for measure in args.measures.split(","):
            figures, failures = first.MEASURES[measure](run_context)
            status |= report(corner_name, measure, figures, failures, args.samples)
    return status


if __name__ == "__main__":
    sys.exit(main())
