"""Schematic runs of a design on the sign-off bench decks, with the design's wiring allowance inside the block."""

import argparse
import dataclasses
import math
import os
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from chrel import benches, netlist
from chrel import design as design_file
from chrel import fields
from chrel import shaper as shaper_file
from chrel import simulate
from chrel import spec as spec_file

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "trigger.toml"
SIGNOFF = ROOT / "signoff" / "trig.toml"
OUT = ROOT / "out"  # sign-off inputs, never written here
CELL = "trig"  # the block's name in the bench decks

SAMPLES = 40  # fixed seeds 1 to 40, as the sign-off rows draw them
MISMATCH_CORNER = "tt"
PULSES = 2  # td_od20_ns is printed for the 1 and the 2 pe pulse

# figures each bench must print, with the number of times; delay_small may fail every one of its own
FIGURES = {
    "delay": {"td_od20_ns": PULSES},
    "ramp": {"offset_mv": 1, "hyst_mv": 1, "trip_up_mv": 1, "trip_down_mv": 1},
    "supply": {"idd_ua": 1, "idd_low_ua": 1, "idd_high_ua": 1, "idd_sweep_ua": 2},
    "window": {"window_low_v": 1, "window_high_v": 1},
    "kickback": {"kick_mv": 1},
    "line": {"line_flips": 2},
    "range": {"range_flips": 4},
    "trips": {"dc_trip_up_mv": 1, "dc_trip_down_mv": 1, "line_shift_mv": 1},
}
RECORD_SECTIONS = ("design", "delay", "ramp", "supply", "window", "mismatch", "summary")
SUMMARY_KEYS = (
    "offset_mean_mv", "offset_sigma_mv", "offset_3sigma_mv", "hyst_mean_mv", "hyst_sigma_mv",
    "delay_worst_ns", "delay_worst_seed", "delay_worst_pulse", "delay_over_limit", "delay_limit_ns",
)


class RunError(Exception):
    pass


# ALLOWANCE NETLIST
def _inside(path, folder):
    try:
        path.resolve().relative_to(folder.resolve())
    except ValueError:
        return False
    return True


def allowance_lines(design):
    """One capacitor to VSS per wired net and one across each coupled pair, fF as the design gives them."""
    lines = [f"Cwire_{net} {net} VSS {value:.6g}f" for net, value in design.wiring.items() if value]
    lines += [f"Ccouple_{a}_{b} {a} {b} {value:.6g}f" for (a, b), value in design.coupling.items() if value]
    return lines


def allowance_netlist(design, folder, bare=False, cell=CELL, terminals=None, shifts=None):
    """Write the block of design (a Design or a design file) into folder as NAME.spice and return its path.

    The subcircuit takes the name cell, which the bench decks instantiate, whatever the design is called.
    The wiring allowance sits inside it, so that every bench deck sees it on the block's own nets. A net or
    pair of 0 fF gets no capacitor. bare leaves the allowance out. terminals, as changed() gives them, take
    the place of the topology's, and a device missing from them is left out. shifts (device: mV) raise the
    threshold of each device named by a source in series with its gate.
    """
    if not isinstance(design, design_file.Design):
        design = design_file.load(design)
    folder = Path(folder)
    if _inside(folder, OUT):
        raise RunError(f"{folder}: lies under {OUT}, which holds the sign-off inputs")
    terminals = dict(design.module.TERMINALS if terminals is None else terminals)
    shifts = dict(shifts or {})
    unknown = [name for name in shifts if name not in terminals]
    if unknown:
        raise RunError(f"no device {unknown[0]} to shift in {design.name}")

    path = folder / f"{design.name}.spice"
    block = dataclasses.replace(design, name=cell)
    lines = []
    for line in netlist.subckt(block).splitlines():
        if line.startswith("X"):
            line = placed(design, line, terminals, shifts)
            if line is None:
                continue
        lines.append(line)
    if cell != design.name:
        lines[0] = lines[0].replace(f"* {cell}:", f"* {design.name} as {cell}:", 1)
    if not bare:
        end = f".ends {cell}"
        if lines[-1] != end:
            raise RunError(f"{design.source}: the netlist does not end with '{end}'")
        lines[-1:] = ["* wiring, fF", *allowance_lines(design), end]
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def placed(design, line, terminals, shifts):
    """A device line of the netlist on its terminals, with the gate source of a shift; None for a dropped device."""
    words = line.split()
    name = words[0][1:]
    if name not in terminals:
        return None
    words[1:5] = terminals[name]
    if name not in shifts:
        return " ".join(words)
    gate, inner = words[2], f"shift_{name.lower()}"
    words[2] = inner
    volts = shifts[name] * 1e-3 * (1 if design.devices[name].channel == "p" else -1)
    return f"{' '.join(words)}\nVshift_{name.lower()} {inner} {gate} {volts:.6g}"


# CHANGES
SETTING = re.compile(r"^(\w+)\.(\w+)=(.+)$")
PAIR = re.compile(r"^([A-Za-z_]\w*)=(.+)$")
NET = re.compile(r"^[A-Za-z_]\w*$")
SIZES = ("model", "w", "l", "nf")


def pairs(items, option):
    """NAME=NUMBER items as {name: number}. A garbled item, a value that is no finite number or a name given
    twice fails."""
    found = {}
    for item in items:
        match = PAIR.match(item)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"{option} {item!r} is not NAME=NUMBER")
        if match[1] in found:
            raise RunError(f"{option} gives {match[1]} twice")
        found[match[1]] = value
    return found


def _resized(item, device, key, value):
    if key == "model":
        if design_file.MODELS.get(value, {}).get("channel") != device.channel:
            raise RunError(f"--set {item}: {value} is no {device.channel}-channel model of the kit")
        device = dataclasses.replace(device, model=value)
    elif key == "nf":
        if not value.isdigit() or int(value) < 1:
            raise RunError(f"--set {item}: nf must be a whole number of 1 or more")
        device = dataclasses.replace(device, nf=int(value))
    else:
        try:
            size = float(value)
        except ValueError:
            size = math.nan
        if not math.isfinite(size) or size <= 0:
            raise RunError(f"--set {item}: {key} must be a positive number of um")
        device = dataclasses.replace(device, **{key: size})
    return device


def changed(design, settings):
    """The design and the terminals of its devices after DEVICE.FIELD=VALUE settings, applied in order.

    FIELD is model, w, l or nf, net with the drain, gate, source and bulk as D,G,S,B, or drop with the
    value 1. The sizes are not held to the ratios and currents that the design file states, because a
    change may break them on purpose.
    """
    devices = dict(design.devices)
    terminals = dict(design.module.TERMINALS)
    for item in settings:
        match = SETTING.match(item)
        if not match:
            raise RunError(f"--set {item!r} is not DEVICE.FIELD=VALUE")
        name, key, value = match.groups()
        if name not in terminals:
            raise RunError(f"--set {item}: no device {name} in {design.name}")
        if key in SIZES:
            devices[name] = _resized(item, devices[name], key, value)
        elif key == "net":
            nets = tuple(value.split(","))
            if len(nets) != 4 or not all(NET.match(net) for net in nets):
                raise RunError(f"--set {item}: net takes four net names, as D,G,S,B")
            terminals[name] = nets
        elif key == "drop":
            if value != "1":
                raise RunError(f"--set {item}: drop takes the value 1")
            del terminals[name]
        else:
            raise RunError(f"--set {item}: unknown field {key} (known: {', '.join(SIZES)}, net, drop)")

    # sizes are checked once all are set, so that a model and its length can change together
    for name, device in devices.items():
        if device == design.devices[name]:
            continue
        if device.w < design_file.W_MIN:
            raise RunError(f"--set: {name} has a finger width of {device.w:g} um, below {design_file.W_MIN} um")
        shortest = design_file.MODELS[device.model]["l_min"]
        if device.l < shortest:
            raise RunError(f"--set: {name} is {device.l:g} um long, below {shortest} um for {device.model}")
    return dataclasses.replace(design, devices=devices), terminals


def rewired(design, caps, own=True):
    """The design with caps (net: fF) on its wired nets; own=False first drops its [wiring] and [coupling]."""
    wiring = dict(design.wiring) if own else dict.fromkeys(design.wiring, 0.0)
    coupling = dict(design.coupling) if own else dict.fromkeys(design.coupling, 0.0)
    for net, value in caps.items():
        if net not in design.module.WIRED:
            wired = ", ".join(design.module.WIRED)
            raise RunError(f"--cap {net}: not a wired net of {design.topology} (wired: {wired})")
        if value < 0:
            raise RunError(f"--cap {net}: must be 0 fF or more, not {value:g}")
        wiring[net] = value
    return dataclasses.replace(design, wiring=wiring, coupling=coupling)


# BENCHES
def may_fail(bench, config=SIGNOFF):
    """The bench's may_fail list in the sign-off configuration; a bench without an entry may fail nothing."""
    data = fields.read(RunError, config, "sign-off configuration")
    entries = data.get("bench")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise RunError(f"{config}: no [[bench]] entries")
    for entry in entries:
        if entry.get("name") == bench:
            names = entry.get("may_fail", [])
            if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
                raise RunError(f"{config}: may_fail of bench {bench} must be a list of figure names")
            return tuple(names)
    return ()


def build_decks(folder, spec_path=SPEC, names=tuple(FIGURES)):
    """The bench decks built from benches/trig into folder/benches; return that folder."""
    folder = Path(folder)
    if _inside(folder, OUT):
        raise RunError(f"{folder}: lies under {OUT}, which holds the sign-off inputs")
    benches.build(folder, spec_path, names)
    return folder / "benches"


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    seed: int | None = None  # a mismatch sample, on the corner's _mm process
    params: tuple = ()  # (name, value) overrides of the deck's parameters
    vdd: float | None = None  # in place of the corner's, for a crossing
    temp: float | None = None

    @property
    def label(self):
        text = f"{self.bench}/{self.corner}"
        if self.vdd is not None:
            text += f"_{self.vdd:g}V"
        if self.temp is not None:
            text += f"_{self.temp:g}C"
        if self.seed is not None:
            text += f"_seed{self.seed}"
        if self.params:
            text += "/" + ",".join(f"{key}={value:g}" for key, value in self.params)
        return text


@dataclass
class Result:
    run: Run
    figures: dict = field(default_factory=dict)  # name: [values in printed order]
    seconds: float = 0.0
    error: str | None = None


def corner_of(spec, run):
    corner = dict(spec.corner(run.corner))
    if run.seed is not None:
        if isinstance(run.seed, bool) or not isinstance(run.seed, int) or run.seed < 1:
            raise RunError(f"{run.label}: a seed must be a whole number of 1 or more")
        corner["process"] = f"{corner['process']}_mm"
    for key, value in (("vdd", run.vdd), ("temp", run.temp)):
        if value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"{run.label}: {key} must be a number, not {value!r}")
        if key == "vdd" and value <= 0:
            raise RunError(f"{run.label}: vdd must be positive, not {value:g}")
        corner[key] = float(value)
    return corner


def run_one(run, block, decks, spec, folder, config=SIGNOFF):
    """Run one bench deck at a corner of spec on the block netlist in folder, and return its figures.

    Every figure of FIGURES[bench] must be printed exactly as often as listed there.
    """
    if run.bench not in benches.BENCHES:
        raise RunError(f"{run.label}: no bench {run.bench}")
    deck = Path(decks) / f"{run.bench}.spice"
    try:
        corner = corner_of(spec, run)
    except spec_file.SpecError as error:
        raise RunError(f"{run.label}: {error}") from None
    expected = FIGURES.get(run.bench, {})
    try:
        found = simulate.simulate(deck, block, corner, folder, tuple(expected), dict(run.params), run.seed,
                                  may_fail(run.bench, config))
    except simulate.SimulationError as error:
        raise RunError(f"{run.label}: {error}") from None
    for name, count in expected.items():
        if len(found[name]) != count:
            raise RunError(f"{run.label}: {folder / 'ngspice.log'}: {name} printed {len(found[name])} times, "
                           f"expected {count}")
    return found


def run_all(runs, block, decks, spec, root, jobs, config=SIGNOFF):
    """Every run in a folder of its own under root, jobs at once; the results in the order of runs.

    Each ngspice run takes one thread. Every run is finished before any failure is raised, and the error
    lists each failed run.
    """
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise RunError(f"jobs must be a whole number of 1 or more, not {jobs!r}")
    labels = [run.label for run in runs]
    if len(set(labels)) != len(labels):
        raise RunError("two runs share a folder: " + next(label for label in labels if labels.count(label) > 1))
    root = Path(root)

    def one(run):
        start = time.monotonic()
        try:
            found = run_one(run, block, decks, spec, root / run.label, config)
        except RunError as error:
            return Result(run, seconds=time.monotonic() - start, error=str(error))
        return Result(run, found, time.monotonic() - start)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, runs))
    failed = [result.error for result in results if result.error]
    if failed:
        raise RunError(f"{len(failed)} of {len(runs)} runs failed:\n" + "\n".join(failed))
    return results


# SUMMARY
def summary(seeds, offsets, hysteresis, delays, limit):
    """Offset and hysteresis statistics over the samples, and the worst delay of the two pulses of each seed."""
    count = len(seeds)
    if count < 2:
        raise RunError("a summary needs two samples or more")
    if len(offsets) != count or len(hysteresis) != count:
        raise RunError(f"{count} seeds but {len(offsets)} offsets and {len(hysteresis)} hysteresis values")
    if len(delays) != PULSES * count:
        raise RunError(f"{count} seeds need {PULSES * count} delays, not {len(delays)}")
    values = list(offsets) + list(hysteresis) + list(delays)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise RunError("a sample is not a finite number")

    mean = statistics.fmean(offsets)
    sigma = statistics.stdev(offsets)
    worst = max(range(len(delays)), key=lambda index: delays[index])
    return {
        "offset_mean_mv": mean,
        "offset_sigma_mv": sigma,
        "offset_3sigma_mv": abs(mean) + 3 * sigma,
        "hyst_mean_mv": statistics.fmean(hysteresis),
        "hyst_sigma_mv": statistics.stdev(hysteresis),
        "delay_worst_ns": delays[worst],
        "delay_worst_seed": seeds[worst // PULSES],
        "delay_worst_pulse": worst % PULSES + 1,
        "delay_over_limit": sum(value > limit for value in delays),
        "delay_limit_ns": float(limit),
    }


# RECORD
def _numbers(path, where, value, count=None):
    items = value if isinstance(value, list) else [value]
    if not items or not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
                            for item in items):
        raise RunError(f"{path}: {where} must be a finite number or a list of them, not {value!r}")
    if count is not None and len(items) != count:
        raise RunError(f"{path}: {where} holds {len(items)} values, expected {count}")
    return items


def _section(path, data, name):
    table = data.get(name)
    if not isinstance(table, dict):
        raise RunError(f"{path}: no section [{name}]")
    return table


def load_record(path, spec_path=SPEC):
    """A measured record as benches/models/measure.py writes it, checked section by section.

    delay, ramp and supply need a table for every corner of the specification, window one for tt, and
    mismatch the samples of seeds 1 to 40 at tt. A missing or garbled file or section fails, naming the file.
    """
    path = Path(path)
    data = fields.read(RunError, path, "record")
    for name in RECORD_SECTIONS:
        _section(path, data, name)
    corners = list(spec_file.load(spec_path).corners)

    for bench in ("delay", "ramp", "supply"):
        tables = data[bench]
        for corner in corners:
            table = tables.get(corner)
            if not isinstance(table, dict):
                raise RunError(f"{path}: no section [{bench}.{corner}]")
            for name, count in FIGURES[bench].items():
                if name not in table:
                    raise RunError(f"{path}: [{bench}.{corner}] has no {name}")
                _numbers(path, f"[{bench}.{corner}] {name}", table[name], count)
    window = data["window"].get(MISMATCH_CORNER)
    if not isinstance(window, dict):
        raise RunError(f"{path}: no section [window.{MISMATCH_CORNER}]")
    for name, count in FIGURES["window"].items():
        if name not in window:
            raise RunError(f"{path}: [window.{MISMATCH_CORNER}] has no {name}")
        _numbers(path, f"[window.{MISMATCH_CORNER}] {name}", window[name], count)

    mismatch = data["mismatch"]
    if mismatch.get("corner") != MISMATCH_CORNER:
        raise RunError(f"{path}: [mismatch] corner must be {MISMATCH_CORNER!r}, not {mismatch.get('corner')!r}")
    if mismatch.get("seeds") != list(range(1, SAMPLES + 1)):
        raise RunError(f"{path}: [mismatch] seeds must run from 1 to {SAMPLES}")
    ramp = mismatch.get("ramp")
    delay = mismatch.get("delay")
    if not isinstance(ramp, dict):
        raise RunError(f"{path}: no section [mismatch.ramp]")
    if not isinstance(delay, dict):
        raise RunError(f"{path}: no section [mismatch.delay]")
    for name in ("offset_mv", "hyst_mv"):
        _numbers(path, f"[mismatch.ramp] {name}", ramp.get(name), SAMPLES)
    _numbers(path, "[mismatch.delay] td_od20_ns", delay.get("td_od20_ns"), PULSES * SAMPLES)

    for key in SUMMARY_KEYS:
        if key not in data["summary"]:
            raise RunError(f"{path}: [summary] has no {key}")
        _numbers(path, f"[summary] {key}", data["summary"][key], 1)
    return data


# COMMAND
PROG = "python3 -m chrel.runs"
ENDINGS = ("_ns", "_mv", "_ua", "_v", "_flips")  # a printed name without one of these is a step of the deck


def plan(names, corners, samples=0, params=(), vdd=None, temp=None):
    """Every bench at every corner, nominal or on mismatch seeds 1 to samples."""
    seeds = range(1, samples + 1) if samples else [None]
    return [Run(bench, corner, seed, params, vdd, temp) for bench in names for corner in corners for seed in seeds]


def spread(samples):
    """Mean, sigma, and the least and greatest value with their seeds, of (seed, value) pairs."""
    if len(samples) < 2:
        raise RunError("a spread needs two samples or more")
    values = [value for _, value in samples]
    least = min(samples, key=lambda sample: sample[1])
    greatest = max(samples, key=lambda sample: sample[1])
    return {
        "mean": statistics.fmean(values),
        "sigma": statistics.stdev(values),
        "least": least[1],
        "least_seed": least[0],
        "greatest": greatest[1],
        "greatest_seed": greatest[0],
    }


def outside(values, row):
    """How many values lie outside the limits of a row of the specification."""
    return sum(value < row.get("min", -math.inf) or value > row.get("max", math.inf) for value in values)


def limits(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"min {row['min']:g}" if "min" in row else f"max {row['max']:g}"


def report(results, spec, config=SIGNOFF):
    """Printed lines: each figure of a nominal run, and the spread of each figure over the samples of a run."""
    lines = []
    groups = {}
    for result in results:
        groups.setdefault(dataclasses.replace(result.run, seed=None), []).append(result)
    for run, members in groups.items():
        names = list(dict.fromkeys(name for member in members for name in member.figures if name.endswith(ENDINGS)))
        missing = [name for name in may_fail(run.bench, config) if name not in names]
        if members[0].run.seed is None:
            figures = members[0].figures
            lines += [f"{run.label} {name} = {' '.join(f'{value:.6g}' for value in figures[name])}" for name in names]
            lines += [f"{run.label} {name} not measured" for name in missing]
            continue
        where = f"{run.label}, {len(members)} samples"
        for name in names:
            samples = [(member.run.seed, value) for member in members for value in member.figures.get(name, [])]
            unmeasured = sum(name not in member.figures for member in members)
            if len(samples) < 2:
                lines.append(f"{where} {name}: {samples[0][1]:.6g} on seed {samples[0][0]} alone")
            else:
                lines.append(spread_line(where, name, samples, run.bench, spec))
            if unmeasured:
                lines.append(f"{where} {name}: not measured on {unmeasured}")
        lines += [f"{where} {name}: not measured on any" for name in missing]
    return lines


def spread_line(where, name, samples, bench, spec):
    found = spread(samples)
    text = (f"{where} {name}: mean {found['mean']:.6g}, sigma {found['sigma']:.6g}, least {found['least']:.6g} "
            f"(seed {found['least_seed']}), greatest {found['greatest']:.6g} (seed {found['greatest_seed']}), "
            f"mean -/+ 3 sigma {found['mean'] - 3 * found['sigma']:.6g} / {found['mean'] + 3 * found['sigma']:.6g}")
    for row in spec.rows.values():
        if row["figure"] == f"{bench}.{name}":
            count = outside([value for _, value in samples], row)
            text += f", {count} of {len(samples)} outside {row['name']} ({limits(row)})"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROG, description="schematic runs of a design on the sign-off bench decks")
    parser.add_argument("design", help="design file")
    parser.add_argument("benches", help=f"comma-separated, from {','.join(benches.BENCHES)}")
    parser.add_argument("--corners", default=MISMATCH_CORNER, help="comma-separated corners of the specification")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at each corner, seeds 1 to N")
    parser.add_argument("--set", action="append", default=[], metavar="DEVICE.FIELD=VALUE",
                        help="FIELD is model, w, l, nf, net (as D,G,S,B) or drop (=1)")
    parser.add_argument("--cap", action="append", default=[], metavar="NET=FF", help="wiring of a net, fF")
    parser.add_argument("--no-wiring", action="store_true", help="leave out the design's [wiring] and [coupling]")
    parser.add_argument("--shift", action="append", default=[], metavar="DEVICE=MV",
                        help="raise the threshold of one device by a gate source")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE", help="a parameter of the decks")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--build", help="folder of the decks, the block and the runs, default build/runs/NAME")
    args = parser.parse_args(argv)

    try:
        names = tuple(args.benches.split(","))
        unknown = [name for name in names if name not in benches.BENCHES]
        if unknown:
            raise RunError(f"unknown bench {unknown[0]} (known: {', '.join(benches.BENCHES)})")
        if args.samples < 0 or args.samples == 1:
            raise RunError("--samples must be 0, or 2 or more")
        spec = spec_file.load(args.spec)
        corners = args.corners.split(",")
        for corner in corners:
            spec.corner(corner)
        design, terminals = changed(design_file.load(args.design), args.set)
        design = rewired(design, pairs(args.cap, "--cap"), own=not args.no_wiring)
        shifts = pairs(args.shift, "--shift")
        params = tuple(pairs(args.param, "--param").items())
        build = Path(args.build) if args.build else ROOT / "build" / "runs" / design.name
        decks = build_decks(build, args.spec, names)
        block = allowance_netlist(design, build / "block", terminals=terminals, shifts=shifts)
        planned = plan(names, corners, args.samples, params, args.vdd, args.temp)
        print(f"{PROG}: {len(planned)} runs of {design.name}, {args.jobs} at once, under {build}", flush=True)
        results = run_all(planned, block, decks, spec, build / "runs", args.jobs)
        lines = report(results, spec)
    except (RunError, design_file.DesignError, spec_file.SpecError, benches.BenchError,
            shaper_file.ShaperError) as error:
        print(f"{PROG}: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
