#!/usr/bin/env python3
"""Time of one model evaluation at the five corners against one ngspice run of the delay bench, in one run."""

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from chrel import design as design_file  # noqa: E402
from chrel import runs  # noqa: E402
from chrel import shaper as shaper_file  # noqa: E402
from chrel import spec as spec_file  # noqa: E402
from chrel.models import devices, evaluate  # noqa: E402

SCRIPT = "benches/models/speed.py"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SCRIPT, description=__doc__)
    parser.add_argument("design", nargs="?", default=str(ROOT / "designs" / "trig.toml"))
    parser.add_argument("--spec", default=str(ROOT / "specs" / "trigger.toml"))
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--build", default=str(ROOT / "build" / "models" / "speed"))
    args = parser.parse_args(argv)

    try:
        design = design_file.load(args.design)
        spec = spec_file.load(args.spec)
        shaper = shaper_file.load(args.spec)
        tables = devices.load(args.tables, list(spec.corners))

        # MODEL, the tables already read
        start = time.process_time()
        evaluate(design, spec, shaper, tables)
        model = time.process_time() - start

        # NGSPICE, the delay bench at tt, one thread
        build = Path(args.build)
        decks = runs.build_decks(build, args.spec, ("delay",))
        block = runs.allowance_netlist(design, build / "block")
        start = time.monotonic()
        result = runs.run_all([runs.Run("delay", "tt")], block, decks, spec, build / "runs", 1)[0]
        ngspice = time.monotonic() - start
    except (devices.ModelError, runs.RunError, design_file.DesignError, spec_file.SpecError,
            shaper_file.ShaperError) as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 2

    cores = len(os.sched_getaffinity(0))
    print(f"model_s = {model:.3f}")
    print(f"ngspice_s = {ngspice:.3f}")
    print(f"delay_runs = {len(result.figures['td_od20_ns'])}")
    print(f"ratio = {ngspice / model:.3g}")
    print(f"cores = {cores}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
