import sys
from pathlib import Path

import pytest

EXPLORE = Path(__file__).resolve().parents[1] / "benches" / "explore"
sys.path.insert(0, str(EXPLORE))

import circuits  # noqa: E402
import sizes  # noqa: E402


def test_every_candidate_writes_a_netlist_with_the_block_ports():
    for name, table in circuits.CANDIDATES.items():
        text = circuits.subckt("block", table)
        assert text.startswith(".subckt block VDD VSS VIN VTH IBIAS OUT\n"), name
        assert text.count("\nX") == len(table), name


def test_device_line_carries_total_width():
    table = {"M1": ("pfet_01v8_lvt", 10, 0.5, 8, ("A", "VIN", "S", "VDD"))}
    line = circuits.subckt("block", table).splitlines()[1]
    assert line.startswith("XM1 A VIN S VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=8 ")


def test_gate_area_sums_fingers():
    table = {
        "M1": ("pfet_01v8_lvt", 10, 0.5, 8, ("A", "VIN", "S", "VDD")),
        "M3": ("nfet_01v8_lvt", 2, 4, 1, ("A", "A", "VSS", "VSS")),
    }
    assert circuits.gate_area(table) == pytest.approx(48.0)


def test_override_changes_one_field():
    table = circuits.override(circuits.CANDIDATES["hc-final"], ["M6.w=3.0"])
    assert table["M6"][1] == 3.0
    assert circuits.CANDIDATES["hc-final"]["M6"][1] != 3.0


def test_override_adds_and_drops_devices():
    table = circuits.override(circuits.CANDIDATES["hm-final"], ["MX.net=A,B,VSS,VSS", "M6.drop"])
    assert table["MX"][4] == ("A", "B", "VSS", "VSS")
    assert "M6" not in table


@pytest.mark.parametrize("setting, error", [("M99.w=1", KeyError), ("M6.size=1", KeyError), ("M6.w=1x", ValueError)])
def test_override_refuses_bad_settings(setting, error):
    with pytest.raises(error):
        circuits.override(circuits.CANDIDATES["hc-final"], [setting])


@pytest.mark.parametrize("width, expected", [(4.0, (4.0, 1)), (4.005, (2.0, 2)), (9.0, (3.0, 3))])
def test_split_keeps_fingers_at_or_below_four_um(width, expected):
    finger, count = sizes.split(width)
    assert (round(finger, 3), count) == expected


def test_hc2_keeps_the_order_of_hc_final_and_appends_the_keepers():
    names = list(circuits.CANDIDATES["hc2"])
    assert names[:len(circuits.HC_FINAL)] == list(circuits.HC_FINAL)
    assert names[len(circuits.HC_FINAL):] == ["M25", "M26"]
    assert circuits.HC2["M25"][4] == ("VDD", "VCL", "A", "VSS")
    assert circuits.HC2["M26"][4] == ("VDD", "VCL", "B", "VSS")
