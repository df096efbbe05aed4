import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from chrel import design as design_file
from chrel import netlist
from chrel import simulate as bench_run
from chrel import shaper as shaper_file
from chrel import spec as spec_file

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "first"
LIBRARY = bench_run.LIBRARY
MAX_JOBS = 3

# Without the HSPICE behaviour ngspice picks a model bin by total width but evaluates it per finger, which
# moves a multi-finger device by up to 0.1 V and makes some sizes fail to load.
SPICE_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

# SIPM PULSE TIMING
T_PULSE = 10e-9
T_AFTER = 110e-9

# BENCH SETTINGS
OVERDRIVE = 0.020
WINDOW_START = -0.3
WINDOW_STEP = 0.002
RAMP_STEP = 1e-9
RAMP_MAX_STEP = 100e-9
NO_HYSTERESIS_MV = 0.5
TAIL_DROP = 0.90  # printed edge where the tail current is down to this share of its value at the lower edge

PRINTED = re.compile(r"^@m\.xdut\.x(\w+)\.m\S+\[(\w+)\]\s*=\s*(\S+)\s*$")
DEVICE_VECTOR = re.compile(r"@(M\w+)\[(\w+)\]")
EACH = re.compile(r"^.*@EACH\[.*$", re.M)  # a line repeated for every device of the design
INSTANCE = re.compile(r"^(Xdut(?:[ \t]+\S+){6}[ \t]+)(\S+)[ \t]*$", re.I | re.M)  # the block, with its cell last


class RunError(Exception):
    pass


@dataclass
class Run:
    bench: str
    folder: Path
    params: dict
    process: str
    temp: float
    seed: int | None = None
    netlist: Path | None = None  # used in place of the schematic netlist, e.g. an extracted one
    wiring: dict = field(default_factory=dict)  # net: fF, added in the deck
    log: Path = field(init=False)

    def __post_init__(self):
        self.log = self.folder / "ngspice.log"


# NGSPICE RUNS
def library():
    try:
        return bench_run.library()
    except bench_run.SimulationError as error:
        raise RunError(str(error)) from None


def _value(value):
    if isinstance(value, str):
        return value
    return f"{value:.9g}"


def device_vector(design, name, quantity):
    model = design.devices[name].model
    return f"@m.xdut.x{name.lower()}.msky130_fd_pr__{model}[{quantity}]"


def internal_nets(design):
    nets = {net for row in design.module.TERMINALS.values() for net in row}
    return nets - set(design.module.PORTS)


def wiring_lines(design, wiring):
    """One capacitor to ground per wired net, on the block's internal node."""
    nets = internal_nets(design)
    lines = []
    for net, femtofarads in wiring.items():
        if net not in nets:
            raise RunError(f"wiring on {net}, which is not an internal net of {design.name}")
        if isinstance(femtofarads, bool) or not isinstance(femtofarads, (int, float)) or not femtofarads >= 0:
            raise RunError(f"wiring on {net} must be 0 fF or more, not {femtofarads!r}")
        if femtofarads:
            lines.append(f"Cwire_{net.lower()} xdut.{net.lower()} 0 {femtofarads:.6g}f")
    return lines


def deck_text(design, run):
    template = BENCHES / f"{run.bench}.spice"
    if not template.is_file():
        raise RunError(f"{template}: no such bench")
    title, _, body = template.read_text().partition("\n")
    body = EACH.sub(lambda match: "\n".join(match[0].replace("@EACH[", f"@{name}[") for name in design.devices), body)
    unknown = [name for name, _ in DEVICE_VECTOR.findall(body) if name not in design.devices]
    if unknown:
        raise RunError(f"{template}: no device {unknown[0]} in {design.source}")
    body = DEVICE_VECTOR.sub(lambda match: device_vector(design, match[1], match[2]), body)

    # block instance under the design's name, with the wiring beside it
    if len(INSTANCE.findall(body)) != 1:
        raise RunError(f"{template}: needs exactly one line 'Xdut vdd 0 vin vth ibias out CELL'")
    extra = "".join(f"\n{line}" for line in wiring_lines(design, run.wiring))
    body = INSTANCE.sub(lambda match: f"{match[1]}{design.name}{extra}", body)

    head = [title, f".lib {library()} {run.process}", f".temp {_value(run.temp)}"]
    if run.seed is not None:
        head.append(f".options seed={run.seed}")
    head += [f".param {key}={_value(value)}" for key, value in run.params.items()]
    head.append(f".include {design.name}.spice")
    return "\n".join(head) + "\n" + body


def check_log(text, log):
    try:
        bench_run.check_log(text, log)
    except bench_run.SimulationError as error:
        raise RunError(str(error)) from None


def given_netlist(design, path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such netlist")
    text = path.read_text()
    header = f".subckt {design.name} {' '.join(design.module.PORTS)}".lower()
    lines = [" ".join(line.split()).lower() for line in text.splitlines()]
    if header not in lines:
        raise RunError(f"{path}: no line '{header}' with the ports in the schematic's order")
    return text


def simulate(design, run):
    run.folder.mkdir(parents=True, exist_ok=True)
    if run.netlist is None:
        netlist.write(design, run.folder)
    else:
        (run.folder / f"{design.name}.spice").write_text(given_netlist(design, run.netlist))
    deck = run.folder / "deck.spice"
    deck.write_text(deck_text(design, run))
    (run.folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    for old in run.folder.glob("*.dat"):
        old.unlink()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=run.folder, env=env, capture_output=True, text=True
        )
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    text = result.stdout + result.stderr
    run.log.write_text(text)
    if result.returncode != 0:
        raise RunError(f"{run.log}: ngspice ended with status {result.returncode}")
    check_log(text, run.log)
    return text


def read_table(path, columns, log):
    """Columns of a wrdata file with its vector names, as lists of floats."""
    if not path.is_file():
        raise RunError(f"{log}: ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RunError(f"{path}: fewer than two rows of data")
    header = lines[0]
    if len(header) != len(columns) + 1:
        raise RunError(f"{path}: header has {len(header)} columns, expected {len(columns) + 1}")
    table = [[] for _ in header]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise RunError(f"{path}: line {number} has {len(row)} columns, expected {len(header)}")
        try:
            values = [float(item) for item in row]
        except ValueError:
            raise RunError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise RunError(f"{path}: line {number} is not finite")
        for column, value in zip(table, values):
            column.append(value)
    return dict(zip(["scale", *columns], table))


def read_figures(text, log):
    """The last value printed under each name."""
    try:
        found = bench_run.read_figures(text, log)
    except bench_run.SimulationError as error:
        raise RunError(str(error)) from None
    return {name: values[-1] for name, values in found.items()}


def need(figures, names, log):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{log}: no figure {missing[0]}")
    return [figures[name] for name in names]


# WAVEFORM ARITHMETIC
def crossings(scale, values, level, direction):
    """Interpolated scale points where values cross level, rising (+1) or falling (-1)."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before > 0 >= after:
            share = before / (before - after)
            found.append(scale[index - 1] + share * (scale[index] - scale[index - 1]))
    return found


def value_at(scale, values, point):
    if not scale[0] <= point <= scale[-1]:
        raise ValueError(f"{point} lies outside {scale[0]} to {scale[-1]}")
    for index in range(1, len(scale)):
        if scale[index] >= point:
            span = scale[index] - scale[index - 1]
            share = 0.0 if span == 0 else (point - scale[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def delay_figures(table, vth, vdd, where):
    time, vin, out = table["scale"], table["vin"], table["out"]
    if out[0] >= vdd / 2:
        raise RunError(f"{where}: OUT is high before the pulse")
    inputs = crossings(time, vin, vth, +1)
    if not inputs:
        raise RunError(f"{where}: VIN never crosses VTH")
    outputs = [point for point in crossings(time, out, vdd / 2, +1) if point >= inputs[0]]
    if not outputs:
        raise RunError(f"{where}: OUT never rises (missing edge)")
    settle = crossings(time, out, 0.9 * vdd, +1)
    end = settle[0] if settle and settle[0] >= outputs[0] else outputs[0]
    kick = max(v - vth for t, v in zip(time, table["vth"]) if inputs[0] <= t <= end)
    return {
        "td_ns": (outputs[0] - inputs[0]) * 1e9,
        "kick_mv": kick * 1e3,
        "peak_v": max(vin),
    }


def trip_figures(scale, out, vin, vth, vdd, where):
    ups = crossings(scale, out, vdd / 2, +1)
    downs = crossings(scale, out, vdd / 2, -1)
    if len(ups) != 1 or len(downs) != 1:
        raise RunError(f"{where}: OUT crossed VDD/2 {len(ups)} times rising and {len(downs)} falling, expected once each")
    up = value_at(scale, vin, ups[0]) - vth
    down = value_at(scale, vin, downs[0]) - vth
    return {
        "trip_up_mv": up * 1e3,
        "trip_down_mv": down * 1e3,
        "offset_mv": (up + down) / 2 * 1e3,
        "hyst_mv": (up - down) * 1e3,
    }


def window_figures(table, where):
    """Pair saturated (lower edge) up to the tail saturated (upper edge), over one unbroken stretch."""
    vin = table["scale"]
    inside = [
        abs(table["m1_vds"][index]) >= abs(table["m1_vdsat"][index])
        and abs(table["m2_vds"][index]) >= abs(table["m2_vdsat"][index])
        and abs(table["m5_vds"][index]) >= abs(table["m5_vdsat"][index])
        for index in range(len(vin))
    ]
    if not any(inside):
        raise RunError(f"{where}: the pair and the tail are never saturated together")
    first = inside.index(True)
    last = first
    while last + 1 < len(vin) and inside[last + 1]:
        last += 1
    if first == 0 or last == len(vin) - 1:
        raise RunError(f"{where}: the window reaches the end of the sweep")
    plateau = table["tail"][first]
    drop = next((vin[index] for index in range(first, len(vin)) if table["tail"][index] < TAIL_DROP * plateau), None)
    if drop is None:
        raise RunError(f"{where}: the tail current never falls to {TAIL_DROP:g} of {plateau * 1e6:.3g} uA")
    return {
        "window_low_v": vin[first],
        "window_high_v": vin[last],
        "tail_low_ua": plateau * 1e6,
        "tail_high_ua": table["tail"][last] * 1e6,
        "tail90_high_v": drop,
    }


def statistics_of(name, values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else float("nan")
    return {
        f"{name}_mean": mean,
        f"{name}_sigma": sigma,
        f"{name}_min": min(values),
        f"{name}_max": max(values),
    }


# MEASURES
@dataclass
class Context:
    design: object
    spec: object
    corner: str
    process: str
    vdd: float
    temp: float
    samples: int
    root: Path
    jobs: int
    pulses: tuple = (1, 2)
    netlist: Path | None = None
    wiring: dict = field(default_factory=dict)  # net: fF, added in every deck
    shaper: shaper_file.Shaper | None = None  # checked, needed by the delay measure

    @property
    def label(self):
        return f"{self.corner}_{self.vdd:g}V_{self.temp:g}C"

    def common(self):
        bench = self.spec.bench
        return {
            "vdd": self.vdd,
            "vbase": bench["baseline_v"],
            "iref": bench["ibias_ua"] * 1e-6,
            "rth": bench["vth_source_kohm"] * 1e3,
            "cload": bench["load_ff"] * 1e-15,
        }

    def runs(self, bench, params, subfolder=""):
        base = self.root / bench / self.label
        if subfolder:
            base = base / subfolder
        if self.samples:
            return [
                Run(bench, base / f"seed{seed}", params, f"{self.process}_mm", self.temp, seed, self.netlist,
                    self.wiring)
                for seed in range(1, self.samples + 1)
            ]
        return [Run(bench, base, params, self.process, self.temp, None, self.netlist, self.wiring)]


def run_all(context, runs):
    with ThreadPoolExecutor(max_workers=context.jobs) as pool:
        texts = list(pool.map(lambda run: _guarded(context.design, run), runs))
    return texts


def _guarded(design, run):
    try:
        return simulate(design, run), None
    except RunError as error:
        return None, error


def _sample_name(run, name):
    return name if run.seed is None else f"{name}_seed{run.seed}"


def measure_delay(context):
    shaper = context.shaper
    if shaper is None:
        raise RunError("the delay measure needs the shaper of the specification")
    bench = context.spec.bench
    pe = bench["pe_mv"] * 1e-3
    amplitude = shaper.amplitude(pe)
    figures, failures = {}, []
    for count in context.pulses:
        vth = bench["baseline_v"] + count * pe - OVERDRIVE
        params = context.common() | {
            "vth": vth, "amp": count * amplitude, "tpulse": T_PULSE, "trise": shaper.rise, "tfall": shaper.fall,
            "rs": shaper.rs, "cs": shaper.cs, "rf": shaper.rf, "cf": shaper.cf,
            "gain": shaper_file.AMPLIFIER_GAIN, "cpole": shaper_file.POLE_CAPACITOR,
            "tstep": 10e-12, "tstop": T_PULSE + T_AFTER, "tmax": 20e-12,
        }
        runs = context.runs("delay", params, f"{count}pe")
        delays = []
        for run, (text, error) in zip(runs, run_all(context, runs)):
            try:
                if error:
                    raise error
                columns = ("vin", "vth", "out", "c", "d")
                table = read_table(run.folder / "delay.dat", columns, run.log)
                found = delay_figures(table, vth, context.vdd, run.log)
            except RunError as failure:
                failures.append(failure)
                continue
            delays.append(found["td_ns"])
            figures[_sample_name(run, f"td_{count}pe_od20_ns")] = found["td_ns"]
            figures[_sample_name(run, f"kick_{count}pe_mv")] = found["kick_mv"]
            figures[_sample_name(run, f"peak_{count}pe_mv")] = (found["peak_v"] - bench["baseline_v"]) * 1e3
        if context.samples and delays:
            figures |= statistics_of(f"td_{count}pe_od20_ns", delays)
            limit = context.spec.rows["delay_od20"]["max"]
            figures[f"td_{count}pe_od20_over_limit"] = sum(delay > limit for delay in delays)
        if context.samples:
            figures[f"td_{count}pe_od20_missing"] = len(runs) - len(delays)
    if not context.samples:
        worst = [figures[f"td_{count}pe_od20_ns"] for count in context.pulses if f"td_{count}pe_od20_ns" in figures]
        if len(worst) == len(context.pulses):
            figures["td_od20_ns"] = max(worst)
    return figures, failures


def measure_window(context):
    params = context.common() | {"vstart": WINDOW_START, "vstep": WINDOW_STEP}
    figures, failures = {}, []
    columns = ("tail", "m5_vds", "m5_vdsat", "m1_vds", "m1_vdsat", "m2_vds", "m2_vdsat", "s", "a")
    runs = context.runs("window", params)
    for run, (text, error) in zip(runs, run_all(context, runs)):
        try:
            if error:
                raise error
            table = read_table(run.folder / "window.dat", columns, run.log)
            found = window_figures(table, run.log)
        except RunError as failure:
            failures.append(failure)
            continue
        for key, value in found.items():
            figures[_sample_name(run, key)] = value
        bench = context.spec.bench
        need_low = bench["baseline_v"]
        need_high = bench["baseline_v"] + (bench["threshold_max_mv"] + OVERDRIVE * 1e3) * 1e-3
        figures[_sample_name(run, "margin_low_mv")] = (need_low - found["window_low_v"]) * 1e3
        figures[_sample_name(run, "margin_high_mv")] = (found["window_high_v"] - need_high) * 1e3
    return figures, failures


SUPPLY_STATES = ("low", "high", "farlow", "farhigh")


def measure_supply(context):
    bench = context.spec.bench
    vth = bench["baseline_v"] + bench["threshold_min_mv"] * 1e-3
    span = bench["ramp_span_mv"] * 1e-3
    params = context.common() | {
        "vth": vth, "vlow": bench["baseline_v"], "vhigh": vth + OVERDRIVE,
        "vfarlow": vth - span, "vfarhigh": vth + span,
    }
    figures, failures = {}, []
    runs = context.runs("supply", params)
    for run, (text, error) in zip(runs, run_all(context, runs)):
        try:
            if error:
                raise error
            found = read_figures(text, run.log)
            names = [f"{kind}_{state}_{unit}" for state in SUPPLY_STATES
                     for kind, unit in (("idd", "ua"), ("out", "v"))]
            need(found, names, run.log)
            for state, high in zip(SUPPLY_STATES, (False, True, False, True)):
                level = found[f"out_{state}_v"]
                if (level > 0.9 * context.vdd) != high or (level < 0.1 * context.vdd) == high:
                    raise RunError(f"{run.log}: OUT sits at {level:.3f} V in the {state} state")
        except RunError as failure:
            failures.append(failure)
            continue
        for key, value in found.items():
            figures[_sample_name(run, key)] = value
        figures[_sample_name(run, "idd_ua")] = max(found["idd_low_ua"], found["idd_high_ua"])
    return figures, failures


def measure_ramp(context):
    bench = context.spec.bench
    vth = bench["baseline_v"] + bench["ramp_threshold_mv"] * 1e-3
    span = bench["ramp_span_mv"] * 1e-3
    half = span / (bench["ramp_mv_per_us"] * 1e-3 / 1e-6)
    params = context.common() | {
        "vth": vth, "span": span, "thalf": half, "tstep": RAMP_STEP, "tmax": RAMP_MAX_STEP,
    }
    return _trips(context, "ramp", params, vth)


def _trips(context, bench_name, params, vth):
    figures, failures, samples = {}, [], []
    runs = context.runs(bench_name, params)
    for run, (text, error) in zip(runs, run_all(context, runs)):
        try:
            if error:
                raise error
            table = read_table(run.folder / "ramp.dat", ("vin", "out"), run.log)
            found = trip_figures(table["scale"], table["out"], table["vin"], vth, context.vdd, run.log)
        except RunError as failure:
            failures.append(failure)
            continue
        samples.append(found)
        for key, value in found.items():
            figures[_sample_name(run, key)] = value
    if context.samples and samples:
        offsets = [found["offset_mv"] for found in samples]
        hysteresis = [found["hyst_mv"] for found in samples]
        figures |= statistics_of("offset_mv", offsets)
        figures |= statistics_of("hyst_mv", hysteresis)
        figures["offset_3sigma_mv"] = abs(figures["offset_mv_mean"]) + 3 * figures["offset_mv_sigma"]
        figures["hyst_3sigma_low_mv"] = figures["hyst_mv_mean"] - 3 * figures["hyst_mv_sigma"]
        figures["hyst_3sigma_high_mv"] = figures["hyst_mv_mean"] + 3 * figures["hyst_mv_sigma"]
        figures["hyst_none"] = sum(value < NO_HYSTERESIS_MV for value in hysteresis)
        row = context.spec.rows["hysteresis"]
        figures["hyst_below_min"] = sum(value < row["min"] for value in hysteresis)
        figures["hyst_above_max"] = sum(value > row["max"] for value in hysteresis)
    if context.samples:
        figures["samples_missing"] = len(runs) - len(samples)
    return figures, failures


def measure_op(context):
    bench = context.spec.bench
    vth = bench["baseline_v"] + bench["threshold_min_mv"] * 1e-3
    params = context.common() | {"vth": vth, "vin": bench["baseline_v"]}
    figures, failures = {}, []
    runs = context.runs("op", params)
    for run, (text, error) in zip(runs, run_all(context, runs)):
        try:
            if error:
                raise error
            found = {}
            for line in text.splitlines():
                match = PRINTED.match(line.strip())
                if match:
                    found[f"{match[1].upper()}_{match[2]}"] = float(match[3])
            for line in text.splitlines():
                match = re.match(r"^\s*(v\(\S+\)|i\(vdd\))\s*=\s*(\S+)", line)
                if match:
                    found[match[1].replace("(", "_").replace(")", "").replace("xdut.", "")] = float(match[2])
            expected = [f"{name}_id" for name in context.design.devices]
            need(found, expected, run.log)
        except (RunError, ValueError) as failure:
            failures.append(failure if isinstance(failure, RunError) else RunError(f"{run.log}: {failure}"))
            continue
        for key, value in found.items():
            figures[_sample_name(run, key)] = value
    return figures, failures


MEASURES = {
    "delay": measure_delay,
    "window": measure_window,
    "supply": measure_supply,
    "ramp": measure_ramp,
    "op": measure_op,
}


def _format(value):
    if isinstance(value, int) or float(value).is_integer() and abs(value) < 1e6:
        return f"{value:g}"
    return f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chrel.first")
    parser.add_argument("measure", choices=sorted(MEASURES))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples, seeds 1 to N")
    parser.add_argument("--design", default="designs/trig.toml")
    parser.add_argument("--spec", default="specs/trigger.toml")
    parser.add_argument("--pulses", default="1,2", help="photoelectron counts of the delay bench")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--build", default="build/first")
    parser.add_argument("--netlist", help="block netlist to run in place of the schematic, e.g. an extracted one")
    parser.add_argument("--no-wiring", action="store_true", help="leave out the wiring table of the design")
    args = parser.parse_args(argv)
    try:
        if args.samples < 0:
            raise RunError("--samples must be 0 or more")
        if not 1 <= args.jobs <= MAX_JOBS:
            raise RunError(f"--jobs must lie between 1 and {MAX_JOBS}")
        shaper = shaper_file.checked(args.spec)
        spec = spec_file.load(args.spec)
        corner = spec.corner(args.corner)
        design = design_file.load(args.design)
        pulses = tuple(int(item) for item in args.pulses.split(","))
        wiring = {} if args.no_wiring else dict(design.wiring)
        context = Context(
            design, spec, args.corner, corner["process"],
            corner["vdd"] if args.vdd is None else args.vdd,
            corner["temp"] if args.temp is None else args.temp,
            args.samples, Path(args.build), args.jobs, pulses,
            Path(args.netlist) if args.netlist else None,
            wiring, shaper,
        )
        if context.netlist is not None:
            given_netlist(design, context.netlist)
            if any(context.wiring.values()):
                print(f"chrel first: the [wiring] table of {args.design} is left out because {args.netlist} "
                      "carries its own", file=sys.stderr)
            context.wiring = {}
        figures, failures = MEASURES[args.measure](context)
    except (RunError, shaper_file.ShaperError, spec_file.SpecError, design_file.DesignError, ValueError) as error:
        print(f"chrel first: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    for failure in failures:
        print(f"chrel first: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
