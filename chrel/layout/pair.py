"""Finger orders for matched devices and for devices that share one island."""

from chrel.layout.draw import LayoutError
from chrel.layout.mos import Finger, Island


def _drain_out(first, second, nf):
    """A, then pairs of fingers around shared drains, then the last finger.

    With nf even the order is A BB AA .. BB A, which is common-centroid. With nf
    odd it is A BB AA .. AA B, whose centroids lie a third of a pitch apart.
    """
    pairs = [second if index % 2 == 0 else first for index in range(nf - 1)]
    last = first if nf % 2 == 0 else second
    return [first] + [device for device in pairs for _ in range(2)] + [last]


def _source_out(first, second, nf):
    """Units of two fingers around a drain, in the order ABBA ABBA .."""
    units = [first if index % 4 in (0, 3) else second for index in range(nf)]
    return [device for device in units for _ in range(2)]


def pair_island(first, second, width, length, nf, source):
    """One island holding both devices of a matched pair.

    first and second are (device, drain, gate). Each device gets nf fingers.
    """
    if nf < 1:
        raise LayoutError(f"{first[0]}, {second[0]}: a pair needs one finger or more")
    order = _source_out(first, second, nf) if nf % 4 == 0 else _drain_out(first, second, nf)
    fingers = [Finger(device, gate, length) for device, _, gate in order]
    if nf % 4 == 0:
        strips = [source]
        for index in range(0, len(order), 2):
            strips += [order[index][1], source]
    else:
        count = len(order)
        strips = [source if index % 2 else order[min(index, count - 1)][1] for index in range(count + 1)]
    island = Island(width, fingers, strips)
    _check_drains(island, order)
    return island


def _check_drains(island, order):
    for index, (device, drain, _) in enumerate(order):
        sides = island.strips[index], island.strips[index + 1]
        if drain not in sides:
            raise LayoutError(f"{device}: finger {index} is not on its drain")


def cross_quad(first, second, width, length, nf, source):
    """Two islands, one per row, with the devices swapped between the rows."""
    if nf % 2:
        raise LayoutError(f"{first[0]}, {second[0]}: a cross-quad needs an even finger count")
    return (pair_island(first, second, width, length, nf // 2, source),
            pair_island(second, first, width, length, nf // 2, source))


def chain(width, units, source):
    """Island from units in order, each (device, count, drain, gate, length).

    A unit of two fingers is S D S and shares its sources with its neighbours. A
    unit of one finger may only stand at an end, with its drain outward.
    """
    fingers, strips = [], []
    for index, (device, count, drain, gate, length) in enumerate(units):
        finger = Finger(device, gate, length)
        if count == 2:
            if not strips:
                strips.append(source)
            strips += [drain, source]
            fingers += [finger, finger]
        elif count == 1 and index == 0:
            strips += [drain, source]
            fingers.append(finger)
        elif count == 1 and index == len(units) - 1:
            if not strips:
                strips.append(source)
            strips.append(drain)
            fingers.append(finger)
        else:
            raise LayoutError(f"{device}: a single finger must stand at an end of its island")
    return Island(width, fingers, strips)


def line(width, pieces, source):
    """Islands from pieces in order, each (device, count, drain, gate, length).

    A piece of even count is drawn as units of two fingers around a drain. An odd
    piece puts one finger at an island end with its drain outward, so an odd piece
    after the first closes its island and the next piece starts a new one.
    """
    islands, units = [], []
    for device, count, drain, gate, length in pieces:
        if count < 1:
            raise LayoutError(f"{device}: a piece needs one finger or more")
        doubles = [(device, 2, drain, gate, length)] * (count // 2)
        if count % 2 == 0:
            units += doubles
        elif not units:
            units = [(device, 1, drain, gate, length)] + doubles
        else:
            islands.append(chain(width, units + doubles + [(device, 1, drain, gate, length)], source))
            units = []
    if units:
        islands.append(chain(width, units, source))
    return islands


def mirrored(islands):
    """The same islands read from the other end."""
    return [Island(island.width, island.fingers[::-1], island.strips[::-1]) for island in reversed(islands)]
