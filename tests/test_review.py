import argparse
import sys
from pathlib import Path

import pytest

REVIEW = Path(__file__).resolve().parents[1] / "benches" / "review"
sys.path.insert(0, str(REVIEW))

import drive  # noqa: E402
from drive import circuits, explore_run  # noqa: E402
from chrel import first  # noqa: E402
from chrel import spec as spec_file  # noqa: E402

ROOT = REVIEW.parents[1]

TABLE = {
    "M1": ("pfet_01v8_lvt", 10, 0.5, 8, ("A", "VIN", "S", "VDD")),
    "M3": ("nfet_01v8_lvt", 2, 1, 1, ("A", "A", "VSS", "VSS")),
}


def test_shift_raises_pmos_and_nmos_thresholds():
    text = drive.shifted_block(TABLE, {"M1": 10, "M3": 20})
    assert "XM1 A g_m1 S VDD" in text and "Vsh_m1 g_m1 VIN DC 0.01" in text
    assert "XM3 A g_m3 VSS VSS" in text and "Vsh_m3 g_m3 A DC -0.02" in text


def test_shift_of_unknown_device_fails():
    with pytest.raises(first.RunError, match="no device M9"):
        drive.shifted_block(TABLE, {"M9": 10})


def test_shifted_block_takes_the_cell_name():
    assert drive.shifted_block(TABLE, {"M1": 10}, "trig_other").startswith(".subckt trig_other VDD")


def cap_context(tmp_path, monkeypatch, argv):
    kit = tmp_path / "pdk" / first.LIBRARY
    kit.parent.mkdir(parents=True)
    kit.write_text("* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    parser = argparse.ArgumentParser()
    explore_run.add_base_arguments(parser)
    args = parser.parse_intermixed_args(argv)
    design, table, wiring, _ = explore_run.base(args)
    spec = spec_file.load(ROOT / "specs" / "trigger.toml")
    args.vdd = args.temp = None
    args.samples, args.pulses = 0, "1"
    block = tmp_path / "block.spice"
    block.write_text(circuits.subckt(design.name, table))
    return explore_run.context(design, spec, "tt", args, tmp_path, wiring, block), block


def test_cap_goes_into_the_deck_on_the_block_node(tmp_path, monkeypatch):
    context, block = cap_context(tmp_path, monkeypatch, ["hc2", "--cap", "C=9", "--cap", "D=8.3"])
    run = context.runs("delay", {})[0]
    deck = first.deck_text(context.design, run)
    assert "Xdut vdd 0 vin vth ibias out block\nCwire_c xdut.c 0 9f\nCwire_d xdut.d 0 8.3f\n" in deck
    assert "Cwire" not in block.read_text()


def test_cap_on_a_net_the_block_lacks_fails(tmp_path, monkeypatch):
    context, _ = cap_context(tmp_path, monkeypatch, ["hc2"])
    context.wiring = {"H2": 1.0}
    with pytest.raises(first.RunError, match="H2, which is not an internal net of block"):
        first.deck_text(context.design, context.runs("delay", {})[0])


@pytest.mark.parametrize("item", ["C9", "C=9f", "=9"])
def test_garbled_pairs_fail(item):
    with pytest.raises(first.RunError, match="NAME=NUMBER"):
        drive.parse_pairs([item], "--cap")


def line_table(out, c, e, start=0.0, step=50e-9):
    scale = [start + index * step for index in range(len(out))]
    return {"scale": scale, "out": out, "c": c, "e": e, "vddn": [1.2] * len(out)}


def test_line_counts_a_false_toggle():
    table = line_table([0.0, 0.0, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0], [0.2] * 8, [1.1] * 8)
    assert drive.line_figures(table, 1.2)["line_flips"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_line_extremes_in_either_order(order):
    c = [0.2, 0.2, 0.2, 0.2, 0.2, 0.3, 0.5, 0.4][::order]
    e = [1.1, 1.1, 1.1, 1.1, 1.1, 0.9, 1.0, 1.2][::order]
    found = drive.line_figures(line_table([0.0] * 8, c, e), 1.2)
    assert found["line_flips"] == 0
    assert found["c_max_v"] == pytest.approx(0.5 if order == 1 else 0.2)
    assert found["e_min_v"] == pytest.approx(0.9 if order == 1 else 1.1)


def test_line_without_settled_data_fails():
    table = line_table([0.0] * 3, [0.2] * 3, [1.1] * 3)
    with pytest.raises(first.RunError, match="no out data after"):
        drive.line_figures(table, 1.2)


def test_range_trip_points():
    vth = 0.39
    vin = [0.0, 0.39, 0.393, 0.6, 1.2, 0.39, 0.388, 0.3, 0.0]
    out = [0.0, 0.0, 1.2, 1.2, 1.2, 1.2, 0.0, 0.0, 0.0]
    table = {"scale": list(range(len(vin))), "vin": vin, "out": out}
    found = drive.range_figures(table, vth, 1.2)
    assert (found["range_up_flips"], found["range_down_flips"]) == (1, 1)
    assert found["up0_vin_mv"] == pytest.approx(1.5)
    assert found["down0_vin_mv"] == pytest.approx(-1.0)


def test_powerup_reports_the_glitch():
    table = {"scale": [0, 1, 2, 3], "out": [0.0, 0.9, 0.1, 0.0], "c": [0, 0.2, 0.2, 0.2],
             "d": [0, 1.0, 1.1, 1.1], "e": [0, 1.2, 1.2, 1.2]}
    found = drive.powerup_figures(table, 1.2)
    assert found["flips"] == 2 and found["out_end_v"] == 0.0
