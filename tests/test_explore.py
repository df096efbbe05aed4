import argparse
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXPLORE = ROOT / "benches" / "explore"
NEXT = str(ROOT / "designs" / "trig.toml")
DESIGN_WIRING = tomllib.loads(Path(NEXT).read_text())["wiring"]
sys.path.insert(0, str(EXPLORE))

import circuits  # noqa: E402
import run  # noqa: E402
import sizes  # noqa: E402
from chrel import first  # noqa: E402
from chrel.topologies import ct3  # noqa: E402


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


# DESIGN FILES AS THE BASE
def base_args(argv):
    parser = argparse.ArgumentParser()
    run.add_base_arguments(parser)
    parser.add_argument("measure")
    return parser.parse_intermixed_args(argv)


def test_either_a_candidate_or_a_design():
    assert base_args(["hc2", "delay"]).candidate == "hc2"
    args = base_args(["--design", NEXT, "ramp"])
    assert (args.candidate, args.measure) == (None, "ramp")
    for argv in (["delay"], ["hc2", "--design", NEXT, "delay"]):
        with pytest.raises(first.RunError, match="either a candidate or --design"):
            run.base(base_args(argv))


def test_design_block_keeps_the_topology_order_and_name():
    design, table, wiring, folder = run.base(base_args(["--design", NEXT, "delay"]))
    assert (design.name, folder) == ("trig", "trig")
    assert list(table) == list(ct3.TERMINALS)
    assert design.module.TERMINALS == ct3.TERMINALS
    assert circuits.subckt(design.name, table).startswith(".subckt trig VDD VSS VIN VTH IBIAS OUT\n")
    assert len(wiring) == len(ct3.WIRED) and all(wiring[net] > 0 for net in ct3.WIRED)


def test_design_block_takes_settings():
    argv = ["--design", NEXT, "ramp", "--set", "M12.drop=1", "--set", "M13.drop=1", "--set", "M6.w=3.0",
            "--set", "M99.net=A,B,VSS,VSS"]
    design, table, _, _ = run.base(base_args(argv))
    assert "M12" not in design.devices and "M13" not in design.module.TERMINALS
    assert design.devices["M6"].w == 3.0
    assert design.module.TERMINALS["M99"] == ("A", "B", "VSS", "VSS")


@pytest.mark.parametrize(
    "options, expected",
    [
        (["--cap", "C=12"], {"C": 12.0, "D": DESIGN_WIRING["D"]}),
        (["--no-wiring"], {}),
        (["--no-wiring", "--cap", "E=2"], {"E": 2.0}),
    ],
)
def test_design_wiring_options(options, expected):
    _, _, wiring, _ = run.base(base_args(["--design", NEXT, "delay", *options]))
    assert {net: wiring[net] for net in expected} == expected
    if "--no-wiring" in options:
        assert wiring == expected


def test_candidate_has_only_the_given_caps():
    _, _, wiring, folder = run.base(base_args(["hc2", "delay", "--cap", "C=9"]))
    assert (wiring, folder) == ({"C": 9.0}, "hc2")


def test_report_leaves_out_single_seeds(capsys):
    figures = {"td_1pe_od20_ns_seed1": 5.0, "hyst_mv_seed1": 4.0, "hyst_mv_mean": 4.5}
    assert run.report("tt", "ramp", figures, [], samples=1) == 0
    assert capsys.readouterr().out.splitlines() == ["tt.hyst_mv_mean = 4.5"]
    assert run.report("tt", "delay", figures, [first.RunError("x.log: no edge")], 1, keep=("td_",)) == 1
    assert capsys.readouterr().out.splitlines() == [
        "tt.td_1pe_od20_ns_seed1 = 5", "tt.hyst_mv_mean = 4.5", "tt.delay failed: x.log: no edge",
    ]


@pytest.mark.parametrize("cap", ["OUT=1", "Q=1", "C=-1"])
def test_cap_off_the_internal_nets_fails_before_any_run(cap):
    with pytest.raises(first.RunError, match="wiring on"):
        run.base(base_args(["hc2", "delay", "--cap", cap]))
