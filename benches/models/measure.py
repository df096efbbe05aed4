#!/usr/bin/env python3
import argparse
import hashlib
import json
import os
import shlex
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from chrel import benches, runs  # noqa: E402
from chrel import design as design_file  # noqa: E402
from chrel import shaper as shaper_file  # noqa: E402
from chrel import spec as spec_file  # noqa: E402

SCRIPT = "benches/models/measure.py"
KINDS = ("delay", "ramp", "supply", "window", "mismatch")
CORNER_BENCHES = ("delay", "ramp", "supply")
MISMATCH_BENCHES = ("ramp", "delay")
RECORDS = ROOT / "tests" / "cases" / "models"
UNITS = ("_ns", "_mv", "_ua", "_v")  # a printed name without one of these is a step of the deck, not a figure
# what the figures depend on besides the design file
INPUTS = (
    "chrel/runs.py", "chrel/simulate.py", "chrel/benches.py", "chrel/shaper.py", "chrel/spec.py", "chrel/netlist.py",
    "chrel/design.py", "chrel/fields.py", "chrel/topologies", "benches/trig", "benches/models/measure.py", "specs",
    "signoff/trig.toml",
)


class MeasureError(Exception):
    pass


# RUNS
def plan(kinds, corners, samples):
    planned = []
    for bench in CORNER_BENCHES:
        if bench in kinds:
            planned += [runs.Run(bench, corner) for corner in corners]
    if "window" in kinds:
        planned.append(runs.Run("window", runs.MISMATCH_CORNER))
    if "mismatch" in kinds:
        for bench in MISMATCH_BENCHES:
            planned += [runs.Run(bench, runs.MISMATCH_CORNER, seed) for seed in range(1, samples + 1)]
    return planned


def kind_of(run):
    return f"{run.bench} sample" if run.seed is not None else run.bench


def figures_of(found):
    """The figures a run printed, a figure printed once as a number and one printed more often as a list."""
    return {name: values[0] if len(values) == 1 else values for name, values in found.items() if name.endswith(UNITS)}


def listed(value):
    return value if isinstance(value, list) else [value]


# PROVENANCE
def git(*args):
    try:
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("git is not on PATH") from None
    if result.returncode != 0:
        raise MeasureError(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout


def provenance(design_path):
    """The commit, and every input path that differs from it or is not in it."""
    commit = git("rev-parse", "HEAD").strip()
    paths = list(INPUTS)
    try:
        paths.append(str(design_path.resolve().relative_to(ROOT)))
    except ValueError:
        pass
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=all", "--", *paths).splitlines()]
    return commit, changed


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# RECORD
def number(value):
    if isinstance(value, int) and not isinstance(value, bool):
        return str(value)
    text = f"{value:.7g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def value_text(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    return number(value)


def table_lines(name, table):
    lines = ["", f"[{name}]"]
    for key, value in table.items():
        lines.append(f"{key} = {value_text(value)}")
    return lines


def record_text(header, tables):
    lines = [f"# {line}" for line in header]
    for name, table in tables.items():
        lines += table_lines(name, table)
    return "\n".join(lines) + "\n"


def collect(results, samples, limit):
    """The record's tables from the results, in the order delay, ramp, supply, window, mismatch, summary."""
    tables = {}
    for bench in (*CORNER_BENCHES, "window"):
        for result in results:
            if result.run.bench == bench and result.run.seed is None:
                tables[f"{bench}.{result.run.corner}"] = figures_of(result.figures)

    sampled = {bench: [result for result in results if result.run.bench == bench and result.run.seed is not None]
               for bench in MISMATCH_BENCHES}
    if any(sampled.values()):
        seeds = list(range(1, samples + 1))
        tables["mismatch"] = {"corner": runs.MISMATCH_CORNER, "seeds": seeds}
        ramp = sorted(sampled["ramp"], key=lambda result: result.run.seed)
        delay = sorted(sampled["delay"], key=lambda result: result.run.seed)
        if ramp:
            tables["mismatch.ramp"] = {
                name: [result.figures[name][0] for result in ramp]
                for name in ("offset_mv", "hyst_mv", "trip_up_mv", "trip_down_mv")
            }
        if delay:
            values = [value for result in delay for value in result.figures["td_od20_ns"]]
            tables["mismatch.delay"] = {"td_od20_ns": values}
        if ramp and delay and len(seeds) > 1:
            tables["summary"] = runs.summary(
                seeds, tables["mismatch.ramp"]["offset_mv"], tables["mismatch.ramp"]["hyst_mv"],
                tables["mismatch.delay"]["td_od20_ns"], limit,
            )
    return tables


# PRINTED TABLE
def printed(tables, corners, times):
    lines = []
    columns = ("td 1pe", "td 2pe", "offset", "hyst", "trip up", "trip dn", "idd", "idd low", "idd high", "idd sweep")
    lines.append(f"{'corner':8}" + "".join(f"{column:>10}" for column in columns))
    for corner in corners:
        row = []
        delay = listed(tables.get(f"delay.{corner}", {}).get("td_od20_ns", []))
        row += [delay[index] if len(delay) > index else None for index in range(runs.PULSES)]
        ramp = tables.get(f"ramp.{corner}", {})
        row += [ramp.get(name) for name in ("offset_mv", "hyst_mv", "trip_up_mv", "trip_down_mv")]
        supply = tables.get(f"supply.{corner}", {})
        row += [supply.get(name) for name in ("idd_ua", "idd_low_ua", "idd_high_ua")]
        row.append(max(listed(supply["idd_sweep_ua"])) if "idd_sweep_ua" in supply else None)
        lines.append(f"{corner:8}" + "".join(f"{'-' if value is None else f'{value:.3f}':>10}" for value in row))
    lines.append("units: ns, mV, uA; idd sweep is the larger of the two sweeps")
    window = tables.get(f"window.{runs.MISMATCH_CORNER}")
    if window:
        lines.append(f"window at {runs.MISMATCH_CORNER}: {window['window_low_v']:.4f} to "
                     f"{window['window_high_v']:.4f} V")
    summary = tables.get("summary")
    if summary:
        lines.append(
            f"mismatch at {runs.MISMATCH_CORNER}, {len(tables['mismatch']['seeds'])} samples: offset mean "
            f"{summary['offset_mean_mv']:.3f} mV, sigma {summary['offset_sigma_mv']:.3f} mV, |mean| + 3 sigma "
            f"{summary['offset_3sigma_mv']:.3f} mV; hysteresis mean {summary['hyst_mean_mv']:.3f} mV, sigma "
            f"{summary['hyst_sigma_mv']:.3f} mV; worst delay {summary['delay_worst_ns']:.3f} ns (seed "
            f"{summary['delay_worst_seed']}, {summary['delay_worst_pulse']} pe), "
            f"{summary['delay_over_limit']} of {runs.PULSES * len(tables['mismatch']['seeds'])} over "
            f"{summary['delay_limit_ns']:g} ns"
        )
    for kind, seconds in times.items():
        lines.append(f"time {kind}: {statistics.fmean(seconds):.1f} s per run over {len(seconds)} runs")
    return lines


# COMMAND
def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        prog=SCRIPT,
        description="schematic runs of a design on the sign-off decks, the record the models are checked against",
    )
    parser.add_argument("design", help="design file")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")
    parser.add_argument("--only", help=f"comma-separated kinds of run, from {','.join(KINDS)}; default all")
    parser.add_argument("--samples", type=int, default=runs.SAMPLES, help="mismatch samples, seeds 1 to N")
    parser.add_argument("--spec", default=str(ROOT / "specs" / "trigger.toml"))
    parser.add_argument("--build", help="folder of the decks, the block and the runs, default build/models/NAME")
    parser.add_argument("--record", help="record file, default tests/cases/models/NAME.toml for a whole run")
    parser.add_argument("--bare", action="store_true", help="the schematic without the wiring allowance")
    args = parser.parse_args(argv)

    try:
        kinds = KINDS if args.only is None else tuple(args.only.split(","))
        unknown = [kind for kind in kinds if kind not in KINDS]
        if unknown:
            raise MeasureError(f"--only: unknown kind {unknown[0]} (known: {', '.join(KINDS)})")
        if "mismatch" in kinds and args.samples < 2:
            raise MeasureError("--samples must be 2 or more")
        design_path = Path(args.design)
        design = design_file.load(design_path)
        spec = spec_file.load(args.spec)
        corners = list(spec.corners)
        limit = spec.rows["delay_od20"]["max"]
        whole = kinds == KINDS and args.samples == runs.SAMPLES and not args.bare
        record = Path(args.record) if args.record else (RECORDS / f"{design.name}.toml" if whole else None)
        commit, changed = provenance(design_path)

        build = Path(args.build) if args.build else ROOT / "build" / "models" / design.name
        decks = runs.build_decks(build, args.spec, tuple(dict.fromkeys(run.bench for run in plan(kinds, corners, 1))))
        block = runs.allowance_netlist(design, build / "block", bare=args.bare)
        planned = plan(kinds, corners, args.samples)
        print(f"{SCRIPT}: {len(planned)} runs of {design.name}, {args.jobs} at once, under {shown(build)}", flush=True)
        start = time.monotonic()
        results = runs.run_all(planned, block, decks, spec, build / "runs", args.jobs)
        elapsed = time.monotonic() - start
        tables = collect(results, args.samples, limit)
    except (MeasureError, runs.RunError, design_file.DesignError, spec_file.SpecError, benches.BenchError,
            shaper_file.ShaperError) as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 2

    times = {}
    for result in results:
        times.setdefault(kind_of(result.run), []).append(result.seconds)
    for line in printed(tables, corners, times):
        print(line)
    print(f"all runs: {elapsed:.0f} s")

    if record is None:
        print(f"{SCRIPT}: a partial run writes no record unless --record names one")
        return 0
    wiring = "the bare schematic, without wiring" if args.bare else "the schematic with the design's wiring allowance"
    header = [
        f"Generated by {SCRIPT}; rerun it rather than edit this file.",
        f"Commit {commit}, design file {shown(design_path)}"
        + (f", with {', '.join(changed)} not as committed." if changed else "."),
        f"Command: python3 {SCRIPT} {shlex.join(argv)}",
        f"Figures are ngspice runs of the sign-off bench decks on {wiring}.",
        "[mismatch.delay] holds the 1 pe and the 2 pe delay of seed 1, then of seed 2, and so on.",
    ]
    tables = {
        "design": {
            "name": design.name,
            "file": shown(design_path),
            "sha256": hashlib.sha256(design_path.read_bytes()).hexdigest(),
            "commit": commit,
            "changed": changed,
            "wiring": "bare" if args.bare else "allowance",
            "corners": corners,
        },
        **tables,
    }
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(record_text(header, tables))
    print(f"record {shown(record)}")
    if whole:
        try:
            runs.load_record(record, args.spec)
        except runs.RunError as error:
            print(f"{SCRIPT}: {error}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
