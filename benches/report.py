#!/usr/bin/env python3
import argparse
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chrel import simulate  # noqa: E402

# FIGURES, IN THE ORDER OF THE BENCH NOTES
# Each figure comes with words for the values that a run log prints, in printed order, and their count.
FIGURES = {
    "delay": [("td_od20_ns", "1 pe / 2 pe", 2)],
    "delay_small": [
        ("td_od5_ns", "", 1), ("td_od10_ns", "", 1), ("td_od30_ns", "", 1), ("td_4pe_od20_ns", "", 1),
        ("td_4pe_od50_ns", "", 1),
    ],
    "kickback": [("kick_mv", "", 1)],
    "ramp": [("trip_up_mv", "", 1), ("trip_down_mv", "", 1), ("offset_mv", "", 1), ("hyst_mv", "", 1)],
    "supply": [
        ("idd_baseline_ua", "VIN on the baseline, VTH 20 / 60 mV", 2),
        ("idd_under_ua", "VIN at the 2 pe undershoot, VTH 20 / 60 mV", 2),
        ("idd_low_ua", "", 1),
        ("idd_high_ua", "", 1),
    ],
    "line": [("line_flips", "VIN below / above VTH", 2)],
    "range": [("range_flips", "up / down, VTH 20 mV, then 60 mV", 4)],
}
COUNTS = ("line_flips", "range_flips")

ITEM = re.compile(
    r"^(?P<worst>\S+)(?: (?P<unit>\S+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+?)"
    r"(?:; (?P<count>\d+) values? from \S+ to \S+(?:, (?P<outside>\d+) outside)?)?$"
)
STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<status>[^:]+): (?P<text>.*)$")
SAMPLE = re.compile(r"^(?P<corner>\w+)_sample_(?P<number>\d+)$")


class ReportError(Exception):
    pass


# INPUTS
def load_config(path):
    """Rows, benches and corners of a sign-off configuration and the files it includes."""
    path = Path(path)
    rows, benches, corners = [], {}, []
    for data in parts(path, path.resolve().parent.parent):
        rows += data.get("spec", [])
        benches.update({bench["name"]: bench.get("may_fail", []) for bench in data.get("bench", [])})
        corners += [corner["name"] for corner in data.get("corner", [])]
    for what, found in (("[[spec]] row", rows), ("[[bench]]", benches), ("[[corner]]", corners)):
        if not found:
            raise ReportError(f"{path}: no {what}")
    return rows, benches, corners


def parts(path, root):
    # included paths are relative to the project's root, which holds the configuration's folder
    data = read_toml(path)
    include = data.get("include", [])
    found = []
    for name in [include] if isinstance(include, str) else include:
        found += parts(root / name, root)
    return found + [data]


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def load_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no such report") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}") from None
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
        figures = dict(report["figures"])
        verdict = report["verdict"]
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: no spec check, items, figures or verdict ({error!r})") from None
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: figure {name} is not a finite number: {value!r}")
    return {"items": items, "notes": notes, "figures": figures, "verdict": verdict}


def run_figures(log, may_fail):
    """The bench figures that a run log prints, a figure the bench may fail given as None when missing."""
    bench = log.parent.parent.name
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise ReportError(f"{log}: no such run log") from None
    try:
        found = simulate.read_figures(text, log)
    except simulate.SimulationError as error:
        raise ReportError(str(error)) from None
    figures = {}
    for name, _, count in FIGURES[bench]:
        if name not in found and name in may_fail:
            figures[name] = None
        elif name not in found:
            raise ReportError(f"{log}: no figure {name}, which the bench may not fail")
        elif len(found[name]) != count:
            raise ReportError(f"{log}: {len(found[name])} values of {name}, not {count}")
        else:
            figures[name] = found[name]
    return figures


# TABLES
def number(value, name=""):
    if value is None:
        return "no value"
    return f"{value:g}" if name in COUNTS else f"{value:.2f}"


def limit(row):
    bounds = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    text = ", ".join(bound for bound in bounds if bound)
    return f"{text} {row['unit']}" if row.get("unit") else text


def row_line(row, report):
    name = row["name"]
    figure = row["figure"].rpartition(".")[2]
    stretch = row.get("stretch", False)
    item = report["items"].get(name)
    note = next((match for match in map(STRETCH.match, report["notes"]) if match and match["name"] == name), None)
    if item is not None and not stretch:
        if item["status"] not in ("pass", "fail"):
            raise ReportError(f"row {name}: unread status {item['status']!r}")
        status = "met" if item["status"] == "pass" else "missed, pending" if item.get("pending") else "missed"
        text = item["text"]
    elif note is not None and stretch:
        status = f"{note['status']} (stretch)"
        text = note["text"]
    elif stretch and f"spec.{name}" in report["figures"]:
        return [name, limit(row), number(report["figures"][f"spec.{name}"], figure), "", "",
                "stretch, no note in the report"]
    else:
        raise ReportError(f"no {'note' if stretch else 'item'} for row {name} in the report")

    match = ITEM.match(text)
    if not match:
        if status.startswith("not measured"):
            return [name, limit(row), "", "", "", status]
        raise ReportError(f"row {name}: unread text {text!r}")
    worst = report["figures"].get(f"spec.{name}")
    if worst is None:
        raise ReportError(f"row {name}: no figure in the report")
    values = (match["count"] or "") + (f", {match['outside']} outside" if match["outside"] else "")
    return [name, limit(row), number(worst, figure), match["where"], values, status]


def corner_lines(build, benches, corners):
    lines = []
    for bench, figures in FIGURES.items():
        if bench not in benches:
            continue
        read = {corner: run_figures(build / "spec" / bench / corner / "run.log", benches[bench]) for corner in corners}
        for name, words, _ in figures:
            cells = [" / ".join(number(value, name) for value in read[corner][name]) if read[corner][name]
                     else number(None) for corner in corners]
            lines.append([bench, f"{name}, {words}" if words else name, *cells])
    return lines


def sample_lines(build, rows, benches):
    lines = []
    for bench in dict.fromkeys(row["figure"].split(".")[0] for row in rows if row.get("samples")):
        folder = build / "spec" / bench
        logs = sorted((path for path in folder.glob("*/run.log") if SAMPLE.match(path.parent.name)),
                      key=lambda path: int(SAMPLE.match(path.parent.name)["number"]))
        if not logs:
            raise ReportError(f"{folder}: no sample runs")
        read = [run_figures(log, benches[bench]) for log in logs]
        for name, _, _ in FIGURES[bench]:
            values = [value for figures in read for value in (figures[name] or [])]
            missing = sum(figures[name] is None for figures in read)
            if len(values) < 2:
                raise ReportError(f"{folder}: fewer than two values of {name}")
            mean, sigma = statistics.mean(values), statistics.stdev(values)
            lines.append([f"{name}, {len(logs)} samples", str(len(values)), str(missing), *map(number, (
                mean, sigma, min(values), max(values), mean - 3 * sigma, mean + 3 * sigma))])
    return lines


def time_lines(build, benches):
    """Per bench, the runs with the median and sum of their times, from the run folders' file times."""
    lines = []
    for bench in benches:
        folder = build / "spec" / bench
        seconds = []
        for command in sorted(folder.glob("*/run.log.cmd")):
            log = command.with_name("run.log")
            if not log.is_file():
                raise ReportError(f"{command.parent}: no run log")
            seconds.append(log.stat().st_mtime - command.stat().st_mtime)
        if not seconds:
            raise ReportError(f"{folder}: no runs")
        lines.append([bench, str(len(seconds)), f"{statistics.median(seconds):.1f} s", f"{sum(seconds) / 60:.1f} min"])
    return lines


def table(head, lines):
    text = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return "\n".join(text + ["| " + " | ".join(line) + " |" for line in lines])


def render(config, build):
    build = Path(build)
    rows, benches, corners = load_config(config)
    report = load_report(build / "report.json")
    unknown = [bench for bench in benches if bench not in FIGURES]
    if unknown:
        raise ReportError(f"{config}: no figure list for bench {unknown[0]}")
    sections = [
        f"Verdict {report['verdict']}, from {build / 'report.json'}.",
        "## Rows",
        table(["row", "limit", "worst", "where", "values", "status"], [row_line(row, report) for row in rows]),
        "## Figures at the corners",
        table(["bench", "figure", *corners], corner_lines(build, benches, corners)),
        "## Mismatch samples",
        table(["figure", "values", "no value", "mean", "sigma", "least", "greatest", "mean - 3 sigma",
               "mean + 3 sigma"], sample_lines(build, rows, benches)),
        "## Run times",
        table(["bench", "runs", "median per run", "sum"], time_lines(build, benches)),
    ]
    return "\n\n".join(sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the bench notes' tables from a sign-off run.")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "trig.toml"))
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff" / "trig"))
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(render(args.config, args.build))
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
