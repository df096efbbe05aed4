"""Static model of the ct3 block at one corner: bias currents, the pair's split, node C's balance and its states."""

import math
from dataclasses import dataclass

from chrel import tables
from chrel.models.devices import ModelError

# SOLVER LIMITS
STEPS = 60  # bisection steps, each halving the bracket
SECANT_STEPS = 8
CHECK = 1e-5  # V, each side of a secant root at which the crossing is confirmed
START_LOADS = (0.6, 0.6)  # V, A and B where each solve of the preamplifier starts
START_PAIR = 0.45  # V, the pair's gate drive where the solve of S starts
TRIP_SPAN = 0.05  # V, each side of VTH in which a trip point is sought, past the offset and hysteresis limits

# LEVELS
SWING_VDS = 0.6  # V, |VDS| of a device whose drain swings, read at mid-rail
SMALL_VDS = 0.05  # V, |VDS| of a switch that is fully on, the table's lowest
FLOOR = 1e-3  # V, lowest level of a load node
# Read once off the ramp of trig at tt (python3 benches/models/trip_levels.py designs/trig.toml), the levels just
# before each flip; the other corners and trig_wide check them.
FALLING_E = 0.19  # V, E as the latch fires on the falling trip, where M14 leaves its triode region (0.192 V)
H_DROP = 0.13  # V, M12's drop from H to E at the rising trip (0.127 V)
REST_FLOOR = 0.2  # V, below which C never rests: the clamp there carries more than the whole tail


@dataclass
class Split:
    """Currents and node levels of the preamplifier and the mirrors into C at one VIN."""

    vin: float
    vs: float
    i1: float
    i2: float
    va: float
    vb: float
    i8: float
    i9: float
    i11: float
    i29: float
    clamp: float  # from A into C through M21 and M30
    vd: float

    @property
    def mirrored(self):
        """Current into C from M11 less the sinks M8 and M29."""
        return self.i11 - self.i8 - self.i29

    @property
    def into_c(self):
        """Current into C with the clamp, and with M13 off."""
        return self.mirrored + self.clamp


def _bisect(function, low, high, where, tolerance=1e-7):
    """Root of an increasing function between low and high, by regula falsi with the Illinois step."""
    f_low, f_high = function(low), function(high)
    if f_low > 0 or f_high < 0:
        raise ModelError(f"{where}: no root between {low:.4g} and {high:.4g} ({f_low:.3g}, {f_high:.3g})")
    side = 0
    for _ in range(STEPS):
        if f_high == f_low:
            break
        middle = high - f_high * (high - low) / (f_high - f_low)
        if not low < middle < high:
            middle = 0.5 * (low + high)
        value = function(middle)
        if value > 0:
            high, f_high = middle, value
            if side == 1:
                f_low *= 0.5
            side = 1
        else:
            low, f_low = middle, value
            if side == -1:
                f_high *= 0.5
            side = -1
        if high - low < tolerance or value == 0:
            return middle
    return 0.5 * (low + high)


def _near(function, guess, low, high, where, tolerance=1e-7, confirm=True):
    """Root of an increasing function near guess by secant steps, falling back on _bisect over [low, high];
    confirm=False skips the check of the crossing, for a function that rises everywhere."""
    x0 = min(max(guess, low), high)
    x1 = min(x0 + 1e-3, high) if x0 < high else x0 - 1e-3
    f0, f1 = function(x0), function(x1)
    for _ in range(SECANT_STEPS):
        if f1 == f0:
            break
        x2 = x1 - f1 * (x1 - x0) / (f1 - f0)
        if not low <= x2 <= high:
            break
        if abs(x2 - x1) < tolerance:
            # an increasing function crosses upward here; a crossing the other way is a root of a piece that the
            # device tables cut off, so the bracket is searched instead
            if not confirm or function(max(x2 - CHECK, low)) <= 0 <= function(min(x2 + CHECK, high)):
                return x2
            break
        x0, f0 = x1, f1
        x1, f1 = x2, function(x2)
    return _bisect(function, low, high, where, tolerance)


class Block:
    """ct3 at one corner, from the device tables; shift gives a device's |Vth| shift in V (mismatch)."""

    def __init__(self, design, corner, vdd, shift=None):
        self.design = design
        self.corner = corner
        self.vdd = vdd
        self.shift = shift or {}
        self._levels = {}
        self._trips = {}
        self.where = f"{design.source}: corner {corner.name}"
        self.reference = self.diode("MB", design.bias["ibias_ua"] * 1e-6)
        self.bleed_gate = self.diode("M18", self.mirror("M7", SWING_VDS))
        self.clamp_gate = self.clamp_level()
        self.threshold = self.inverter_threshold("M16", "M17")

    # DEVICES
    def curve(self, name, vds, vsb=0.0):
        device = self.design.devices[name]
        if vds > self.vdd + 1e-9:
            raise ModelError(f"{self.where}: {name} would sit at |VDS| = {vds:.3f} V, above the supply")
        return self.corner.curve(device.model, device.w, device.l, device.nf, max(vds, SMALL_VDS), vsb)

    def current(self, name, vgs, vds, vsb=0.0):
        vgs -= self.shift.get(name, 0.0)
        if vds <= 0.0:
            return 0.0
        curve = self.curve(name, vds, vsb)
        if vgs <= curve.vgs[0]:
            return 0.0
        found = curve.current(min(vgs, curve.vgs[-1]))
        # below the tables' least |VDS| the channel is a resistor
        return found * min(vds / SMALL_VDS, 1.0)

    def vgs_for(self, name, current, vds, vsb=0.0):
        return self.curve(name, vds, vsb).vgs_for(current) + self.shift.get(name, 0.0)

    def conductance(self, name, level):
        """gm of a diode-connected device with its gate and drain at |VGS| = level, S."""
        curve = self.curve(name, level)
        return curve.at("gm", level - self.shift.get(name, 0.0))

    def diode(self, name, current, vsb=0.0):
        """|VGS| of a diode-connected device at current, with |VDS| = |VGS|."""
        vgs = SWING_VDS
        for _ in range(4):
            vgs = self.vgs_for(name, current, vgs, vsb)
        return vgs

    def body(self, name, source):
        """|VSB| of a device whose source sits at level source, from where its bulk is tied."""
        drain, gate, source_net, bulk = self.design.module.TERMINALS[name]
        if bulk == source_net:
            return 0.0
        # the tables reach 0.8 V of body bias; a PMOS source further below VDD only appears while a solver
        # brackets a node, or for M13 in the high state, where Ih hardly depends on it
        return min(max(self.vdd - source if bulk == "VDD" else source, 0.0), tables.VSB[-1])

    def mirror(self, name, vds):
        """Current of a PMOS mirror from the reference diode MB."""
        return self.current(name, self.reference, vds)

    # BIAS
    def bleed(self, name, vds):
        return self.current(name, self.bleed_gate, vds)

    def ih(self, vh):
        return self.mirror("M6", self.vdd - vh)

    def tail(self, vs):
        return self.mirror("M5", self.vdd - vs)

    # PREAMPLIFIER AND MIRRORS
    def split(self, vin, vth, vc, clamped=True):
        """The pair, loads and mirrors at VIN and VTH, with node C at vc; clamped=False leaves the clamp out."""
        side = (lambda node: self.clamp(vc, node)) if clamped else None
        found = {}

        # for each level of S the load nodes settle against their own branch, so the sum of the branches is
        # an increasing function of S alone
        def excess(vs):
            va, i1, i3 = self._load("M3", "M19", vs, vs - vin, found.get("va", START_LOADS[0]), side)
            vb, i2, i4 = self._load("M4", "M20", vs, vs - vth, found.get("vb", START_LOADS[1]))
            found.update(vs=vs, va=va, vb=vb, i1=i1, i2=i2, i3=i3, i4=i4)
            return i1 + i2 - self.tail(vs)

        vs = _near(excess, max(vin, vth) + START_PAIR, max(vin, vth, 0.0), self.vdd - SMALL_VDS,
                   f"{self.where}: tail node S", 1e-6, confirm=False)
        excess(vs)
        va, vb, i1, i2, i3, i4 = (found[key] for key in ("va", "vb", "i1", "i2", "i3", "i4"))
        clamp = self.clamp(vc, va) if clamped else 0.0

        i8 = self.current("M8", va, vc) if i3 > 0 else 0.0
        i9 = 0.0
        vd = self.vdd
        if i4 > 0:
            vd = self.vdd - SWING_VDS
            for _ in range(3):
                i9 = self.current("M9", vb, vd)
                if i9 <= 0:
                    break
                vd = self.vdd - self.diode("M10", i9)
        i11 = self.current("M11", self.vdd - vd, self.vdd - vc) if i9 > 0 else 0.0
        i29 = self.bleed("M29", vc)
        return Split(vin, vs, i1, i2, va, vb, i8, i9, i11, i29, clamp, vd)

    def clamp(self, vc, va):
        """Current of the clamp M21 and M30 from A into C with C at vc."""
        gate = self.clamp_gate
        # above the tables' body bias the clamp's gate drive is gone
        if vc >= min(gate, va, tables.VSB[-1]):
            return 0.0
        return (self.current("M21", gate - vc, va - vc, vc) + self.current("M30", gate - vc, va - vc, vc))

    def _load(self, load, bleed, vs, drive, level, side=None):
        """Level of a load node with S at vs and the pair device's gate drive at drive, as (level, the pair
        device's current, the load's current). The load diode, the bleed and any side path (the clamp on A) share
        what the pair device passes, which falls as the node rises."""
        pair = "M1" if load == "M3" else "M2"
        body = self.body(pair, vs)

        def excess(node):
            found = self.current(load, node, node) + self.bleed(bleed, node) - self.current(pair, drive, vs - node, body)
            return found + side(node) if side else found

        # where the bleed takes nearly the whole branch the node falls until the bleed leaves saturation
        if excess(FLOOR) >= 0:
            node = FLOOR
        else:
            node = _near(excess, level, FLOOR, vs, f"{self.where}: node of {load}", 1e-5, confirm=False)
        return node, self.current(pair, drive, vs - node, body), self.current(load, node, node)

    # NODE C
    def trip_level(self, rising):
        if rising not in self._levels:
            self._levels[rising] = self._trip_level(rising)
        return self._levels[rising]

    def _trip_level(self, rising):
        """Level of C at a trip point. Rising, the latch fires as E falls through the second inverter's threshold,
        with M14 sinking M15's current and Ih through M12. Falling, it fires as E rises out of M14's triode region,
        with M14 sinking M15's current alone."""
        if not rising:
            return self.vgs_for("M14", self.mirror("M15", self.vdd - FALLING_E), FALLING_E)
        level = self.threshold
        ih = self.ih(self.vdd - SWING_VDS)
        vc = self.vgs_for("M14", self.mirror("M15", self.vdd - level) + ih, level)
        for _ in range(3):
            # H sits above C by M12's gate drive, and M6's drain sees it
            vh = self.vdd
            for _ in range(2):
                vh = min(vc + self.vgs_for("M12", ih, H_DROP, self.body("M12", vh)), self.vdd)
            ih = self.ih(vh)
            vc = self.vgs_for("M14", self.mirror("M15", self.vdd - level) + ih, level)
        return vc

    def balance(self, vth, delta, rising):
        """Net current into C at the level of a trip point, with VIN at VTH plus delta, A; M13 adds Ih on the
        falling side."""
        extra = 0.0 if rising else self.ih(self.high_h())
        return self.split(vth + delta, vth, self.trip_level(rising)).into_c + extra

    def trip(self, vth, rising):
        """VIN less VTH at the rising or falling trip point, V; nan where node C finds no balance near VTH."""
        key = (vth, rising)
        if key in self._trips:
            return self._trips[key]

        def balance(delta):
            return self.balance(vth, delta, rising)

        if balance(-TRIP_SPAN) > 0 or balance(TRIP_SPAN) < 0:
            self._trips[key] = math.nan
            return math.nan
        self._trips[key] = _near(balance, 0.0, -TRIP_SPAN, TRIP_SPAN, f"{self.where}: trip point", 1e-6)
        return self._trips[key]


    def high_h(self):
        """Level of H in the high state, where M13 carries Ih with its gate E at ground."""
        current = self.mirror("M6", SWING_VDS)
        level = SWING_VDS
        for _ in range(3):
            level = self.vgs_for("M13", current, SWING_VDS, self.body("M13", level))
        return level

    def flip_level(self):
        """Level of E at which the latch fires on the rising trip, taken as the second inverter's threshold (E
        sits 34 mV above it just before the flip in the ramp of trig at tt)."""
        return self.threshold

    # OUTPUT CHAIN
    def inverter_threshold(self, pull_down, pull_up):
        """Input level at which an inverter's pull-down and pull-up carry equal currents, output mid-rail."""
        half = 0.5 * self.vdd

        def excess(level):
            return self.current(pull_down, level, half) - self.current(pull_up, self.vdd - level, half)

        return _bisect(excess, SMALL_VDS, self.vdd - SMALL_VDS, f"{self.where}: threshold of {pull_down} and {pull_up}", 1e-5)

    def crowbar(self, level):
        """Current through the inverter M16 and M17 with its input E at level."""
        pull_up = self.vdd - level

        def excess(vf):
            return self.current("M16", level, vf) - self.current("M17", pull_up, self.vdd - vf)

        low, high = SMALL_VDS, self.vdd - SMALL_VDS
        # where one side pulls harder over the whole swing, the other side's current is what flows
        if excess(low) > 0:
            return self.current("M17", pull_up, self.vdd - low)
        if excess(high) < 0:
            return self.current("M16", level, high)
        vf = _bisect(excess, low, high, f"{self.where}: node F")
        return self.current("M16", level, vf)

    # REST OF C
    def clamp_level(self):
        """Gate level of the clamp M21 and M30: the diode stack M23 over M24, fed by M22, which leaves saturation
        when the stack needs nearly the whole supply."""
        def stack(level):
            # current of M23 over M24 with the stack at level, from the node X between them
            def excess(node):
                return self.current("M24", node, node) - self.current("M23", level - node, level - node, node)

            node = _bisect(excess, 0.0, level, f"{self.where}: node X")
            return self.current("M24", node, node)

        def balance(level):
            return stack(level) - self.mirror("M22", self.vdd - level)

        return _bisect(balance, 0.1, self.vdd - 1e-3, f"{self.where}: clamp gate VCL", 1e-5)

    def rest_level(self, vin, vth):
        """Level of C with OUT low, where the clamp makes up what M8 and M29 sink beyond M11. The clamp's current
        leaves A, so M8 loses k times as much with it."""
        split = self.split(vin, vth, self.trip_level(True), clamped=False)
        gain = 1.0 + self.design.bias["k"]

        def excess(vc):
            return -(split.mirrored + gain * self.clamp(vc, split.va))

        top = min(self.clamp_gate, split.va, tables.VSB[-1]) - 1e-3
        if excess(top) < 0:
            return top
        if excess(REST_FLOOR) > 0:
            raise ModelError(f"{self.where}: C rests below {REST_FLOOR} V at VIN {vin:.4f} V, VTH {vth:.4f} V")
        return _bisect(excess, REST_FLOOR, top, f"{self.where}: rest level of C", 1e-5)
