import importlib.util
import math
import os
import re
import shutil
import stat
import subprocess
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


# CHANGES
def devices_of(text):
    """The device lines of a block as {name: words after the name}, and the gate sources by their device."""
    lines = [line.split() for line in text.splitlines()]
    devices = {words[0][1:]: words[1:] for words in lines if words[0].startswith("X")}
    sources = {words[0][len("Vshift_"):]: words[1:] for words in lines if words[0].startswith("Vshift_")}
    return devices, sources


def test_set_changes_sizes_and_models():
    design = design_file.load(DESIGN)
    changed, terminals = runs.changed(design, ["M14.w=3", "M5.nf=18", "M10.l=1", "M28.model=pfet_01v8_lvt",
                                               "M28.l=0.35", "M14.w=3.5"])
    assert changed.devices["M14"].w == 3.5
    assert changed.devices["M5"].nf == 18
    assert changed.devices["M10"].l == 1.0
    assert (changed.devices["M28"].model, changed.devices["M28"].l) == ("pfet_01v8_lvt", 0.35)
    assert terminals == design.module.TERMINALS
    assert design.devices["M14"].w == 4.0
    untouched = set(design.devices) - {"M14", "M5", "M10", "M28"}
    assert all(changed.devices[name] == design.devices[name] for name in untouched)


def test_set_moves_and_drops_devices(tmp_path):
    design, terminals = runs.changed(design_file.load(DESIGN), ["M21.net=VDD,VCL,C,VSS", "M12.drop=1", "M13.drop=1"])
    assert terminals["M21"] == ("VDD", "VCL", "C", "VSS")
    assert "M12" not in terminals and "M13" not in terminals
    text = runs.allowance_netlist(design, tmp_path, terminals=terminals).read_text()
    devices, _ = devices_of(text)
    assert list(devices) == [name for name in design.module.TERMINALS if name not in ("M12", "M13")]
    assert devices["M21"][:4] == ["VDD", "VCL", "C", "VSS"]
    assert devices["M30"][:4] == list(design.module.TERMINALS["M30"])


@pytest.mark.parametrize(
    "setting, message",
    [
        ("M99.w=1", "no device M99"),
        ("M6.size=1", "unknown field size"),
        ("M6.w=1x", "w must be a positive number"),
        ("M6.l=0", "l must be a positive number"),
        ("M6.w=nan", "w must be a positive number"),
        ("M6.nf=0", "nf must be a whole number"),
        ("M6.nf=1.5", "nf must be a whole number"),
        ("M6.model=nfet_01v8_lvt", "no p-channel model"),
        ("M6.model=nokit", "no p-channel model"),
        ("M14.w=0.415", "M14 has a finger width of 0.415 um, below 0.42 um"),
        ("M17.l=0.345", "M17 is 0.345 um long, below 0.35 um for pfet_01v8_lvt"),
        ("M26.model=pfet_01v8_lvt", "M26 is 0.15 um long, below 0.35 um"),
        ("M12.net=E,C,H", "four net names"),
        ("M12.net=E,C,H,1V", "four net names"),
        ("M12.drop=yes", "drop takes the value 1"),
        ("M12", "is not DEVICE.FIELD=VALUE"),
        ("M12.w=", "is not DEVICE.FIELD=VALUE"),
    ],
)
def test_bad_setting_fails(setting, message):
    with pytest.raises(runs.RunError, match=message):
        runs.changed(design_file.load(DESIGN), [setting])


def test_settings_just_inside_the_limits_pass():
    design, _ = runs.changed(design_file.load(DESIGN), ["M14.w=0.42", "M17.l=0.35", "M6.nf=1"])
    assert (design.devices["M14"].w, design.devices["M17"].l, design.devices["M6"].nf) == (0.42, 0.35, 1)


def test_a_dropped_device_takes_no_further_setting():
    with pytest.raises(runs.RunError, match="no device M12"):
        runs.changed(design_file.load(DESIGN), ["M12.drop=1", "M12.w=1"])


def test_caps_replace_and_add_to_the_wiring():
    design = design_file.load(DESIGN)
    own = runs.rewired(design, {"C": 8.0, "E": 0.0})
    assert own.wiring == dict(design.wiring, C=8.0, E=0.0)
    assert own.coupling == design.coupling
    targets = runs.rewired(design, {"C": 8.0}, own=False)
    assert targets.wiring == dict(dict.fromkeys(design.wiring, 0.0), C=8.0)
    assert set(targets.coupling.values()) == {0.0}
    assert design.wiring["C"] == 9.0


@pytest.mark.parametrize(
    "caps, message",
    [({"OUT": 1.0}, "OUT: not a wired net"), ({"Q": 1.0}, "Q: not a wired net"), ({"C": -0.001}, "0 fF or more")],
)
def test_cap_off_the_wired_nets_or_below_zero_fails(caps, message):
    with pytest.raises(runs.RunError, match=message):
        runs.rewired(design_file.load(DESIGN), caps)


def test_caps_and_no_wiring_in_the_block(tmp_path):
    design = runs.rewired(design_file.load(DESIGN), {"C": 8.0, "VCL": 0.5}, own=False)
    found, _ = split(runs.allowance_netlist(design, tmp_path).read_text())
    assert sorted(found) == [("wire_C", "C", "VSS", 8.0), ("wire_VCL", "VCL", "VSS", 0.5)]


@pytest.mark.parametrize("item", ["C9", "C=9f", "=9", "C=nan", "C=inf", "9=C", "C=9=1"])
def test_garbled_pair_fails(item):
    with pytest.raises(runs.RunError, match=f"--cap '{re.escape(item)}' is not NAME=NUMBER"):
        runs.pairs([item], "--cap")


def test_pairs_and_a_name_given_twice():
    assert runs.pairs(["C=9", "M1=-2.5", "vin_under=2.7e-1"], "--cap") == {"C": 9.0, "M1": -2.5, "vin_under": 0.27}
    with pytest.raises(runs.RunError, match="--shift gives M1 twice"):
        runs.pairs(["M1=1", "M1=2"], "--shift")


def test_shift_raises_the_threshold_of_pmos_and_nmos(tmp_path):
    design = design_with(name="trig_other")
    text = runs.allowance_netlist(design, tmp_path, shifts={"M1": 20.6, "M21": 30.0}).read_text()
    assert text.splitlines()[1] == ".subckt trig VDD VSS VIN VTH IBIAS OUT"
    devices, sources = devices_of(text)
    assert devices["M1"][:4] == ["A", "shift_m1", "S", "VDD"]
    assert sources["m1"] == ["shift_m1", "VIN", "0.0206"]
    assert devices["M21"][1] == "shift_m21"
    assert sources["m21"] == ["shift_m21", "VCL", "-0.03"]
    assert len(sources) == 2
    assert [line for line in text.splitlines() if line.startswith("XM2 ")][0].split()[2] == "VTH"


@pytest.mark.parametrize("settings, device", [([], "M99"), (["M21.drop=1"], "M21")])
def test_shift_of_a_device_the_block_lacks_fails(tmp_path, settings, device):
    design, terminals = runs.changed(design_file.load(DESIGN), settings)
    with pytest.raises(runs.RunError, match=f"no device {device} to shift"):
        runs.allowance_netlist(design, tmp_path, terminals=terminals, shifts={device: 1.0})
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


def test_line_deck_must_print_both_of_its_counts(tmp_path, monkeypatch, kit):
    fake_ngspice(tmp_path, monkeypatch, {"trig line:": 'echo "line_flips = 0"'})
    decks = runs.build_decks(tmp_path / "build", SPEC, ("line",))
    block = runs.allowance_netlist(DESIGN, tmp_path / "block")
    with pytest.raises(runs.RunError, match="line_flips printed 1 times, expected 2"):
        runs.run_all([runs.Run("line", "tt")], block, decks, spec_file.load(SPEC), tmp_path / "runs", 1)


def test_crossing_takes_its_own_supply_and_temperature(tmp_path, monkeypatch, setup):
    fake_ngspice(tmp_path, monkeypatch, {"trig ramp:": RAMP})
    decks, block, spec, root = setup
    run = runs.Run("ramp", "ff", 2, (("span", 0.05),), vdd=1.14, temp=85)
    assert run.label == "ramp/ff_1.14V_85C_seed2/span=0.05"
    runs.run_all([run], block, decks, spec, root, 1)
    deck = (root / run.label / "deck.spice").read_text().splitlines()
    assert deck[1].endswith(" ff_mm") and ".temp 85" in deck and ".param vdd=1.14" in deck
    assert deck[-2] == ".param span=0.05"
    assert runs.corner_of(spec, runs.Run("ramp", "ff", vdd=0.001))["vdd"] == 0.001


@pytest.mark.parametrize(
    "vdd, temp, message",
    [
        (0.0, None, "vdd must be positive"),
        (-1.2, None, "vdd must be positive"),
        (math.nan, None, "vdd must be a number"),
        (None, True, "temp must be a number"),
        (None, math.inf, "temp must be a number"),
    ],
)
def test_crossing_with_a_bad_supply_or_temperature_fails(vdd, temp, message):
    with pytest.raises(runs.RunError, match=message):
        runs.corner_of(spec_file.load(SPEC), runs.Run("ramp", "tt", vdd=vdd, temp=temp))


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


# COMMAND
def test_plan_of_nominal_runs_and_of_samples():
    nominal = runs.plan(("delay", "ramp"), ("tt", "fs"))
    assert [run.label for run in nominal] == ["delay/tt", "delay/fs", "ramp/tt", "ramp/fs"]
    sampled = runs.plan(("ramp",), ("tt",), 3, (("span", 0.05),), 1.14, 85)
    assert [run.seed for run in sampled] == [1, 2, 3]
    assert {(run.params, run.vdd, run.temp) for run in sampled} == {((("span", 0.05),), 1.14, 85)}


@pytest.mark.parametrize(
    "samples, least, greatest",
    [([(1, 4.0), (2, 7.5), (3, 5.0)], (4.0, 1), (7.5, 2)), ([(1, 7.5), (2, 4.0), (3, 5.0)], (4.0, 2), (7.5, 1))],
)
def test_spread_picks_the_least_and_greatest_in_either_order(samples, least, greatest):
    found = runs.spread(samples)
    assert (found["least"], found["least_seed"]) == least
    assert (found["greatest"], found["greatest_seed"]) == greatest
    assert found["mean"] == pytest.approx(5.5)
    assert found["sigma"] == pytest.approx(math.sqrt(3.25))


def test_spread_of_one_sample_fails():
    with pytest.raises(runs.RunError, match="two samples or more"):
        runs.spread([(1, 4.0)])


@pytest.mark.parametrize(
    "values, row, count",
    [
        ([6.0, 6.001, 5.999], {"max": 6.0}, 1),
        ([3.0, 2.999, 12.0, 12.001], {"min": 3.0, "max": 12.0}, 2),
        ([-15.0, -15.001], {"min": -15.0}, 1),
    ],
)
def test_outside_counts_values_just_past_the_limits(values, row, count):
    assert runs.outside(values, row) == count


def result(bench, corner, figures, seed=None):
    return runs.Result(runs.Run(bench, corner, seed), figures)


def test_report_of_nominal_runs():
    lines = runs.report([
        result("delay", "tt", {"td_od20_ns": [4.74908, 4.5], "tin1": [33.9]}),
        result("delay_small", "sf", {"td_od10_ns": [9.5], "rest_od10": [0.0]}),
        result("line", "ss", {"line_flips": [0.0, 1.0]}),
    ], spec_file.load(SPEC))
    assert lines[:3] == ["delay/tt td_od20_ns = 4.74908 4.5", "delay_small/sf td_od10_ns = 9.5",
                         "delay_small/sf td_od5_ns not measured"]
    assert "delay_small/sf td_od30_ns not measured" in lines
    assert lines[-1] == "line/ss line_flips = 0 1"
    assert not any("tin1" in line or "rest_od10" in line for line in lines)


def test_report_of_samples_counts_each_row():
    results = [result("delay", "tt", {"td_od20_ns": [5.0 + seed, 4.0]}, seed) for seed in (3, 1, 2)]
    # one sample just past the low end of the offset and hysteresis rows
    results += [result("ramp", "tt", {"offset_mv": [-16.001 + seed], "hyst_mv": [1.999 + seed]}, seed)
                for seed in (1, 2, 3)]
    results += [result("delay_small", "tt", {"td_od5_ns": [9.0]} if seed == 2 else {}, seed) for seed in (1, 2, 3)]
    lines = runs.report(results, spec_file.load(SPEC))
    assert lines[0].startswith("delay/tt, 3 samples td_od20_ns: mean 5.5, sigma ")
    assert "least 4 (seed 3), greatest 8 (seed 3)" in lines[0]
    assert lines[0].endswith(", 2 of 6 outside delay_od20 (max 6)")
    assert lines[1].endswith(", 1 of 3 outside offset (-15 to 15)")
    assert "mean -/+ 3 sigma -17.001 / -11.001" in lines[1]
    assert lines[2].endswith(", 1 of 3 outside hysteresis (3 to 12)")
    assert "delay_small/tt, 3 samples td_od5_ns: 9 on seed 2 alone" in lines
    assert "delay_small/tt, 3 samples td_od5_ns: not measured on 2" in lines
    assert "delay_small/tt, 3 samples td_od10_ns: not measured on any" in lines


SUPPLY = ('printf "idd_low_ua = 31.5\\nidd_high_ua = 36\\nidd_sweep_ua = 42.25\\nidd_sweep_ua = 41\\n'
          'idd_ua = 42.25\\nidd_under_ua = 27.5\\nidd_under_ua = 22.5\\n"')


def test_command_runs_a_changed_design(tmp_path, monkeypatch, kit, capsys):
    fake_ngspice(tmp_path, monkeypatch, {"trig ramp:": RAMP, "trig supply:": SUPPLY})
    build = tmp_path / "build"
    argv = [str(DESIGN), "ramp,supply", "--corners", "tt,fs", "--set", "M21.net=VDD,VCL,C,VSS", "--set", "M14.w=3",
            "--no-wiring", "--cap", "C=8", "--shift", "M1=2", "--param", "vin_under=0.27", "--vdd", "1.14",
            "--jobs", "2", "--build", str(build)]
    assert runs.main(argv) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == f"python3 -m chrel.runs: 4 runs of trig, 2 at once, under {build}"
    assert "ramp/tt_1.14V/vin_under=0.27 offset_mv = -1.5" in out
    assert "supply/fs_1.14V/vin_under=0.27 idd_sweep_ua = 42.25 41" in out

    block = (build / "block" / "trig.spice").read_text()
    devices, sources = devices_of(block)
    assert devices["M21"][:4] == ["VDD", "VCL", "C", "VSS"] and "W=3" in devices["M14"]
    assert sources == {"m1": ["shift_m1", "VIN", "0.002"]}
    assert split(block)[0] == [("wire_C", "C", "VSS", 8.0)]
    deck = (build / "runs" / "supply" / "fs_1.14V" / "vin_under=0.27" / "deck.spice").read_text().splitlines()
    assert ".param vdd=1.14" in deck and deck[-2] == ".param vin_under=0.27"


def test_command_of_samples(tmp_path, monkeypatch, kit, capsys):
    fake_ngspice(tmp_path, monkeypatch, {"trig ramp:": RAMP})
    assert runs.main([str(DESIGN), "ramp", "--samples", "2", "--jobs", "2", "--build", str(tmp_path / "build")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].startswith("ramp/tt, 2 samples offset_mv: mean -1.5, sigma 0,")
    deck = (tmp_path / "build" / "runs" / "ramp" / "tt_seed2" / "deck.spice").read_text()
    assert ".option seed=2" in deck


@pytest.mark.parametrize(
    "argv, message",
    [
        ([str(DESIGN), "delay,nothere"], "unknown bench nothere"),
        ([str(DESIGN), "ramp", "--samples", "1"], "--samples must be 0, or 2 or more"),
        ([str(DESIGN), "ramp", "--samples", "-1"], "--samples must be 0, or 2 or more"),
        ([str(DESIGN), "ramp", "--corners", "tt,nokit"], "unknown corner 'nokit'"),
        ([str(DESIGN), "ramp", "--set", "M99.w=1"], "no device M99"),
        ([str(DESIGN), "ramp", "--cap", "OUT=1"], "OUT: not a wired net"),
        ([str(DESIGN), "ramp", "--shift", "M99=1"], "no device M99 to shift"),
        ([str(DESIGN), "ramp", "--param", "span"], "--param 'span' is not NAME=NUMBER"),
        ([str(DESIGN), "ramp", "--param", "nothere=1"], "no parameter nothere to override"),
        ([str(DESIGN), "ramp", "--jobs", "0"], "jobs must be a whole number"),
        ([str(CASES / "design_garbled.toml"), "ramp"], "design_garbled.toml: not valid TOML"),
        ([str(CASES / "nothere.toml"), "ramp"], "nothere.toml: no such design file"),
        ([str(DESIGN), "ramp", "--spec", str(CASES / "nothere.toml")], "nothere.toml: no such file"),
    ],
)
def test_command_refuses_bad_input(tmp_path, monkeypatch, kit, capsys, argv, message):
    fake_ngspice(tmp_path, monkeypatch, {"trig ramp:": RAMP})
    assert runs.main([*argv, "--build", str(tmp_path / "build")]) == 2
    assert message in capsys.readouterr().err


def test_command_fails_on_a_failed_run(tmp_path, monkeypatch, kit, capsys):
    fake_ngspice(tmp_path, monkeypatch, {"trig ramp:": 'echo "offset_mv = 1"'})
    assert runs.main([str(DESIGN), "ramp", "--build", str(tmp_path / "build")]) == 2
    assert "no figure hyst_mv" in capsys.readouterr().err


# CORE STEPS
def test_core_steps_run_each_step_at_the_targets(tmp_path, monkeypatch, kit):
    fake_ngspice(tmp_path, monkeypatch, {"trig delay:": DELAY, "trig ramp:": RAMP, "trig supply:": SUPPLY})
    build = tmp_path / "steps"
    env = dict(os.environ, BUILD=str(build), JOBS="2")
    done = subprocess.run(["bash", str(ROOT / "benches" / "explore" / "core_steps.sh"), "0", "5"], env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    out = done.stdout.splitlines()
    assert out[0] == "STEP 0" and "STEP 5" in out
    assert "delay/fs td_od20_ns = 4.5 4.25" in out
    assert sum(line.startswith("supply/tt/vin_under=0.27 ") for line in out) == 2 * 5

    targets = {"S": 37.5, "A": 24, "B": 24, "N": 21, "C": 8, "D": 6, "H": 7.5, "E": 6, "VCL": 8, "X": 3, "F": 5, "G": 5}
    for step in ("step0", "step5", "step0_far"):
        block = (build / step / "block" / "trig.spice").read_text()
        assert sorted(split(block)[0]) == sorted((f"wire_{net}", net, "VSS", value) for net, value in targets.items())
    first, last = (devices_of((build / step / "block" / "trig.spice").read_text())[0] for step in ("step0", "step5"))
    assert first["M21"][:4] == ["VDD", "VCL", "C", "VSS"] and "W=3" in first["M17"]
    assert last["M21"][:4] == ["A", "VCL", "C", "VSS"]
    assert last == devices_of(runs.allowance_netlist(DESIGN, tmp_path / "plain").read_text())[0]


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
