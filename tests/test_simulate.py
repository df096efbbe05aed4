import os
import stat
from pathlib import Path

import pytest

from chrel import simulate

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "simulate_deck.spice"
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27.0}


@pytest.fixture
def block(tmp_path):
    path = tmp_path / "block" / "trig.spice"
    path.parent.mkdir()
    path.write_text(".subckt trig VDD VSS VIN VTH IBIAS OUT\n.ends trig\n")
    return path


def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# LOG
@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector out",
        "ERROR: fatal error in ngspice, exit(1)",
        "doAnalyses: TRAN:  Timestep too small; time = 2.2e-13",
        " meas dc vdown when v(out)=0.6 fall=1 failed!",
        "run simulation(s) aborted",
        "Warning: singular matrix:  check node xdut.c",
    ],
)
def test_log_failures(line):
    with pytest.raises(simulate.SimulationError, match="run/ngspice.log: ngspice reported"):
        simulate.check_log(f"Circuit: trig ramp\n{line}\nNo. of Data Rows : 3225\n", "run/ngspice.log")


def test_clean_log_passes():
    simulate.check_log("Note: Compatibility modes selected: hs a\nReference value :  2.9e-01\n", "run/ngspice.log")


# MEASURES ALLOWED TO FAIL
FAILED_MEASURE = (
    " meas tran td_od5_ns trig v(vin) val=3.850000e-01 rise=1 targ v(out) val=6.000000e-01 rise=1 failed!\n"
    "td_od10_ns          =  5.813182e+00 targ=  2.205316e+01 trig=  1.623998e+01\n"
    "Note: Simulation executed from .control section\n"
    "Error: measure  td_od5_ns  trig(TARG) : out of interval\n"
)
FAILED_AND_USED = (
    " meas tran tout when v(out)=6.000000e-01 rise=1 failed!\n"
    "Error: measure  tout  when(WHEN) : out of interval\n"
    "Warning from checkvalid: vector tout is not available or has zero length.\n"
    'Error: RHS "tout - tin" invalid\n'
)


def test_failed_measure_fails_by_default():
    with pytest.raises(simulate.SimulationError, match="meas tran td_od5_ns"):
        simulate.check_log(FAILED_MEASURE, "run/ngspice.log")


@pytest.mark.parametrize("may_fail", [["td_od5_ns"], ["td_od10_ns", "TD_OD5_NS"]])
def test_listed_measure_may_fail(may_fail):
    simulate.check_log(FAILED_MEASURE, "run/ngspice.log", may_fail)


@pytest.mark.parametrize(
    "text, may_fail, message",
    [
        (FAILED_MEASURE, ["td_od10_ns"], "meas tran td_od5_ns"),
        (FAILED_MEASURE, ["td_od5"], "meas tran td_od5_ns"),
        (FAILED_MEASURE + "Error: no such vector out\n", ["td_od5_ns"], "no such vector out"),
        (FAILED_AND_USED, ["tout"], "vector tout is not available"),
    ],
)
def test_other_failures_still_fail(text, may_fail, message):
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.check_log(text, "run/ngspice.log", may_fail)


# FIGURES
def test_figures_keep_every_printed_value():
    text = "ramp_rises = 1\nNo. of Data Rows : 3225\ntup                 =  2.037028e-04\nramp_rises = 2\n"
    figures = simulate.read_figures(text, "run/ngspice.log", ["ramp_rises"])
    assert figures == {"ramp_rises": [1.0, 2.0], "tup": [2.037028e-04]}


def test_measure_lines_keep_the_first_value():
    text = (
        "td_od5_ns           =  5.881562e+00 targ=  2.390072e+01 trig=  1.801916e+01\n"
        "vth_max             =  4.111014e-01 at=  1.625120e-08\n"
    )
    assert simulate.read_figures(text, "run/ngspice.log") == {"td_od5_ns": [5.881562], "vth_max": [0.4111014]}


def test_line_with_words_after_the_value_is_no_figure():
    assert simulate.read_figures("Note: level = 0.6 of the supply\nodd = 1 2\n", "run/ngspice.log") == {}


@pytest.mark.parametrize(
    "text, message",
    [
        ("td_od5_ns = failed targ= 2.39e+01 trig= 1.80e+01\n", "td_od5_ns is not a number: failed"),
        ("trip_up_mv = 1.85mV\n", "trip_up_mv is not a number: 1.85mV"),
        ("dc_trip_up_mv = $trip_up\n", "dc_trip_up_mv is not a number"),
        ("hyst_mv = nan\n", "hyst_mv is not finite"),
        ("hyst_mv = -inf\n", "hyst_mv is not finite"),
    ],
)
def test_garbled_figure_fails(text, message):
    with pytest.raises(simulate.SimulationError, match=f"run/ngspice.log: figure {message}"):
        simulate.read_figures(text, "run/ngspice.log")


def test_figure_asked_for_but_not_printed_fails():
    text = "ramp_rises = 1\nramp_falls = 1\n"
    with pytest.raises(simulate.SimulationError, match="run/ngspice.log: no figure trip_up_mv"):
        simulate.read_figures(text, "run/ngspice.log", ["ramp_rises", "trip_up_mv"])


def test_empty_log_fails_when_figures_are_asked_for():
    with pytest.raises(simulate.SimulationError, match="no figure out_v"):
        simulate.read_figures("", "run/ngspice.log", ["out_v"])


# KIT
def test_missing_kit_fails(tmp_path, monkeypatch, block):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(simulate.SimulationError, match="PDK_ROOT is not set"):
        simulate.library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(simulate.SimulationError, match="no such kit library"):
        simulate.simulate(DECK, block, CORNER, tmp_path / "run")
    assert not (tmp_path / "run" / "deck.spice").exists()


# DECK
def test_header_follows_the_title(kit):
    lines = simulate.deck_text(DECK, CORNER, seed=7).splitlines()
    assert lines[:6] == [
        "trig small: a bench in sign-off form for the runner's deck checks",
        f".lib {kit} tt",
        ".temp 27",
        ".option seed=7",
        ".param vdd=1.2",
        ".include cells.spice",
    ]


def test_overrides_go_last_ahead_of_end(kit):
    lines = simulate.deck_text(DECK, CORNER, {"rate": 100, "level": 0.395}).splitlines()
    assert lines[-3:] == [".param rate=100", ".param level=0.395", ".end"]
    assert ".param rate=500" in lines


def test_overrides_close_a_deck_without_end(kit, tmp_path):
    deck = tmp_path / "open.spice"
    deck.write_text(DECK.read_text().replace(".endc\n.end\n", ".endc\n"))
    assert simulate.deck_text(deck, CORNER, {"span": 0.02}).endswith(".endc\n.param span=0.02\n")


def test_unknown_override_fails(kit):
    with pytest.raises(simulate.SimulationError, match="no parameter ramp_rate to override"):
        simulate.deck_text(DECK, CORNER, {"ramp_rate": 100})


@pytest.mark.parametrize(
    "line, message",
    [
        (".param vdd=1.8", "sets vdd"),
        (".lib /kit/models.lib tt", "come from the header"),
        (".temp 85", "come from the header"),
        (".option seed=3", "come from the header"),
        (".include trig.spice", "come from the header"),
    ],
)
def test_deck_with_its_own_settings_fails(kit, tmp_path, line, message):
    deck = tmp_path / "odd.spice"
    deck.write_text(DECK.read_text().replace(".param rate=500", f".param rate=500\n{line}"))
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.deck_text(deck, CORNER)


def test_deck_without_title_fails(kit, tmp_path):
    deck = tmp_path / "odd.spice"
    deck.write_text("* no title\n" + DECK.read_text())
    with pytest.raises(simulate.SimulationError, match="title"):
        simulate.deck_text(deck, CORNER)


def test_missing_deck_and_netlist_fail(kit, tmp_path, block):
    with pytest.raises(simulate.SimulationError, match="no such deck"):
        simulate.simulate(tmp_path / "none.spice", block, CORNER, tmp_path / "run")
    with pytest.raises(simulate.SimulationError, match="no such block netlist"):
        simulate.simulate(DECK, tmp_path / "none.spice", CORNER, tmp_path / "run")


# RUN, WITH A STAND-IN FOR NGSPICE
def test_run_folder_and_figures(kit, tmp_path, monkeypatch, block):
    fake_ngspice(tmp_path, monkeypatch, 'echo "threads $OMP_NUM_THREADS"\necho "out_v = 1.2"\n')
    figures = simulate.simulate(DECK, block, CORNER, tmp_path / "run", ["out_v"])
    assert figures == {"out_v": [1.2]}
    run = tmp_path / "run"
    assert (run / "cells.spice").read_text() == block.read_text()
    assert (run / ".spiceinit").read_text() == "set ngbehavior=hsa\nset num_threads=1\n"
    assert "threads 1" in (run / "ngspice.log").read_text()


def test_run_with_a_measure_allowed_to_fail(kit, tmp_path, monkeypatch, block):
    fake_ngspice(tmp_path, monkeypatch, "cat <<'EOF'\n" + FAILED_MEASURE + "EOF\n")
    found = simulate.simulate(DECK, block, CORNER, tmp_path / "run", ["td_od10_ns"], may_fail=["td_od5_ns"])
    assert found == {"td_od10_ns": [5.813182]}
    with pytest.raises(simulate.SimulationError, match="no figure td_od5_ns"):
        simulate.simulate(DECK, block, CORNER, tmp_path / "again", ["td_od5_ns"], may_fail=["td_od5_ns"])
    with pytest.raises(simulate.SimulationError, match="ngspice reported: meas tran td_od5_ns"):
        simulate.simulate(DECK, block, CORNER, tmp_path / "default", ["td_od10_ns"])


@pytest.mark.parametrize(
    "body, message",
    [
        ('echo "out_v = 1.2"\nexit 1\n', "ngspice ended with status 1"),
        ('echo "Error: no such vector out"\necho "out_v = 1.2"\n', "ngspice reported: Error"),
        ('echo "out_v = 1.2V"\n', "figure out_v is not a number"),
        ('echo "out = 1.2"\n', "no figure out_v"),
    ],
)
def test_failed_run_names_the_log(kit, tmp_path, monkeypatch, block, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(simulate.SimulationError, match=message) as caught:
        simulate.simulate(DECK, block, CORNER, tmp_path / "run", ["out_v"])
    assert str(tmp_path / "run" / "ngspice.log") in str(caught.value)
