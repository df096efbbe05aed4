"""Models of the ct3 block at every corner of the specification, read from the device tables."""


from chrel import benches
from chrel.models import area, ct3, current, delay, offset, window
from chrel.models.devices import ModelError

# The fixed seeds put the highest rising trip of the 40 samples at +2.54 sigma (design review D3).
WORST_SAMPLE = 2.54
MISMATCH_CORNER = "tt"


def evaluate(design, spec, shaper, tables, names=None, worst_sample=WORST_SAMPLE):
    """Predicted figures of design: {"corners": {name: figures}, "mismatch": figures, "area_um2": value}; the worst
    mismatch sample's rising trip sits worst_sample sigma above the mean."""
    names = list(names or spec.corners)
    bench = spec.bench
    pulses = delay.pulses(spec, shaper)
    undershoot = bench["baseline_v"] - benches.undershoot(shaper, 2 * bench["pe_mv"] * 1e-3)
    ramp_vth = bench["baseline_v"] + bench["ramp_threshold_mv"] * 1e-3
    load = bench["load_ff"] * 1e-15

    found = {}
    blocks = {}
    for name in names:
        corner = spec.corner(name)
        block = ct3.Block(design, tables.corner(name), corner["vdd"])
        blocks[name] = block
        up, down = block.trip(ramp_vth, True), block.trip(ramp_vth, False)
        supply = current.states(block, bench, undershoot)
        state, worst = current.worst(supply)
        low, high = window.window(block)
        found[name] = {
            "td_od20_ns": [delay.delay(block, pulse, load_f=load) * 1e9 for pulse in pulses],
            "trip_up_mv": up * 1e3,
            "trip_down_mv": down * 1e3,
            "hyst_mv": (up - down) * 1e3,
            "offset_mv": 0.5 * (up + down) * 1e3,
            "idd_ua": worst * 1e6,
            "idd_state": state,
            "idd_states_ua": {key: value * 1e6 for key, value in supply.items()},
            "window_low_v": low,
            "window_high_v": high,
        }

    mismatch = {}
    if MISMATCH_CORNER in blocks:
        block = blocks[MISMATCH_CORNER]
        spread = offset.offset(block, tables.pelgrom, ramp_vth)
        shift = worst_sample * spread["sigma"]
        worst_delay = max(delay.delay(block, pulse, trip_shift=shift, load_f=load) for pulse in pulses)
        least, most, figure = offset.limits(spread["mean"], spread["sigma"])
        mismatch = {
            "offset_mean_mv": spread["mean"] * 1e3,
            "offset_sigma_mv": spread["sigma"] * 1e3,
            "offset_low_mv": least * 1e3,
            "offset_high_mv": most * 1e3,
            "offset_mv": figure * 1e3,
            "hyst_sigma_mv": spread["hysteresis_sigma"] * 1e3,
            "td_od20_worst_ns": worst_delay * 1e9,
            "worst_sample_sigma": worst_sample,
            "shares_mv": {name: value * 1e3 for name, value in spread["shares"].items()},
        }
    return {"corners": found, "mismatch": mismatch, "area_um2": area.area_um2(design)}


__all__ = ["ModelError", "evaluate"]
