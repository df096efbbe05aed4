import copy
import tomllib
from pathlib import Path

import pytest

from chrel import design, netlist

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def valid():
    return tomllib.loads((CASES / "design_valid.toml").read_text())


def test_valid_case_loads():
    loaded = design.load(CASES / "design_valid.toml")
    assert loaded.devices["M1"].total_w == pytest.approx(40)
    assert loaded.devices["M1"].nf == 8


def test_project_design_loads():
    design.load(Path(__file__).parents[1] / "designs" / "trig.toml")


def test_missing_field_fails():
    with pytest.raises(design.DesignError, match="device M3: missing l"):
        design.load(CASES / "design_missing_l.toml")


def test_garbled_file_fails():
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load(CASES / "design_garbled.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        design.load(tmp_path / "absent.toml")


def test_text_where_number_fails(valid):
    valid["device"]["M3"]["w"] = "4.0"
    with pytest.raises(design.DesignError, match="w must be a number"):
        design.parse(valid)


def test_missing_device_fails(valid):
    del valid["device"]["M13"]
    with pytest.raises(design.DesignError, match="missing device M13"):
        design.parse(valid)


def test_unknown_device_fails(valid):
    valid["device"]["M99"] = copy.deepcopy(valid["device"]["M3"])
    with pytest.raises(design.DesignError, match="M99 is not part of ct3"):
        design.parse(valid)


def test_zero_fingers_fail(valid):
    valid["device"]["M1"]["nf"] = 0
    valid["device"]["M2"]["nf"] = 0
    with pytest.raises(design.DesignError, match="nf must be a whole number"):
        design.parse(valid)


def test_finger_width_at_and_below_minimum(valid):
    for name in ("M14",):
        valid["device"][name]["w"] = 0.42
    design.parse(valid)
    valid["device"]["M14"]["w"] = 0.415
    with pytest.raises(design.DesignError, match="below 0.42"):
        design.parse(valid)


def test_lvt_pmos_length_at_and_below_minimum(valid):
    for name in ("M10", "M11"):
        valid["device"][name]["l"] = 0.35
    for name in ("M12", "M13"):
        valid["device"][name]["l"] = 0.35
    design.parse(valid)
    for name in ("M10", "M11", "M12", "M13"):
        valid["device"][name]["l"] = 0.345
    with pytest.raises(design.DesignError, match="below 0.35"):
        design.parse(valid)


def test_wrong_channel_fails(valid):
    valid["device"]["M3"]["model"] = "pfet_01v8_lvt"
    valid["device"]["M4"]["model"] = "pfet_01v8_lvt"
    with pytest.raises(design.DesignError, match="wrong channel"):
        design.parse(valid)


def test_unmatched_pair_fails(valid):
    valid["device"]["M2"]["w"] = 4.5
    with pytest.raises(design.DesignError, match="M1 and M2 must be equal"):
        design.parse(valid)


@pytest.mark.parametrize("stated, passes", [(1.3, True), (1.3 * 1.0099, True), (1.3 * 1.0101, False), (1.3 * 0.9899, False)])
def test_alpha_tolerance(valid, stated, passes):
    valid["bias"]["alpha"] = stated
    if passes:
        design.parse(valid)
    else:
        with pytest.raises(design.DesignError, match="alpha"):
            design.parse(valid)


def test_tail_current_must_follow_mirror(valid):
    valid["bias"]["tail_ua"] = 14.0 * 1.02
    with pytest.raises(design.DesignError, match="tail_ua"):
        design.parse(valid)


def test_netlist_line_and_ports(valid):
    loaded = design.parse(valid, "case")
    text = netlist.subckt(loaded)
    assert ".subckt trig VDD VSS VIN VTH IBIAS OUT" in text
    line = netlist.device_line(loaded, "M1")
    assert line.startswith("XM1 A VIN S S sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8 ")
    assert text.count("\nX") == len(loaded.devices)
