import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
EXPLORE = ROOT / "benches" / "explore"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(EXPLORE))

from chrel import first  # noqa: E402
from chrel import shaper as shaper_file  # noqa: E402
from chrel import spec as spec_file  # noqa: E402
import circuits  # noqa: E402
import run as explore_run  # noqa: E402

PMOS = ("pfet_01v8", "pfet_01v8_lvt")
SETTLED = 200e-9  # line figures are read after the start-up of the deck
FIRST_MEASURES = ("delay", "ramp", "supply", "window")


# BLOCK VARIANTS
def shifted_block(table, shifts, cell="block"):
    """Block netlist with a series gate source on each shifted device, raising its |Vth| by the given mV."""
    unknown = [name for name in shifts if name not in table]
    if unknown:
        raise first.RunError(f"no device {unknown[0]} to shift")
    lines = []
    for line in circuits.subckt(cell, table).splitlines():
        fields = line.split()
        name = fields[0][1:] if fields and fields[0].startswith("X") else None
        if name not in shifts:
            lines.append(line)
            continue
        gate, inner = fields[2], f"g_{name.lower()}"
        fields[2] = inner
        shift = shifts[name] * 1e-3
        lines.append(" ".join(fields))
        lines.append(f"Vsh_{name.lower()} {inner} {gate} DC {shift if table[name][0] in PMOS else -shift:.6g}")
    return "\n".join(lines) + "\n"


parse_pairs = explore_run.parse_pairs


# FIGURES OF THE REVIEW BENCHES
def _after(table, column, start):
    values = [value for time, value in zip(table["scale"], table[column]) if time > start]
    if not values:
        raise first.RunError(f"no {column} data after {start * 1e9:g} ns")
    return values


def line_figures(table, vdd):
    ups = first.crossings(table["scale"], table["out"], vdd / 2, +1)
    downs = first.crossings(table["scale"], table["out"], vdd / 2, -1)
    out, c, e = (_after(table, column, SETTLED) for column in ("out", "c", "e"))
    return {
        "line_flips": len(ups) + len(downs),
        "out_min_v": min(out), "out_max_v": max(out),
        "c_min_v": min(c), "c_max_v": max(c),
        "e_min_v": min(e), "e_max_v": max(e),
    }


def range_figures(table, vth, vdd):
    ups = first.crossings(table["scale"], table["out"], vdd / 2, +1)
    downs = first.crossings(table["scale"], table["out"], vdd / 2, -1)
    found = {"range_up_flips": len(ups), "range_down_flips": len(downs)}
    for index, point in enumerate(ups):
        found[f"up{index}_vin_mv"] = (first.value_at(table["scale"], table["vin"], point) - vth) * 1e3
    for index, point in enumerate(downs):
        found[f"down{index}_vin_mv"] = (first.value_at(table["scale"], table["vin"], point) - vth) * 1e3
    return found


def powerup_figures(table, vdd):
    flips = len(first.crossings(table["scale"], table["out"], vdd / 2, +1))
    flips += len(first.crossings(table["scale"], table["out"], vdd / 2, -1))
    return {f"{column}_end_v": table[column][-1] for column in ("out", "c", "d", "e")} | {"flips": flips}


BENCHES = {
    "line": ("line.dat", ("out", "c", "e", "vddn")),
    "range": ("range.dat", ("vin", "out", "s", "c")),
    "powerup": ("powerup.dat", ("out", "c", "d", "e")),
}


def measure(context, bench, params, figures_of):
    data, columns = BENCHES[bench]
    figures, failures = {}, []
    runs = context.runs(bench, params)
    for run, (_, error) in zip(runs, first.run_all(context, runs)):
        try:
            if error:
                raise error
            found = figures_of(first.read_table(run.folder / data, columns, run.log))
        except first.RunError as failure:
            failures.append(failure)
            continue
        for key, value in found.items():
            figures[first._sample_name(run, key)] = value
    return figures, failures


def review_measure(name, context, args, vth):
    common = context.common()
    if name == "line":
        params = common | {"vth": vth, "vin": vth + args.vin_mv * 1e-3, "step": 0.06}
        return measure(context, "line", params, lambda table: line_figures(table, context.vdd))
    if name == "range":
        half = context.vdd / (args.rate * 1e3)
        params = common | {"vth": vth, "thalf": half, "tmax": min(50e-9, half / 5000)}
        return measure(context, "range", params, lambda table: range_figures(table, vth, context.vdd))
    if name == "powerup":
        params = common | {"vth": vth, "vin": vth + args.vin_mv * 1e-3, "trise": args.rise}
        return measure(context, "powerup", params, lambda table: powerup_figures(table, context.vdd))
    raise first.RunError(f"unknown measure {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/review/drive.py")
    explore_run.add_base_arguments(parser)
    parser.add_argument("measure", choices=sorted(FIRST_MEASURES + tuple(BENCHES)))
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--pulses", default="1,2")
    parser.add_argument("--overdrive", type=float, default=20.0, help="delay overdrive, mV")
    parser.add_argument("--vth-mv", type=float, default=40.0, help="VTH above the baseline, line, range and powerup")
    parser.add_argument("--vin-mv", type=float, default=-10.0, help="VIN less VTH, line and powerup")
    parser.add_argument("--rate", type=float, default=10.0, help="range sweep, mV/us")
    parser.add_argument("--rise", type=float, default=1e-6, help="power-up ramp of VDD and IBIAS, s")
    parser.add_argument("--shift", action="append", default=[], metavar="DEVICE=MV")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--tag", required=True)
    args = parser.parse_intermixed_args(argv)

    try:
        design, table, wiring, folder = explore_run.base(args)
        shifts = parse_pairs(args.shift, "--shift")
        text = shifted_block(table, shifts, design.name) if shifts else circuits.subckt(design.name, table)
        spec = spec_file.load(explore_run.SPEC)
        shaper = shaper_file.checked(explore_run.SPEC)
        corners = args.corners.split(",")
        for name in corners:
            spec.corner(name)
    except explore_run.ERRORS as error:
        print(f"drive: {error}", file=sys.stderr)
        return 2
    root = ROOT / "build" / "review" / folder / args.tag
    root.mkdir(parents=True, exist_ok=True)
    block = root / "block.spice"
    block.write_text(text)

    # the measures of chrel.first read these module settings
    first.OVERDRIVE = args.overdrive * 1e-3
    if args.measure in BENCHES:
        first.BENCHES = HERE
    status = 0
    for corner_name in corners:
        context = explore_run.context(design, spec, corner_name, args, root, wiring, block, shaper)
        if args.measure in FIRST_MEASURES:
            figures, failures = first.MEASURES[args.measure](context)
        else:
            vth = spec.bench["baseline_v"] + args.vth_mv * 1e-3
            figures, failures = review_measure(args.measure, context, args, vth)
        label = f"{corner_name}@{context.vdd:g}V,{context.temp:g}C"
        status |= explore_run.report(label, args.measure, figures, failures, args.samples, keep=("td_",))
    return status


if __name__ == "__main__":
    sys.exit(main())
