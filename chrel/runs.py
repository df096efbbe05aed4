"""Schematic runs of a design on the sign-off bench decks, with the design's wiring allowance inside the block."""

import dataclasses
import math
import statistics
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from chrel import benches, netlist
from chrel import design as design_file
from chrel import fields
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

# figures each bench must print, with the number of times
FIGURES = {
    "delay": {"td_od20_ns": PULSES},
    "ramp": {"offset_mv": 1, "hyst_mv": 1, "trip_up_mv": 1, "trip_down_mv": 1},
    "supply": {"idd_ua": 1, "idd_low_ua": 1, "idd_high_ua": 1, "idd_sweep_ua": 2},
    "window": {"window_low_v": 1, "window_high_v": 1},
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


def allowance_netlist(design, folder, bare=False, cell=CELL):
    """Write the block of design (a Design or a design file) into folder as NAME.spice and return its path.

    The subcircuit takes the name cell, which the bench decks instantiate, whatever the design is called.
    The wiring allowance sits inside it, so that every bench deck sees it on the block's own nets. A net or
    pair of 0 fF gets no capacitor. bare leaves the allowance out.
    """
    if not isinstance(design, design_file.Design):
        design = design_file.load(design)
    folder = Path(folder)
    if _inside(folder, OUT):
        raise RunError(f"{folder}: lies under {OUT}, which holds the sign-off inputs")
    path = folder / f"{design.name}.spice"
    block = dataclasses.replace(design, name=cell)
    text = netlist.subckt(block)
    if cell != design.name:
        text = text.replace(f"* {cell}:", f"* {design.name} as {cell}:", 1)
    if not bare:
        lines = text.splitlines()
        end = f".ends {cell}"
        if lines[-1] != end:
            raise RunError(f"{design.source}: the netlist does not end with '{end}'")
        head = f"* wiring allowance of {design.source}, fF"
        text = "\n".join(lines[:-1] + [head] + allowance_lines(design) + [end]) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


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

    @property
    def label(self):
        text = f"{self.bench}/{self.corner}"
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
