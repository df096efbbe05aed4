"""Bench decks in sign-off form, built from the templates in benches/trig and the specification."""

import re
from pathlib import Path

from chrel import shaper as shaper_file
from chrel import spec as spec_file

TEMPLATES = Path(__file__).resolve().parent.parent / "benches" / "trig"
BENCHES = ("delay", "delay_small", "kickback", "ramp", "supply", "line", "range", "trips", "window")

# PULSE TIMING
# The pulse starts 27 ns after VTH has returned from its rest level, so that the block has settled.
PULSE_START = 30e-9
PULSE_STOP = PULSE_START + 80e-9  # end of every pulse run
PULSE_STEP = 10e-12
PULSE_MAX_STEP = 50e-12

# REST STATE
# The operating point is taken with VTH at least this far from VIN, beyond the largest offset and
# hysteresis that the specification allows, so that a bistable block starts in the state meant.
REST_DISTANCE = 0.05
REST_END = 2e-9  # VTH leaves its rest level
REST_EDGE = 1e-9
TIE_OPEN = 4e-9  # the VTH pin is left to the 10 kOhm

# RAMP TIMING AND DC SWEEPS
RAMP_STEP = 1e-9
RAMP_MAX_STEP = 250e-9  # trip points resolved to 0.125 mV at 0.5 mV/us
DC_STEP = 0.1e-3
SWEEP_STEP = 0.1e-3  # of the supply bench
SWEEP_BELOW = 0.025  # the supply sweep starts this far below VTH, past the 15 mV offset limit

OVERDRIVE = 0.020  # above VTH, of the supply bench's high state

# UNDERSHOOT OF THE SUPPLY BENCH
UNDERSHOOT_COUNT = 2  # photoelectrons
UNDERSHOOT_SPAN = 1e-6
UNDERSHOOT_GRID = 1e-9  # refined to the shaper's peak step around the least point

SHAPER_LINE = re.compile(r"^X\w*\s+\S+\s+\S+\s+\S+\s+shaper\s*$", re.I | re.M)
SETTINGS = re.compile(r"^\s*\.(lib|temp)\b|\bseed\s*=", re.I | re.M)


class BenchError(Exception):
    pass


def undershoot(shaper, peak_v):
    """Depth below the baseline of the shaped pulse's undershoot, for a pulse that peaks peak_v above it."""
    count = round(UNDERSHOOT_SPAN / UNDERSHOOT_GRID)
    least = min(range(count), key=lambda index: shaper.pulse(index * UNDERSHOOT_GRID))
    if least == count - 1:
        raise BenchError(f"{shaper.source}: the shaped pulse still falls {UNDERSHOOT_SPAN * 1e6:g} us after it starts")
    centre = least * UNDERSHOOT_GRID
    reach = round(UNDERSHOOT_GRID / shaper_file.PEAK_STEP)
    trough = min(shaper.pulse(centre + index * shaper_file.PEAK_STEP) for index in range(-reach, reach + 1))
    if not trough < 0:
        raise BenchError(f"{shaper.source}: the shaped pulse has no undershoot")
    return -trough / shaper.pulse_peak() * peak_v


def parameters(spec, shaper):
    bench = spec.bench
    pe = bench["pe_mv"] * 1e-3
    return {
        "vbase": bench["baseline_v"],
        "pe": pe,
        "amp": shaper.amplitude(pe),
        "trise": shaper.rise,
        "tfall": shaper.fall,
        "tpulse": PULSE_START,
        "tstep": PULSE_STEP,
        "tstop": PULSE_STOP,
        "tmax": PULSE_MAX_STEP,
        "rest": REST_DISTANCE,
        "trest": REST_END,
        "topen": TIE_OPEN,
        "tedge": REST_EDGE,
        "iref": bench["ibias_ua"] * 1e-6,
        "rth": bench["vth_source_kohm"] * 1e3,
        "cload": bench["load_ff"] * 1e-15,
        "vth_low": bench["baseline_v"] + bench["threshold_min_mv"] * 1e-3,
        "vth_high": bench["baseline_v"] + bench["threshold_max_mv"] * 1e-3,
        "vth_ramp": bench["baseline_v"] + bench["ramp_threshold_mv"] * 1e-3,
        "span": bench["ramp_span_mv"] * 1e-3,
        "rate": bench["ramp_mv_per_us"] * 1e3,  # V/s
        "ramp_step": RAMP_STEP,
        "ramp_max_step": RAMP_MAX_STEP,
        "dc_step": DC_STEP,
        "sweep_step": SWEEP_STEP,
        "sweep_below": SWEEP_BELOW,
        "overdrive_high": OVERDRIVE,
        "vin_under": bench["baseline_v"] - undershoot(shaper, UNDERSHOOT_COUNT * pe),
    }


def deck(name, spec, shaper, templates=TEMPLATES):
    template = Path(templates) / f"{name}.spice"
    if not template.is_file():
        raise BenchError(f"{template}: no such bench template")
    title, _, body = template.read_text().partition("\n")
    if not title.strip() or title.startswith(("*", ".")):
        raise BenchError(f"{template}: the first line must be the deck's title")
    if SETTINGS.search(body):
        raise BenchError(f"{template}: the models, temperature and seed of a run come from the sign-off tool")
    head = [
        title,
        f"* Written by chrel benches from benches/trig/{name}.spice and the specification; edit those.",
        "",
        "* BENCH CONDITIONS",
    ]
    head += [f".param {key}={value:.9g}" for key, value in parameters(spec, shaper).items()]
    if SHAPER_LINE.search(body):
        head += ["", "* FAST SHAPER", shaper.subcircuit()]
    return "\n".join(head) + "\n" + body


def build(folder, spec_path, names=BENCHES, templates=TEMPLATES):
    """Check the shaper and every template, then write one deck per bench into folder/benches."""
    shaper = shaper_file.checked(spec_path)
    spec = spec_file.load(spec_path)
    decks = {name: deck(name, spec, shaper, templates) for name in names}
    target = Path(folder) / "benches"
    target.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in decks.items():
        path = target / f"{name}.spice"
        path.write_text(text)
        written.append(path)
    return written
