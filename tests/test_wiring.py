import dataclasses
import json
import math
import tomllib
from pathlib import Path

import pytest

from chrel import cli, design, wiring
from chrel.topologies import ct3

CASES = Path(__file__).parent / "cases"
DESIGNS = Path(__file__).parents[1] / "designs"


def _value(value):
    if isinstance(value, float) and math.isnan(value):
        return "nan"
    return json.dumps(value)


def _write_design(folder, data):
    lines = [f"{key} = {_value(data[key])}" for key in ("name", "topology")]
    for table in ("bias", "wiring", "coupling"):
        if table not in data:
            continue
        lines.append(f"[{table}]")
        lines += [f"{json.dumps(key)} = {_value(value)}" for key, value in data[table].items()]
    for name, device in data["device"].items():
        lines.append(f"[device.{name}]")
        lines += [f"{key} = {_value(value)}" for key, value in device.items()]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "design.toml").write_text("\n".join(lines) + "\n")
    return folder


@pytest.fixture
def folder(tmp_path):
    def make(coupling=None, **allowances):
        data = tomllib.loads((DESIGNS / "trig.toml").read_text())
        data["wiring"] = {net: 10.0 for net in ct3.WIRED} | allowances
        data["coupling"] = {"-".join(pair): 10.0 for pair in ct3.COUPLED} | (coupling or {})
        return _write_design(tmp_path / "trig", data)

    return make


def _report(tmp_path, figures):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": "trig", "figures": figures}))
    return path


def _run(capsys, *args):
    code = cli.main(["wiring", *map(str, args)])
    out, err = capsys.readouterr()
    return code, out, err


# SUMS

@pytest.mark.parametrize("case, loads, total", [
    ("wiring_base.spice", {"S": 8.0, "A": 8.0}, 13.0),  # a coupling capacitor counts for both nets
    ("wiring_names.spice", {"C": 8.0, "D": 1.0}, 20.0),  # suffixed and plain names share a net
])
def test_net_sums(folder, case, loads, total):
    found = wiring.measure(design.load(folder() / "design.toml"), CASES / case)
    measured = {net.name: net.extracted for net in found.nets}
    assert {net: measured[net] for net in loads} == pytest.approx(loads)
    assert found.total == pytest.approx(total)


def test_table_follows_wired_order(capsys, folder):
    code, out, _ = _run(capsys, folder(), CASES / "wiring_base.spice")
    rows = out.splitlines()
    assert code == 0
    assert [row.split()[0] for row in rows[1 : 1 + len(ct3.WIRED)]] == list(ct3.WIRED)
    assert rows[2 + len(ct3.WIRED)] == "wiring_total_ff = 13.000"


# ALLOWANCE

@pytest.mark.parametrize(
    "allowance, code",
    [(8.0, 0), (7.99, 1), (7.996, 0)],  # 7.996 prints as 8.00
)
def test_allowance_at_and_just_past(capsys, folder, allowance, code):
    found, _, err = _run(capsys, folder(S=allowance), CASES / "wiring_base.spice")
    assert found == code
    assert ("S has 8.00 fF of wiring" in err) == bool(code)


@pytest.mark.parametrize(
    "allowances, worst",
    [({"S": 10.0, "A": 9.0}, "A 0.889"), ({"S": 9.0, "A": 10.0}, "S 0.889")],
)
def test_worst_net(capsys, folder, allowances, worst):
    code, out, _ = _run(capsys, folder(**allowances), CASES / "wiring_base.spice")
    assert code == 0
    assert f"wiring_worst = {worst}" in out.splitlines()


# SIGN-OFF FIGURE

@pytest.mark.parametrize("figure, agrees", [(13.0012, True), (12.9988, True), (13.0014, False), (12.9986, False)])
def test_report_total_agreement(capsys, tmp_path, folder, figure, agrees):
    report = _report(tmp_path, {"trig.wiring_fF": figure})
    code, out, err = _run(capsys, folder(), CASES / "wiring_base.spice", "--report", report)
    if agrees:
        assert code == 0
        assert f"signoff_wiring_ff = {figure:.3f}" in out.splitlines()
    else:
        assert code == 2
        assert "more than 0.01%" in err
        assert out == ""


def test_report_without_figure_fails(capsys, tmp_path, folder):
    report = _report(tmp_path, {"other.wiring_fF": 13.0})
    code, _, err = _run(capsys, folder(), CASES / "wiring_base.spice", "--report", report)
    assert code == 2
    assert "no figure trig.wiring_fF" in err


def test_missing_report_fails(capsys, tmp_path, folder):
    code, _, err = _run(capsys, folder(), CASES / "wiring_base.spice", "--report", tmp_path / "absent.json")
    assert code == 2
    assert "no such report" in err


# BAD NETLISTS

@pytest.mark.parametrize(
    "case, message",
    [
        ("wiring_garbled_value.spice", r"wiring_garbled_value\.spice:10: Cw5 has '1,0e-15'"),
        ("wiring_garbled_line.spice", r"wiring_garbled_line\.spice:8: a capacitor needs two nodes"),
        ("wiring_unknown_node.spice", r"wiring_unknown_node\.spice:11: node a_410_88# of Cw6 names no net"),
        ("wiring_missing_net.spice", r"no capacitor on wired net G$"),
        ("wiring_empty.spice", r"wiring_empty\.spice: no capacitor$"),
        ("absent.spice", r"absent\.spice: no such netlist"),
    ],
)
def test_bad_netlist_fails(capsys, folder, case, message):
    loaded = design.load(folder() / "design.toml")
    with pytest.raises(wiring.WiringError, match=message):
        wiring.measure(loaded, CASES / case)
    code, out, err = _run(capsys, folder(), CASES / case)
    assert code == 2
    assert out == ""
    assert err.startswith("chrel: ")


# COUPLING

@pytest.mark.parametrize("case, pairs", [
    ("wiring_coupling.spice", {"C-E": 0.5, "F-G": 0.4}),  # either order, plain and suffixed
    ("wiring_base.spice", {"C-E": 0.0, "F-G": 1.0}),  # no capacitor between C and E is a measured zero
])
def test_coupling_sums(folder, case, pairs):
    found = wiring.measure(design.load(folder() / "design.toml"), CASES / case)
    assert {pair.name: pair.extracted for pair in found.pairs} == pytest.approx(pairs)


def test_coupling_loads_both_nets_once(folder):
    found = wiring.measure(design.load(folder() / "design.toml"), CASES / "wiring_coupling.spice")
    measured = {net.name: net.extracted for net in found.nets}
    assert {net: measured[net] for net in ("C", "E", "F", "G")} == pytest.approx(
        {"C": 1.5, "E": 1.5, "F": 1.4, "G": 1.4}
    )
    assert found.total == pytest.approx(15.9)


def test_coupling_table_follows_the_net_table(capsys, folder):
    code, out, _ = _run(capsys, folder(), CASES / "wiring_coupling.spice")
    rows = out.splitlines()
    start = rows.index("wiring_total_ff = 15.900") + 1
    assert code == 0
    assert rows[start].split() == ["pair", "allowance_fF", "extracted_fF", "ratio"]
    assert [row.split() for row in rows[start + 1 :]] == [
        ["C-E", "10.00", "0.50", "0.050"],
        ["F-G", "10.00", "0.40", "0.040"],
        ["coupling_worst", "=", "C-E", "0.050"],
    ]


@pytest.mark.parametrize(
    "coupling, code, message",
    [
        ({"C-E": 0.5}, 0, None),
        ({"C-E": 0.49}, 1, "C-E has 0.50 fF of coupling"),
        ({"C-E": 0.496}, 0, None),  # prints as 0.50
        ({"F-G": 0.4}, 0, None),
        ({"F-G": 0.39}, 1, "F-G has 0.40 fF of coupling"),
    ],
)
def test_coupling_at_and_just_past(capsys, folder, coupling, code, message):
    found, out, err = _run(capsys, folder(coupling), CASES / "wiring_coupling.spice")
    assert found == code
    assert "coupling_worst = " in out
    if message:
        assert err.startswith(f"chrel: {message}")
        assert "over its" in err
    else:
        assert err == ""


def test_zero_coupling_within_zero_allowance(capsys, folder):
    code, out, err = _run(capsys, folder({"C-E": 0.0}), CASES / "wiring_base.spice")
    assert code == 0
    assert ["C-E", "0.00", "0.00", "0.000"] in [row.split() for row in out.splitlines()]
    assert err == ""


@pytest.mark.parametrize(
    "coupling, worst",
    [({"C-E": 1.0, "F-G": 0.5}, "F-G 0.800"), ({"C-E": 0.5, "F-G": 1.0}, "C-E 1.000")],
)
def test_worst_pair(capsys, folder, coupling, worst):
    code, out, _ = _run(capsys, folder(coupling), CASES / "wiring_coupling.spice")
    assert code == 0
    assert out.splitlines()[-1] == f"coupling_worst = {worst}"


@pytest.mark.parametrize(
    "coupling, message",
    [
        ({"C-D": 1.0}, "coupling: C-D is not a coupled pair of ct3"),
        ({"C-OUT": 1.0}, "coupling: C-OUT names OUT, which is not a wired net of ct3"),
        ({"CE": 1.0}, "coupling: 'CE' must name two nets"),
        ({"C-E": "0.5"}, "coupling: C-E must be a number, not '0.5'"),
        ({"C-E": -0.01}, "coupling: C-E must be 0 fF or more"),
        ({"F-G": math.nan}, "coupling: F-G must be a number, not nan"),
        ({"E-C": 1.0}, "coupling: E-C gives the pair C-E a second time"),
    ],
)
def test_bad_coupling_fails(capsys, folder, coupling, message):
    path = folder(coupling) / "design.toml"
    code, out, err = _run(capsys, path.parent, CASES / "wiring_coupling.spice")
    assert code == 2
    assert out == ""
    assert err.startswith(f"chrel: {path}: {message}")


def test_design_without_coupling_fails(capsys, tmp_path):
    data = tomllib.loads((DESIGNS / "trig.toml").read_text())
    del data["coupling"]
    path = _write_design(tmp_path / "trig", data) / "design.toml"
    code, out, err = _run(capsys, path.parent, CASES / "wiring_coupling.spice")
    assert code == 2
    assert out == ""
    assert err == f"chrel: {path}: coupling: missing pair C-E\n"


def test_design_object_without_coupling_fails(folder):
    loaded = dataclasses.replace(design.load(folder() / "design.toml"), coupling={})
    with pytest.raises(wiring.WiringError, match="no coupling allowance for C-E"):
        wiring.measure(loaded, CASES / "wiring_coupling.spice")


def test_netlist_missing_a_coupled_net_fails(capsys, folder):
    code, out, err = _run(capsys, folder(), CASES / "wiring_missing_coupled_net.spice")
    assert code == 2
    assert out == ""
    assert err.startswith("chrel: ") and err.rstrip().endswith("no capacitor on wired net E")
