"""Supply current in every state that the supply bench reaches: branch currents and the reference."""

import math

from chrel.models.ct3 import SMALL_VDS, SWING_VDS


def _fixed(block, split):
    """Reference, tail, bleed reference and clamp bias, which flow in every state, A."""
    design = block.design
    return (design.bias["ibias_ua"] * 1e-6 + block.tail(split.vs) + block.mirror("M7", SWING_VDS)
            + block.mirror("M22", SWING_VDS))


def low(block, vin, vth):
    """OUT low: C rests on the clamp, E and H sit near VDD, and M6 and M15 carry only what M14 lets through."""
    rest = block.rest_level(vin, vth)
    split = block.split(vin, vth, rest)
    pull_up = block.mirror("M15", SWING_VDS) + block.ih(block.vdd - SWING_VDS)
    leak = min(block.current("M14", rest, block.vdd - SMALL_VDS), pull_up)
    return _fixed(block, split) + split.i9 + split.i11 + leak


def high(block, vin, vth):
    """OUT high: C near VDD, E at ground; what M8 and M29 sink from C comes through M13 and M11."""
    split = block.split(vin, vth, block.vdd - SMALL_VDS)
    return _fixed(block, split) + block.mirror("M15", SWING_VDS) + split.i9 + split.i8 + split.i29


def rising(block, vth):
    """Just below the rising trip point: M11 balances M8 and M29, Ih runs through M12 and M14, and the second
    inverter conducts with E at the level where the latch fires."""
    delta = block.trip(vth, True)
    if math.isnan(delta):
        return math.nan
    split = block.split(vth + delta, vth, block.trip_level(True))
    pull_up = block.mirror("M15", SWING_VDS) + block.ih(block.vdd - SWING_VDS)
    return _fixed(block, split) + pull_up + split.i9 + split.i11 + block.crowbar(block.flip_level())


def falling(block, vth):
    """Just above the falling trip point: M13 and M11 together balance M8 and M29."""
    delta = block.trip(vth, False)
    if math.isnan(delta):
        return math.nan
    split = block.split(vth + delta, vth, block.trip_level(False))
    return _fixed(block, split) + block.mirror("M15", SWING_VDS) + split.i9 + split.i8 + split.i29


def states(block, bench, undershoot_v, overdrive=0.020):
    """Supply current of every state at both ends of the binding threshold span, {state: A}."""
    found = {}
    for end, vth in (("low", bench["baseline_v"] + bench["threshold_min_mv"] * 1e-3),
                     ("high", bench["baseline_v"] + bench["threshold_max_mv"] * 1e-3)):
        found[f"baseline_{end}"] = low(block, bench["baseline_v"], vth)
        found[f"undershoot_{end}"] = low(block, undershoot_v, vth)
        found[f"out_high_{end}"] = high(block, vth + overdrive, vth)
        found[f"rising_{end}"] = rising(block, vth)
        found[f"falling_{end}"] = falling(block, vth)
    return found


def worst(found):
    """The state with the largest current, as (name, A); the first listed wins a tie, and a state that the model
    could not settle (nan) wins over every figure."""
    unsettled = [key for key, value in found.items() if math.isnan(value)]
    if unsettled:
        return unsettled[0], math.nan
    name = max(found, key=lambda key: found[key])
    return name, found[name]
