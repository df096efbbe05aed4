import importlib.util
import math
import os
import re
import shutil
import stat
import tomllib
from pathlib import Path

import pytest

from chrel import netlist, runs, simulate
from chrel import design as design_file
from chrel import spec as spec_file

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "trigger.toml"
DESIGN = ROOT / "designs" / "trig.toml"
CASES = Path(__file__).resolve().parent / "cases"
RECORDS = CASES / "models"
CAPACITOR = re.compile(r"^C(\w+) (\w+) (\w+) (\S+)f$")
CORNERS = ("tt", "ss", "ff", "sf", "fs")

LOADER = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "models" / "measure.py")
measure = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(measure)


def design_with(**edits):
    """design_valid.toml with top-level tables replaced."""
    data = tomllib.loads((CASES / "design_valid.toml").read_text())
    data.update(edits)
    return design_file.parse(data, "design_valid.toml")


def split(text, cell="trig"):
    """The capacitors inside the subcircuit as (name, net, net, fF), and the other lines inside it."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt "))
    end = lines.index(f".ends {cell}")
    assert end == len(lines) - 1
    found, others = [], []
    for line in lines[start + 1:end]:
        match = CAPACITOR.match(line)
        if match:
            found.append((match[1], match[2], match[3], float(match[4])))
        elif line.startswith("C"):
            raise AssertionError(f"unread capacitor line {line}")
        else:
            others.append(line)
    return found, others


# ALLOWANCE NETLIST
def test_allowance_has_one_capacitor_per_wired_net_and_pair(tmp_path):
    design = design_file.load(DESIGN)
    path = runs.allowance_netlist(design, tmp_path)
    assert path == tmp_path / "trig.spice"
    found, others = split(path.read_text())

    wires = {net: (low, value) for name, net, low, value in found if name.startswith("wire_")}
    assert len(wires) == len([name for name in found if name[0].startswith("wire_")])
    assert wires == {net: ("VSS", pytest.approx(value)) for net, value in design.wiring.items()}
    pairs = {(a, b): value for name, a, b, value in found if name.startswith("couple_")}
    assert pairs == {pair: pytest.approx(value) for pair, value in design.coupling.items()}
    assert len(found) == len(design.wiring) + len(design.coupling)

    devices = [line for line in netlist.subckt(design).splitlines() if line.startswith("X")]
    assert [line for line in others if line.startswith("X")] == devices


def test_net_or_pair_of_zero_gets_no_capacitor(tmp_path):
    base = design_with()
    wiring = dict(base.wiring, C=0.0, X=0.0)
    design = design_with(wiring=wiring, coupling={"C-E": 0.4, "F-G": 0.0})
    found, _ = split(runs.allowance_netlist(design, tmp_path).read_text())
    nets = [net for name, net, _, _ in found if name.startswith("wire_")]
    assert sorted(nets) == sorted(net for net, value in wiring.items() if value)
    assert [(a, b, value) for name, a, b, value in found if name.startswith("couple_")] == [("C", "E", 0.4)]


def test_bare_block_is_the_schematic(tmp_path):
    design = design_file.load(DESIGN)
    text = runs.allowance_netlist(design, tmp_path, bare=True).read_text()
    assert text == netlist.subckt(design)
    assert split(text)[0] == []


def test_block_takes_the_decks_cell_name(tmp_path):
    design = design_with(name="trig_other")
    path = runs.allowance_netlist(design, tmp_path)
    assert path.name == "trig_other.spice"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* trig_other as trig: ct3")
    assert lines[1] == ".subckt trig VDD VSS VIN VTH IBIAS OUT"
    assert lines[-1] == ".ends trig"


def test_block_is_never_written_under_out():
    design = design_file.load(DESIGN)
    target = runs.OUT / "trig_runs_test"
    with pytest.raises(runs.RunError, match="holds the sign-off inputs"):
        runs.allowance_netlist(design, target)
    with pytest.raises(runs.RunError, match="holds the sign-off inputs"):
        runs.build_decks(target / "build")
    assert not target.exists()


@pytest.mark.parametrize(
    "name, message",
    [("nothere.toml", "no such design file"), ("design_garbled.toml", "design_garbled.toml: not valid TOML")],
)
def test_missing_or_garbled_design_fails(tmp_path, name, message):
    with pytest.raises(design_file.DesignError, match=message):
        runs.allowance_netlist(CASES / name, tmp_path)
    assert not list(tmp_path.iterdir())


# RUNNER, ON A STAND-IN NGSPICE
RAMP = 'printf "offset_mv = -1.5\\nhyst_mv = 5.25\\ntrip_up_mv = 1.125\\ntrip_down_mv = -4.125\\n"'
DELAY = 'printf "td_od20_ns = 4.5\\ntd_od20_ns = 4.25\\n"'
FAILED_MEASURE = (
    'printf " meas tran td_od5_ns trig v(vin) val=0.385 rise=1 targ v(out) val=0.6 rise=1 failed!\\n'
    'Error: measure  td_od5_ns  trig(TARG) : out of interval\\n"'
)


def fake_ngspice(tmp_path, monkeypatch, cases):
    """An ngspice that answers by the deck's title; cases maps a title start to shell lines."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    body = "".join(f'  "{title}"*) {lines} ;;\n' for title, lines in cases.items())
    script.write_text(f'#!/bin/sh\ncase "$(head -1 deck.spice)" in\n{body}  *) echo "no case" ; exit 3 ;;\nesac\n')
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture
def setup(tmp_path, kit):
    decks = runs.build_decks(tmp_path / "build", SPEC, ("delay", "delay_small", "ramp"))
    block = runs.allowance_netlist(DESIGN, tmp_path / "block")
    return decks, block, spec_file.load(SPEC), tmp_path / "runs"


def test_runner_gives_figures_in_the_order_of_the_runs(tmp_path, monkeypatch, setup):
    fake_ngspice(tmp_path, monkeypatch, {"trig ramp:": RAMP, "trig delay:": DELAY})
    decks, block, spec, root = setup
    planned = [runs.Run("ramp", "tt"), runs.Run("delay", "ss"), runs.Run("ramp", "tt", 3)]
    results = runs.run_all(planned, block, decks, spec, root, 2)

    assert [result.run for result in results] == planned
    assert results[0].figures["offset_mv"] == [-1.5]
    assert results[1].figures["td_od20_ns"] == [4.5, 4.25]
    assert all(result.seconds >= 0 and result.error is None for result in results)

    nominal = (root / "ramp" / "tt" / "deck.spice").read_text().splitlines()
    assert nominal[1].endswith(" tt") and not any("seed" in line for line in nominal)
    sample = (root / "ramp" / "tt_seed3" / "deck.spice").read_text().splitlines()
    assert sample[1].endswith(" tt_mm") and ".option seed=3" in sample
    slow = (root / "delay" / "ss" / "deck.spice").read_text().splitlines()
    assert slow[1].endswith(" ss") and ".temp 85" in slow
    assert (root / "ramp" / "tt" / "cells.spice").read_text() == block.read_text()


@pytest.mark.parametrize(
    "cases, message",
    [
        ({"trig ramp:": RAMP, "trig delay:": "exit 1"}, "delay/tt: .*ngspice ended with status 1"),
        ({"trig ramp:": RAMP, "trig delay:": 'echo "Error: no such vector out"'}, "delay/tt: .*no such vector"),
        ({"trig ramp:": RAMP, "trig delay:": 'echo "td_od20_ns = 4.5"'}, "td_od20_ns printed 1 times, expected 2"),
        ({"trig ramp:": RAMP, "trig delay:": 'echo "td_od20_ns = x"'}, "td_od20_ns is not a number"),
        ({"trig ramp:": 'echo "offset_mv = 1"', "trig delay:": DELAY}, "ramp/tt: .*no figure hyst_mv"),
        ({"trig ramp:": RAMP, "trig delay:": FAILED_MEASURE}, "delay/tt: .*meas tran td_od5_ns"),
    ],
)
def test_failed_run_fails_the_runner(tmp_path, monkeypatch, setup, cases, message):
    fake_ngspice(tmp_path, monkeypatch, cases)
    decks, block, spec, root = setup
    planned = [runs.Run("ramp", "tt"), runs.Run("delay", "tt")]
    with pytest.raises(runs.RunError, match=f"(?s)^1 of 2 runs failed:\n.*{message}"):
        runs.run_all(planned, block, decks, spec, root, 2)


def test_every_failed_run_is_listed(tmp_path, monkeypatch, setup):
    fake_ngspice(tmp_path, monkeypatch, {"trig ramp:": "exit 1", "trig delay:": "exit 2"})
    decks, block, spec, root = setup
    planned = [runs.Run("ramp", "tt"), runs.Run("delay", "ff"), runs.Run("ramp", "tt", 1)]
    with pytest.raises(runs.RunError, match="3 of 3 runs failed") as caught:
        runs.run_all(planned, block, decks, spec, root, 1)
    for label in ("ramp/tt:", "delay/ff:", "ramp/tt_seed1:"):
        assert label in str(caught.value)


def test_may_fail_holds_as_in_signoff(tmp_path, monkeypatch, setup):
    fake_ngspice(tmp_path, monkeypatch, {"trig delay_small:": FAILED_MEASURE})
    decks, block, spec, root = setup
    assert "td_od5_ns" in runs.may_fail("delay_small")
    results = runs.run_all([runs.Run("delay_small", "tt")], block, decks, spec, root, 1)
    assert "td_od5_ns" not in results[0].figures


@pytest.mark.parametrize(
    "run, message",
    [
        (runs.Run("nothere", "tt"), "no bench nothere"),
        (runs.Run("ramp", "nokit"), "unknown corner 'nokit'"),
        (runs.Run("ramp", "tt", 0), "seed must be a whole number"),
    ],
)
def test_bad_run_fails(tmp_path, monkeypatch, setup, run, message):
    fake_ngspice(tmp_path, monkeypatch, {"trig ramp:": RAMP})
    decks, block, spec, root = setup
    with pytest.raises(runs.RunError, match=message):
        runs.run_all([run], block, decks, spec, root, 1)


def test_runs_sharing_a_folder_or_no_jobs_fail(setup):
    decks, block, spec, root = setup
    with pytest.raises(runs.RunError, match="two runs share a folder: ramp/tt"):
        runs.run_all([runs.Run("ramp", "tt"), runs.Run("ramp", "tt")], block, decks, spec, root, 1)
    with pytest.raises(runs.RunError, match="jobs must be"):
        runs.run_all([runs.Run("ramp", "tt")], block, decks, spec, root, 0)
    assert not root.exists()


def test_may_fail_of_a_missing_or_garbled_configuration_fails(tmp_path):
    assert runs.may_fail("window") == ()
    with pytest.raises(runs.RunError, match="nothere.toml: no such sign-off configuration"):
        runs.may_fail("delay", tmp_path / "nothere.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[bench]\nname = 'delay'\n")
    with pytest.raises(runs.RunError, match="garbled.toml: not valid TOML"):
        runs.may_fail("delay", garbled)
    wrong = tmp_path / "wrong.toml"
    wrong.write_text("[[bench]]\nname = 'delay'\nmay_fail = 'td_od20_ns'\n")
    with pytest.raises(runs.RunError, match="must be a list"):
        runs.may_fail("delay", wrong)


# SUMMARY
@pytest.mark.parametrize(
    "delays, seed, pulse",
    [([4.0, 7.0, 5.0, 6.0], 1, 2), ([6.0, 5.0, 7.0, 4.0], 2, 1)],
)
def test_summary_picks_the_worst_delay_in_either_order(delays, seed, pulse):
    found = runs.summary([1, 2], [1.0, 2.0], [4.0, 5.0], delays, 6.0)
    assert found["delay_worst_ns"] == 7.0
    assert (found["delay_worst_seed"], found["delay_worst_pulse"]) == (seed, pulse)
    assert found["delay_over_limit"] == 1


def test_summary_counts_delays_just_past_the_limit():
    found = runs.summary([1, 2], [1.0, 2.0], [4.0, 5.0], [6.0, 6.001, 5.999, 6.0], 6.0)
    assert found["delay_over_limit"] == 1
    assert found["delay_worst_ns"] == 6.001


@pytest.mark.parametrize("sign", [1, -1])
def test_summary_of_the_offset(sign):
    found = runs.summary([1, 2, 3], [sign * 3.0, sign * 5.0, sign * 4.0], [4.0, 5.0, 6.0], [4.0] * 6, 6.0)
    assert found["offset_mean_mv"] == pytest.approx(sign * 4.0)
    assert found["offset_sigma_mv"] == pytest.approx(1.0)
    assert found["offset_3sigma_mv"] == pytest.approx(7.0)
    assert (found["hyst_mean_mv"], found["hyst_sigma_mv"]) == (pytest.approx(5.0), pytest.approx(1.0))


@pytest.mark.parametrize(
    "seeds, offsets, delays, message",
    [
        ([1], [1.0], [4.0, 4.0], "two samples or more"),
        ([1, 2], [1.0], [4.0] * 4, "2 seeds but 1 offsets"),
        ([1, 2], [1.0, 2.0], [4.0] * 3, "need 4 delays, not 3"),
        ([1, 2], [1.0, math.nan], [4.0] * 4, "not a finite number"),
    ],
)
def test_summary_of_wrong_samples_fails(seeds, offsets, delays, message):
    with pytest.raises(runs.RunError, match=message):
        runs.summary(seeds, offsets, [5.0] * len(offsets), delays, 6.0)


# RECORD
def results_of(seeds):
    """Results of a whole run as the runner gives them, with every sample's figures told apart."""
    found = []
    for number, corner in enumerate(CORNERS):
        found.append(runs.Result(runs.Run("delay", corner), {"td_od20_ns": [4.0 + number, 3.5 + number],
                                                              "tin1": [33.0]}))
        found.append(runs.Result(runs.Run("ramp", corner), {
            "offset_mv": [-2.0 - number], "hyst_mv": [5.0], "trip_up_mv": [0.5], "trip_down_mv": [-4.5],
            "ramp_rises": [1.0]}))
        found.append(runs.Result(runs.Run("supply", corner), {
            "idd_ua": [40.0 + number], "idd_low_ua": [30.0], "idd_high_ua": [35.0], "idd_sweep_ua": [40.0, 39.0],
            "out_low_v": [0.0] * 4}))
    found.append(runs.Result(runs.Run("window", "tt"), {"window_low_v": [0.16], "window_high_v": [0.53],
                                                        "low": [0.16]}))
    # samples in reverse, as threads may finish them
    for seed in reversed(seeds):
        found.append(runs.Result(runs.Run("ramp", "tt", seed), {
            "offset_mv": [float(seed)], "hyst_mv": [5.0 + seed / 100], "trip_up_mv": [1.0], "trip_down_mv": [-1.0]}))
        found.append(runs.Result(runs.Run("delay", "tt", seed), {"td_od20_ns": [4.0 + seed / 10, 3.0 + seed / 10]}))
    return found


@pytest.fixture
def record(tmp_path):
    seeds = list(range(1, runs.SAMPLES + 1))
    tables = {"design": {"name": "trig", "corners": list(CORNERS)}}
    tables |= measure.collect(results_of(seeds), runs.SAMPLES, 6)
    path = tmp_path / "trig.toml"
    path.write_text(measure.record_text(["Generated by a test."], tables))
    return path


def test_written_record_loads_with_its_figures(record):
    data = runs.load_record(record)
    assert data["delay"]["fs"]["td_od20_ns"] == [8.0, 7.5]
    assert data["ramp"]["ss"]["offset_mv"] == -3.0
    assert data["supply"]["tt"]["idd_sweep_ua"] == [40.0, 39.0]
    assert "tin1" not in data["delay"]["tt"] and "ramp_rises" not in data["ramp"]["tt"]
    assert data["mismatch"]["ramp"]["offset_mv"] == [float(seed) for seed in range(1, 41)]
    assert data["mismatch"]["delay"]["td_od20_ns"][:4] == [4.1, 3.1, 4.2, 3.2]
    assert data["summary"]["delay_worst_ns"] == 8.0
    assert (data["summary"]["delay_worst_seed"], data["summary"]["delay_worst_pulse"]) == (40, 1)


def drop_section(text, name):
    lines = text.splitlines()
    start = lines.index(f"[{name}]")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("[")), len(lines))
    return "\n".join(lines[:start] + lines[end:]) + "\n"


@pytest.mark.parametrize(
    "section",
    ["design", "delay.ss", "ramp.fs", "supply.tt", "window.tt", "mismatch.ramp", "mismatch.delay", "summary"],
)
def test_record_without_a_section_fails(record, section):
    record.write_text(drop_section(record.read_text(), section))
    with pytest.raises(runs.RunError, match=f"{re.escape(str(record))}: .*{re.escape(section.split('.')[0])}"):
        runs.load_record(record)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("td_od20_ns = [4.0, 3.5]", "td_od20_ns = [4.0]", r"\[delay.tt\] td_od20_ns holds 1 values, expected 2"),
        ("td_od20_ns = [4.0, 3.5]", 'td_od20_ns = ["4.0", 3.5]', r"\[delay.tt\] td_od20_ns must be a finite number"),
        ("idd_ua = 40.0", "idd_ua = nan", r"\[supply.tt\] idd_ua must be a finite number"),
        ("window_high_v = 0.53", "", r"\[window.tt\] has no window_high_v"),
        ('corner = "tt"', 'corner = "ss"', r"\[mismatch\] corner must be 'tt'"),
        ("seeds = [1, 2,", "seeds = [2,", "seeds must run from 1 to 40"),
        ("offset_mv = [1.0, 2.0,", "offset_mv = [2.0,", r"\[mismatch.ramp\] offset_mv holds 39 values"),
        ("delay_over_limit = ", "delay_over = ", r"\[summary\] has no delay_over_limit"),
        ("[delay.tt]", "[delay.tt", "not valid TOML"),
    ],
)
def test_garbled_record_fails(record, old, new, message):
    text = record.read_text()
    assert old in text
    record.write_text(text.replace(old, new, 1))
    with pytest.raises(runs.RunError, match=f"{re.escape(str(record))}: .*{message}"):
        runs.load_record(record)


def test_missing_record_fails(tmp_path):
    with pytest.raises(runs.RunError, match="nothere.toml: no such record"):
        runs.load_record(tmp_path / "nothere.toml")


@pytest.mark.parametrize("path", sorted(RECORDS.glob("*.toml")), ids=lambda path: path.stem)
def test_measured_record_loads_and_its_samples_differ(path):
    data = runs.load_record(path)
    assert path.read_text().startswith("# Generated by benches/models/measure.py")
    offsets = data["mismatch"]["ramp"]["offset_mv"]
    delays = data["mismatch"]["delay"]["td_od20_ns"]
    # trip points fall on the ramp's 0.125 mV steps, so two samples can share an offset but not a hysteresis too
    assert len(set(zip(offsets, data["mismatch"]["ramp"]["hyst_mv"]))) == len(offsets)
    assert len(set(delays)) == len(delays)
    summary = runs.summary(data["mismatch"]["seeds"], offsets, data["mismatch"]["ramp"]["hyst_mv"],
                           data["mismatch"]["delay"]["td_od20_ns"], data["summary"]["delay_limit_ns"])
    assert summary == pytest.approx(data["summary"], rel=1e-6)


def test_records_of_both_designs_are_measured():
    assert {path.stem for path in RECORDS.glob("*.toml")} >= {"trig", "trig_wide"}


# MEASURE SCRIPT
def test_plan_holds_every_run_once():
    planned = measure.plan(measure.KINDS, CORNERS, runs.SAMPLES)
    assert len(planned) == 3 * len(CORNERS) + 1 + 2 * runs.SAMPLES
    assert len({run.label for run in planned}) == len(planned)
    assert [run.seed for run in planned if run.bench == "ramp" and run.seed] == list(range(1, 41))


@pytest.mark.parametrize(
    "value, text", [(3, "3"), (6.0, "6.0"), (-2.5, "-2.5"), (1e-5, "1e-05"), (4.123456789, "4.123457")],
)
def test_numbers_stay_toml_numbers_of_their_type(value, text):
    assert measure.number(value) == text
    assert tomllib.loads(f"x = {text}")["x"] == pytest.approx(value, rel=1e-6)
    assert isinstance(tomllib.loads(f"x = {text}")["x"], type(value))


@pytest.mark.parametrize(
    "argv, message",
    [
        (["--only", "delay,nothere"], "unknown kind nothere"),
        (["--samples", "1"], "--samples must be 2 or more"),
    ],
)
def test_measure_refuses_bad_options(capsys, argv, message):
    assert measure.main([str(DESIGN), *argv]) == 2
    assert message in capsys.readouterr().err


def test_measure_of_a_garbled_design_fails(capsys):
    assert measure.main([str(CASES / "design_garbled.toml")]) == 2
    assert "design_garbled.toml: not valid TOML" in capsys.readouterr().err


# WINDOW DECK, ON A STAND-IN KIT
# The stand-in pair and tail follow the square law with beta = 1 mA/V2, |Vt| = 0.4 V and no channel-length
# modulation, on resistor loads.
BETA, VT, VDD = 1e-3, 0.4, 1.2
STEP = 1e-3  # of the window sweep


def window_edges(gate, load):
    overdrive = VDD - gate - VT
    tail = BETA / 2 * overdrive**2
    low = load * tail / 2 - VT
    # the tail in triode at 90 % of its current, each side of the pair at 45 %
    drain = overdrive - math.sqrt(overdrive**2 - 2 * 0.9 * tail / BETA)
    high = VDD - drain - (VT + math.sqrt(0.9 * tail / BETA))
    return low, high, tail


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    folder = tmp_path_factory.mktemp("window")
    kit = folder / "pdk" / simulate.LIBRARY
    kit.parent.mkdir(parents=True)
    shutil.copyfile(CASES / "standin_window_kit.spice", kit)
    decks = runs.build_decks(folder / "build", SPEC, ("window",))
    spec = spec_file.load(SPEC)
    template = (CASES / "standin_window.spice").read_text()

    def run(name, params=(), gate=0.6, load=41.234e3, text=None):
        block = folder / name / "trig.spice"
        block.parent.mkdir(parents=True)
        block.write_text(text or template.replace("gate=0.6 load=41.234k", f"gate={gate} load={load}"))
        with pytest.MonkeyPatch.context() as patch:
            patch.setenv("PDK_ROOT", str(folder / "pdk"))
            return runs.run_one(runs.Run("window", "tt", params=params), block, decks, spec, folder / name / "run")

    return run


@pytest.mark.parametrize("gate, load", [(0.6, 41.234e3), (0.65, 43.21e3)])
def test_window_edges_of_the_square_law(standin, gate, load):
    low, high, tail = window_edges(gate, load)
    found = standin(f"square_{gate}", gate=gate, load=load)
    assert found["window_low_v"] == [pytest.approx(low, abs=STEP / 2)]
    assert found["window_high_v"] == [pytest.approx(high, abs=1e-5)]
    assert found["window_tail_ua"] == [pytest.approx(tail * 1e6, rel=1e-4)]


# The sweep starts at -0.3 V, and ngspice's meas finds no crossing in its first step.
def test_window_from_the_second_step_of_the_sweep(standin):
    found = standin("low_inside", load=(0.4 - 0.2985) / 10e-6)
    assert found["window_low_v"] == [pytest.approx(-0.2985, abs=STEP / 2)]


@pytest.mark.parametrize("low", [-0.2995, -0.3005])
def test_window_from_the_first_step_or_before_the_sweep_fails(standin, low):
    with pytest.raises(runs.RunError, match="meas dc (low|tail_low)"):
        standin(f"low_{low}", load=(0.4 + low) / 10e-6)


def test_window_with_the_upper_edge_past_the_sweep_fails(standin):
    low, high, _ = window_edges(0.6, 41.234e3)
    found = standin("high_inside", params=(("wstop", high + 1.5 * STEP),))
    assert found["window_high_v"] == [pytest.approx(high, abs=1e-5)]
    with pytest.raises(runs.RunError, match="meas dc high"):
        standin("high_outside", params=(("wstop", high - 1.5 * STEP),))


def test_window_without_the_tail_device_fails(standin):
    text = (CASES / "standin_window.spice").read_text().replace("XM5 S T VDD VDD sky130_fd_pr__pfet_01v8_lvt",
                                                                "Itail VDD S 20u")
    with pytest.raises(runs.RunError, match="ngspice reported"):
        standin("no_tail", text=text)


# ON THE KIT
def test_window_and_its_samples_on_the_schematic(tmp_path):
    decks = runs.build_decks(tmp_path / "build", SPEC, ("window",))
    block = runs.allowance_netlist(DESIGN, tmp_path / "block")
    planned = [runs.Run("window", "tt"), runs.Run("window", "tt", 1), runs.Run("window", "tt", 2)]
    results = runs.run_all(planned, block, decks, spec_file.load(SPEC), tmp_path / "runs", 3)
    nominal, first, second = (result.figures for result in results)
    bench = spec_file.load(SPEC).bench
    assert nominal["window_low_v"][0] < bench["baseline_v"]
    assert nominal["window_high_v"][0] > bench["baseline_v"] + bench["threshold_max_mv"] * 1e-3
    tails = {figures["window_tail_ua"][0] for figures in (nominal, first, second)}
    assert len(tails) == 3
