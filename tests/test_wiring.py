import json
import tomllib
from pathlib import Path

import pytest

from chrel import cli, design, wiring
from chrel.topologies import ct3

CASES = Path(__file__).parent / "cases"
DESIGNS = Path(__file__).parents[1] / "designs"


def _value(value):
    return json.dumps(value)


def _write_design(folder, data):
    lines = [f"{key} = {_value(data[key])}" for key in ("name", "topology")]
    for table in ("bias", "wiring"):
        lines.append(f"[{table}]")
        lines += [f"{key} = {_value(value)}" for key, value in data[table].items()]
    for name, device in data["device"].items():
        lines.append(f"[device.{name}]")
        lines += [f"{key} = {_value(value)}" for key, value in device.items()]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "design.toml").write_text("\n".join(lines) + "\n")
    return folder


@pytest.fixture
def folder(tmp_path):
    def make(**allowances):
        data = tomllib.loads((DESIGNS / "trig.toml").read_text())
        data["wiring"] = {net: 10.0 for net in ct3.WIRED} | allowances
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
    assert rows[-1] == "wiring_total_ff = 13.000"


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
