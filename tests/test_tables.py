import json
import os
import stat
import subprocess
from pathlib import Path

import numpy as np
import pytest

from chrel import spec as spec_file
from chrel import cli, mismatch, tables

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "trigger.toml"
VGS = np.round(np.arange(0, 1.21, 0.01), 6)


def curve(scale, threshold):
    """An EKV-like current against VGS, with gm/ID falling from about 25 /V."""
    slope = 1.4 * 0.02585
    return scale * np.log1p(np.exp((VGS - threshold) / (2 * slope))) ** 2


def synthetic(scale_w=(1.0, 2.0), scale_l=(2.0, 1.0), threshold_vds=(0.45, 0.40), threshold_vsb=(0.0, 0.05)):
    """A device table over two points on each axis, made from curve()."""
    shape = (2, 2, 2, 2, len(VGS))
    current = np.zeros(shape)
    for index in np.ndindex(2, 2, 2, 2):
        w, l, vds, vsb = index
        current[index] = curve(1e-6 * scale_w[w] * scale_l[l], threshold_vds[vds] + threshold_vsb[vsb])
    gm = np.gradient(current, VGS, axis=-1)
    data = {"id": current, "gm": gm, "gds": current * 0.05, "cgg": np.full(shape, 1e-15)}
    data["gm_id"] = gm / current
    data["gm_gds"] = gm / data["gds"]
    data["id_w"] = current / np.array([1.0, 2.0])[:, None, None, None, None]
    data["ft"] = gm / (2 * np.pi * data["cgg"])
    axes = {"w": np.array([1.0, 2.0]), "l": np.array([0.5, 1.0]), "vds": np.array([0.3, 0.6]), "vsb": np.array([0.0, 0.2])}
    return tables.DeviceTable("nfet_test", "synthetic", "n", axes, VGS, data)


@pytest.fixture
def device():
    return synthetic()


# LOOK-UPS
def test_grid_point_is_read_exactly(device):
    value = device.at("id", w=1.0, l=0.5, vds=0.3, vsb=0.0, vgs=0.5)
    assert value == pytest.approx(device.data["id"][0, 0, 0, 0][50], rel=1e-12)


@pytest.mark.parametrize("axis, low, high", [("w", 1.0, 2.0), ("l", 0.5, 1.0), ("vds", 0.3, 0.6), ("vsb", 0.0, 0.2)])
def test_interpolation_lies_between_the_points(device, axis, low, high):
    point = {"w": 1.0, "l": 0.5, "vds": 0.3, "vsb": 0.0}
    values = []
    for value in (low, (low + high) / 2, high):
        values.append(device.at("id", **(point | {axis: value}), vgs=0.6))
    assert min(values[0], values[2]) < values[1] < max(values[0], values[2])


def test_current_against_length_is_read_on_a_log_scale(device):
    # the synthetic current goes as 1/L, which a log scale carries exactly
    long = device.at("id", w=1.0, l=1.0, vds=0.3, vgs=0.6)
    assert device.at("id", w=1.0, l=0.6, vds=0.3, vgs=0.6) == pytest.approx(long / 0.6, rel=1e-9)


def test_gm_id_look_up_lies_between_the_vgs_points(device):
    ratio = device.data["gm_id"][0, 0, 0, 0]
    start = device.strongest((0, 0, 0, 0))
    target = (ratio[60] + ratio[61]) / 2
    assert start < 60
    vgs = device.at("vgs", w=1.0, l=0.5, vds=0.3, gm_id=target)
    assert VGS[60] < vgs < VGS[61]
    assert device.at("gm_id", w=1.0, l=0.5, vds=0.3, gm_id=target) == pytest.approx(target, rel=1e-3)


@pytest.mark.parametrize(
    "point, message",
    [
        ({"w": 0.99, "l": 0.5, "vds": 0.3}, "w = 0.99 um lies outside"),
        ({"w": 2.01, "l": 0.5, "vds": 0.3}, "w = 2.01 um lies outside"),
        ({"w": 1.0, "l": 0.49, "vds": 0.3}, "l = 0.49 um lies outside"),
        ({"w": 1.0, "l": 1.01, "vds": 0.3}, "l = 1.01 um lies outside"),
        ({"w": 1.0, "l": 0.5, "vds": 0.61}, "vds = 0.61 V lies outside"),
        ({"w": 1.0, "l": 0.5, "vds": 0.3, "vsb": 0.21}, "vsb = 0.21 V lies outside"),
        ({"w": 1.0, "l": 0.5, "vds": 0.3, "vsb": -0.01}, "vsb = -0.01 V lies outside"),
    ],
)
def test_look_up_just_outside_fails(device, point, message):
    with pytest.raises(tables.TableError, match=message):
        device.at("id", **point, vgs=0.5)


def test_vgs_just_outside_fails(device):
    with pytest.raises(tables.TableError, match="vgs = 1.21 V lies outside"):
        device.at("id", w=1.0, l=0.5, vds=0.3, vgs=1.21)


def test_gm_id_just_above_the_curve_fails(device):
    low, high = device.gm_id_span((0, 0, 0, 0))
    device.at("id", w=1.0, l=0.5, vds=0.3, gm_id=high)
    with pytest.raises(tables.TableError, match="gm/ID .* lies outside"):
        device.at("id", w=1.0, l=0.5, vds=0.3, gm_id=high * 1.001)
    with pytest.raises(tables.TableError, match="gm/ID .* lies outside"):
        device.at("id", w=1.0, l=0.5, vds=0.3, gm_id=low * 0.999)


def test_gm_id_outside_one_neighbour_fails(device):
    # between two drain voltages the look-up needs the gm/ID on both curves
    lows = [device.gm_id_span((0, 0, index, 0))[0] for index in (0, 1)]
    assert lows[0] != lows[1]
    target = sum(lows) / 2
    for vds in (0.3, 0.6):
        if device.gm_id_span((0, 0, [0.3, 0.6].index(vds), 0))[0] <= target:
            device.at("id", w=1.0, l=0.5, vds=vds, gm_id=target)
    with pytest.raises(tables.TableError, match="gm/ID .* lies outside"):
        device.at("id", w=1.0, l=0.5, vds=0.45, gm_id=target)


def test_look_up_needs_one_of_gm_id_and_vgs(device):
    with pytest.raises(tables.TableError, match="exactly one"):
        device.at("id", w=1.0, l=0.5, vds=0.3)
    with pytest.raises(tables.TableError, match="exactly one"):
        device.at("id", w=1.0, l=0.5, vds=0.3, vgs=0.5, gm_id=10)


def test_unknown_quantity_fails(device):
    with pytest.raises(tables.TableError, match="no quantity 'gmx'"):
        device.at("gmx", w=1.0, l=0.5, vds=0.3, vgs=0.5)


def test_summary_line(device):
    table = tables.Table("synthetic", {"name": "tt"}, {"nfet_test": device})
    ratio = device.gm_id_span((0, 0, 0, 0))[1] / 2
    [line] = tables.summary(table, {"nfet_test": (1.0, 0.5)}, (ratio,), 0.3)
    vgs = device.at("vgs", w=1.0, l=0.5, vds=0.3, gm_id=ratio)
    assert line.startswith(f"tt nfet_test W 1 L 0.5 VDS 0.3: gm/ID {ratio:g} /V, VGS {vgs:.3f} V, ID/W ")
    with pytest.raises(tables.TableError, match="l = 2 um lies outside"):
        tables.summary(table, {"nfet_test": (1.0, 2.0)}, (ratio,), 0.3)


# LARGEST AND LEAST
@pytest.mark.parametrize("peak", [10, 40])
def test_strongest_point_in_both_orders(device, peak):
    index = (0, 0, 0, 0)
    ratio = np.linspace(20, 2, len(VGS))
    ratio[:peak] = np.linspace(5, 19, peak)
    ratio[peak] = 30.0
    device.data["gm_id"][index] = ratio
    assert device.strongest(index) == peak
    assert device.gm_id_span(index) == (2.0, 30.0)


def test_span_least_in_both_orders(device):
    index = (0, 0, 0, 0)
    device.data["gm_id"][index] = np.linspace(25, 3, len(VGS))
    assert device.gm_id_span(index) == (3.0, 25.0)
    device.data["gm_id"][index] = np.linspace(3, 25, len(VGS))
    assert device.gm_id_span(index) == (25.0, 25.0)


# STORE AND READ
@pytest.fixture
def small_grid(monkeypatch):
    monkeypatch.setattr(tables, "DEVICES", {"nfet_01v8_lvt": tables.Device("n", (0.42, 1.0), (0.15, 0.5), 0.0)})
    monkeypatch.setattr(tables, "VDS", (0.3, 0.6))
    monkeypatch.setattr(tables, "VSB", (0.0,))


def raw_file(vds_index, garble=None):
    """A binary raw file as ngspice writes it, with its vectors sorted and some wrapped in v() or i()."""
    axis = tables.vgs_axis()
    columns = {"v(v-sweep)": axis}
    for instance, name, _, _ in tables.instances():
        current = 1e-6 * np.exp(axis / 0.05) * (1 + vds_index)
        values = [current, current / 0.05, current, 0 * axis, 0.4 + 0 * axis, 0.1 + 0 * axis]
        values += [1e-15 + 0 * axis, -1e-16 + 0 * axis, -2e-16 + 0 * axis, 1e-16 + 0 * axis]
        values += [1e-16 + 0 * axis, 2e-16 + 0 * axis, 2e-16 + 0 * axis, 0 * axis]
        for quantity, value in zip(tables.SAVED, values):
            wrap = "i({})" if quantity == "id" else "v({})" if quantity in ("vth", "vdsat") else "{}"
            columns[wrap.format(tables.vector(instance, name, quantity))] = value
    names = ["v(v-sweep)"] + sorted(name for name in columns if name != "v(v-sweep)")
    head = [
        "Title: chrel device tables", "Plotname: DC transfer characteristic", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(axis)}", "Variables:",
    ]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    if garble == "header":
        head[3] = "No. Variables: many"
    if garble == "nan":
        data[60, 5] = np.nan
    content = ("\n".join(head) + "\nBinary:\n").encode() + data.tobytes()
    if garble == "short":
        content = content[:-8]
    return content


def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def prepared(tmp_path, garble=None):
    source = tmp_path / "prepared"
    source.mkdir()
    for vds_index in range(len(tables.VDS)):
        for vsb_index in range(len(tables.VSB)):
            broken = garble if (vds_index, vsb_index) == (1, 0) else None
            (source / tables.sweep_file(vds_index, vsb_index)).write_bytes(raw_file(vds_index, broken))
    return source


def test_corner_is_built_and_read_back(tmp_path, monkeypatch, small_grid, kit):
    source = prepared(tmp_path)
    fake_ngspice(tmp_path, monkeypatch, f"cp {source}/sweep_* .\necho 'No. of Data Rows : 121'\n")
    spec = spec_file.load(SPEC)
    lines = []
    results = tables.build(spec, ["ss"], tmp_path / "tables", jobs=1, report=lines.append)
    assert list(results) == ["ss"] and lines[0].startswith("tables: corner ss, ngspice ")
    table = tables.load(tmp_path / "tables" / "ss.npz")
    assert table.corner == spec.corner("ss")
    device = table.device("nfet_01v8_lvt")
    assert device.at("gm_id", w=0.42, l=0.15, vds=0.3, vgs=0.6) == pytest.approx(20.0, rel=1e-6)
    assert device.at("id_w", w=1.0, l=0.5, vds=0.6, vgs=0.5) == pytest.approx(2e-6 * np.exp(10), rel=1e-6)
    run = tmp_path / "tables" / "runs" / "ss"
    assert not list(run.glob("sweep_*"))
    assert "set num_threads=1" in (run / ".spiceinit").read_text().splitlines()


def test_deck_saves_each_instance_on_a_line_of_its_own(small_grid):
    text = tables.deck_text("kit.lib", {"name": "tt", "process": "tt", "temp": 27.0})
    saves = [line for line in text.splitlines() if line.startswith("save ")]
    assert len(saves) == len(tables.instances()) == 4
    assert text.splitlines()[1] == ".lib kit.lib tt" and ".temp 27" in text
    assert text.count("\ndc vgate ") == 2


def test_whole_deck_has_short_save_lines():
    text = tables.deck_text("kit.lib", {"name": "tt", "process": "tt", "temp": 27.0})
    assert max(len(line) for line in text.splitlines() if line.startswith("save ")) < 1000


@pytest.mark.parametrize(
    "garble, message",
    [("header", "has a garbled header"), ("nan", "holds a value that is not finite"), ("short", "holds 55168 bytes of data, not 55176")],
)
def test_garbled_sweep_fails_and_leaves_no_table(tmp_path, monkeypatch, small_grid, kit, garble, message):
    source = prepared(tmp_path, garble)
    fake_ngspice(tmp_path, monkeypatch, f"cp {source}/sweep_* .\n")
    with pytest.raises(tables.TableError, match=f"corner tt .*sweep_1_0.raw {message}"):
        tables.build(spec_file.load(SPEC), ["tt"], tmp_path / "tables")
    assert not list((tmp_path / "tables").glob("*.npz*"))


def test_sweep_without_a_vector_fails(tmp_path, monkeypatch, small_grid, kit):
    source = prepared(tmp_path)
    path = source / tables.sweep_file(0, 0)
    path.write_bytes(path.read_bytes().replace(b"[gds]", b"[gdx]", 1))
    fake_ngspice(tmp_path, monkeypatch, f"cp {source}/sweep_* .\n")
    with pytest.raises(tables.TableError, match="sweep_0_0.raw does not hold the vectors of the deck"):
        tables.build(spec_file.load(SPEC), ["tt"], tmp_path / "tables")


def test_missing_sweep_fails(tmp_path, monkeypatch, small_grid, kit):
    source = prepared(tmp_path)
    (source / tables.sweep_file(1, 0)).unlink()
    fake_ngspice(tmp_path, monkeypatch, f"cp {source}/sweep_* .\n")
    with pytest.raises(tables.TableError, match="no sweep file sweep_1_0.raw"):
        tables.build(spec_file.load(SPEC), ["tt"], tmp_path / "tables")


def test_flat_current_fails(tmp_path, monkeypatch, small_grid, kit):
    # the mark of a vector that ngspice did not save: the last point on every row
    source = prepared(tmp_path)
    path = source / tables.sweep_file(1, 0)
    head, _, data = path.read_bytes().partition(b"Binary:\n")
    values = np.frombuffer(data, dtype="<f8").reshape(len(tables.vgs_axis()), -1).copy()
    values[:, 1:] = values[-1, 1:]
    path.write_bytes(head + b"Binary:\n" + values.tobytes())
    fake_ngspice(tmp_path, monkeypatch, f"cp {source}/sweep_* .\n")
    with pytest.raises(tables.TableError, match="does not rise with VGS"):
        tables.build(spec_file.load(SPEC), ["tt"], tmp_path / "tables")


def test_failed_run_names_corner_and_log(tmp_path, monkeypatch, small_grid, kit):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Fatal: Pclm = -0.5 is not positive.'\nexit 1\n")
    with pytest.raises(tables.TableError, match=r"corner ff: ngspice ended with status 1, see .*runs/ff/ngspice.log"):
        tables.build(spec_file.load(SPEC), ["ff"], tmp_path / "tables")
    assert not list((tmp_path / "tables").glob("*.npz*"))


def test_error_in_log_fails(tmp_path, monkeypatch, small_grid, kit):
    source = prepared(tmp_path)
    fake_ngspice(tmp_path, monkeypatch, f"cp {source}/sweep_* .\necho 'doAnalyses: DC:  Timestep too small'\n")
    with pytest.raises(tables.TableError, match="corner tt: .*ngspice reported: doAnalyses"):
        tables.build(spec_file.load(SPEC), ["tt"], tmp_path / "tables")


def test_old_table_is_removed_when_the_corner_fails(tmp_path, monkeypatch, small_grid, kit):
    (tmp_path / "tables").mkdir()
    (tmp_path / "tables" / "tt.npz").write_text("old")
    fake_ngspice(tmp_path, monkeypatch, "exit 1\n")
    with pytest.raises(tables.TableError):
        tables.build(spec_file.load(SPEC), ["tt"], tmp_path / "tables")
    assert not (tmp_path / "tables" / "tt.npz").exists()


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tables.TableError, match="no such kit library"):
        tables.build(spec_file.load(SPEC), ["tt"], tmp_path / "tables")


def test_unknown_kit_fails(tmp_path, kit):
    spec = spec_file.load(SPEC)
    wrong = spec_file.Spec(spec.name, "nokit", spec.vdd, spec.bench, spec.corners, spec.rows, spec.source)
    with pytest.raises(tables.TableError, match="unknown kit 'nokit'"):
        tables.build(wrong, ["tt"], tmp_path / "tables")


def test_unknown_corner_fails(tmp_path, kit):
    with pytest.raises(spec_file.SpecError, match="unknown corner 'hot'"):
        tables.build(spec_file.load(SPEC), ["hot"], tmp_path / "tables")


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no such table; run `python3 -m chrel tables` first"):
        tables.load(tmp_path / "tt.npz")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tt.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.load(path)


def test_table_without_a_quantity_fails(tmp_path):
    path = tmp_path / "tt.npz"
    np.savez(path, corner=np.array(json.dumps({"name": "tt"})), devices=np.array(json.dumps({"nfet": {"channel": "n"}})),
             vds=np.array([0.3]), vsb=np.array([0.0]))
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.load(path)


# MEMORY
def test_resident_peak_of_a_running_process():
    assert tables.resident_peak(os.getpid()) > 1


def test_resident_peak_of_a_process_that_has_gone():
    process = subprocess.Popen(["true"])
    process.wait()
    assert tables.resident_peak(process.pid) == 0.0


def test_peak_not_read_is_said(tmp_path, monkeypatch, small_grid, kit):
    source = prepared(tmp_path)
    fake_ngspice(tmp_path, monkeypatch, f"cp {source}/sweep_* .\n")
    monkeypatch.setattr(tables, "resident_peak", lambda pid: 0.0)
    lines = []
    tables.build(spec_file.load(SPEC), ["tt"], tmp_path / "tables", report=lines.append)
    assert "ngspice " in lines[0] and "and peak not read, worker" in lines[0]


# COMMAND
def test_command_refuses_an_unknown_corner(capsys):
    assert cli.main(["tables", "--corners", "tt,hot", "--spec", str(SPEC)]) == 2
    assert "unknown corner 'hot'" in capsys.readouterr().err


def test_command_fails_on_a_fit_off_the_kit(tmp_path, monkeypatch, capsys):
    def fit_off_the_kit(*args, **kwargs):
        raise mismatch.MismatchError("Pelgrom fit off the kit: pfet_01v8_lvt")

    monkeypatch.setattr(tables, "build", lambda *args, **kwargs: {})
    monkeypatch.setattr(tables, "summary", lambda table: [])
    monkeypatch.setattr(tables, "load", lambda path: None)
    monkeypatch.setattr(mismatch, "build", fit_off_the_kit)
    assert cli.main(["tables", "--corners", "tt", "--out", str(tmp_path), "--spec", str(SPEC)]) == 2
    assert "chrel: Pelgrom fit off the kit" in capsys.readouterr().err
