"""Cross-checks of the built device tables against separate ngspice runs of one device."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from chrel import mismatch, simulate, tables
from chrel import spec as spec_file

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec_file.load(ROOT / "specs" / "trigger.toml")
FOLDER = ROOT / "build" / "tables"

# one grid point per device: finger width, length, |VDS|, |VSB|, |VGS|
POINTS = {
    "nfet_01v8_lvt": (1.0, 0.5, 0.6, 0.2, 0.65),
    "pfet_01v8_lvt": (2.0, 1.0, 0.45, 0.2, 0.6),
    "nfet_03v3_nvt": (4.0, 0.5, 0.6, 0.4, -0.1),
}
STEP = 0.005  # V, for the finite differences
RAIL = 1.2  # the PMOS source sits here, unlike in the sweep


def table(corner):
    path = tables.path_of(FOLDER, corner)
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `python3 -m chrel tables` first")
    return tables.load(path)


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(simulate.SPICE_INIT) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    assert result.returncode == 0, output[-2000:]
    simulate.check_log(output, folder / "ngspice.log")
    return output


def measures(folder, text, names):
    """The named 'name = number' lines of one run, each of them required."""
    output = run(folder, text)
    found = dict(re.findall(rf"^({'|'.join(names)})\s*=\s*(\S+)", output, re.M))
    assert set(found) == set(names), output[-2000:]
    return {name: float(value) for name, value in found.items()}


def one_device(title, device, width, length, drain, source, bulk):
    """Head of a deck of one device at tt, with its drain, source and bulk held by sources."""
    corner = SPEC.corner("tt")
    junctions = " ".join(f"{key}={value:.6g}" for key, value in tables.netlist.junctions(width, 1).items())
    return [
        f"{title} {device}",
        f".lib {simulate.library()} {corner['process']}",
        f".temp {corner['temp']:.6g}",
        f"xdev d g s b sky130_fd_pr__{device} W={width:g} L={length:g} nf=1 {junctions}",
        f"vd d 0 {drain:.6g}",
        f"vs s 0 {source:.6g}",
        f"vb b 0 {bulk:.6g}",
    ]


def terminals(device, vds, vsb, vgs):
    """Drain, gate and bulk voltages against a source at 0 V (NMOS) or at RAIL (PMOS)."""
    if tables.DEVICES[device].channel == "n":
        return 0.0, vds, vgs, -vsb
    return RAIL, RAIL - vds, RAIL - vgs, RAIL + vsb


def drain_currents(folder, device, point, corner):
    """|ID| at the point and at VGS and VDS each moved by STEP either way, from the drain source alone."""
    width, length, vds, vsb, vgs = point
    cases = [(vds, vgs), (vds, vgs + STEP), (vds, vgs - STEP), (vds + STEP, vgs), (vds - STEP, vgs)]
    lines = [
        f"single {device}",
        f".lib {simulate.library()} {corner['process']}",
        f".temp {corner['temp']:.6g}",
    ]
    junctions = " ".join(f"{key}={value:.6g}" for key, value in tables.netlist.junctions(width, 1).items())
    for index, (drain_v, gate_v) in enumerate(cases):
        source, drain, gate, bulk = terminals(device, drain_v, vsb, gate_v)
        lines += [
            f"xdev{index} d{index} g{index} s{index} b{index} sky130_fd_pr__{device} W={width:g} L={length:g} nf=1 {junctions}",
            f"vd{index} d{index} 0 {drain:.6g}",
            f"vg{index} g{index} 0 {gate:.6g}",
            f"vs{index} s{index} 0 {source:.6g}",
            f"vb{index} b{index} 0 {bulk:.6g}",
        ]
    lines += [".control", "op"] + [f"print i(vd{index})" for index in range(len(cases))] + [".endc", ".end"]
    output = run(folder, "\n".join(lines) + "\n")
    found = dict(re.findall(r"^i\(vd(\d)\)\s*=\s*(\S+)", output, re.M))
    assert len(found) == len(cases), output[-2000:]
    return [abs(float(found[str(index)])) for index in range(len(cases))]


@pytest.mark.parametrize("corner", list(SPEC.corners))
def test_table_of_every_corner_is_built(corner):
    built = table(corner)
    assert built.corner == SPEC.corner(corner)
    assert set(built.devices) == set(tables.DEVICES)


@pytest.mark.parametrize("device", list(POINTS))
def test_table_point_against_a_single_device(tmp_path, device):
    width, length, vds, vsb, vgs = POINTS[device]
    current, up, down, wide, narrow = drain_currents(tmp_path, device, POINTS[device], SPEC.corner("tt"))
    gm = (up - down) / (2 * STEP)
    gds = (wide - narrow) / (2 * STEP)
    entry = table("tt").device(device)
    at = {"w": width, "l": length, "vds": vds, "vsb": vsb, "vgs": vgs}
    print(
        f"{device} {at}: ID/W {entry.at('id_w', **at):.5g} against {current / width:.5g} A/um, "
        f"gm/ID {entry.at('gm_id', **at):.4g} against {gm / current:.4g} /V, "
        f"gm/gds {entry.at('gm_gds', **at):.4g} against {gm / gds:.4g}"
    )
    assert entry.at("id_w", **at) == pytest.approx(current / width, rel=2e-3)
    assert entry.at("gm_id", **at) == pytest.approx(gm / current, rel=1e-2)
    assert entry.at("gm_gds", **at) == pytest.approx(gm / gds, rel=3e-2)


@pytest.mark.parametrize("device", list(POINTS))
def test_ft_against_the_unity_current_gain(tmp_path, device):
    width, length, vds, vsb, vgs = POINTS[device]
    source, drain, gate, bulk = terminals(device, vds, vsb, vgs)
    # The inductor holds the gate's bias and opens to the test current at every frequency of the sweep.
    text = "\n".join([
        *one_device("ft", device, width, length, drain, source, bulk),
        f"vg bias 0 {gate:.6g}",
        "lbias bias g 1e6",
        "iin 0 g dc 0 ac 1",
        ".control",
        "ac dec 100 1e6 1e12",
        "let gain = mag(i(vd))",
        "meas ac unity when gain=1 fall=1",
        "print unity",
        ".endc",
        ".end",
    ]) + "\n"
    unity = measures(tmp_path, text, ["unity"])["unity"]

    # The drain also takes the gate's charge through Cdg, so the current gain falls to one a little above fT.
    entry = table("tt").device(device)
    at = {"w": width, "l": length, "vds": vds, "vsb": vsb, "vgs": vgs}
    feedthrough = (entry.at("cdg", **at) - entry.at("cgdo", **at)) / entry.at("cgate", **at)
    intrinsic = entry.at("gm", **at) / (2 * math.pi * entry.at("cgg", **at))
    print(
        f"{device} {at}: fT {entry.at('ft', **at) / 1e9:.4g} GHz, with Cdg/Cgg {feedthrough:.3f} "
        f"{entry.at('ft', **at) / math.sqrt(1 - feedthrough**2) / 1e9:.4g} GHz, on the intrinsic cgg alone "
        f"{intrinsic / 1e9:.4g} GHz, unity current gain {unity / 1e9:.4g} GHz"
    )
    assert entry.at("ft", **at) / math.sqrt(1 - feedthrough**2) == pytest.approx(unity, rel=0.02)
    assert entry.at("ft", **at) == pytest.approx(unity, rel=0.15)


@pytest.mark.parametrize("corner", list(SPEC.corners))
def test_native_reaches_below_its_operating_current(corner):
    # The native device carries tens of uA at VGS = 0, so its few-uA points lie at negative VGS.
    entry = table(corner).device("nfet_03v3_nvt")
    assert entry.vgs[0] < 0
    assert entry.at("id", w=4.0, l=0.5, vds=0.6, vsb=0.0, vgs=0.0) > 10e-6
    for length in entry.axes["l"]:
        for vsb in entry.axes["vsb"]:
            point = {"w": 4.0, "l": float(length), "vds": 0.6, "vsb": float(vsb)}
            assert entry.at("id", **point, vgs=float(entry.vgs[0])) < 0.5e-6


def test_native_length_grid_holds_both_sides_of_its_bin_edge():
    entry = table("tt").device("nfet_03v3_nvt")
    below = entry.at("id", w=4.0, l=0.595, vds=0.6, vgs=0.0)
    edge = entry.at("id", w=4.0, l=0.6, vds=0.6, vgs=0.0)
    print(f"nfet_03v3_nvt W 4 at VGS 0: {below * 1e6:.3g} uA at L 0.595, {edge * 1e6:.3g} uA at L 0.6")
    assert below > 2 * edge


@pytest.mark.parametrize("init, loads", [("set ngbehavior=hsa\n", True), ("", False)])
def test_two_fingers_bin_by_finger_width_only_with_hsa(tmp_path, init, loads):
    # W = 5.5 um in two fingers at L = 2 um falls in a bin whose Pclm is negative when binned by total width
    text = "\n".join([
        "pclm",
        f".lib {simulate.library()} tt",
        "xdev d d 0 0 sky130_fd_pr__nfet_01v8_lvt W=5.5 L=2 nf=2",
        "vd d 0 0.6",
        ".control",
        "op",
        "print i(vd)",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "deck.spice").write_text(text)
    (tmp_path / ".spiceinit").write_text(init + "set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert ("i(vd) = " in output) == loads, output[-2000:]
    assert ("Pclm" in output) != loads


# PELGROM
def pelgrom():
    path = FOLDER / mismatch.TABLE
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `python3 -m chrel tables` first")
    return mismatch.load(path)


def test_pelgrom_fits_against_the_kit():
    result = pelgrom()
    mismatch.check(result)
    for device in mismatch.DEVICES:
        figures = result["devices"][device.name]
        assert figures["samples"] == mismatch.SAMPLES
        assert figures["kit_mv_um"] == pytest.approx(mismatch.kit_coefficient(device), rel=1e-5)
        assert figures["residual"] < 0.1


@pytest.mark.parametrize("device", mismatch.DEVICES, ids=lambda device: device.name)
def test_sensitivity_against_a_sweep_with_a_shifted_threshold(tmp_path, device):
    # Vgs at the first area's current read from two DC sweeps, without and with 10 mV more Vth
    width, length, current = device.areas[0]
    corner = SPEC.corner("tt")
    vdd = corner["vdd"]
    inner = f"@m.xdev.m{device.model}[delvto]"
    if device.polarity > 0:
        terminals, sweep = "d g 0 0", "vg 0 1.2 0.001"
        sources = [f"vd d 0 {vdd / 2:.6g}", "vg g 0 0"]
    else:
        terminals, sweep = "d g top top", "vg 0 1.2 0.001"
        sources = [f"vtop top 0 {vdd:.6g}", f"vd d 0 {vdd / 2:.6g}", "vg top g 0"]
    if device.name == "nfet_03v3_nvt":
        sweep = "vg -0.6 0.6 0.001"
    text = "\n".join([
        f"shift {device.name}",
        f".lib {simulate.library()} {corner['process']}",
        f".temp {corner['temp']:.6g}",
        f"xdev {terminals} {device.model} W={width:g} L={length:g} nf=1",
        *sources,
        ".control",
        f"dc {sweep}",
        "let base = abs(i(vd))",
        f"meas dc before find v-sweep when base={current * 1e-6:.6g}",
        f"let shifted = {inner} + 0.01",
        f"alter {inner} = shifted",
        f"dc {sweep}",
        "let moved = abs(i(vd))",
        f"meas dc after find v-sweep when moved={current * 1e-6:.6g}",
        ".endc",
        ".end",
    ]) + "\n"
    found = measures(tmp_path, text, ["before", "after"])
    moved = abs(found["after"] - found["before"]) / 0.01
    stored = pelgrom()["devices"][device.name]["area"][0]["sensitivity"]
    print(f"{device.name} W {width:g} L {length:g} at {current:g} uA: Vgs per Vth {stored:.4f}, from the sweeps {moved:.4f}")
    assert stored == pytest.approx(moved, rel=0.03)


@pytest.mark.parametrize("device", list(POINTS))
def test_interpolated_point_against_a_single_device(tmp_path, device):
    # Off the grid on every axis, looked up by gm/ID, against the point of a fine VGS sweep where the
    # single device's own gm/ID crosses the same value.
    width, length, vds, vsb = {
        "nfet_01v8_lvt": (1.5, 0.6, 0.5, 0.1),
        "pfet_01v8_lvt": (1.5, 1.25, 0.5, 0.1),
        "nfet_03v3_nvt": (3.0, 0.75, 0.5, 0.3),
    }[device]
    ratio = 12.0
    low = tables.DEVICES[device].vgs_from
    source, drain, _, bulk = terminals(device, vds, vsb, 0.0)
    sign = 1 if tables.DEVICES[device].channel == "n" else -1
    inner = f"@m.xdev.msky130_fd_pr__{device}"
    text = "\n".join([
        *one_device("fine", device, width, length, drain, source, bulk),
        "vg g s 0",
        ".control",
        f"save {inner}[id] {inner}[gm]",
        f"dc vg {sign * low:.6g} {sign * 1.2:.6g} {sign * 0.001:.6g}",
        f"let ratio = abs({inner}[gm] / {inner}[id])",
        "let current = abs(" + inner + "[id])",
        f"meas dc gate find v-sweep when ratio={ratio:g} fall=last",
        f"meas dc drain find current when ratio={ratio:g} fall=last",
        ".endc",
        ".end",
    ]) + "\n"
    found = measures(tmp_path, text, ["gate", "drain"])
    gate, current = abs(found["gate"]), found["drain"]

    entry = table("tt").device(device)
    at = {"w": width, "l": length, "vds": vds, "vsb": vsb, "gm_id": ratio}
    print(
        f"{device} {at}: VGS {entry.at('vgs', **at):.4f} against {gate:.4f} V, "
        f"ID/W {entry.at('id_w', **at):.5g} against {current / width:.5g} A/um"
    )
    assert entry.at("vgs", **at) == pytest.approx(gate, abs=0.005)
    assert entry.at("id_w", **at) == pytest.approx(current / width, rel=0.05)
