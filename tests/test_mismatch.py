import math
import os
import stat
import sys
from pathlib import Path

import pytest

from chrel import mismatch, simulate
from chrel import spec as spec_file

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "trigger.toml"
AREAS = (0.5, 1.0, 2.0, 8.0)

# Draws every Vth shift as plus or minus a step, so that each area's sample sigma is exactly the kit's
# value at that area, and moves each gate by the device's sensitivity times its shift.
FAKE_RUN = """
import math, os, re, sys
kit = {kit!r}
sensitivity = {sensitivity!r}
deck = open("deck.spice").read()
rows = re.findall(r"^X(\\d+)_(\\d+) \\S+ (\\S+) \\S+ \\S+ sky130_fd_pr__(\\w+) W=(\\S+) L=(\\S+)", deck, re.M)
counts = {{}}
for row in rows:
    counts[row[0]] = counts.get(row[0], 0) + 1
first = {{}}
for area, sample, gate, model, w, l in rows:
    step = kit[model] * 1e-3 / math.sqrt(float(w) * float(l)) * math.sqrt((counts[area] - 1) / counts[area])
    shift = (-1) ** int(sample) * step
    print(f"v({{gate}}) = {{0.5 + sensitivity[model] * shift:.9e}}")
    print(f"@m.x{{area}}_{{sample}}.msky130_fd_pr__{{model}}[delvto] = {{shift:.9e}}")
    if sample == "1":
        first[area] = (0.5 + sensitivity[model] * (shift + 0.005))
for area, value in first.items():
    print(f"moved{{area}} = {{value:.9e}}")
print("threads", os.environ.get("OMP_NUM_THREADS"), file=sys.stderr)
"""


@pytest.fixture
def spec():
    return spec_file.load(SPEC)


def fake_ngspice(tmp_path, monkeypatch, body, shell="/bin/sh"):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!{shell}\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def stale_table(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / mismatch.TABLE
    path.write_text((CASES / "mismatch_table.toml").read_text())
    return path


def result_with(factors, drawn=(1.0, 1.0, 1.0), sensitivity=(1.0, 0.91, 1.03)):
    """Fits of Vgs at factors times the kit's value referred through sensitivity, and of Vth at drawn."""
    devices = {}
    for device, factor, vth, moved in zip(mismatch.DEVICES, factors, drawn, sensitivity):
        kit = mismatch.kit_coefficient(device)
        devices[device.name] = {
            "A_mv_um": kit * moved * factor, "kit_mv_um": kit, "vth_A_mv_um": kit * vth, "sensitivity": moved,
        }
    return {"corner": "tt", "temp": 27.0, "devices": devices}


# FIT
def test_fit_recovers_a_known_coefficient():
    coefficient, residual = mismatch.fit(AREAS, [5.456 / math.sqrt(area) for area in AREAS])
    assert coefficient == pytest.approx(5.456, rel=1e-12)
    assert residual < 1e-12


def test_fit_reports_scatter():
    scatter = (1.05, 0.95, 1.05, 0.95)
    coefficient, residual = mismatch.fit(AREAS, [10.89 * s / math.sqrt(a) for a, s in zip(AREAS, scatter)])
    assert coefficient == pytest.approx(10.89, rel=0.05)
    assert 0.03 < residual < 0.07


@pytest.mark.parametrize(
    "areas, sigmas",
    [
        ((1.0, 2.0), (1.0,)),
        ((1.0,), (1.0,)),
        ((0.0, 1.0), (1.0, 1.0)),
        ((1.0, 2.0), (1.0, math.nan)),
        ((1.0, 2.0), (0.0, 0.0)),
    ],
)
def test_fit_refuses_bad_input(areas, sigmas):
    with pytest.raises(mismatch.MismatchError, match="fit"):
        mismatch.fit(areas, sigmas)


# KIT CHECK
@pytest.mark.parametrize("factor", [1.099, 0.901])
def test_fit_within_ten_percent_passes(factor):
    result = result_with((factor, 1.0, 1.0))
    assert mismatch.check(result) is result
    result = result_with((1.0, 1.0, 1.0), drawn=(1.0, factor, 1.0))
    assert mismatch.check(result) is result


@pytest.mark.parametrize("factor", [1.101, 0.899])
def test_fit_beyond_ten_percent_fails(factor):
    with pytest.raises(mismatch.MismatchError, match=f"pfet_01v8_lvt: Vgs A .*ratio {factor:.3f}"):
        mismatch.check(result_with((1.0, factor, 1.0)))


@pytest.mark.parametrize("factor", [1.101, 0.899])
def test_drawn_vth_beyond_ten_percent_fails(factor):
    with pytest.raises(mismatch.MismatchError, match=f"nfet_03v3_nvt: drawn Vth A .*ratio {factor:.3f}"):
        mismatch.check(result_with((1.0, 1.0, 1.0), drawn=(1.0, 1.0, factor)))


def test_vgs_fit_is_held_to_the_kit_through_the_sensitivity():
    # The pfet's Vgs follows 0.91 of a Vth shift, so its plain ratio to the kit reads 0.91 and still passes.
    result = result_with((1.0, 1.0, 1.0))
    assert result["devices"]["pfet_01v8_lvt"]["A_mv_um"] / result["devices"]["pfet_01v8_lvt"]["kit_mv_um"] < 0.92
    mismatch.check(result)
    result["devices"]["pfet_01v8_lvt"]["sensitivity"] = 0.91 / 1.101
    with pytest.raises(mismatch.MismatchError, match="pfet_01v8_lvt: Vgs A .*ratio 1.101"):
        mismatch.check(result)


def test_areas_stay_in_the_kit_bins():
    for device in mismatch.DEVICES:
        areas = [w * l for w, l, _ in device.areas]
        assert len(areas) == 4 and max(areas) / min(areas) >= 8, device.name
        assert all(w >= 0.42 and 0 < current <= 5 for w, _, current in device.areas), device.name
    lengths = {device.name: [l for _, l, _ in device.areas] for device in mismatch.DEVICES}
    assert min(lengths["nfet_01v8_lvt"]) >= 0.15 and min(lengths["pfet_01v8_lvt"]) >= 0.35
    assert all(0.5 <= l <= 0.9 for l in lengths["nfet_03v3_nvt"])
    native = next(device for device in mismatch.DEVICES if device.name == "nfet_03v3_nvt")
    assert all(abs(mismatch.native_width_factor(w) - 1) < 0.03 for w, _, _ in native.areas)
    assert len({device.seed for device in mismatch.DEVICES}) == len(mismatch.DEVICES)


# RUN, WITH A STAND-IN FOR NGSPICE
@pytest.mark.parametrize("jobs", [1, 3])
def test_run_writes_the_table(kit, spec, tmp_path, monkeypatch, jobs):
    coefficients = {device.name: mismatch.kit_coefficient(device) for device in mismatch.DEVICES}
    sensitivity = {"nfet_01v8_lvt": 1.0, "pfet_01v8_lvt": 0.91, "nfet_03v3_nvt": 1.03}
    fake_ngspice(tmp_path, monkeypatch, FAKE_RUN.format(kit=coefficients, sensitivity=sensitivity), shell=sys.executable)
    lines = []
    result = mismatch.build(spec, tmp_path / "tables", samples=4, jobs=jobs, report=lines.append)

    assert sorted(line.split(":")[0] for line in lines) == sorted(f"pelgrom {d.name}" for d in mismatch.DEVICES)
    for device in mismatch.DEVICES:
        figures = result["devices"][device.name]
        assert figures["ratio"] == pytest.approx(sensitivity[device.name], rel=1e-6)
        assert figures["sensitivity"] == pytest.approx(sensitivity[device.name], rel=1e-6)
        assert figures["referred_ratio"] == pytest.approx(1.0, rel=1e-6)
        assert figures["vth_ratio"] == pytest.approx(1.0, rel=1e-6)
        assert figures["residual"] < 0.02
        assert (figures["seed"], figures["samples"]) == (device.seed, 4)

    table = tmp_path / "tables" / "pelgrom.toml"
    assert table.read_text().splitlines()[0] == mismatch.HEADER
    loaded = mismatch.load(table)
    assert loaded["devices"]["pfet_01v8_lvt"]["area"][3]["sigma_mv"] == pytest.approx(0.91 * 10.89 / math.sqrt(8), rel=1e-5)
    assert loaded["devices"]["pfet_01v8_lvt"]["area"][3]["vth_sigma_mv"] == pytest.approx(10.89 / math.sqrt(8), rel=1e-5)
    assert loaded["devices"]["pfet_01v8_lvt"]["area"][0]["vgs_v"] == pytest.approx(0.5 - 1.2)

    run = tmp_path / "tables" / "pelgrom" / "nfet_01v8_lvt"
    deck = (run / "deck.spice").read_text().splitlines()
    assert deck[1:4] == [f".lib {kit} tt_mm", ".temp 27", ".options seed=1"]
    assert (run / ".spiceinit").read_text() == "set ngbehavior=hsa\nset num_threads=1\n"
    assert "threads 1" in (run / "ngspice.log").read_text()


def test_missing_kit_fails(spec, tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    table = stale_table(tmp_path / "tables")
    with pytest.raises(mismatch.MismatchError, match="no such kit library"):
        mismatch.build(spec, tmp_path / "tables")
    assert not table.exists()


@pytest.mark.parametrize(
    "body, message",
    [
        ('echo "v(g1_1) = 0.55"\nexit 1\n', "ngspice ended with status 1"),
        ('echo "Error: no such vector g1_1"\n', "ngspice reported: Error"),
        ('echo "v(g1_1) = 0.55V"\n', "garbled line: v\\(g1_1\\) = 0.55V"),
        ('echo "v(g1_1) = nan"\n', "garbled line"),
        ('echo "v(g1_1) = 0.55 0.56"\n', "garbled line"),
        ('echo "v(g1_1) = 0.55"\n', "no value for v\\(g1_2\\)"),
    ],
)
def test_failed_run_names_device_and_log(kit, spec, tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    table = stale_table(tmp_path / "tables")
    with pytest.raises(mismatch.MismatchError, match=message) as caught:
        mismatch.build(spec, tmp_path / "tables", report=lambda line: None)
    assert str(caught.value).startswith("nfet_01v8_lvt: ")
    assert str(tmp_path / "tables" / "pelgrom" / "nfet_01v8_lvt" / "ngspice.log") in str(caught.value)
    assert not table.exists()
    assert not table.with_name("pelgrom.toml.tmp").exists()


# LOAD
def test_load_reads_every_device():
    result = mismatch.load(CASES / "mismatch_table.toml")
    assert list(result["devices"]) == [device.name for device in mismatch.DEVICES]
    assert result["devices"]["nfet_03v3_nvt"]["seed"] == 3
    assert len(result["devices"]["nfet_01v8_lvt"]["area"]) == 4


@pytest.mark.parametrize(
    "path, message",
    [(CASES / "mismatch_none.toml", "no such Pelgrom table"), (CASES / "mismatch_garbled.toml", "not valid TOML")],
)
def test_load_of_missing_or_garbled_file_fails(path, message):
    with pytest.raises(mismatch.MismatchError, match=message) as caught:
        mismatch.load(path)
    assert path.name in str(caught.value)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("pfet_01v8_lvt", "pfet_01v8_hvt", "no section devices.pfet_01v8_lvt"),
        ("A_mv_um = 5.57818\n", "", "devices.nfet_01v8_lvt: missing A_mv_um"),
        ("seed = 3\n", 'seed = "3"\n', "devices.nfet_03v3_nvt: seed must be a whole number"),
        ("sigma_mv = 7.90949\n", "", "devices.nfet_01v8_lvt: area 1: missing sigma_mv"),
    ],
)
def test_load_of_incomplete_table_fails(tmp_path, old, new, message):
    text = (CASES / "mismatch_table.toml").read_text()
    assert old in text
    path = tmp_path / "pelgrom.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(mismatch.MismatchError, match=message) as caught:
        mismatch.load(path)
    assert str(path) in str(caught.value)
