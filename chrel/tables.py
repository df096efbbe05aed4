"""Device tables: gm/ID, gm/gds, fT and current density per device and corner, from ngspice sweeps."""

import bisect
import json
import math
import os
import re
import resource
import subprocess
import time
import zipfile
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chrel import netlist, simulate

KITS = ("sky130",)


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    channel: str  # n or p
    widths: tuple  # finger widths, um
    lengths: tuple  # um
    vgs_from: float  # lowest |VGS| swept, V


# The lengths and widths fall on and between the kit's bin edges. At VGS = 0 the native device carries three
# times less current just above its 0.6 um length edge than just below it, so 0.595 um, the longest drawable
# length below the edge, is swept too.
# The native device conducts at VGS = 0, so its sweep starts at -0.6 V to reach its few-uA operating points.
DEVICES = {
    "nfet_01v8_lvt": Device(
        "n", (0.42, 0.7, 1.0, 2.0, 3.0, 5.0, 7.0),
        (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0), 0.0,
    ),
    "pfet_01v8_lvt": Device(
        "p", (0.42, 0.55, 1.0, 2.0, 3.0, 5.0, 7.0, 10.0),
        (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0), 0.0,
    ),
    "nfet_03v3_nvt": Device("n", (0.42, 0.7, 1.0, 2.0, 4.0, 8.0), (0.5, 0.55, 0.595, 0.6, 0.7, 0.8, 0.9), -0.6),
    # standard-Vt devices of the output chain and the clamp, at the short lengths they are drawn at
    "nfet_01v8": Device("n", (0.42, 1.0, 2.0, 3.0, 5.0), (0.15, 0.18, 0.25, 0.5, 1.0), 0.0),
    "pfet_01v8": Device("p", (0.42, 1.0, 2.0, 3.0, 5.0), (0.15, 0.18, 0.25, 0.5, 1.0), 0.0),
}
VGS_STEP = 0.01
VGS_TOP = 1.2
VDS = (0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)

# operating-point vectors, read as magnitudes except the capacitances, which keep ngspice's sign
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgd", "cdg", "cdd", "capbd", "cgso", "cgdo", "cgbo")
SIGNED = ("cgg", "cgd", "cdg", "cdd", "capbd", "cgso", "cgdo", "cgbo")
WRAPPED = re.compile(r"^[vi]\((.*)\)$")
DERIVED = ("cgate", "gm_id", "gm_gds", "ft", "id_w")
AXES = ("w", "l", "vds", "vsb")
GEOMETRIC = ("w", "l")


# DECK
def vgs_axis(start=None):
    low = min(device.vgs_from for device in DEVICES.values()) if start is None else start
    count = int(round((VGS_TOP - low) / VGS_STEP)) + 1
    return np.round(low + VGS_STEP * np.arange(count), 6)


def _instance(device_name, w_index, l_index):
    return f"x{device_name[:1]}{device_name[5:7]}{device_name[-3:]}_{w_index}_{l_index}"


def instances():
    """(instance, device, finger width, length) for every size of the tables."""
    found = []
    for name, device in DEVICES.items():
        for w_index, width in enumerate(device.widths):
            for l_index, length in enumerate(device.lengths):
                found.append((_instance(name, w_index, l_index), name, width, length))
    return found


def vector(instance, device_name, quantity):
    return f"@m.{instance}.msky130_fd_pr__{device_name}[{quantity}]"


def sweep_file(vds_index, vsb_index):
    return f"sweep_{vds_index}_{vsb_index}.raw"


def deck_text(library, corner):
    # PMOS sits below its grounded source, so one set of sources serves both channels.
    lines = [
        f"chrel device tables, corner {corner['name']}",
        f".lib {library} {corner['process']}",
        f".temp {corner['temp']:.6g}",
        "vgate gn 0 0",
        "egate gp 0 gn 0 -1",
        "vdrain dn 0 0",
        "edrain dp 0 dn 0 -1",
        "vbulk bn 0 0",
        "ebulk bp 0 bn 0 -1",
    ]
    for instance, name, width, length in instances():
        side = DEVICES[name].channel
        junctions = " ".join(f"{key}={value:.6g}" for key, value in netlist.junctions(width, 1).items())
        lines.append(
            f"{instance} d{side} g{side} 0 b{side} sky130_fd_pr__{name} W={width:.6g} L={length:.6g} nf=1 {junctions}"
        )

    axis = vgs_axis()
    # ngspice dropped the vectors of one long save line without an error, so each instance has a line of its own
    lines += [".control", "set filetype=binary"]
    for instance, name, _, _ in instances():
        lines.append("save " + " ".join(vector(instance, name, quantity) for quantity in SAVED))
    for vds_index, vds in enumerate(VDS):
        for vsb_index, vsb in enumerate(VSB):
            lines += [
                f"alter vdrain dc={vds:.6g}",
                f"alter vbulk dc={-vsb:.6g}",
                f"dc vgate {axis[0]:.6g} {axis[-1]:.6g} {VGS_STEP:.6g}",
                f"write {sweep_file(vds_index, vsb_index)}",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUN
def library_for(kit):
    if kit not in KITS:
        raise TableError(f"unknown kit {kit!r} (known: {', '.join(KITS)})")
    try:
        return simulate.library()
    except simulate.SimulationError as error:
        raise TableError(str(error)) from None


def run_corner(library, corner, folder):
    """One ngspice process for the corner; returns (seconds, peak resident memory in MiB, or None if not read)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("sweep_*"):
        old.unlink()
    (folder / "deck.spice").write_text(deck_text(library, corner))
    (folder / ".spiceinit").write_text("\n".join(simulate.SPICE_INIT) + "\n")
    log = folder / "ngspice.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    peak = 0.0
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=folder, env=env, stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise TableError(f"corner {corner['name']}: ngspice is not on PATH") from None

        # The child's own high-water mark is read while it runs, because the rusage of a child forked from
        # a worker that already holds a table counts the worker's pages as well.
        while process.poll() is None:
            peak = max(peak, resident_peak(process.pid))
            time.sleep(0.2)
    seconds = time.monotonic() - start
    if process.returncode != 0:
        raise TableError(f"corner {corner['name']}: ngspice ended with status {process.returncode}, see {log}")
    try:
        simulate.check_log(log.read_text(), log)
    except simulate.SimulationError as error:
        raise TableError(f"corner {corner['name']}: {error}") from None
    return seconds, peak or None


def resident_peak(pid):
    """VmHWM of a running process in MiB, or 0 once it has gone."""
    try:
        status = Path(f"/proc/{pid}/status").read_text()
    except OSError:
        return 0.0
    found = re.search(r"^VmHWM:\s*(\d+)\s*kB", status, re.M)
    return int(found[1]) / 1024.0 if found else 0.0


def read_sweep(path, names, points, where):
    """The vectors of one binary raw file as {name: values}, every value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{where}: no sweep file {path.name}")
    content = path.read_bytes()
    head, marker, data = content.partition(b"Binary:\n")
    if not marker:
        raise TableError(f"{where}: {path.name} has no binary part")
    try:
        lines = head.decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise TableError(f"{where}: {path.name} has a garbled header") from None
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith(("\t", " ")))
    try:
        count = int(fields["No. Variables"])
        rows = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{where}: {path.name} has a garbled header") from None
    if fields.get("Flags", "").strip() != "real":
        raise TableError(f"{where}: {path.name} does not hold real vectors")
    start = lines.index("Variables:") + 1 if "Variables:" in lines else None
    listed = [line.split() for line in lines[start:start + count]] if start else []
    if len(listed) != count or any(len(entry) < 3 for entry in listed):
        raise TableError(f"{where}: {path.name} has a garbled list of vectors")
    # ngspice sorts the vectors and wraps some of them in v() or i()
    found = [WRAPPED.sub(r"\1", entry[1]) for entry in listed]
    position = {name: index for index, name in enumerate(found)}
    missing = [name for name in names if name not in position]
    if missing or len(found) != len(names) + 1 or found[0] != "v-sweep":
        raise TableError(f"{where}: {path.name} does not hold the vectors of the deck")
    if rows != points:
        raise TableError(f"{where}: {path.name} holds {rows} points, not {points}")
    if len(data) != rows * count * 8:
        raise TableError(f"{where}: {path.name} holds {len(data)} bytes of data, not {rows * count * 8}")
    values = np.frombuffer(data, dtype="<f8").reshape(rows, count)
    if not np.all(np.isfinite(values)):
        raise TableError(f"{where}: {path.name} holds a value that is not finite")
    return {name: values[:, position[name]] for name in names} | {"scale": values[:, 0]}


def collect(folder, corner_name):
    """Arrays of every device from the sweep files of one corner."""
    folder = Path(folder)
    where = f"corner {corner_name} ({folder / 'ngspice.log'})"
    axis = vgs_axis()
    names = [vector(instance, name, quantity) for instance, name, _, _ in instances() for quantity in SAVED]
    arrays = {}
    for name, device in DEVICES.items():
        shape = (len(device.widths), len(device.lengths), len(VDS), len(VSB), len(vgs_axis(device.vgs_from)))
        arrays[name] = {quantity: np.zeros(shape) for quantity in SAVED}
    for vds_index in range(len(VDS)):
        for vsb_index in range(len(VSB)):
            columns = read_sweep(folder / sweep_file(vds_index, vsb_index), names, len(axis), where)
            if not np.allclose(columns["scale"], axis, atol=1e-6):
                raise TableError(f"{where}: {sweep_file(vds_index, vsb_index)} has another VGS axis")
            for instance, name, width, length in instances():
                device = DEVICES[name]
                keep = axis >= device.vgs_from - 1e-9
                w_index, l_index = device.widths.index(width), device.lengths.index(length)
                for quantity in SAVED:
                    values = columns[vector(instance, name, quantity)][keep]
                    if quantity not in SIGNED:
                        values = np.abs(values)
                    arrays[name][quantity][w_index, l_index, vds_index, vsb_index] = values

                # A vector that ngspice did not save reads back as the last operating point on every row.
                current = arrays[name]["id"][w_index, l_index, vds_index, vsb_index]
                if not current[-1] > 10 * current[0]:
                    raise TableError(
                        f"{where}: {sweep_file(vds_index, vsb_index)}: the current of {instance} does not rise with VGS"
                    )
    return arrays


def derive(arrays, widths):
    """gm/ID, gm/gds, fT and ID/W from the saved vectors of one device."""
    current = arrays["id"]
    # ngspice's BSIM4 cgg is the intrinsic part alone, so the overlaps are added for the gate's own load
    gate = arrays["cgg"] + arrays["cgso"] + arrays["cgdo"] + arrays["cgbo"]
    with np.errstate(divide="ignore", invalid="ignore"):
        derived = {
            "cgate": gate,
            "gm_id": arrays["gm"] / current,
            "gm_gds": arrays["gm"] / arrays["gds"],
            "ft": arrays["gm"] / (2 * math.pi * gate),
            "id_w": current / np.asarray(widths)[:, None, None, None, None],
        }
    return derived


# STORE
def write(path, corner, arrays):
    """Write CORNER.npz through a temporary file, so a failure leaves none half-written."""
    path = Path(path)
    content = {"corner": np.array(json.dumps(corner)), "vds": np.array(VDS), "vsb": np.array(VSB)}
    devices = {}
    for name, device in DEVICES.items():
        devices[name] = {"channel": device.channel, "vgs_from": device.vgs_from}
        content[f"{name}.w"] = np.array(device.widths)
        content[f"{name}.l"] = np.array(device.lengths)
        content[f"{name}.vgs"] = vgs_axis(device.vgs_from)
        for quantity, values in (arrays[name] | derive(arrays[name], device.widths)).items():
            content[f"{name}.{quantity}"] = values
    content["devices"] = np.array(json.dumps(devices))
    partial = path.with_name(path.name + ".partial.npz")
    try:
        np.savez_compressed(partial, **content)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


def build_corner(library, corner, folder):
    """Sweep, collect and store one corner; returns (path, seconds, ngspice peak MiB, worker peak MiB so far)."""
    folder = Path(folder)
    target = folder / f"{corner['name']}.npz"
    target.unlink(missing_ok=True)
    seconds, peak = run_corner(library, corner, folder / "runs" / corner["name"])
    run = folder / "runs" / corner["name"]
    arrays = collect(run, corner["name"])
    path = write(target, corner, arrays)
    for sweep in run.glob("sweep_*"):
        sweep.unlink()
    return path, seconds, peak, resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024.0


def build(spec, names, folder, jobs=1, report=print):
    """Tables of the named corners, one ngspice process each, spread over jobs workers."""
    library = library_for(spec.kit)
    corners = [spec.corner(name) for name in names]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(build_corner, library, corner, folder): corner["name"] for corner in corners}
        for future in as_completed(futures):
            name = futures[future]
            path, seconds, peak, own = future.result()
            results[name] = (path, seconds, peak, own)
            memory = "peak not read" if peak is None else f"{peak:.0f} MiB"
            report(f"tables: corner {name}, ngspice {seconds:.1f} s and {memory}, worker {own:.0f} MiB, {path}")
    return results


# SUMMARY
SUMMARY_SIZES = {"nfet_01v8_lvt": (1.0, 0.5), "pfet_01v8_lvt": (2.0, 1.0), "nfet_03v3_nvt": (4.0, 0.5)}
SUMMARY_GM_ID = (5.0, 10.0, 15.0, 20.0)
SUMMARY_VDS = 0.6


def summary(table, sizes=SUMMARY_SIZES, ratios=SUMMARY_GM_ID, vds=SUMMARY_VDS):
    """One line per device and gm/ID: VGS, ID/W, fT and gm/gds at VSB = 0."""
    lines = []
    for name, (width, length) in sizes.items():
        entry = table.device(name)
        for ratio in ratios:
            at = {"w": width, "l": length, "vds": vds, "gm_id": ratio}
            lines.append(
                f"{table.corner['name']} {name} W {width:g} L {length:g} VDS {vds:g}: gm/ID {ratio:g} /V, "
                f"VGS {entry.at('vgs', **at):.3f} V, ID/W {entry.at('id_w', **at) * 1e6:.3g} uA/um, "
                f"fT {entry.at('ft', **at) / 1e9:.3g} GHz, gm/gds {entry.at('gm_gds', **at):.3g}"
            )
    return lines


# READ
class DeviceTable:
    """The sweeps of one device at one corner, with look-ups that refuse to extrapolate."""

    def __init__(self, name, source, channel, axes, vgs, data):
        self.name = name
        self.source = source
        self.channel = channel
        self.axes = axes  # {"w": array, "l": array, "vds": array, "vsb": array}
        self.vgs = vgs
        self.data = data  # quantity: array over (w, l, vds, vsb, vgs)
        self._grids = {axis: tuple(float(value) for value in values) for axis, values in axes.items()}

    def _where(self, text):
        return f"{self.source}: {self.name}: {text}"

    def _brackets(self, axis, value):
        """[(index, weight)] of the grid points around value, refusing a point outside."""
        grid = self.axes[axis]
        unit = "um" if axis in GEOMETRIC else "V"
        if not math.isfinite(value) or value < grid[0] - 1e-9 or value > grid[-1] + 1e-9:
            raise TableError(
                self._where(f"{axis} = {value:g} {unit} lies outside the table ({grid[0]:g} to {grid[-1]:g} {unit})")
            )
        value = min(max(value, grid[0]), grid[-1])
        upper = bisect.bisect_left(self._grids[axis], value)
        if abs(grid[upper] - value) < 1e-9:
            return [(upper, 1.0)]
        lower = upper - 1

        # drive and capacitance scale near 1/L and W, so lengths and widths are weighed on a log scale
        if axis in GEOMETRIC:
            share = math.log(value / grid[lower]) / math.log(grid[upper] / grid[lower])
        else:
            share = (value - grid[lower]) / (grid[upper] - grid[lower])
        return [(lower, 1.0 - share), (upper, share)]

    def _curve_at(self, quantity, index, gm_id, vgs):
        values = self.data[quantity][index] if quantity != "vgs" else self.vgs
        if vgs is not None:
            if vgs < self.vgs[0] - 1e-9 or vgs > self.vgs[-1] + 1e-9:
                raise TableError(self._where(f"vgs = {vgs:g} V lies outside the table ({self.vgs[0]:g} to {self.vgs[-1]:g} V)"))
            point = vgs
        else:
            low, high = self.gm_id_span(index)
            if not low - 1e-9 <= gm_id <= high + 1e-9:
                raise TableError(self._where(f"gm/ID = {gm_id:g} /V lies outside the table ({low:.3g} to {high:.3g} /V here)"))
            start = self.strongest(index)
            ratio = self.data["gm_id"][index][start:]
            # gm/ID falls as VGS rises from its largest value, so the curve is read backwards
            point = float(np.interp(gm_id, ratio[::-1], self.vgs[start:][::-1]))

        # currents change by decades along VGS, so a curve that stays positive is read on a log scale
        if quantity != "vgs" and np.all(values > 0):
            return float(np.exp(np.interp(point, self.vgs, np.log(values))))
        return float(np.interp(point, self.vgs, values))

    def strongest(self, index):
        """Index of the largest gm/ID on one curve, where the monotonic part begins."""
        return int(np.argmax(self.data["gm_id"][index]))

    def gm_id_span(self, index):
        """Least and greatest gm/ID of the monotonic part of one curve."""
        ratio = self.data["gm_id"][index][self.strongest(index):]
        return float(np.min(ratio)), float(np.max(ratio))

    def at(self, quantity, *, w, l, vds, vsb=0.0, gm_id=None, vgs=None):
        """quantity at (finger width, length, |VDS|, |VSB|) and either gm/ID or |VGS|, interpolated."""
        if (gm_id is None) == (vgs is None):
            raise TableError(self._where("a look-up takes exactly one of gm_id and vgs"))
        if quantity != "vgs" and quantity not in self.data:
            raise TableError(self._where(f"no quantity {quantity!r} in the table"))
        corners = [[]]
        for axis, value in zip(AXES, (w, l, vds, vsb)):
            corners = [done + [pair] for done in corners for pair in self._brackets(axis, float(value))]
        weights, values = [], []
        for pairs in corners:
            weight = math.prod(share for _, share in pairs)
            if weight == 0.0:
                continue
            weights.append(weight)
            values.append(self._curve_at(quantity, tuple(position for position, _ in pairs), gm_id, vgs))
        if quantity != "vgs" and min(values) > 0:
            return math.exp(sum(weight * math.log(value) for weight, value in zip(weights, values)))
        return sum(weight * value for weight, value in zip(weights, values))


class Table:
    def __init__(self, path, corner, devices):
        self.path = path
        self.corner = corner
        self.devices = devices

    def device(self, name):
        if name not in self.devices:
            raise TableError(f"{self.path}: no device {name!r} (known: {', '.join(self.devices)})")
        return self.devices[name]


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table; run `python3 -m chrel tables` first")
    try:
        with np.load(path, allow_pickle=False) as content:
            stored = {key: content[key] for key in content.files}
        corner = json.loads(str(stored["corner"]))
        listed = json.loads(str(stored["devices"]))
        axes_common = {"vds": stored["vds"], "vsb": stored["vsb"]}
        devices = {}
        for name, meta in listed.items():
            axes = {"w": stored[f"{name}.w"], "l": stored[f"{name}.l"]} | axes_common
            vgs = stored[f"{name}.vgs"]
            data = {quantity: stored[f"{name}.{quantity}"] for quantity in SAVED + DERIVED}
            shape = tuple(len(axes[axis]) for axis in AXES) + (len(vgs),)
            for quantity, values in data.items():
                if values.shape != shape:
                    raise TableError(f"{path}: {name}.{quantity} has shape {values.shape}, not {shape}")
            devices[name] = DeviceTable(name, path, meta["channel"], axes, vgs, data)
    except TableError:
        raise
    except (KeyError, ValueError, OSError, EOFError, TypeError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a readable table: {error}") from None
    return Table(path, corner, devices)


def path_of(folder, corner_name):
    return Path(folder) / f"{corner_name}.npz"

