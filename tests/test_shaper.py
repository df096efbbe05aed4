import math
import os
import stat
import subprocess
import tomllib
from pathlib import Path

import pytest

from chrel import shaper
from chrel import spec as spec_file

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "trigger.toml"

# printout of the AC deck for the project's shaper, from ngspice-45
AC_PRINTOUT = """No. of Data Rows : 4001
gmax                =  2.499935e+01 at=  1.061030e+07
fmax                =  1.061030e+07 with=  2.499935e+01
flow                =  4.394522e+06
fhigh               =  2.560450e+07
peak_gain = 2.499935000e+01
peak_hz = 1.061030000e+07
low_hz = 4.394522000e+06
high_hz = 2.560450000e+07
Note: Simulation executed from .control section
"""


@pytest.fixture
def table():
    return tomllib.loads(SPEC.read_text())["shaper"]


def spec_copy(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "trigger.toml"
    path.write_text(text.replace(old, new))
    return path


# THE CHECK
def test_project_shaper_passes():
    found = shaper.checked(SPEC).check()
    assert found["tau_in"] == pytest.approx(15e-9)
    assert found["tau_out"] == pytest.approx(15e-9)
    assert found["peak_hz"] == pytest.approx(10.61e6, rel=1e-3)
    assert found["gain"] == pytest.approx(25.0)


@pytest.mark.parametrize(
    "key, value, message",
    [
        ("cf_ff", 210.0, "Rf Cf is 15.75 ns"),
        ("peak_gain", 24.0, "peak gain"),
        ("tau_ns", 15.0151, r"Rs Cs is 15 ns, 0\.101 % from the stated 15\.0151 ns"),
        ("rs_ohm", 1501.52, "Rs Cs"),
        ("rf_ohm", 75075.8, r"Rf Cf is 15\.0152 ns, 0\.101 % from the stated 15 ns"),
        ("peak_mhz", 10.621, "the peak 1/"),
        ("peak_gain", 25.026, "peak gain"),
    ],
)
def test_shaper_off_its_figures_fails(table, key, value, message):
    table[key] = value
    with pytest.raises(shaper.ShaperError, match=message):
        shaper.parse(table).check()


@pytest.mark.parametrize(
    "key, value",
    [("tau_ns", 15.0149), ("rs_ohm", 1501.48), ("rf_ohm", 75074.2), ("peak_mhz", 10.62), ("peak_gain", 25.024)],
)
def test_shaper_just_inside_tolerance_passes(table, key, value):
    table[key] = value
    shaper.parse(table).check()


@pytest.mark.parametrize(
    "key, value, message",
    [
        ("rs_ohm", None, "missing rs_ohm"),
        ("rs_ohm", "1.5k", "rs_ohm must be a number"),
        ("cs_pf", 0.0, "cs_pf must be positive"),
        ("rf_ohm", -75000.0, "rf_ohm must be positive"),
        ("sipm_fall_ns", True, "sipm_fall_ns must be a number"),
    ],
)
def test_missing_garbled_or_non_positive_value_fails(table, key, value, message):
    if value is None:
        del table[key]
    else:
        table[key] = value
    with pytest.raises(shaper.ShaperError, match=message):
        shaper.parse(table)


def test_unknown_field_fails(table):
    table["rs_kohm"] = 1.5
    with pytest.raises(shaper.ShaperError, match="unknown field rs_kohm"):
        shaper.parse(table)


def test_file_without_shaper_table_fails(tmp_path):
    text = SPEC.read_text()
    head, _, tail = text.partition("[shaper]")
    path = tmp_path / "trigger.toml"
    path.write_text(head + tail.split("\n\n", 1)[1])
    assert "rs_ohm" not in path.read_text()
    with pytest.raises(shaper.ShaperError, match=r"no \[shaper\] table"):
        shaper.load(path)


def test_garbled_file_fails(tmp_path):
    path = spec_copy(tmp_path, "rs_ohm = 1500.0", "rs_ohm = 1.5k")
    with pytest.raises(shaper.ShaperError, match="not valid TOML"):
        shaper.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(shaper.ShaperError, match="no such file"):
        shaper.checked(tmp_path / "absent.toml")


def test_checked_file_off_its_figures_fails(tmp_path):
    path = spec_copy(tmp_path, "peak_gain = 25.0", "peak_gain = 24.0")
    with pytest.raises(shaper.ShaperError, match="shaper: the peak gain"):
        shaper.checked(path)
    spec_file.load(path)


# PULSE
def test_pulse_is_zero_up_to_its_start():
    block = shaper.checked(SPEC)
    assert block.pulse(0.0) == 0.0
    assert block.pulse(-1e-9) == 0.0
    assert block.pulse(1e-9) > 0


def test_amplitude_scales_the_peak_to_one_photoelectron():
    block = shaper.checked(SPEC)
    amplitude = block.amplitude(0.040)
    peak = max(amplitude * block.pulse(index * 10e-12) for index in range(20000))
    assert peak == pytest.approx(0.040, rel=1e-9)


# AC CROSS-CHECK WITH NGSPICE
def test_ac_run_agrees_with_the_recomputed_figures(tmp_path):
    block = shaper.checked(SPEC)
    baseline = spec_file.load(SPEC).bench["baseline_v"]
    simulated = shaper.run_ac(block, tmp_path, baseline)
    recomputed = block.recomputed()
    assert simulated["tau"] == pytest.approx(recomputed["tau_in"], rel=0.01)
    assert simulated["peak_hz"] == pytest.approx(recomputed["peak_hz"], rel=0.01)
    assert simulated["gain"] == pytest.approx(recomputed["gain"], rel=0.01)
    assert (tmp_path / "ac.spice").read_text().startswith("shaper ac")


def test_ac_deck_holds_the_subcircuit_and_the_sweep():
    block = shaper.checked(SPEC)
    lines = shaper.ac_deck(block, 0.35).splitlines()
    assert lines[0].startswith("shaper ac")
    assert "Vbase base 0 DC 0.35" in lines
    assert ".subckt shaper sipm out base" in lines
    assert ".ac dec 1000 106103 1.06103e+09" in lines


# AC PRINTOUT
def test_ac_printout_gives_tau_from_the_3db_points():
    found = shaper.read_ac(AC_PRINTOUT)
    assert found["gain"] == pytest.approx(24.99935)
    assert found["peak_hz"] == pytest.approx(10.6103e6)
    assert found["tau"] == pytest.approx(1 / (math.pi * (25.6045e6 - 4.394522e6)))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("high_hz = 2.560450000e+07\n", "", "no figure high_hz"),
        ("peak_gain = 2.499935000e+01", "peak_gain = 2.49x935e+01", "peak_gain is not a number"),
        ("low_hz = 4.394522000e+06", "low_hz = ", "low_hz is not a number"),
        ("peak_hz = 1.061030000e+07", "peak_hz = nan", "peak_hz must be a positive number"),
        ("peak_hz = 1.061030000e+07", "peak_hz = 1.061030000e+07\npeak_hz = 1.0e+07", "printed twice"),
        ("low_hz = 4.394522000e+06", "low_hz = 2.7e+07", "either side of the peak"),
        ("flow                =  4.394522e+06", " meas ac flow when gain=1.767720e+01 rise=1 failed!",
         "ngspice reported"),
        ("fhigh", "Error: measure  fhigh  when(WHEN) : out of interval\nfhigh", "ngspice reported"),
    ],
)
def test_garbled_or_missing_ac_figure_fails(old, new, message):
    assert old in AC_PRINTOUT
    with pytest.raises(shaper.ShaperError, match=message):
        shaper.read_ac(AC_PRINTOUT.replace(old, new, 1), "ac.log")


def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize(
    "body, message",
    [
        ("exit 1\n", "status 1"),
        ("echo 'Error: no such vector out'\nexit 0\n", "no such vector"),
        ("echo 'peak_gain = 25'\nexit 0\n", "no figure peak_hz"),
    ],
)
def test_failed_ac_run_names_the_log(tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(shaper.ShaperError, match=message) as caught:
        shaper.run_ac(shaper.checked(SPEC), tmp_path / "ac")
    assert str(tmp_path / "ac" / "ac.log") in str(caught.value)


def test_ac_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(shaper.ShaperError, match="not on PATH"):
        shaper.run_ac(shaper.checked(SPEC), tmp_path / "ac")


# ONE PHOTOELECTRON AT THE SHAPER OUTPUT, FROM THE DELAY DECK'S OWN STIMULUS
def test_delay_deck_pulse_peaks_at_one_photoelectron(tmp_path):
    from chrel import benches

    deck = benches.build(tmp_path, SPEC, names=("delay",))[0].read_text()
    shaper_block = deck[deck.index(".subckt shaper"):deck.index(".ends shaper") + len(".ends shaper")]
    keep = [line for line in deck.splitlines()
            if line.startswith((".param", "Bsipm", "Xshaper", "Vbase"))]
    baseline = spec_file.load(SPEC).bench["baseline_v"]
    run = tmp_path / "pulse"
    run.mkdir()
    (run / "pulse.spice").write_text("\n".join([
        "shaper pulse: peak of one photoelectron",
        *keep,
        shaper_block,
        ".tran 10p 90n 0 50p",
        ".control",
        "run",
        "meas tran top max v(vin)",
        f"let peak = (top - {baseline})*1e3",
        'echo "peak_mv = $&peak"',
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", "pulse.spice"], cwd=run, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    printed = [line for line in result.stdout.splitlines() if line.startswith("peak_mv = ")]
    assert result.returncode == 0 and len(printed) == 1, result.stdout[-2000:]
    pe_mv = spec_file.load(SPEC).bench["pe_mv"]
    assert float(printed[0].split("=")[1]) == pytest.approx(pe_mv, rel=0.01)
