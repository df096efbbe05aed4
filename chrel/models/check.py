"""Model checks: the predicted figures of a sizing against a transistor-level record of the same sizing."""

import math
from dataclasses import dataclass

import numpy as np

# LIMITS
# Relative limits catch a factor of 2 in either direction; the trip points are held in mV, so that a swapped rising
# and falling edge (about 5 mV apart) fails.
RELATIVE = {"td_od20_ns": 0.30, "hyst_mv": 0.30, "idd_ua": 0.15, "offset_sigma_mv": 0.25, "offset_mv": 0.30,
            "td_od20_worst_ns": 0.30}
ABSOLUTE = {"trip_up_mv": 2.0, "trip_down_mv": 2.0, "window_low_v": 0.030, "window_high_v": 0.030}


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    figure: str
    where: str  # corner, state or sample set
    predicted: float
    measured: float
    limit: str
    verdict: str

    @property
    def error(self):
        return self.predicted - self.measured


def judge(figure, predicted, measured):
    """(limit text, 'met' or 'missed') of one figure; an unsettled prediction or record is missed."""
    if figure in RELATIVE:
        share = RELATIVE[figure]
        limit = f"within {share * 100:g} %"
        if not (math.isfinite(predicted) and math.isfinite(measured)) or measured == 0:
            return limit, "missed"
        return limit, "met" if abs(predicted / measured - 1) <= share + 1e-12 else "missed"
    if figure in ABSOLUTE:
        reach = ABSOLUTE[figure]
        unit = "mV" if figure.endswith("_mv") else "V"
        limit = f"within {reach:g} {unit}"
        if not (math.isfinite(predicted) and math.isfinite(measured)):
            return limit, "missed"
        return limit, "met" if abs(predicted - measured) <= reach + 1e-12 else "missed"
    raise CheckError(f"no limit for figure {figure}")


def _row(figure, where, predicted, measured, key=None):
    limit, verdict = judge(key or figure, predicted, measured)
    return Row(figure, where, predicted, measured, limit, verdict)


def record_worst_sigma(record):
    """How many sigma above their mean the record's highest rising trip sits, which sets the worst sample."""
    trips = np.array(record["mismatch"]["ramp"]["trip_up_mv"], dtype=float)
    if len(trips) < 2 or not np.all(np.isfinite(trips)):
        raise CheckError("the record's mismatch trips are missing or not finite")
    spread = float(np.std(trips, ddof=1))
    if spread <= 0:
        raise CheckError("the record's mismatch trips do not spread")
    return float((np.max(trips) - np.mean(trips)) / spread)


def compare(prediction, record):
    """Rows of the prediction against the record, corner by corner, then the supply states, window and mismatch."""
    rows = []
    for corner, figures in prediction["corners"].items():
        for section in ("delay", "ramp", "supply"):
            if corner not in record[section]:
                raise CheckError(f"the record has no {section} run at {corner}")
        delays = record["delay"][corner]["td_od20_ns"]
        for count, (predicted, measured) in enumerate(zip(figures["td_od20_ns"], delays), 1):
            rows.append(_row("td_od20_ns", f"{corner}, {count} pe", predicted, measured))
        ramp = record["ramp"][corner]
        for figure in ("trip_up_mv", "trip_down_mv", "hyst_mv"):
            rows.append(_row(figure, corner, figures[figure], ramp[figure]))

        supply = record["supply"][corner]
        states = figures["idd_states_ua"]
        pairs = (
            ("baseline", "idd_baseline_ua"), ("undershoot", "idd_under_ua"), ("sweep", "idd_sweep_ua"),
        )
        for state, name in pairs:
            measured = supply[name]
            for index, end in enumerate(("low", "high")):
                if state == "sweep":
                    predicted = max(states[f"rising_{end}"], states[f"falling_{end}"])
                else:
                    predicted = states[f"{state}_{end}"]
                rows.append(_row(f"{name}", f"{corner}, VTH {end}", predicted, measured[index], "idd_ua"))
        rows.append(_row("idd_high_ua", corner, max(states["out_high_low"], states["out_high_high"]),
                         supply["idd_high_ua"], "idd_ua"))
        rows.append(_row("idd_ua", corner, figures["idd_ua"], supply["idd_ua"]))

    for corner, window in record["window"].items():
        if corner in prediction["corners"]:
            for figure in ("window_low_v", "window_high_v"):
                rows.append(_row(figure, corner, prediction["corners"][corner][figure], window[figure]))

    mismatch, summary = prediction["mismatch"], record["summary"]
    rows.append(_row("offset_sigma_mv", "tt, 40 samples", mismatch["offset_sigma_mv"], summary["offset_sigma_mv"]))
    rows.append(_row("offset_mv", "tt, abs(mean) + 3 sigma", mismatch["offset_mv"], summary["offset_3sigma_mv"]))
    rows.append(_row("td_od20_worst_ns", f"tt, {mismatch['worst_sample_sigma']:.2f} sigma", mismatch["td_od20_worst_ns"],
                     summary["delay_worst_ns"]))
    return rows


def table(rows):
    lines = ["| figure | where | predicted | measured | limit | verdict |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.figure} | {row.where} | {row.predicted:.4g} | {row.measured:.4g} | {row.limit} | {row.verdict} |")
    missed = [row for row in rows if row.verdict != "met"]
    lines.append("")
    lines.append(f"{len(rows) - len(missed)} of {len(rows)} figures within their limits")
    return lines
