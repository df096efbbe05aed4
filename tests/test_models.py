import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from chrel import cli, runs, size
from chrel import design as design_file
from chrel import shaper as shaper_file
from chrel import spec as spec_file
from chrel.models import area, check, current, devices, evaluate

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TABLES = ROOT / "build" / "tables"
SPEC = ROOT / "specs" / "trigger.toml"
DESIGNS = ("trig", "trig_wide")


# FIXTURES
@pytest.fixture(scope="module")
def tables():
    return devices.load(TABLES, ["tt", "ss", "ff", "sf", "fs"])


@pytest.fixture(scope="module")
def spec():
    return spec_file.load(SPEC)


@pytest.fixture(scope="module")
def shaper():
    return shaper_file.load(SPEC)


@pytest.fixture(scope="module")
def checked(tables, spec, shaper):
    """Prediction and record of each checked sizing, the worst sample placed where the record's own draw puts it."""
    found = {}
    for name in DESIGNS:
        record = runs.load_record(CASES / "models" / f"{name}.toml")
        design = design_file.load(ROOT / "designs" / f"{name}.toml")
        prediction = evaluate(design, spec, shaper, tables, worst_sample=check.record_worst_sigma(record))
        found[name] = (prediction, record)
    return found


# VERDICTS
@pytest.mark.parametrize(("value", "verdict"), [(6.0, "met"), (6.001, "missed"), (math.nan, "missed"), (math.inf, "missed")])
def test_a_figure_just_past_its_maximum_is_missed(value, verdict):
    assert size.judge(value, None, 6.0) == verdict


@pytest.mark.parametrize(("value", "verdict"), [(3.0, "met"), (2.999, "missed")])
def test_a_figure_just_below_its_minimum_is_missed(value, verdict):
    assert size.judge(value, 3.0, 12.0) == verdict


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_the_greatest_and_least_corner_are_found_in_either_order(order):
    values = dict(zip(("tt", "ss"), order))
    assert size.greatest(values) == ("ss" if order[1] > order[0] else "tt", 2.0)
    assert size.least_of(values) == ("tt" if order[0] < order[1] else "ss", 1.0)


def test_an_unsettled_corner_comes_before_any_figure():
    assert size.greatest({"tt": 3.0, "ss": math.nan})[0] == "ss"
    assert size.least_of({"tt": 3.0, "ff": math.inf})[0] == "ff"


@pytest.mark.parametrize("order", [(30e-6, 40e-6), (40e-6, 30e-6)])
def test_the_worst_supply_state_is_found_in_either_order(order):
    states = dict(zip(("baseline_low", "rising_low"), order))
    name, value = current.worst(states)
    assert value == 40e-6
    assert name == ("rising_low" if order[1] > order[0] else "baseline_low")


def test_a_supply_state_the_model_could_not_settle_is_the_worst():
    assert current.worst({"baseline_low": 30e-6, "rising_low": math.nan})[0] == "rising_low"


# MODEL CHECK LIMITS
@pytest.mark.parametrize(("predicted", "verdict"), [(6.5, "met"), (6.51, "missed"), (3.5, "met"), (3.49, "missed")])
def test_a_delay_just_past_thirty_percent_of_the_record_is_missed(predicted, verdict):
    assert check.judge("td_od20_ns", predicted, 5.0)[1] == verdict


@pytest.mark.parametrize(("predicted", "verdict"), [(3.0, "met"), (3.01, "missed"), (-1.01, "missed")])
def test_a_trip_point_just_past_two_millivolts_is_missed(predicted, verdict):
    assert check.judge("trip_up_mv", predicted, 1.0)[1] == verdict


def test_swapped_trip_points_are_missed():
    assert check.judge("trip_up_mv", -5.0, 0.6)[1] == "missed"
    assert check.judge("trip_down_mv", 0.6, -5.0)[1] == "missed"


def test_a_figure_without_a_limit_fails():
    with pytest.raises(check.CheckError, match="no limit"):
        check.judge("kick_mv", 1.0, 1.0)


def test_a_record_without_a_spread_of_trips_fails():
    with pytest.raises(check.CheckError, match="missing or not finite"):
        check.record_worst_sigma({"mismatch": {"ramp": {"trip_up_mv": [1.0]}}})
    with pytest.raises(check.CheckError, match="do not spread"):
        check.record_worst_sigma({"mismatch": {"ramp": {"trip_up_mv": [1.0, 1.0, 1.0]}}})


@pytest.mark.parametrize("order", [(1.0, 5.0), (5.0, 1.0)])
def test_the_record_s_worst_sigma_takes_the_highest_trip_in_either_order(order):
    trips = [0.0, 0.0, *order]
    expected = (5.0 - np.mean(trips)) / np.std(trips, ddof=1)
    assert check.record_worst_sigma({"mismatch": {"ramp": {"trip_up_mv": trips}}}) == pytest.approx(expected)


# INPUTS
def test_missing_tables_fail_naming_the_file(tmp_path):
    with pytest.raises(devices.ModelError, match=r"tt\.npz: no such table"):
        devices.load(tmp_path, ["tt"])


def test_garbled_tables_fail_naming_the_file(tmp_path):
    (tmp_path / "tt.npz").write_bytes(b"not a table")
    with pytest.raises(devices.ModelError, match=r"tt\.npz: not a readable table"):
        devices.load(tmp_path, ["tt"])


def test_a_table_of_another_corner_fails(tmp_path):
    (tmp_path / "ss.npz").write_bytes((TABLES / "tt.npz").read_bytes())
    with pytest.raises(devices.ModelError, match="holds corner 'tt', not ss"):
        devices.load(tmp_path, ["ss"])


def test_a_missing_pelgrom_fit_fails(tmp_path):
    (tmp_path / "tt.npz").write_bytes((TABLES / "tt.npz").read_bytes())
    with pytest.raises(devices.ModelError, match="pelgrom.toml"):
        devices.load(tmp_path, ["tt"])


def test_a_size_outside_the_tables_fails(tables, spec, shaper):
    design = design_file.load(CASES / "design_long_pair.toml")
    with pytest.raises(devices.ModelError, match=r"tt\.npz.*l = 10 .*outside the table"):
        evaluate(design, spec, shaper, tables, names=["tt"])


def test_a_current_outside_the_tables_fails(tables):
    curve = tables.corner("tt").curve("nfet_01v8_lvt", 1.0, 1.0, 1, 0.6)
    with pytest.raises(devices.ModelError, match="lies outside the table"):
        curve.vgs_for(1.0)


@pytest.mark.parametrize(
    ("arguments", "text"),
    [
        (["--design", str(CASES / "design_garbled.toml")], "design_garbled.toml: not valid TOML"),
        (["--design", str(CASES / "nothere.toml")], "nothere.toml"),
        (["--design", str(ROOT / "designs" / "trig.toml"), "--tables", "TMP"], "tt.npz: no such table"),
        ([], "the search over sizings is not built yet"),
    ],
)
def test_chrel_size_fails_with_a_clear_error(arguments, text, tmp_path, capsys):
    arguments = [str(tmp_path) if value == "TMP" else value for value in arguments]
    assert cli.main(["size", str(SPEC), "--topology", "ct3", "--out", str(tmp_path), *arguments]) == 2
    assert text in capsys.readouterr().err


def test_chrel_size_fails_on_a_garbled_specification(tmp_path, capsys):
    garbled = tmp_path / "spec.toml"
    garbled.write_text(SPEC.read_text().replace('name = "trigger"', 'name = "trigger'))
    arguments = ["size", str(garbled), "--topology", "ct3", "--design", str(ROOT / "designs" / "trig.toml")]
    assert cli.main(arguments + ["--out", str(tmp_path)]) == 2
    assert "spec.toml" in capsys.readouterr().err


# PREDICTED TABLE
def test_chrel_size_prints_every_corner_and_writes_the_predicted_table(tmp_path, capsys):
    arguments = ["size", str(SPEC), "--topology", "ct3", "--design", str(ROOT / "designs" / "trig.toml")]
    assert cli.main(arguments + ["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        assert f"| {corner} |" in printed
    written = tomllib.loads((tmp_path / "trig" / "predicted.toml").read_text())
    assert set(written["corners"]) == {"tt", "ss", "ff", "sf", "fs"}
    assert len(written["corners"]["tt"]["td_od20_ns"]) == 2
    assert set(written["rows"]) >= set(size.PREDICTED) | {size.MISMATCH_ROW, size.WINDOW_ROW}
    assert written["area_um2"] == pytest.approx(area.area_um2(design_file.load(ROOT / "designs" / "trig.toml")))


# AREA
@pytest.mark.parametrize("name", DESIGNS)
def test_the_area_model_equals_the_drawn_bounding_box(name, tmp_path):
    import klayout.db as db

    from chrel.layout import floorplan, tech

    design = design_file.load(ROOT / "designs" / f"{name}.toml")
    predicted = area.area_um2(design)
    gds, _ = floorplan.write(design, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().bbox()
    assert predicted == pytest.approx(box.width() * box.height() * tech.DBU * tech.DBU, rel=1e-12, abs=0)


# MODEL CHECKS AGAINST THE RECORDS
# Rows that the model misses on the records; each stays listed here until the model meets it.
MISSES = {
    ("trig", "idd_sweep_ua", "ff, VTH low"): "the model counts the second inverter's peak crowbar, which the sweep at ff never reaches",
    ("trig", "idd_sweep_ua", "ff, VTH high"): "the model counts the second inverter's peak crowbar, which the sweep at ff never reaches",
    ("trig", "idd_ua", "ff"): "the model counts the second inverter's peak crowbar, which the sweep at ff never reaches",
    ("trig_wide", "idd_sweep_ua", "ff, VTH low"): "the model counts the second inverter's peak crowbar, which the sweep at ff never reaches",
    ("trig_wide", "idd_sweep_ua", "ff, VTH high"): "the model counts the second inverter's peak crowbar, which the sweep at ff never reaches",
    ("trig_wide", "idd_ua", "ff"): "the model counts the second inverter's peak crowbar, which the sweep at ff never reaches",
    ("trig_wide", "trip_down_mv", "fs"): "falling trip 2.1 mV below the ramp's at fs",
    ("trig_wide", "hyst_mv", "fs"): "hysteresis 32 % above the ramp's at fs",
}


def _cases():
    # the rows of both records, named before the model runs, so that each is a test of its own
    cases = []
    for name in DESIGNS:
        record = runs.load_record(CASES / "models" / f"{name}.toml")
        for corner in record["delay"]:
            cases += [(name, "td_od20_ns", f"{corner}, {count} pe") for count in (1, 2)]
            cases += [(name, figure, corner) for figure in ("trip_up_mv", "trip_down_mv", "hyst_mv")]
            for figure in ("idd_baseline_ua", "idd_under_ua", "idd_sweep_ua"):
                cases += [(name, figure, f"{corner}, VTH {end}") for end in ("low", "high")]
            cases += [(name, "idd_high_ua", corner), (name, "idd_ua", corner)]
        cases += [(name, figure, corner) for corner in record["window"] for figure in ("window_low_v", "window_high_v")]
        cases += [(name, "offset_sigma_mv", "tt, 40 samples"), (name, "offset_mv", "tt, abs(mean) + 3 sigma")]
        cases.append((name, "td_od20_worst_ns", "tt"))
    return [
        pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=MISSES[case])) if case in MISSES else case
        for case in cases
    ]


@pytest.mark.parametrize(("name", "figure", "where"), _cases())
def test_the_model_meets_its_transistor_level_record(checked, name, figure, where):
    prediction, record = checked[name]
    rows = [row for row in check.compare(prediction, record) if row.figure == figure and row.where.startswith(where)]
    assert len(rows) == 1
    assert rows[0].verdict == "met", rows[0]


def test_a_record_of_another_sizing_fails(tmp_path, capsys):
    arguments = ["size", str(SPEC), "--topology", "ct3", "--design", str(ROOT / "designs" / "trig.toml"), "--out",
                 str(tmp_path), "--against", str(CASES / "models" / "trig_wide.toml")]
    assert cli.main(arguments) == 2
    assert "holds the record of trig_wide, not trig" in capsys.readouterr().err


def test_a_specification_without_the_mismatch_corner_fails(tmp_path, capsys):
    renamed = tmp_path / "spec.toml"
    renamed.write_text(SPEC.read_text().replace('name = "tt"', 'name = "typical"', 1))
    arguments = ["size", str(renamed), "--topology", "ct3", "--design", str(ROOT / "designs" / "trig.toml"), "--out",
                 str(tmp_path)]
    assert cli.main(arguments) == 2
    assert "no corner tt" in capsys.readouterr().err
