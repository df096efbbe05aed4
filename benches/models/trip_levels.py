#!/usr/bin/env python3
"""Levels of C, E and H at the rising and falling trip points of the ramp bench, on the schematic with the wiring
allowance; the ct3 model reads its trip levels from these at tt."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from chrel import design as design_file  # noqa: E402
from chrel import runs, simulate  # noqa: E402
from chrel import spec as spec_file  # noqa: E402

SCRIPT = "benches/models/trip_levels.py"
NODES = ("v(out)", "v(vin)", "v(xdut.c)", "v(xdut.e)", "v(xdut.h)")
SAVED = "levels.dat"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SCRIPT, description=__doc__)
    parser.add_argument("design", nargs="?", default=str(ROOT / "designs" / "trig.toml"))
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--spec", default=str(ROOT / "specs" / "trigger.toml"))
    parser.add_argument("--build", default=str(ROOT / "build" / "models" / "levels"))
    args = parser.parse_args(argv)

    try:
        design = design_file.load(args.design)
        spec = spec_file.load(args.spec)
        build = Path(args.build)
        decks = runs.build_decks(build, args.spec, ("ramp",))
        block = runs.allowance_netlist(design, build / "block")

        # the ramp deck writes the nodes once its run is done
        deck = decks / "ramp.spice"
        text = deck.read_text()
        if "\nrun\n" not in text:
            raise runs.RunError(f"{deck}: no run line to write the nodes after")
        deck.write_text(text.replace("\nrun\n", f"\nrun\nwrdata {SAVED} {' '.join(NODES)}\n", 1))

        vth = spec.bench["baseline_v"] + spec.bench["ramp_threshold_mv"] * 1e-3
        for name in args.corners.split(","):
            folder = build / "runs" / name
            simulate.simulate(deck, block, spec.corner(name), folder)
            data = np.loadtxt(folder / SAVED)
            out, vin, c, e, h = (data[:, 2 * index + 1] for index in range(len(NODES)))
            half = 0.5 * spec.corner(name)["vdd"]
            rise = int(np.nonzero(out > half)[0][0])
            fall = rise + int(np.nonzero(out[rise:] < half)[0][0])
            # the last point before each edge, where the latch has not yet fired
            for label, index in (("up", rise - 1), ("down", fall - 1)):
                print(f"{name}.trip_{label}_mv = {(vin[index] - vth) * 1e3:.3f}")
                print(f"{name}.c_{label}_v = {c[index]:.4f}")
                print(f"{name}.e_{label}_v = {e[index]:.4f}")
                print(f"{name}.h_{label}_v = {h[index]:.4f}")
    except (runs.RunError, simulate.SimulationError, design_file.DesignError, spec_file.SpecError, OSError,
            IndexError, ValueError) as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
