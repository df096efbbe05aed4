import copy
import re
import tomllib
from pathlib import Path

import pytest

from chrel import design, netlist
from chrel.topologies import ct3

CASES = Path(__file__).parent / "cases"
DESIGNS = Path(__file__).parents[1] / "designs"


@pytest.fixture
def valid():
    return tomllib.loads((CASES / "design_valid.toml").read_text())


def test_valid_case_loads():
    loaded = design.load(CASES / "design_valid.toml")
    assert loaded.devices["M1"].total_w == pytest.approx(80)
    assert loaded.devices["M1"].nf == 8


def test_project_design_loads():
    loaded = design.load(DESIGNS / "trig.toml")
    assert loaded.topology == "ct3"
    assert list(loaded.devices) == list(ct3.TERMINALS)
    assert loaded.bias == {"ibias_ua": 2.0, "tail_ua": 20.0, "ih_ua": 1.1, "k": 2.0, "kp": 2.0}
    assert sorted(loaded.wiring) == sorted(ct3.WIRED)
    assert loaded.coupling == {("C", "E"): 0.6, ("F", "G"): 0.5}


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


@pytest.mark.parametrize("scale, passes", [(1.0, True), (1.0099, True), (1.0101, False), (0.9899, False)])
def test_k_tolerance(valid, scale, passes):
    valid["bias"]["k"] *= scale
    if passes:
        design.parse(valid)
    else:
        with pytest.raises(design.DesignError, match="k = "):
            design.parse(valid)


def test_netlist_line_and_ports(valid):
    loaded = design.parse(valid, "case")
    text = netlist.subckt(loaded)
    assert ".subckt trig VDD VSS VIN VTH IBIAS OUT" in text
    line = netlist.device_line(loaded, "M1")
    assert line.startswith("XM1 A VIN S VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 nf=8 ")
    assert text.count("\nX") == len(loaded.devices)


@pytest.mark.parametrize("topology", sorted(design.TOPOLOGIES))
def test_every_device_has_a_channel(topology):
    module = design.TOPOLOGIES[topology]
    assert set(module.CHANNEL) == set(module.TERMINALS)
    assert set(module.CURRENTS) | set(module.RATIOS) <= set(module.BIAS)


# WIRING AND THE CROSSED PAIR
def test_wired_nets_are_the_internal_nets():
    nets = {net for row in ct3.TERMINALS.values() for net in row}
    assert sorted(ct3.WIRED) == sorted(nets - set(ct3.PORTS))


def test_ct3_netlist_holds_kit_devices_and_the_crossed_pair():
    loaded = design.load(DESIGNS / "trig.toml")
    lines = netlist.subckt(loaded).splitlines()
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == len(ct3.TERMINALS)
    assert all(fields[5].startswith("sky130_fd_pr__") for fields in devices)
    assert not any(re.search(r"(^|\s)m\s*=", line, re.I) for line in lines)
    nets = {fields[0][1:]: fields[1:5] for fields in devices}
    assert nets["M12"][1] == nets["M13"][0] == "C"
    assert nets["M13"][1] == nets["M12"][0] == "E"
    assert nets["M12"][2] == nets["M13"][2] == "H"


def test_netlist_never_carries_wiring():
    text = netlist.subckt(design.load(DESIGNS / "trig.toml"))
    assert not [line for line in text.splitlines() if line[:1].upper() == "C"]


def test_zero_wiring_passes(valid):
    valid["wiring"]["X"] = 0
    assert design.parse(valid).wiring["X"] == 0.0


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda wiring: wiring.pop("H"), "missing net H"),
        (lambda wiring: wiring.update(E=-0.001), "E must be 0 fF or more"),
        (lambda wiring: wiring.update(C="9f"), "C must be a number"),
        (lambda wiring: wiring.update(D=True), "D must be a number"),
        (lambda wiring: wiring.update(OUT=1.0), "OUT is not a wired net of ct3"),
    ],
)
def test_bad_wiring_fails(valid, change, message):
    change(valid["wiring"])
    with pytest.raises(design.DesignError, match=message):
        design.parse(valid)


def test_ct3_without_wiring_table_fails(valid):
    del valid["wiring"]
    with pytest.raises(design.DesignError, match="missing wiring"):
        design.parse(valid)


# COUPLED PAIRS
def test_coupled_nets_are_wired():
    assert all(len(set(pair)) == 2 and set(pair) <= set(ct3.WIRED) for pair in ct3.COUPLED)


def test_coupling_pair_in_either_order(valid):
    valid["coupling"] = {"E-C": 0.25, "G-F": 0}
    assert design.parse(valid).coupling == {("C", "E"): 0.25, ("F", "G"): 0.0}


def test_design_keeps_its_positional_fields(valid):
    loaded = design.parse(valid)
    rebuilt = design.Design(loaded.name, loaded.topology, loaded.bias, loaded.devices, loaded.source, loaded.wiring)
    assert rebuilt.coupling == {}


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda coupling: coupling.pop("F-G"), "coupling: missing pair F-G"),
        (lambda coupling: coupling.update({"G-F": 1.0}), "G-F gives the pair F-G a second time"),
        (lambda coupling: coupling.update({"C-C": 1.0}), "C-C is not a coupled pair of ct3"),
        (lambda coupling: coupling.update({"C-E-F": 1.0}), "'C-E-F' must name two nets"),
        (lambda coupling: coupling.update({"C-E": True}), "C-E must be a number"),
        (lambda coupling: coupling.update({"C-E": float("inf")}), "C-E must be a number"),
    ],
)
def test_bad_coupling_fails(valid, change, message):
    change(valid["coupling"])
    with pytest.raises(design.DesignError, match=re.escape(message)):
        design.parse(valid, "case.toml")


def test_ct3_without_coupling_table_fails(valid):
    del valid["coupling"]
    with pytest.raises(design.DesignError, match="^case.toml: coupling: missing pair C-E$"):
        design.parse(valid, "case.toml")


def test_ct3_bias_keys(valid):
    valid["bias"]["alpha"] = 1.3
    with pytest.raises(design.DesignError, match="unknown field alpha"):
        design.parse(valid)
    del valid["bias"]["alpha"]
    del valid["bias"]["ih_ua"]
    with pytest.raises(design.DesignError, match="missing ih_ua"):
        design.parse(valid)


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
@pytest.mark.parametrize("label", ["ih_ua", "tail_ua"])
def test_mirrored_currents_just_inside_and_past_tolerance(valid, label, scale, passes):
    valid["bias"][label] *= scale
    if passes:
        design.parse(valid)
    else:
        with pytest.raises(design.DesignError, match=f"{label} = .* sizes of M"):
            design.parse(valid)


@pytest.mark.parametrize("label, devices", [("k", "M8 and M3"), ("kp", "M11 and M10")])
def test_ct3_stated_ratios(valid, label, devices):
    valid["bias"][label] = 1.0
    with pytest.raises(design.DesignError, match=f"{label} = 1.0 but the sizes of {devices}"):
        design.parse(valid)


def test_matched_group_of_three(monkeypatch, valid):
    monkeypatch.setattr(ct3, "MATCHED", (("M19", "M20", "M18"),))
    with pytest.raises(design.DesignError, match="M19, M20 and M18 must be equal"):
        design.parse(valid)
    valid["device"]["M18"].update(w=1.175, nf=2)
    design.parse(valid)


def test_unit_fingers_must_agree_but_counts_may_differ(valid):
    design.parse(valid)
    valid["device"]["M11"]["l"] = 0.75
    with pytest.raises(design.DesignError, match="M10 and M11 must share model, finger width and length"):
        design.parse(valid)


def test_unit_fingers_of_another_model_fail(valid):
    valid["device"]["M8"]["model"] = "nfet_01v8"
    with pytest.raises(design.DesignError, match="M3 and M8 must share"):
        design.parse(valid)

