import tomllib
from pathlib import Path

import pytest

from chrel import spec

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "trigger.toml"
LIMITS = ROOT / "signoff" / "trig.limits.toml"


@pytest.fixture
def data():
    return tomllib.loads(SPEC.read_text())


def test_spec_equals_locked_limits():
    assert spec.differences(spec.load(SPEC), LIMITS) == []


def test_changed_limit_is_found(data):
    for row in data["spec"]:
        if row["name"] == "supply_current":
            row["max"] = 40.5
    found = spec.differences(spec.parse(data), LIMITS)
    assert found == ["spec supply_current: max 40.5 against 40"]


def test_changed_corner_is_found(data):
    data["corner"][1]["temp"] = 80
    found = spec.differences(spec.parse(data), LIMITS)
    assert len(found) == 1 and found[0].startswith("corner ss")


def test_dropped_row_is_found(data):
    data["spec"] = [row for row in data["spec"] if row["name"] != "kickback"]
    assert spec.differences(spec.parse(data), LIMITS) == ["spec kickback: only in the limits"]


def test_missing_bench_condition_fails(data):
    del data["bench"]["baseline_v"]
    with pytest.raises(spec.SpecError, match="missing baseline_v"):
        spec.parse(data)


def test_garbled_number_fails(data):
    data["bench"]["load_ff"] = "100f"
    with pytest.raises(spec.SpecError, match="load_ff must be a number"):
        spec.parse(data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "trigger.toml"
    path.write_text("name = trigger\n")
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load(path)


def test_unknown_corner_fails():
    with pytest.raises(spec.SpecError, match="unknown corner 'nokit'"):
        spec.load(SPEC).corner("nokit")


def test_threshold_span_order(data):
    data["bench"]["threshold_min_mv"] = 60.0
    with pytest.raises(spec.SpecError, match="threshold_min_mv"):
        spec.parse(data)


def test_corner_given_twice_fails(data):
    data["corner"].append(dict(data["corner"][0]))
    with pytest.raises(spec.SpecError, match="corner tt is given twice"):
        spec.parse(data)
