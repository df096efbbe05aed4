import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from chrel import benches, simulate
from chrel import spec as spec_file
import circuits
import run

FIGURES = ("idd_low_ua", "idd_high_ua", "idd_sweep_ua", "idd_ua")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/explore/supply_sweep.py",
                                     description="the sign-off supply bench on the schematic of a design with changes")
    parser.add_argument("--design", default=str(ROOT / "designs" / "trig.toml"))
    parser.add_argument("--set", action="append", default=[], metavar="DEVICE.FIELD=VALUE")
    parser.add_argument("--corners", default="tt,ss,ff,sf,fs")
    parser.add_argument("--tag", required=True)
    args = parser.parse_args(argv)

    try:
        design, table, _ = run.design_block(args.design, args.set)
        spec = spec_file.load(run.SPEC)
        corners = {name: spec.corner(name) for name in args.corners.split(",")}
        folder = ROOT / "build" / "explore" / "supply" / args.tag
        benches.build(folder, run.SPEC, names=("supply",))
        netlist = folder / "trig.spice"
        netlist.write_text(circuits.subckt(design.name, table))
        for name, corner in corners.items():
            found = simulate.simulate(folder / "benches" / "supply.spice", netlist, corner, folder / name)
            print(" ".join(f"{name}.{figure} = {' '.join(f'{value:g}' for value in found[figure])}" for figure in FIGURES))
    except (run.ERRORS + (simulate.SimulationError, benches.BenchError)) as error:
        print(f"supply_sweep: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
