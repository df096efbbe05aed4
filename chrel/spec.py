"""Specification files: corners, rows and bench conditions."""

from dataclasses import dataclass

from chrel import fields

TOP_KEYS = ("name", "kit", "vdd", "bench", "shaper", "corner", "spec")
BENCH_KEYS = (
    "baseline_v", "pe_mv", "threshold_min_mv", "threshold_max_mv", "threshold_print_mv",
    "load_ff", "ibias_ua", "vth_source_kohm", "ramp_mv_per_us", "ramp_span_mv", "ramp_threshold_mv",
)
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")
ROW_KEYS = ("name", "figure", "min", "max", "unit", "samples", "statistic", "stretch")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    name: str
    kit: str
    vdd: float
    bench: dict
    corners: dict
    rows: dict
    source: str

    def corner(self, name):
        if name not in self.corners:
            raise SpecError(f"{self.source}: unknown corner {name!r} (known: {', '.join(self.corners)})")
        return self.corners[name]


def _number(where, key, value):
    return fields.number(SpecError, where, key, value)


def _table(where, data, required, allowed):
    fields.table(SpecError, where, data, required, allowed)


def _corner(source, data):
    _table(f"{source}: corner", data, ("name", "process", "vdd", "temp"), CORNER_KEYS)
    where = f"{source}: corner {data['name']}"
    if data["process"] not in PROCESSES:
        raise SpecError(f"{where}: unknown process {data['process']!r}")
    corner = {"name": data["name"], "process": data["process"]}
    corner["vdd"] = _number(where, "vdd", data["vdd"])
    corner["temp"] = _number(where, "temp", data["temp"])
    for key in ("res", "cap"):
        value = data.get(key, "nominal")
        if value not in ("low", "nominal", "high"):
            raise SpecError(f"{where}: {key} must be low or high, not {value!r}")
        corner[key] = value
    return corner


def _row(source, data):
    _table(f"{source}: spec", data, ("name", "figure", "unit"), ROW_KEYS)
    where = f"{source}: spec {data['name']}"
    if "min" not in data and "max" not in data:
        raise SpecError(f"{where}: needs min or max")
    row = dict(data)
    for key in ("min", "max"):
        if key in data:
            row[key] = _number(where, key, data[key])
    return row


def _by_name(source, kind, items):
    found = {}
    for item in items:
        if item["name"] in found:
            raise SpecError(f"{source}: {kind} {item['name']} is given twice")
        found[item["name"]] = item
    return found


def parse(data, source="spec"):
    _table(source, data, TOP_KEYS, TOP_KEYS)
    bench_table = data["bench"]
    _table(f"{source}: bench", bench_table, BENCH_KEYS, BENCH_KEYS)
    bench = {key: _number(f"{source}: bench", key, bench_table[key]) for key in BENCH_KEYS}
    if bench["threshold_min_mv"] >= bench["threshold_max_mv"]:
        raise SpecError(f"{source}: bench: threshold_min_mv must lie below threshold_max_mv")
    corners = _by_name(source, "corner", [_corner(source, item) for item in data["corner"]])
    rows = _by_name(source, "spec", [_row(source, item) for item in data["spec"]])
    return Spec(data["name"], data["kit"], _number(source, "vdd", data["vdd"]), bench, corners, rows, source)


def _read(path):
    return fields.read(SpecError, path)


def load(path):
    return parse(_read(path), str(path))


def differences(spec, limits_path):
    """Where the specification and the locked limits disagree, as readable lines."""
    limits = _read(limits_path)
    found = []
    if limits.get("kit") != spec.kit:
        found.append(f"kit: {spec.kit} against {limits.get('kit')}")
    locked_corners = {item["name"]: _corner(str(limits_path), item) for item in limits.get("corner", [])}
    for name in sorted(set(locked_corners) | set(spec.corners)):
        if locked_corners.get(name) != spec.corners.get(name):
            found.append(f"corner {name}: {spec.corners.get(name)} against {locked_corners.get(name)}")
    locked_rows = {item["name"]: item for item in limits.get("spec", [])}
    for name in sorted(set(locked_rows) | set(spec.rows)):
        ours, locked = spec.rows.get(name), locked_rows.get(name)
        if ours is None or locked is None:
            found.append(f"spec {name}: only in {'the limits' if ours is None else spec.source}")
            continue
        for key in ROW_KEYS:
            if key == "name":
                continue
            mine, theirs = ours.get(key), locked.get(key)
            if isinstance(theirs, (int, float)) and not isinstance(theirs, bool) and mine is not None:
                if not isinstance(mine, (int, float)) or float(mine) != float(theirs):
                    found.append(f"spec {name}: {key} {mine} against {theirs}")
            elif mine != theirs:
                found.append(f"spec {name}: {key} {mine} against {theirs}")
    return found
