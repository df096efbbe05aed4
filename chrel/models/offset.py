"""Offset: the Pelgrom sigma of every device that sets the trip points, referred to the input through the block."""

import math

from chrel.models import ct3
from chrel.models.devices import ModelError

STEP = 1e-3  # V, the |Vth| shift that measures a device's weight at the input
SIGMAS = 3.0

# devices whose threshold moves a trip point, with the lvt models that the Pelgrom fit covers
DEVICES = ("M1", "M2", "M3", "M4", "M8", "M9", "M10", "M11", "M19", "M20", "M29", "M18", "M7", "M5", "MB", "M6",
           "M12", "M13", "M14", "M15")


def sigma_vth(design, pelgrom, name):
    """Pelgrom sigma of one device's threshold, V."""
    device = design.devices[name]
    if device.model not in pelgrom:
        raise ModelError(f"{design.source}: no Pelgrom fit for {device.model} of {name}")
    return pelgrom[device.model] * 1e-3 / math.sqrt(device.gate_area)


def weights(block, vth):
    """Input-referred shift of the rising and falling trip points per volt of each device's |Vth|, {name: (up, down)},
    from the change of C's balance that each shift makes at the nominal trip point over the balance's slope."""
    base = (block.trip(vth, True), block.trip(vth, False))
    slopes = [(block.balance(vth, delta + STEP, rising) - block.balance(vth, delta - STEP, rising)) / (2 * STEP)
              for delta, rising in zip(base, (True, False))]
    nominal = [block.balance(vth, delta, rising) for delta, rising in zip(base, (True, False))]
    found = {}
    for name in DEVICES:
        moved = ct3.Block(block.design, block.corner, block.vdd, {name: STEP})
        found[name] = tuple(
            -(moved.balance(vth, delta, rising) - balance) / STEP / slope
            for delta, rising, balance, slope in zip(base, (True, False), nominal, slopes)
        )
    return base, found


def offset(block, pelgrom, vth):
    """Mean offset, its sigma and the hysteresis sigma, V, and each device's share of the offset sigma."""
    (up, down), found = weights(block, vth)
    shares = {}
    for name, (weight_up, weight_down) in found.items():
        sigma = sigma_vth(block.design, pelgrom, name)
        shares[name] = (0.5 * (weight_up + weight_down) * sigma, (weight_up - weight_down) * sigma)
    sigma_offset = math.sqrt(sum(share[0] ** 2 for share in shares.values()))
    sigma_hysteresis = math.sqrt(sum(share[1] ** 2 for share in shares.values()))
    return {
        "mean": 0.5 * (up + down),
        "sigma": sigma_offset,
        "hysteresis_sigma": sigma_hysteresis,
        "shares": {name: share[0] for name, share in shares.items()},
    }


def limits(mean, sigma):
    """The figure the offset row judges: mean less and plus three sigma, and abs(mean) + 3 sigma."""
    return mean - SIGMAS * sigma, mean + SIGMAS * sigma, abs(mean) + SIGMAS * sigma
