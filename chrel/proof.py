"""The prediction check: chrel size's delay, current and offset against signoff's figures of the extracted block."""

import json
import math
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from chrel import simulate

SHARE = 0.30  # of the extracted figure
SAMPLE = re.compile(r"^(?P<corner>\w+)_sample_(?P<number>\d+)$")
MISMATCH_CORNER = "tt"


class ProofError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    figure: str
    where: str
    predicted: float
    extracted: float

    @property
    def share(self):
        if self.extracted == 0 or not (math.isfinite(self.predicted) and math.isfinite(self.extracted)):
            return math.inf
        return abs(self.predicted / self.extracted - 1)

    @property
    def verdict(self):
        return "met" if self.share <= SHARE + 1e-12 else "missed"


# INPUTS
def load_prediction(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ProofError(f"{path}: no such prediction; run chrel size first") from None
    except tomllib.TOMLDecodeError as error:
        raise ProofError(f"{path}: not valid TOML: {error}") from None
    try:
        corners = {name: (list(map(float, figures["td_od20_ns"])), float(figures["idd_ua"]), float(figures["offset_mv"]))
                   for name, figures in data["corners"].items()}
        offset = float(data["mismatch"]["offset_mv"])
    except (KeyError, TypeError, ValueError) as error:
        raise ProofError(f"{path}: no delay, supply or offset figure ({error!r})") from None
    return corners, offset


def load_report(folder):
    """The verdict of signoff's report.json in folder; a missing or garbled report fails."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        report["checks"]["spec"]["items"]
    except FileNotFoundError:
        raise ProofError(f"{path}: no such report; run signoff first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ProofError(f"{path}: not a signoff report with a spec check ({error!r})") from None
    return verdict


def run_figure(folder, bench, run, name, count):
    """count values of name that one run of a bench printed, from its run.log."""
    log = Path(folder) / "spec" / bench / run / "run.log"
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise ProofError(f"{log}: no such run log") from None
    try:
        found = simulate.read_figures(text, log, (name,))[name]
    except simulate.SimulationError as error:
        raise ProofError(str(error)) from None
    if len(found) != count:
        raise ProofError(f"{log}: {len(found)} values of {name}, not {count}")
    return found


def sample_offsets(folder):
    """Offsets of the mismatch samples of the ramp bench, in sample order."""
    runs = Path(folder) / "spec" / "ramp"
    names = sorted((path.name for path in runs.glob(f"{MISMATCH_CORNER}_sample_*") if SAMPLE.match(path.name)),
                   key=lambda name: int(SAMPLE.match(name)["number"]))
    if len(names) < 2:
        raise ProofError(f"{runs}: fewer than two mismatch samples")
    return [run_figure(folder, "ramp", name, "offset_mv", 1)[0] for name in names]


# COMPARISON
def compare(prediction, folder):
    corners, offset = prediction
    rows = []
    for corner, (delays, supply, systematic) in corners.items():
        extracted = run_figure(folder, "delay", corner, "td_od20_ns", len(delays))
        rows += [Row("td_od20_ns", f"{corner}, {count} pe", predicted, value)
                 for count, (predicted, value) in enumerate(zip(delays, extracted), 1)]
        rows.append(Row("idd_ua", corner, supply, run_figure(folder, "supply", corner, "idd_ua", 1)[0]))
        rows.append(Row("offset_mv", corner, systematic, run_figure(folder, "ramp", corner, "offset_mv", 1)[0]))
    offsets = sample_offsets(folder)
    measured = abs(statistics.mean(offsets)) + 3 * statistics.stdev(offsets)
    rows.append(Row("offset_mv", f"{MISMATCH_CORNER}, abs(mean) + 3 sigma of {len(offsets)}", offset, measured))
    return rows


def table(rows, verdict):
    lines = [f"signoff verdict: {verdict}", "",
             "| figure | where | predicted | extracted | difference | verdict |", "|---|---|---|---|---|---|"]
    for row in rows:
        difference = "none" if not math.isfinite(row.share) else f"{(row.predicted / row.extracted - 1) * 100:+.0f} %"
        lines.append(f"| {row.figure} | {row.where} | {row.predicted:.4g} | {row.extracted:.4g} | {difference} "
                     f"| {row.verdict} |")
    missed = [row for row in rows if row.verdict != "met"]
    lines += ["", f"{len(rows) - len(missed)} of {len(rows)} figures within {SHARE * 100:g} % of the extraction"]
    lines += [f"missed: {row.figure} at {row.where}" for row in missed]
    return lines


def run(design_folder, signoff_folder):
    prediction = load_prediction(Path(design_folder) / "predicted.toml")
    verdict = load_report(signoff_folder)
    rows = compare(prediction, signoff_folder)
    for line in table(rows, verdict):
        print(line)
    return rows
