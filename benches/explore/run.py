import argparse
import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from chrel import first
from chrel import spec as spec_file
import circuits

MEASURES = ("delay", "ramp", "supply", "window")


def block(candidate, settings):
    table = circuits.override(circuits.CANDIDATES[candidate], settings)
    module = SimpleNamespace(PORTS=circuits.PORTS, TERMINALS={name: row[4] for name, row in table.items()})
    design = SimpleNamespace(
        name="block", topology=candidate, source="benches/explore/circuits.py",
        module=module, devices=circuits.devices(table),
    )
    return design, table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/explore/run.py")
    parser.add_argument("candidate", choices=sorted(circuits.CANDIDATES))
    parser.add_argument("measures", help="comma-separated, from " + ", ".join(MEASURES))
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--pulses", default="1,2")
    parser.add_argument("--set", action="append", default=[], metavar="DEVICE.FIELD=VALUE")
    parser.add_argument("--tag", default="base")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args(argv)

    first.BENCHES = Path(__file__).resolve().parent
    design, table = block(args.candidate, args.set)
    spec = spec_file.load(ROOT / "specs" / "trigger.toml")
    root = ROOT / "build" / "explore" / args.candidate / args.tag
    root.mkdir(parents=True, exist_ok=True)
    (root / "block.spice").write_text(circuits.subckt("block", table))
    print(f"gate_area_um2 = {circuits.gate_area(table):.1f}")
    status = 0
    for corner_name in args.corners.split(","):
        corner = spec.corner(corner_name)
        context = first.Context(
            design, spec, corner_name, corner["process"],
            corner["vdd"] if args.vdd is None else args.vdd,
            corner["temp"] if args.temp is None else args.temp,
            args.samples, root, first.MAX_JOBS, tuple(int(item) for item in args.pulses.split(",")),
        )
        for measure in args.measures.split(","):
            figures, failures = first.MEASURES[measure](context)
            for name, value in figures.items():
                if args.samples and "_seed" in name:
                    continue
                print(f"{corner_name}.{name} = {first._format(value)}")
            for failure in failures:
                print(f"{corner_name}.{measure} failed: {failure}")
                status = 1
            sys.stdout.flush()
    return status


if __name__ == "__main__":
    sys.exit(main())
