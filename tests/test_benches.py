import re
from pathlib import Path

import pytest

from chrel import benches, cli
from chrel import shaper as shaper_file
from chrel import spec as spec_file

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "trigger.toml"
CASES = Path(__file__).resolve().parent / "cases"
PARAM = re.compile(r"^\.param (\w+)=(\S+)$")


def spec_copy(tmp_path, *edits):
    text = SPEC.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "trigger.toml"
    path.write_text(text)
    return path


def head_of(text):
    """Lines of the bench conditions block that the build writes under the title."""
    lines = text.splitlines()
    start = lines.index("* BENCH CONDITIONS") + 1
    return lines[start:lines.index("", start)]


def parameters_of(text):
    found = {}
    for line in head_of(text):
        match = PARAM.match(line)
        assert match, line
        assert match[1] not in found, line
        found[match[1]] = float(match[2])
    return found


@pytest.fixture
def project():
    return spec_file.load(SPEC), shaper_file.checked(SPEC)


# BUILD
def test_every_bench_is_written_title_first(tmp_path):
    written = benches.build(tmp_path, SPEC)
    assert [path.name for path in written] == [f"{name}.spice" for name in benches.BENCHES]
    assert sorted(path.name for path in (tmp_path / "benches").iterdir()) == sorted(path.name for path in written)
    for path in written:
        template = (benches.TEMPLATES / path.name).read_text()
        assert path.read_text().splitlines()[0] == template.splitlines()[0], path.name


def test_shaper_is_placed_in_each_deck_that_uses_it(tmp_path, project):
    subcircuit = project[1].subcircuit()
    users = []
    for path in benches.build(tmp_path, SPEC):
        template = (benches.TEMPLATES / path.name).read_text()
        text = path.read_text()
        if "Xshaper sipm vin base shaper" in template:
            users.append(path.stem)
            assert text.count(".subckt shaper sipm out base") == 1, path.name
            assert subcircuit in text, path.name
            assert 0 < text.index(subcircuit) < text.index("Xshaper sipm vin base shaper"), path.name
        else:
            assert ".subckt shaper" not in text, path.name
        if "Bsipm" in template:
            assert path.stem in users, path.name
    assert {"delay", "delay_small", "kickback"} <= set(users)


def test_deck_body_is_the_template_after_the_head(tmp_path):
    for path in benches.build(tmp_path, SPEC):
        body = (benches.TEMPLATES / path.name).read_text().partition("\n")[2]
        assert path.read_text().endswith("\n" + body), path.name


@pytest.mark.parametrize(
    "edits, message",
    [
        ((("cf_ff = 200.0", "cf_ff = 210.0"),), "Rf Cf"),
        ((("peak_gain = 25.0", "peak_gain = 24.0"),), "peak gain"),
        ((("rs_ohm = 1500.0\n", ""),), "missing rs_ohm"),
    ],
)
def test_failing_shaper_writes_no_deck(tmp_path, edits, message):
    path = spec_copy(tmp_path, *edits)
    with pytest.raises(shaper_file.ShaperError, match=message):
        benches.build(tmp_path / "out", path)
    assert not (tmp_path / "out").exists()


def test_command_stops_on_a_failing_shaper(tmp_path, capsys):
    path = spec_copy(tmp_path, ("cf_ff = 200.0", "cf_ff = 210.0"))
    assert cli.main(["benches", str(tmp_path / "out"), "--spec", str(path)]) == 2
    assert "Rf Cf is 15.75 ns" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_command_writes_every_bench(tmp_path, capsys):
    assert cli.main(["benches", str(tmp_path / "out"), "--spec", str(SPEC)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == len(benches.BENCHES)
    assert all((tmp_path / "out" / "benches" / f"{name}.spice").is_file() for name in benches.BENCHES)


# TEMPLATES
def test_missing_template_fails(tmp_path, project):
    with pytest.raises(benches.BenchError, match="no such bench template"):
        benches.deck("nothere", *project)
    with pytest.raises(benches.BenchError, match="nothere.spice: no such bench template"):
        benches.build(tmp_path, SPEC, names=("nothere",))
    assert not (tmp_path / "benches" / "nothere.spice").exists()


@pytest.mark.parametrize("name", ["bench_with_lib", "bench_with_temp", "bench_with_seed"])
def test_template_with_run_settings_fails(tmp_path, project, name):
    with pytest.raises(benches.BenchError, match="come from the sign-off tool"):
        benches.deck(name, *project, templates=CASES)
    with pytest.raises(benches.BenchError, match=name):
        benches.build(tmp_path, SPEC, names=("bench_plain", name), templates=CASES)
    assert not (tmp_path / "benches").exists()


def test_template_without_title_fails(project):
    with pytest.raises(benches.BenchError, match="first line must be the deck's title"):
        benches.deck("bench_without_title", *project, templates=CASES)


def test_plain_template_passes_without_shaper(project):
    text = benches.deck("bench_plain", *project, templates=CASES)
    assert text.startswith("trig plain:")
    assert ".subckt shaper" not in text
    assert text.endswith("Xdut vdd 0 vin vth ibias out trig\n.op\n.end\n")


# PARAMETERS
def test_parameters_hold_the_project_spec(tmp_path, project):
    shaper = project[1]
    found = parameters_of(benches.build(tmp_path, SPEC)[0].read_text())
    assert found["vbase"] == pytest.approx(0.35)
    assert found["pe"] == pytest.approx(0.040)
    assert found["vth_ramp"] == pytest.approx(0.35 + 0.040)
    assert found["vth_low"] == pytest.approx(0.35 + 0.020)
    assert found["vth_high"] == pytest.approx(0.35 + 0.060)
    assert found["rate"] == pytest.approx(500.0)
    assert found["span"] == pytest.approx(0.100)
    assert found["iref"] == pytest.approx(2e-6)
    assert found["rth"] == pytest.approx(10e3)
    assert found["cload"] == pytest.approx(100e-15)
    assert (found["trise"], found["tfall"]) == pytest.approx((1e-9, 50e-9))
    assert found["amp"] == pytest.approx(shaper.amplitude(0.040), rel=1e-8)


def test_parameters_follow_an_edited_spec(tmp_path):
    path = spec_copy(
        tmp_path,
        ("baseline_v = 0.35", "baseline_v = 0.40"),
        ("ramp_threshold_mv = 40.0", "ramp_threshold_mv = 30.0"),
        ("ramp_mv_per_us = 0.5", "ramp_mv_per_us = 0.25"),
        ("pe_mv = 40.0", "pe_mv = 30.0"),
        ("sipm_fall_ns = 50.0", "sipm_fall_ns = 40.0"),
    )
    shaper = shaper_file.checked(path)
    for deck in benches.build(tmp_path / "out", path):
        found = parameters_of(deck.read_text())
        assert found["vbase"] == pytest.approx(0.40), deck.name
        assert found["vth_ramp"] == pytest.approx(0.43), deck.name
        assert found["rate"] == pytest.approx(250.0), deck.name
        assert found["tfall"] == pytest.approx(40e-9), deck.name
        assert found["amp"] == pytest.approx(shaper.amplitude(0.030), rel=1e-8), deck.name


def test_template_never_sets_a_bench_condition(tmp_path, project):
    expected = sorted(benches.parameters(*project))
    for deck in benches.build(tmp_path, SPEC):
        text = deck.read_text()
        assert sorted(parameters_of(text)) == expected, deck.name
        body = (benches.TEMPLATES / deck.name).read_text()
        assigned = {name for line in body.splitlines() if line.lower().startswith(".param")
                    for name in re.findall(r"(\w+)\s*=", line)}
        assert not assigned & set(expected), deck.name
