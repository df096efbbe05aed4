"""Delay at 20 mV of overdrive: C and E integrated over the shaped pulse, then the output chain's slewing."""

import math
from dataclasses import dataclass

import numpy as np

from chrel import tables
from chrel.models.ct3 import SWING_VDS
from chrel.models.devices import ModelError

OVERDRIVE = 0.020  # V, peak above VTH
COUNTS = (1, 2)  # photoelectrons
TIME_STEP = 10e-12
TIME_SPAN = 60e-9  # after the pulse starts, far past the peak
DRIVE_POINTS = 20  # samples of the drive into C between the baseline and the peak
CLAMP_POINTS = 24  # levels of C at which the clamp current is read
SINK_POINTS = 61  # levels of E at which its pull-ups are read

# nets of each node: (drains, sources, gates)
NODES = {
    "B": (("M2", "M4", "M20"), (), ("M4", "M9")),
    "D": (("M9", "M10"), (), ("M10", "M11")),
    "C": (("M8", "M11", "M13", "M29"), ("M21", "M30"), ("M14", "M12")),
    "E": (("M14", "M15", "M12"), (), ("M16", "M17", "M13")),
    "F": (("M16", "M17"), (), ("M25", "M26")),
    "G": (("M25", "M26"), (), ("M27", "M28")),
    "OUT": (("M27", "M28"), (), ()),
}
# devices with their gate on one node and their drain on the other node of a pair that swings against it
BRIDGES = {("C", "E"): ("M14", "M12", "M13"), ("F", "G"): ("M25", "M26")}


@dataclass
class Pulse:
    """Shaped pulse of count photoelectrons, VTH such that it peaks OVERDRIVE above it."""

    count: int
    vth: float
    times: np.ndarray
    vin: np.ndarray
    rth: float  # ohm, between the VTH source and the pin

    def slope(self, time):
        index = min(max(int(np.searchsorted(self.times, time)), 1), len(self.times) - 1)
        return float((self.vin[index] - self.vin[index - 1]) / TIME_STEP)

    def crossing(self, level):
        """First time VIN rises through level, or None."""
        above = np.nonzero(self.vin >= level)[0]
        if len(above) == 0:
            return None
        index = int(above[0])
        if index == 0:
            return float(self.times[0])
        v0, v1 = self.vin[index - 1], self.vin[index]
        return float(self.times[index - 1] + (level - v0) / (v1 - v0) * TIME_STEP)


def pulses(spec, shaper):
    bench = spec.bench
    pe = bench["pe_mv"] * 1e-3
    times = np.arange(0.0, TIME_SPAN, TIME_STEP)
    shape = np.array([shaper.pulse(t) for t in times])
    found = []
    for count in COUNTS:
        amplitude = shaper.amplitude(count * pe)
        vin = bench["baseline_v"] + amplitude * shape
        found.append(Pulse(count, bench["baseline_v"] + count * pe - OVERDRIVE, times, vin, bench["vth_source_kohm"] * 1e3))
    return found


# CAPACITANCES
def _caps(block, name, level=None):
    """Gate, drain junction and drain overlap capacitance of one device, with its gate at level (mid-rail if None).
    An NMOS gate is read against VSS and a PMOS gate against VDD, which holds for every gate read here but those of
    M12 and M13, whose source H sits near VDD whenever they carry no current."""
    device = block.design.devices[name]
    curve = block.curve(name, SWING_VDS)
    level = 0.5 * block.vdd if level is None else level
    drive = level if device.channel == "n" else block.vdd - level
    drive = min(max(drive, float(curve.vgs[0])), float(curve.vgs[-1]))
    return {key: curve.at(key, drive) for key in ("cgate", "capbd", "cgdo")}


def node_capacitance(block, node, level=None, load_f=0.0):
    """Capacitance of a node to ground with the node at level: wiring, junctions, overlaps and gates, F."""
    drains, sources, gates = NODES[node]
    design = block.design
    total = design.wiring.get(node, 0.0) * 1e-15 + load_f
    for name in drains + sources:
        caps = _caps(block, name)
        total += caps["capbd"] + caps["cgdo"]
    for name in gates:
        total += _caps(block, name, level)["cgate"]
    return total


def bridge_capacitance(block, pair):
    """Capacitance between the two nets of a pair: the design's coupling and the overlaps that join them, F."""
    total = block.design.coupling.get(pair, 0.0) * 1e-15
    for name in BRIDGES[pair]:
        total += _caps(block, name)["cgdo"]
    return total


# OUTPUT CHAIN
def chain(block, load_f, ramp):
    """Delays of F, G and OUT: each inverter takes its load through half the supply at its driver's full current,
    plus half the time its input takes to do the same; ramp is E's."""
    vdd = block.vdd
    half = 0.5 * vdd
    couple_fg = 2 * bridge_capacitance(block, ("F", "G"))
    stages = (
        ("F", block.current("M17", vdd, half), couple_fg),
        ("G", block.current("M25", vdd, half), couple_fg),
        ("OUT", block.current("M28", vdd, half), load_f),
    )
    times = {}
    for node, drive, extra in stages:
        if drive <= 0:
            raise ModelError(f"{block.where}: node {node} has no drive")
        load = node_capacitance(block, node) + extra
        times[node] = load * half / drive + 0.5 * ramp
        ramp = load * half / drive
    return times


# DELAY
def _equilibrium(function, low, high):
    """Level where a falling function of C's level crosses zero, or the nearer end of [low, high]."""
    if function(low) <= 0:
        return low
    if function(high) >= 0:
        return high
    for _ in range(40):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def delay(block, pulse, trip_shift=0.0, load_f=100e-15):
    """Delay of one pulse in s, with the sample's trip points moved by trip_shift (V); inf where OUT never rises.

    C and E are integrated over the shaped pulse from its start: C on the pair's drive through the mirrors, held
    up by the clamp while it is low; E on M15 and, until the latch fires, Ih through M12, against M14. The output
    chain follows once E crosses the second inverter's threshold."""
    start = pulse.crossing(pulse.vth)
    if start is None:
        raise ModelError(f"{block.where}: the {pulse.count} pe pulse never reaches VTH")
    vdd = block.vdd
    level = block.trip_level(True)

    # the mirrors' currents into C against the input, from the baseline up to the peak, with C at its trip level
    bottom = float(np.min(pulse.vin)) - pulse.vth
    peak = float(np.max(pulse.vin)) - pulse.vth
    points = np.linspace(bottom - abs(trip_shift), peak, DRIVE_POINTS)
    splits = [block.split(pulse.vth + point, pulse.vth, level, clamped=False) for point in points]
    sink = np.array([split.i8 + split.i29 for split in splits])
    source = np.array([split.i11 for split in splits])

    # M11 follows the input through B and then D. A barely moves while the clamp conducts, because the clamp
    # gives up what M1 loses, so M8 follows the input at once
    middle = block.split(pulse.vth, pulse.vth, level, clamped=False)
    lag = (node_capacitance(block, "B", middle.vb) / block.conductance("M4", middle.vb)
           + node_capacitance(block, "D", middle.vd) / block.conductance("M10", block.vdd - middle.vd))

    # the clamp's current leaves A, so M8 loses k times as much with it
    gate = block.clamp_gate
    gain = 1.0 + block.design.bias["k"]
    levels = np.linspace(0.0, min(gate, middle.va, tables.VSB[-1]) - 1e-3, CLAMP_POINTS)
    clamp = np.array([gain * block.clamp(vc, middle.va) for vc in levels])

    ih = block.ih(vdd - SWING_VDS)

    # M15 and M6 pull E up, and both run out of drain voltage as E nears VDD, so E falls as soon as M14 conducts;
    # H sits close to E there, because M12 is fully on
    e_levels = np.linspace(0.0, vdd, SINK_POINTS)
    pull_up = np.array([block.mirror("M15", vdd - ve) for ve in e_levels])
    held = np.array([block.ih(ve) for ve in e_levels])
    flip = block.flip_level()
    threshold = block.threshold
    c_node = node_capacitance(block, "C", level)
    e_node = node_capacitance(block, "E", 0.5 * (vdd + threshold))
    bridge = bridge_capacitance(block, ("C", "E"))
    determinant = (c_node + bridge) * (e_node + bridge) - bridge * bridge
    gate_m2 = _caps(block, "M2", vdd - (middle.vs - pulse.vth))["cgate"]  # at the pair's own gate drive

    # rest: C where the clamp takes what the mirrors sink, E at the supply
    sinking = float(np.interp(bottom - trip_shift, points, sink))
    sourcing = float(np.interp(bottom - trip_shift, points, source))
    vc = _equilibrium(lambda node: sourcing - sinking + float(np.interp(node, levels, clamp)), levels[0], levels[-1])
    ve = vdd
    for step in range(len(pulse.times)):
        # kickback: the tail follows half of VIN's rise, and half of M2's gate capacitance couples it onto VTH
        kick = pulse.rth * 0.5 * gate_m2 * 0.5 * max(pulse.slope(pulse.times[step]), 0.0)
        overdrive = pulse.vin[step] - pulse.vth - kick - trip_shift
        sinking = float(np.interp(overdrive, points, sink))
        sourcing += (float(np.interp(overdrive, points, source)) - sourcing) * TIME_STEP / lag
        into_c = sourcing - sinking + float(np.interp(vc, levels, clamp))
        latched = ve < flip
        into_c += ih if latched else 0.0
        into_e = (float(np.interp(ve, e_levels, pull_up)) + (0.0 if latched else float(np.interp(ve, e_levels, held)))
                  - block.current("M14", vc, max(ve, 0.0)))
        dvc = ((e_node + bridge) * into_c + bridge * into_e) / determinant * TIME_STEP
        dve = (bridge * into_c + (c_node + bridge) * into_e) / determinant * TIME_STEP
        vc = min(max(vc + dvc, 0.0), vdd)
        ve = min(ve + dve, vdd)
        if ve <= threshold:
            slope = max(-dve / TIME_STEP, 1e3)
            done = float(pulse.times[step])
            break
    else:
        return math.inf
    ramp = 0.5 * vdd / slope
    return done - start + sum(chain(block, load_f, ramp).values())
