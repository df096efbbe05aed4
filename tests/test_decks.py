import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from chrel import benches, simulate
from chrel import shaper as shaper_file
from chrel import spec as spec_file

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "trigger.toml"
SIGNOFF = ROOT / "signoff" / "trig.toml"
CASES = Path(__file__).resolve().parent / "cases"
JOBS = 3

RAMP_MV = 0.125  # one 250 ns step of the 0.5 mV/us ramp
DC_MV = 0.1  # one step of the DC sweeps
DELAY_NS = 0.05  # one 50 ps step of the pulse benches
KICK_MV = 0.01
RANGE_HALF = 20e-6  # the range bench sweeps VIN up for 20 us, then down
DELAY = 3e-9  # of the delayed stand-ins
WIDE = -45e-3  # falling trip of the bistable stand-in, inside the rest distance of every pulse deck
TRIPS = {"up": 5.23e-3, "down": -3.17e-3}
TRIP_FIGURES = ("trip_up_mv", "trip_down_mv", "offset_mv", "hyst_mv")
DELAY_SMALL_FIGURES = ("td_od5_ns", "td_od10_ns", "td_od30_ns", "td_4pe_od20_ns", "td_4pe_od50_ns")

# SUPPLY STAND-IN
# In the low state the current moves by SLOPE for each volt of VIN below VTH. OUT takes its under
# levels while VIN lies below UNDER.
SLOPE = 50e-6
UNDER = 0.34
PRINTED = 5e-6  # relative, half the last of the six digits that echo prints
SWEPT = 0.01  # uA, of a sweep's largest current against the stand-in on the same grid
BUMP_BELOW, BUMP_WIDTH = 1e-3, 0.2e-3  # of the supply stand-in's bump
LOW_AT_LOW = {"idd_low_at_low": 30e-6, "idd_low_at_high": 25e-6, "idd_high_at_low": 5e-6, "idd_high_at_high": 8e-6}
LOW_AT_HIGH = {"idd_low_at_low": 10e-6, "idd_low_at_high": 13e-6, "idd_high_at_low": 5e-6, "idd_high_at_high": 8e-6}

# As the sign-off tool does, a bench's may_fail list holds for each of its runs.
# the trips deck is no sign-off bench, so it has no entry and nothing may fail in it
MAY_FAIL = {bench["name"]: bench.get("may_fail", []) for bench in tomllib.loads(SIGNOFF.read_text())["bench"]}


def cases(conditions):
    """Each case as the bench, the stand-in block (tests/cases/standin_NAME.spice), its parameters and
    any bench parameters set for the run."""
    span, rate = conditions["span"], conditions["rate"]

    def ramp(trip_mv, falling=False):
        """When the ramp's VIN is trip_mv away from VTH, on its rising or falling half."""
        if falling:
            return 2 * span / rate + (span - trip_mv * 1e-3) / rate
        return (span + trip_mv * 1e-3) / rate

    return {
        # RAMP
        "ramp_hysteresis": ("ramp", "comparator", {"up": 5.2e-3, "down": -3.1e-3}),
        "ramp_negative_hysteresis": ("ramp", "edges", {"t1": ramp(-2.0), "t2": ramp(4.0, True)}),
        "ramp_swing_past_half": ("ramp", "edges", {"high": 0.51, "t1": ramp(3.0), "t2": ramp(-1.0, True)}),
        "ramp_swing_short_of_half": ("ramp", "edges", {"high": 0.49, "t1": ramp(3.0), "t2": ramp(-1.0, True)}),
        "ramp_chatter": ("ramp", "edges", {"t1": ramp(1.0), "t2": ramp(1.5), "t3": ramp(2.0), "t4": ramp(-1, True)}),
        "ramp_rise_only": ("ramp", "edges", {"t1": ramp(3.0)}),
        "ramp_no_toggle": ("ramp", "edges", {}),
        "ramp_inverted": ("ramp", "edges", {"start": 1, "t1": ramp(3.0), "t2": ramp(-1.0, True)}),
        # DELAY
        "delay_line": ("delay", "delayed", {"delay": DELAY}),
        "delay_never_rises": ("delay", "edges", {}),
        "delay_high_from_start": ("delay", "edges", {"start": 1}),
        "delay_rises_before_pulse": ("delay", "edges", {"t1": 5e-9}),
        # Both trip points lie 25 mV below VTH, so OUT rises once VTH leaves its rest level.
        "delay_high_at_rest": ("delay", "delayed", {"delay": DELAY, "up": -25e-3, "down": -25e-3}),
        "delay_bistable": ("delay", "bistable", {"delay": DELAY, "down": WIDE}),
        # VTH no further than its own level above VIN at the operating point, as before the rest level
        "delay_bistable_without_rest": ("delay", "bistable", {"delay": DELAY, "down": WIDE}, {"rest": 0}),
        "delay_small_line": ("delay_small", "delayed", {"delay": DELAY}),
        "delay_small_offset": ("delay_small", "delayed", {"delay": DELAY, "up": 7e-3, "down": 7e-3}),
        "delay_small_high_at_rest": ("delay_small", "delayed", {"delay": DELAY, "up": -25e-3, "down": -25e-3}),
        "delay_small_bistable": ("delay_small", "bistable", {"delay": DELAY, "down": WIDE}),
        # SUPPLY
        "supply_high_draws_more": ("supply", "supply", {
            "under": UNDER, "low_at_low": 0.115, "low_at_high": 0.115, "low_under_at_low": 0.115,
            "low_under_at_high": 0.115, "high_at_low": 1.085, "high_at_high": 1.085,
            "idd_low_at_low": 10e-6, "idd_low_at_high": 12e-6, "idd_high_at_low": 20e-6, "idd_high_at_high": 15e-6,
        }),
        "supply_low_draws_more": ("supply", "supply", LOW_AT_LOW),
        "supply_baseline_at_low_draws_most": ("supply", "supply", {**LOW_AT_LOW, "slope": -SLOPE}),
        "supply_under_at_low_draws_most": ("supply", "supply", {**LOW_AT_LOW, "slope": SLOPE}),
        "supply_baseline_at_high_draws_most": ("supply", "supply", {**LOW_AT_HIGH, "slope": -SLOPE}),
        "supply_under_at_high_draws_most": ("supply", "supply", {**LOW_AT_HIGH, "slope": SLOPE}),
        # a bump of current 1 mV below VTH, where only the sweep of VIN finds it
        "supply_bump_at_low": ("supply", "supply", {**LOW_AT_HIGH, "bump_at_low": 8e-6, "bump_at_high": 2e-6}),
        "supply_bump_at_high": ("supply", "supply", {**LOW_AT_HIGH, "bump_at_low": 2e-6, "bump_at_high": 8e-6}),
        # the same bump where OUT stands at half the supply, which is no output state
        "supply_bump_at_decision": ("supply", "supply", {
            **LOW_AT_HIGH, "bump_at_low": 8e-6, "bump_at_high": 8e-6, "mid_width": 2e-3,
        }),
        "supply_low_wrong_at_low": ("supply", "supply", {"low_at_low": 0.125, "idd_low_at_low": 10e-6}),
        "supply_low_wrong_at_high": ("supply", "supply", {"low_at_high": 0.125, "idd_low_at_low": 10e-6}),
        "supply_under_wrong_at_low": ("supply", "supply", {
            "under": UNDER, "low_under_at_low": 0.125, "idd_low_at_low": 10e-6,
        }),
        "supply_under_wrong_at_high": ("supply", "supply", {
            "under": UNDER, "low_under_at_high": 0.125, "idd_low_at_low": 10e-6,
        }),
        "supply_high_wrong_at_low": ("supply", "supply", {"high_at_low": 1.075, "idd_low_at_low": 10e-6}),
        "supply_high_wrong_at_high": ("supply", "supply", {"high_at_high": 1.075, "idd_low_at_low": 10e-6}),
        # KICKBACK
        "kickback_push_larger": ("kickback", "kickback", {"push": 300e-9, "pull": 100e-9}),
        "kickback_pull_larger": ("kickback", "kickback", {"push": 100e-9, "pull": 250e-9}),
        # OUT settles 3.04 ns after the VIN crossing, so the push starts just after the window closes.
        # The early pull comes at 3 to 5 ns, before the SiPM pulse.
        "kickback_outside_window": ("kickback", "kickback", {
            "push": 500e-9, "push_start": 3.1e-9, "pull": 50e-9, "early": -500e-9,
        }),
        "kickback_never_settles": ("kickback", "edges", {}),
        "kickback_high_at_rest": ("kickback", "edges", {"t1": 5e-9}),
        # LINE
        "line_steady": ("line", "comparator", {}),
        "line_supply_toggles": ("line", "comparator", {"gain_above": 0.25, "gain_below": 0.25}),
        "line_three_edges": ("line", "edges", {"follow": 1, "t1": 250e-9, "t2": 800e-9, "t3": 1200e-9}),
        "line_inverted": ("line", "edges", {"start": 1}),
        # OUT scales with VDD, so each dip comes after counting starts at 200 ns and before the first
        # supply step.
        "line_dip_past_half": ("line", "edges", {"follow": 1, "low": 0.49, "t1": 220e-9, "t2": 250e-9}),
        "line_dip_short_of_half": ("line", "edges", {"follow": 1, "low": 0.51, "t1": 220e-9, "t2": 250e-9}),
        "line_bistable": ("line", "bistable", {"down": WIDE}),
        # a rest distance of 10 mV holds VTH at its own level, as before the rest level
        "line_bistable_without_rest": ("line", "bistable", {"down": WIDE}, {"rest": 0.01}),
        # With trip points 20 mV either side, the operating point is the low state 10 mV above VTH too.
        "line_hysteresis": ("line", "comparator", {"up": 20e-3, "down": -20e-3}),
        "line_hysteresis_without_rest": ("line", "comparator", {"up": 20e-3, "down": -20e-3}, {"rest": 0.01}),
        # RANGE
        "range_ideal": ("range", "comparator", {}),
        "range_reversal": ("range", "reversal", {"bottom": 0.1}),
        "range_edges_before_turn": ("range", "edges", {"t1": RANGE_HALF - 50e-9, "t2": RANGE_HALF + 50e-9}),
        "range_edges_after_turn": ("range", "edges", {"t1": RANGE_HALF + 50e-9, "t2": RANGE_HALF + 100e-9}),
        # TRIPS
        "trips_above_larger": ("trips", "comparator", {**TRIPS, "gain_above": 0.1, "gain_below": 0.05}),
        "trips_below_larger": ("trips", "comparator", {**TRIPS, "gain_above": 0.03, "gain_below": 0.08}),
        "trips_no_trip": ("trips", "comparator", {"up": 0.15, "down": 0.15}),
        # GARBLED BLOCK
        **{f"garbled_{name}": (name, "garbled", {}) for name in benches.BENCHES},
    }


def standin(name, values, path):
    """The stand-in with the given parameter defaults on its .subckt line set, written to path."""
    lines = (CASES / f"standin_{name}.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    header = "\n".join(lines[start:end])
    for key, value in values.items():
        header, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value:.9g}", header)
        assert count == 1, f"standin_{name}.spice has no parameter {key}"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines[:start] + [header] + lines[end:]) + "\n")
    return path


@pytest.fixture(scope="module")
def conditions():
    return benches.parameters(spec_file.load(SPEC), shaper_file.checked(SPEC))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every case started at once, JOBS at a time; run(name) waits for one and gives (figures or error, log)."""
    folder = tmp_path_factory.mktemp("decks")
    spec = spec_file.load(SPEC)
    benches.build(folder / "out", SPEC)
    corner = spec.corner("tt")
    table = cases(benches.parameters(spec, shaper_file.checked(SPEC)))

    def run(name):
        bench, block, values, *settings = table[name]
        place = folder / "runs" / name
        netlist = standin(block, values, place / "block" / "trig.spice")
        deck = folder / "out" / "benches" / f"{bench}.spice"
        try:
            found = simulate.simulate(deck, netlist, corner, place, params=settings[0] if settings else None,
                                      may_fail=MAY_FAIL.get(bench, ()))
        except simulate.SimulationError as error:
            found = error
        return found, place / "ngspice.log"

    pool = ThreadPoolExecutor(max_workers=JOBS)
    started = {name: pool.submit(run, name) for name in table}
    yield lambda name: started[name].result()
    pool.shutdown(cancel_futures=True)


def figures(runs, name):
    found, _ = runs(name)
    assert not isinstance(found, Exception), f"{name}: {found}"
    return found


def failure(runs, name):
    found, _ = runs(name)
    assert isinstance(found, simulate.SimulationError), f"{name} printed {found}"
    return str(found)


# RAMP
@pytest.mark.parametrize(
    "name, up, down",
    [
        ("ramp_hysteresis", 5.2, -3.1),
        ("ramp_negative_hysteresis", -2.0, 4.0),
        ("ramp_swing_past_half", 3.0, -1.0),
    ],
)
def test_ramp_trip_points(runs, name, up, down):
    found = figures(runs, name)
    assert found["ramp_rises"] == [1] and found["ramp_falls"] == [1]
    assert found["trip_up_mv"] == [pytest.approx(up, abs=RAMP_MV)]
    assert found["trip_down_mv"] == [pytest.approx(down, abs=RAMP_MV)]
    assert found["offset_mv"] == [pytest.approx((up + down) / 2, abs=RAMP_MV)]
    assert found["hyst_mv"] == [pytest.approx(up - down, abs=2 * RAMP_MV)]


@pytest.mark.parametrize(
    "name, rises, falls",
    [
        ("ramp_chatter", 2, 2),
        ("ramp_rise_only", 1, 0),
        ("ramp_no_toggle", 0, 0),
        ("ramp_swing_short_of_half", 0, 0),
    ],
)
def test_ramp_without_one_toggle_each_way_prints_no_trip_point(runs, name, rises, falls):
    found = figures(runs, name)
    assert found["ramp_rises"] == [rises] and found["ramp_falls"] == [falls]
    assert not set(TRIP_FIGURES) & set(found)


def test_ramp_inverted_out_prints_no_trip_point(runs):
    found = figures(runs, "ramp_inverted")
    assert found["ramp_rises"] == [1] and found["ramp_falls"] == [1]
    assert not set(TRIP_FIGURES) & set(found)


# DELAY
@pytest.mark.parametrize("name", ["delay_line", "delay_bistable"])
def test_delay_of_both_pulses_alone(runs, name):
    found = figures(runs, name)
    assert found["td_od20_ns"] == [pytest.approx(DELAY * 1e9, abs=DELAY_NS)] * 2
    assert not {"td_od30_ns", *DELAY_SMALL_FIGURES} & set(found)


# Without the rest level the bistable stand-in starts high, which shows that the rest level sets its state.
@pytest.mark.parametrize(
    "name",
    ["delay_never_rises", "delay_high_from_start", "delay_rises_before_pulse", "delay_high_at_rest",
     "delay_bistable_without_rest"],
)
def test_delay_without_out_rising_from_low_fails(runs, name):
    assert "meas tran tout1" in failure(runs, name)


@pytest.mark.parametrize("name", ["delay_small_line", "delay_small_bistable"])
def test_delay_small_of_the_line(runs, name):
    found = figures(runs, name)
    for figure in DELAY_SMALL_FIGURES:
        assert found[figure] == [pytest.approx(DELAY * 1e9, abs=DELAY_NS)], figure
    assert "td_od20_ns" not in found


def test_delay_small_case_without_an_edge_fails_alone(runs):
    # An offset of 7 mV keeps OUT low for 5 mV of overdrive, and makes the other cases later.
    found = figures(runs, "delay_small_offset")
    assert "td_od5_ns" not in found
    for name in ("td_od10_ns", "td_od30_ns", "td_4pe_od20_ns", "td_4pe_od50_ns"):
        assert len(found[name]) == 1 and found[name][0] > DELAY * 1e9 + DELAY_NS, name

    log = runs("delay_small_offset")[1]
    with pytest.raises(simulate.SimulationError, match="td_od5_ns"):
        simulate.check_log(log.read_text(), log)


def test_delay_small_case_high_at_rest_fails_alone(runs):
    # VIN lies 10 mV below VTH at the 30 mV case and at least 30 mV below it at the others.
    found = figures(runs, "delay_small_high_at_rest")
    assert "td_od30_ns" not in found
    for name in ("td_od5_ns", "td_od10_ns", "td_4pe_od20_ns", "td_4pe_od50_ns"):
        assert len(found[name]) == 1 and found[name][0] < DELAY * 1e9, name

    log = runs("delay_small_high_at_rest")[1]
    with pytest.raises(simulate.SimulationError, match="td_od30_ns"):
        simulate.check_log(log.read_text(), log)


# SUPPLY
@pytest.mark.parametrize(
    "name, low, high",
    [
        ("supply_high_draws_more", 12.0, 20.0),
        ("supply_low_draws_more", 30.0, 8.0),
    ],
)
def test_supply_current_is_the_largest(runs, name, low, high):
    found = figures(runs, name)
    assert found["idd_low_ua"] == [pytest.approx(low)]
    assert found["idd_high_ua"] == [pytest.approx(high)]
    assert found["idd_ua"] == [pytest.approx(max(low, high))]


# Each low state in turn draws the most: VTH 20 mV above the baseline with VIN on the baseline and at the
# undershoot, then VTH 60 mV above it, the order in which the deck prints them.
@pytest.mark.parametrize(
    "name, slope, most",
    [
        ("supply_baseline_at_low_draws_most", -SLOPE, 0),
        ("supply_under_at_low_draws_most", SLOPE, 1),
        ("supply_baseline_at_high_draws_most", -SLOPE, 2),
        ("supply_under_at_high_draws_most", SLOPE, 3),
    ],
)
def test_supply_low_current_is_that_of_the_largest_low_state(runs, conditions, name, slope, most):
    values = cases(conditions)[name][2]
    distances = [conditions[vth] - conditions[vin] for vth in ("vth_low", "vth_high") for vin in ("vbase", "vin_under")]
    bases = [values["idd_low_at_low"]] * 2 + [values["idd_low_at_high"]] * 2
    currents = [(base + slope * distance) * 1e6 for base, distance in zip(bases, distances)]
    assert currents[most] > max(currents[:most] + currents[most + 1:]) + 0.5

    found = figures(runs, name)
    assert found["idd_baseline_ua"] == [pytest.approx(currents[index], rel=PRINTED) for index in (0, 2)]
    assert found["idd_under_ua"] == [pytest.approx(currents[index], rel=PRINTED) for index in (1, 3)]
    assert found["idd_low_ua"] == [pytest.approx(currents[most], rel=PRINTED)]
    swept = [swept_most(conditions, values, end) for end in ("low", "high")]
    assert found["idd_sweep_ua"] == [pytest.approx(value, abs=SWEPT) for value in swept]
    assert found["idd_ua"] == [pytest.approx(max(currents[most], *swept), abs=SWEPT)]


def swept_most(conditions, values, end):
    """Largest stand-in current, uA, on the grid of the bench's VIN sweep at one end of the VTH span."""
    vth = conditions[f"vth_{end}"]
    step = conditions["sweep_step"]
    top = vth + conditions["overdrive_high"]
    start = vth - conditions["sweep_below"]
    most = 0
    for index in range(int((top - start) / step + 1e-6) + 1):
        vin = start + index * step
        if vin > vth:
            current = values.get(f"idd_high_at_{end}", 0)
        else:
            bump = values.get(f"bump_at_{end}", 0) * math.exp(-((vth - vin - BUMP_BELOW) / BUMP_WIDTH) ** 2)
            current = values.get(f"idd_low_at_{end}", 0) + values.get("slope", 0) * (vth - vin) + bump
        most = max(most, current)
    return most * 1e6


# The bump lies 1 mV below VTH, inside the low state, where no fixed state of the bench reaches.
@pytest.mark.parametrize("name, end", [("supply_bump_at_low", "low"), ("supply_bump_at_high", "high")])
def test_supply_sweep_finds_the_largest_current_below_the_trip(runs, conditions, name, end):
    values = cases(conditions)[name][2]
    found = figures(runs, name)
    swept = [swept_most(conditions, values, side) for side in ("low", "high")]
    assert swept[("low", "high").index(end)] > max(found["idd_low_ua"] + found["idd_high_ua"]) + 4
    assert found["idd_sweep_ua"] == [pytest.approx(value, abs=SWEPT) for value in swept]
    assert found["idd_ua"] == [pytest.approx(max(swept), abs=SWEPT)]


def test_supply_sweep_leaves_out_points_without_an_output_state(runs):
    found = figures(runs, "supply_bump_at_decision")
    plain = max(LOW_AT_HIGH.values()) * 1e6
    assert found["idd_sweep_ua"] == [pytest.approx(10, abs=SWEPT), pytest.approx(plain, abs=SWEPT)]
    assert found["idd_ua"] == [pytest.approx(plain, abs=SWEPT)]


def test_supply_out_levels_just_inside(runs):
    found = figures(runs, "supply_high_draws_more")
    assert found["out_low_v"] == [pytest.approx(0.115)] * 4
    assert found["out_high_v"] == [pytest.approx(1.085)] * 2


@pytest.mark.parametrize(
    "name, figure, levels",
    [
        ("supply_low_wrong_at_low", "out_low_v", [0.125, 0, 0, 0]),
        ("supply_under_wrong_at_low", "out_low_v", [0, 0.125, 0, 0]),
        ("supply_low_wrong_at_high", "out_low_v", [0, 0, 0.125, 0]),
        ("supply_under_wrong_at_high", "out_low_v", [0, 0, 0, 0.125]),
        ("supply_high_wrong_at_low", "out_high_v", [1.075, 1.2]),
        ("supply_high_wrong_at_high", "out_high_v", [1.2, 1.075]),
    ],
)
def test_supply_out_in_the_wrong_state_prints_no_current(runs, conditions, name, figure, levels):
    assert conditions["vin_under"] < UNDER < conditions["vbase"]
    found = figures(runs, name)
    assert found[figure] == [pytest.approx(level) for level in levels]
    assert not {"idd_baseline_ua", "idd_under_ua", "idd_low_ua", "idd_high_ua", "idd_sweep_ua", "idd_ua"} & set(found)


# UNDERSHOOT OF THE SUPPLY BENCH
def test_vin_under_is_the_least_of_the_sampled_2pe_pulse(conditions):
    shaper = shaper_file.checked(SPEC)
    samples = [shaper.pulse(index * 0.1e-9) for index in range(10000)]
    least = conditions["vbase"] + 2 * conditions["pe"] * min(samples) / max(samples)
    assert conditions["vin_under"] == pytest.approx(least, abs=1e-6)
    assert conditions["vbase"] - conditions["vin_under"] == pytest.approx(0.022, abs=0.002)


def test_vin_under_is_the_least_of_the_simulated_2pe_pulse(tmp_path, conditions):
    # the delay deck's own stimulus at 2 pe, run until the undershoot has passed
    deck = benches.build(tmp_path, SPEC, names=("delay",))[0].read_text()
    shaper_block = deck[deck.index(".subckt shaper"):deck.index(".ends shaper") + len(".ends shaper")]
    keep = [line for line in deck.splitlines() if line.startswith((".param", "Bsipm", "Xshaper", "Vbase"))]
    (tmp_path / "pulse.spice").write_text("\n".join([
        "shaper pulse: undershoot of two photoelectrons",
        *keep,
        ".param count=2",
        shaper_block,
        ".tran 50p 400n 0 50p",
        ".control",
        "run",
        "meas tran least min v(vin)",
        'echo "least_v = $&least"',
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", "pulse.spice"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:]
    printed = simulate.read_figures(result.stdout, "pulse.spice", ["least_v"])["least_v"]
    assert len(printed) == 1
    depth = conditions["vbase"] - conditions["vin_under"]
    assert conditions["vbase"] - printed[0] == pytest.approx(depth, rel=0.01)


@pytest.mark.parametrize(
    "pulse, message",
    [
        (lambda t: t * math.exp(-t / 15e-9), "no undershoot"),
        (lambda t: t * math.exp(-t / 15e-9) - t * 1e-3, "still falls 1 us after it starts"),
    ],
)
def test_pulse_without_a_closed_undershoot_fails(pulse, message):
    shaper = SimpleNamespace(source="stand-in", pulse=lambda t: pulse(t) if t > 0 else 0.0,
                             pulse_peak=lambda: 15e-9 / math.e)
    with pytest.raises(benches.BenchError, match=message):
        benches.undershoot(shaper, 0.08)


# KICKBACK
@pytest.mark.parametrize(
    "name, kick",
    [
        ("kickback_push_larger", 3.0),
        ("kickback_pull_larger", 2.5),
        ("kickback_outside_window", 0.5),
    ],
)
def test_kickback_is_the_larger_disturbance(runs, name, kick):
    assert figures(runs, name)["kick_mv"] == [pytest.approx(kick, abs=KICK_MV)]


@pytest.mark.parametrize("name", ["kickback_never_settles", "kickback_high_at_rest"])
def test_kickback_without_out_settling_from_low_fails(runs, name):
    assert "meas tran tsettle" in failure(runs, name)


# LINE
@pytest.mark.parametrize(
    "name, flips",
    [
        ("line_steady", [0, 0]),
        ("line_supply_toggles", [2, 2]),
        ("line_three_edges", [3, 3]),
        # below VTH, OUT rests at 0.49 VDD, and the step to VDD + 60 mV lifts it past VDD/2 and back
        ("line_dip_past_half", [4, 2]),
        ("line_bistable", [0, 0]),
        ("line_hysteresis", [0, 0]),
    ],
)
def test_line_counts_out_edges(runs, name, flips):
    assert figures(runs, name)["line_flips"] == flips


# OUT must start low below VTH and high above it. At 0.51 VDD it starts high in the run below VTH.
# Without the rest level, the bistable stand-in starts high below VTH and the comparator with
# hysteresis starts low above it.
@pytest.mark.parametrize(
    "name",
    ["line_inverted", "line_dip_short_of_half", "line_bistable_without_rest", "line_hysteresis_without_rest"],
)
def test_line_with_out_in_the_wrong_state_prints_no_count(runs, name):
    assert "line_flips" not in figures(runs, name)


# RANGE
@pytest.mark.parametrize(
    "name, flips",
    [
        ("range_ideal", [1, 1, 1, 1]),
        ("range_edges_before_turn", [1, 1, 1, 1]),
    ],
)
def test_range_counts_out_edges_each_way(runs, name, flips):
    assert figures(runs, name)["range_flips"] == flips


# A phase reversal leaves OUT high at 0 V, and edges after the turn leave it low at VDD.
@pytest.mark.parametrize("name", ["range_reversal", "range_edges_after_turn"])
def test_range_with_out_in_the_wrong_state_prints_no_count(runs, name):
    assert "range_flips" not in figures(runs, name)


# TRIPS
@pytest.mark.parametrize(
    "name, shift",
    [
        ("trips_above_larger", 6.0),
        ("trips_below_larger", 4.8),
    ],
)
def test_trips_and_the_larger_line_shift(runs, name, shift):
    found = figures(runs, name)
    assert found["dc_trip_up_mv"] == [pytest.approx(5.23, abs=DC_MV)]
    assert found["dc_trip_down_mv"] == [pytest.approx(-3.17, abs=DC_MV)]
    assert found["line_shift_mv"] == [pytest.approx(shift, abs=2 * DC_MV)]


def test_trips_without_a_trip_point_fails(runs):
    assert "meas dc vup" in failure(runs, "trips_no_trip")


# GARBLED BLOCK
@pytest.mark.parametrize("name", benches.BENCHES)
def test_garbled_block_fails(runs, name):
    failure(runs, f"garbled_{name}")
