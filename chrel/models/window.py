"""Input window: from where the pair and its tail are first saturated together, with VIN and VTH moving together,
up to where the tail current has fallen by a tenth, as the window bench measures it."""

from chrel.models.ct3 import SMALL_VDS, _bisect
from chrel.models.devices import ModelError

BOTTOM = -0.3  # V, lowest common level sought, where the window bench starts
TAIL_DROP = 0.9  # share of the tail current at the lower edge that marks the upper edge
STEP = 0.05  # V, of the scan that brackets each edge


def _margin(block, level):
    """Least of |VDS| - VDSAT over M1 and M5 at a common level of VIN and VTH, V, with the tail current."""
    split = block.split(level, level, block.trip_level(True))
    pair = block.curve("M1", max(split.vs - split.va, SMALL_VDS), block.body("M1", split.vs))
    tail = block.curve("M5", max(block.vdd - split.vs, SMALL_VDS))
    pair_margin = (split.vs - split.va) - pair.at("vdsat", split.vs - level)
    tail_margin = (block.vdd - split.vs) - tail.at("vdsat", block.reference)
    return min(pair_margin, tail_margin), block.tail(split.vs)


def window(block):
    """(lower edge, upper edge) in V, each found by a scan upward in STEP and then bisection."""
    where = f"{block.where}: input window"
    level = BOTTOM
    while _margin(block, level)[0] < 0:
        level += STEP
        if level >= block.vdd:
            raise ModelError(f"{where}: the pair and the tail are never saturated together")
    low = level if level == BOTTOM else _bisect(lambda value: _margin(block, value)[0], level - STEP, level, where, 1e-3)
    plateau = _margin(block, low)[1]

    def shortfall(value):
        return TAIL_DROP * plateau - _margin(block, value)[1]

    level = low
    while shortfall(level + STEP) < 0:
        level += STEP
        if level + STEP >= block.vdd:
            raise ModelError(f"{where}: the tail current never falls to {TAIL_DROP:g} of its value at the lower edge")
    return low, _bisect(shortfall, level, level + STEP, where, 1e-3)


def needed(bench, overdrive=0.020):
    """The levels the window must hold: the baseline, and the highest binding VTH plus the overdrive."""
    return bench["baseline_v"], bench["baseline_v"] + bench["threshold_max_mv"] * 1e-3 + overdrive
