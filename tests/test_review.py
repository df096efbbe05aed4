import sys
from pathlib import Path

import pytest

REVIEW = Path(__file__).resolve().parents[1] / "benches" / "review"
sys.path.insert(0, str(REVIEW))

import drive  # noqa: E402
from drive import circuits  # noqa: E402
from chrel import first  # noqa: E402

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


def test_wiring_goes_inside_the_block():
    text = drive.with_wiring(circuits.subckt("block", TABLE), {"C": 9.0})
    assert text.rstrip().endswith("Cwire_c C VSS 9f\n.ends block")


def test_wiring_without_block_end_fails():
    with pytest.raises(first.RunError, match="no '.ends block'"):
        drive.with_wiring(".subckt other\n.ends other\n", {"C": 9.0})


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
