"""Device curves read from the tables: current, gm, gds and capacitances of one device along VGS."""

import math
from pathlib import Path

import numpy as np

from chrel import mismatch, tables

# vectors a curve carries; capacitances per finger, currents per finger
QUANTITIES = ("id", "gm", "gds", "vdsat", "cgate", "capbd", "cgdo")
POSITIVE = ("id", "gm", "gds", "cgate")


class ModelError(Exception):
    pass


class Curve:
    """One device at one finger width, length, |VDS| and |VSB|, along |VGS|, for nf fingers.

    The curve blends the grid curves around its |VDS| and |VSB| at each look-up, so that currents move smoothly
    with the drain and body levels."""

    def __init__(self, vgs, parts, nf, where):
        self.vgs = vgs
        self.parts = parts  # [(weight, {quantity: values, logarithms for the positive ones})]
        self.nf = nf
        self.where = where

    def at(self, quantity, vgs):
        if vgs < self.vgs[0] - 1e-9 or vgs > self.vgs[-1] + 1e-9:
            raise ModelError(f"{self.where}: vgs = {vgs:.3f} V lies outside the table ({self.vgs[0]:g} to {self.vgs[-1]:g} V)")
        total = 0.0
        for weight, data in self.parts:
            total += weight * _interp(vgs, self.vgs, data[quantity])
        scale = self.nf if quantity != "vdsat" else 1
        if quantity in POSITIVE:
            return scale * math.exp(total)
        return scale * total

    def current(self, vgs):
        return self.at("id", vgs)

    def vgs_for(self, current):
        """|VGS| at which the device carries current, A."""
        log_current = sum(weight * data["id"] for weight, data in self.parts) + math.log(self.nf)
        target = math.log(current) if current > 0 else -math.inf
        if target < log_current[0]:
            # below the current at the foot of the sweep the device is off
            return float(self.vgs[0])
        if target > log_current[-1]:
            low, high = math.exp(log_current[0]), math.exp(log_current[-1])
            raise ModelError(f"{self.where}: {current * 1e6:.4g} uA lies outside the table ({low * 1e6:.3g} to {high * 1e6:.3g} uA)")
        # the current rises steadily along VGS, so the curve is read backwards on a log scale
        return float(np.interp(target, log_current, self.vgs))

    def gm_id(self, vgs):
        return self.at("gm", vgs) / self.at("id", vgs)


def _interp(point, axis, values):
    """np.interp of one point on an evenly spaced axis, without numpy's per-call overhead."""
    position = (point - axis[0]) / (axis[1] - axis[0])
    index = int(position)
    if index >= len(values) - 1:
        return float(values[-1])
    if index < 0:
        return float(values[0])
    share = position - index
    return float(values[index] * (1.0 - share) + values[index + 1] * share)


class Corner:
    """The table of one corner, with the curves of each size kept once read."""

    def __init__(self, table):
        self.table = table
        self.name = table.corner["name"]
        self._grid = {}

    def curve(self, model, w, l, nf, vds, vsb=0.0):
        entry = self.table.device(model)
        where = f"{self.table.path}: {model} W {w:g} L {l:g}"
        try:
            drains = entry._brackets("vds", vds)
            bodies = entry._brackets("vsb", vsb)
        except tables.TableError as error:
            raise ModelError(str(error)) from None
        parts = []
        for drain, drain_share in drains:
            for body, body_share in bodies:
                share = drain_share * body_share
                if share > 0.0:
                    parts.append((share, self._sized(entry, model, w, l, drain, body, where)))
        return Curve(entry.vgs, parts, nf, where)

    def _sized(self, entry, model, w, l, drain, body, where):
        """Curves of one size at one grid point of |VDS| and |VSB|, weighed over the widths and lengths around it."""
        key = (model, w, l, drain, body)
        if key in self._grid:
            return self._grid[key]
        try:
            weights = [[]]
            for axis, value in zip(tables.GEOMETRIC, (w, l)):
                weights = [done + [pair] for done in weights for pair in entry._brackets(axis, value)]
        except tables.TableError as error:
            raise ModelError(str(error)) from None
        data = {}
        for quantity in QUANTITIES:
            total = np.zeros(len(entry.vgs))
            for pairs in weights:
                share = math.prod(weight for _, weight in pairs)
                if share == 0.0:
                    continue
                values = entry.data[quantity][tuple(index for index, _ in pairs) + (drain, body)]
                if quantity in POSITIVE:
                    total += share * np.log(np.maximum(np.abs(values), 1e-30))
                else:
                    total += share * np.abs(values)
            data[quantity] = total
        self._grid[key] = data
        return data


class Tables:
    """The corner tables and the Pelgrom fit that the models read."""

    def __init__(self, corners, pelgrom, folder):
        self.corners = corners
        self.pelgrom = pelgrom  # model: A, mV um
        self.folder = folder

    def corner(self, name):
        if name not in self.corners:
            raise ModelError(f"{self.folder}: no table of corner {name}")
        return self.corners[name]


def load(folder, names):
    """Tables of the named corners and the Pelgrom fit, from folder; a missing or garbled one fails."""
    folder = Path(folder)
    corners = {}
    for name in names:
        try:
            table = tables.load(tables.path_of(folder, name))
        except tables.TableError as error:
            raise ModelError(str(error)) from None
        if table.corner.get("name") != name:
            raise ModelError(f"{tables.path_of(folder, name)}: holds corner {table.corner.get('name')!r}, not {name}")
        corners[name] = Corner(table)
    try:
        fit = mismatch.load(folder / "pelgrom.toml")
    except mismatch.MismatchError as error:
        raise ModelError(str(error)) from None
    pelgrom = {name: entry["A_mv_um"] for name, entry in fit["devices"].items()}
    return Tables(corners, pelgrom, folder)
