import importlib.util
import json
import os
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "report"
CONFIG = CASE / "signoff" / "report.toml"

loader = importlib.util.spec_from_file_location("bench_report", ROOT / "benches" / "report.py")
report = importlib.util.module_from_spec(loader)
loader.loader.exec_module(report)

# seconds of each run, from the start of its command file to the last line of its log
SECONDS = {
    "delay/tt": 20.0, "delay/ss": 23.0, "delay/tt_sample_1": 18.0, "delay/tt_sample_2": 30.0,
    "delay_small/tt": 70.0, "delay_small/ss": 80.0, "supply/tt": 1.0, "supply/ss": 1.4,
}


@pytest.fixture
def build(tmp_path):
    """The case as a sign-off build folder: report.json and spec/BENCH/RUN/run.log with its command file."""
    folder = tmp_path / "build"
    folder.mkdir()
    shutil.copy(CASE / "report.json", folder / "report.json")
    for text in (CASE / "spec").glob("*/*.txt"):
        run = folder / "spec" / text.parent.name / text.stem
        run.mkdir(parents=True)
        shutil.copy(text, run / "run.log")
        (run / "run.log.cmd").write_text("ngspice -b run.sp\n")
        start = 1.8e9
        os.utime(run / "run.log.cmd", (start, start))
        os.utime(run / "run.log", (start, start + SECONDS[f"{text.parent.name}/{text.stem}"]))
    return folder


def lines(build, config=CONFIG):
    return report.render(config, build).splitlines()


def edit_report(build, change):
    data = json.loads((build / "report.json").read_text())
    change(data)
    (build / "report.json").write_text(json.dumps(data))


# TABLES
def test_rows_in_the_configuration_order(build):
    text = lines(build)
    start = text.index("| row | limit | worst | where | values | status |")
    assert text[start + 2:start + 7] == [
        "| delay_od20 | at most 6 ns | 7.46 | ss | 4, 3 outside | missed, pending |",
        "| supply_current | at most 40 uA | 39.32 | ss | 2 | met |",
        "| delay_od5 | at most 15 ns |  |  |  | not measured (stretch) |",
        "| delay_od10 | at most 8 ns | 8.80 | ss | 2, 1 outside | missed (stretch) |",
        "| delay_od20_mismatch | at most 6 ns | 7.50 | tt sample 1 | 4, 2 outside | missed |",
    ]
    assert text[0] == f"Verdict FAIL, from {build / 'report.json'}."


def test_figures_at_the_corners(build):
    text = lines(build)
    assert "| bench | figure | tt | ss |" in text
    assert "| delay | td_od20_ns, 1 pe / 2 pe | 5.91 / 6.64 | 7.38 / 7.46 |" in text
    # the bench may fail td_od5_ns, so a run without it shows no value
    assert "| delay_small | td_od5_ns | 10.95 | no value |" in text
    assert "| delay_small | td_4pe_od20_ns | 13.21 | 15.49 |" in text
    under = "| supply | idd_under_ua, VIN at the 2 pe undershoot, VTH 20 / 60 mV | 27.42 / 22.65 | 32.12 / 24.77 |"
    assert under in text
    assert "| supply | idd_high_ua | 36.26 | 39.32 |" in text
    assert not [line for line in text if line.startswith(("| kickback", "| ramp", "| line", "| range"))]


# Sample 1 holds the greatest delay and sample 2 the least, and then the other way round.
@pytest.mark.parametrize("swap", [False, True])
def test_mismatch_samples_in_both_orders(build, swap):
    if swap:
        first, second = build / "spec" / "delay" / "tt_sample_1", build / "spec" / "delay" / "tt_sample_2"
        first.rename(build / "spare")
        second.rename(first)
        (build / "spare").rename(second)
    # 5.0, 7.5, 6.6 and 4.5 ns: mean 5.9, sigma 1.3928 over n - 1
    assert "| td_od20_ns, 2 samples | 4 | 0 | 5.90 | 1.39 | 4.50 | 7.50 | 1.72 | 10.08 |" in lines(build)


def test_run_times(build):
    text = lines(build)
    assert "| delay | 4 | 21.5 s | 1.5 min |" in text
    assert "| delay_small | 2 | 75.0 s | 2.5 min |" in text
    assert "| supply | 2 | 1.2 s | 0.0 min |" in text


def test_main_prints_the_tables(build, capsys):
    assert report.main(["--config", str(CONFIG), "--build", str(build)]) == 0
    assert "## Mismatch samples" in capsys.readouterr().out


# MISSING OR GARBLED INPUT
def test_missing_report_fails(build, capsys):
    (build / "report.json").unlink()
    assert report.main(["--config", str(CONFIG), "--build", str(build)]) == 1
    assert "no such report" in capsys.readouterr().err


def test_garbled_report_fails(build):
    text = (build / "report.json").read_text()
    (build / "report.json").write_text(text[:len(text) // 2])
    with pytest.raises(report.ReportError, match="not JSON"):
        lines(build)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda data: data.pop("checks"), "no spec check"),
        (lambda data: data["checks"]["spec"].pop("items"), "no spec check"),
        (lambda data: data.pop("figures"), "no spec check"),
        (lambda data: data["checks"]["spec"]["items"].pop(1), "no item for row supply_current"),
        (lambda data: (data["checks"]["spec"]["notes"].pop(1), data["figures"].pop("spec.delay_od10")),
         "no note for row delay_od10"),
        (lambda data: data["figures"].pop("spec.delay_od20"), "row delay_od20: no figure"),
        (lambda data: data["figures"].update({"spec.delay_od20": "7.46"}), "not a finite number"),
        (lambda data: data["figures"].update({"spec.delay_od20": float("nan")}), "not a finite number"),
        (lambda data: data["checks"]["spec"]["items"][0].update({"text": "7.46 ns at ss"}), "unread text"),
        (lambda data: data["checks"]["spec"]["items"][0].update({"status": "skipped"}), "unread status"),
    ],
)
def test_report_without_a_section_fails(build, change, message):
    edit_report(build, change)
    with pytest.raises(report.ReportError, match=message):
        lines(build)


def test_missing_run_log_fails(build):
    (build / "spec" / "supply" / "ss" / "run.log").unlink()
    with pytest.raises(report.ReportError, match="no such run log"):
        lines(build)


def test_stretch_row_without_a_note_says_so(build):
    edit_report(build, lambda data: data["checks"]["spec"]["notes"].pop(1))
    assert "| delay_od10 | at most 8 ns | 8.80 |  |  | stretch, no note in the report |" in lines(build)


@pytest.mark.parametrize(
    "removed, message",
    [
        (["td_od20_ns = 7.38"], "1 values of td_od20_ns, not 2"),
        (["td_od20_ns = 7.38", "td_od20_ns = 7.46"], "no figure td_od20_ns, which the bench may not fail"),
    ],
)
def test_missing_figure_the_bench_may_not_fail_fails(build, removed, message):
    log = build / "spec" / "delay" / "ss" / "run.log"
    text = log.read_text()
    for line in removed:
        assert line in text
        text = text.replace(line + "\n", "")
    log.write_text(text)
    with pytest.raises(report.ReportError, match=message):
        lines(build)


def test_garbled_figure_fails(build):
    log = build / "spec" / "supply" / "tt" / "run.log"
    log.write_text(log.read_text().replace("idd_high_ua = 36.2602", "idd_high_ua = 36.2x02"))
    with pytest.raises(report.ReportError, match="idd_high_ua is not a number"):
        lines(build)


def test_missing_sample_runs_fail(build):
    for run in ("tt_sample_1", "tt_sample_2"):
        shutil.rmtree(build / "spec" / "delay" / run)
    with pytest.raises(report.ReportError, match="no sample runs"):
        lines(build)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('include = "signoff/report.limits.toml"', 'include = "signoff/nothere.toml"', "no such file"),
        ("[[bench]]\nname = \"delay\"", "[[bench]\nname = \"delay\"", "report.toml"),
    ],
)
def test_missing_or_garbled_configuration_fails(build, tmp_path, old, new, message):
    config = tmp_path / "project" / "signoff"
    shutil.copytree(CASE / "signoff", config)
    path = config / "report.toml"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(report.ReportError, match=message):
        lines(build, path)


def test_configuration_with_an_unknown_bench_fails(build, tmp_path):
    config = tmp_path / "project" / "signoff"
    shutil.copytree(CASE / "signoff", config)
    path = config / "report.toml"
    path.write_text(path.read_text() + '\n[[bench]]\nname = "nothere"\ndeck = "out/trig/benches/nothere.spice"\n')
    with pytest.raises(report.ReportError, match="no figure list for bench nothere"):
        lines(build, path)


def test_configuration_without_corners_fails(build, tmp_path):
    config = tmp_path / "project" / "signoff"
    shutil.copytree(CASE / "signoff", config)
    limits = config / "report.limits.toml"
    limits.write_text(re.sub(r"\[\[corner\]\]\n(.+\n)*\n", "", limits.read_text()))
    assert "process" not in limits.read_text()
    with pytest.raises(report.ReportError, match=r"no \[\[corner\]\]"):
        lines(build, config / "report.toml")
