"""Rows of multi-finger MOS devices with their dummies, straps and met2 tracks."""

from dataclasses import dataclass

import klayout.db as db

from chrel.layout import tech
from chrel.layout.draw import Drawing, LayoutError, spread, via1

# GATE SIDE
PC_TOP = -tech.PC_DIFF
PC_BOTTOM = PC_TOP - tech.CONTACT
BAR_TOP = PC_TOP + tech.PAD_LICON_END
BAR_BOTTOM = PC_BOTTOM - tech.PAD_LICON_END
NPC_TOP = PC_TOP + tech.NPC_LICON
NPC_BOTTOM = PC_BOTTOM - tech.NPC_LICON
GATE_TRACK = (PC_TOP + PC_BOTTOM) // 2  # the first gate track sits on the bar contacts
RISER_TOP = GATE_TRACK + tech.VIA_REACH

# SOURCE AND DRAIN SIDE
SD_TRACK = tech.VIA_REACH

HALF_WIRE = tech.WIRE // 2
HALF_CUT = tech.CONTACT // 2


@dataclass(frozen=True)
class Finger:
    device: object  # None for a dummy
    gate: str
    length: int


@dataclass
class Island:
    width: int
    fingers: list
    strips: list

    def __post_init__(self):
        if len(self.strips) != len(self.fingers) + 1:
            raise LayoutError("an island needs one strip more than it has fingers")
        if not self.fingers:
            raise LayoutError("an island needs at least one finger")


@dataclass(frozen=True)
class Track:
    net: str
    y: int
    left: int
    right: int


def strip_width(length):
    """Strip between two gates: room for the contact, the bar gap and two li bars."""
    return tech.snap(max(
        tech.SD_MIN,
        tech.POLY_SPACE + max(0, tech.PAD_WIDTH - length),
        tech.LI_SPACE + tech.LI_MIN_LENGTH - length,
    ))


def device_island(device, width, length, nf, drain, gate, source):
    """One device, sources first: S D S D ..."""
    strips = [source if index % 2 == 0 else drain for index in range(nf + 1)]
    return Island(width, [Finger(device, gate, length)] * nf, strips)


def with_dummies(island, rail, longest=None):
    """Adds a dummy at each end, tied to the rail.

    A dummy shares the end strip when that strip is the rail. Where the end strip
    is a drain the dummy gets an island of its own, so that it stays shorted.
    A dummy is no longer than longest, where that is given.
    """
    fingers = list(island.fingers)
    strips = list(island.strips)
    before, after = [], []
    first = Finger(None, rail, min(fingers[0].length, longest or fingers[0].length))
    last = Finger(None, rail, min(fingers[-1].length, longest or fingers[-1].length))
    if strips[0] == rail:
        fingers.insert(0, first)
        strips.insert(0, rail)
    else:
        before.append(Island(island.width, [first], [rail, rail]))
    if strips[-1] == rail:
        fingers.append(last)
        strips.append(rail)
    else:
        after.append(Island(island.width, [last], [rail, rail]))
    return before + [Island(island.width, fingers, strips)] + after


def _ordered(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen


class Row:
    """Diffusion islands side by side, between y = 0 and their finger width.

    Gates are contacted on poly bars below the diffusion and reach met2 tracks
    under it. Sources and drains are strapped on li1 and met1 and reach met2
    tracks laid over the diffusion, one track for each net of the row.
    """

    def __init__(self, name, islands, rail, channel, lvt, quiet=None, order=None, taps=None):
        if not islands:
            raise LayoutError(f"{name}: a row needs at least one island")
        self.name = name
        self.islands = islands
        self.rail = rail
        self.channel = channel
        self.lvt = lvt
        self.quiet = quiet  # gate nets that need no shield; None shields every pair
        self.order = order  # strip tracks from the diffusion outwards, where given
        self.taps = taps or {}  # net: x of further vias on its strip track
        self.internal = set()  # nets whose tracks stay inside the row
        self.drawing = Drawing(name)
        self.fingers = []  # (device, left, right, island index)
        self.tracks = []
        self._vias = {}
        self._licons = []
        self._draw()

    # NETS AND TRACKS
    def _assign_tracks(self):
        gates = _ordered(f.gate for island in self.islands for f in island.fingers if f.device)
        strips = _ordered(net for island in self.islands for net in island.strips if net != self.rail)
        # the rail runs between the first two signals, which then couple less
        strips = strips[:1] + [self.rail] + strips[1:]
        shields = []
        if self.order is not None:
            # The rail may stand more than once, its first track taking the straps and the
            # others shielding; None leaves a track free, which keeps two neighbours apart.
            named = [net for net in self.order if net is not None]
            if sorted(set(named)) != sorted(strips) or any(
                    named.count(net) > 1 for net in named if net != self.rail):
                raise LayoutError(f"{self.name}: track order {self.order} is not the row's strip nets {strips}")
            first = self.order.index(self.rail)
            shields = [index for index, net in enumerate(self.order) if net == self.rail and index != first]
            strips = list(self.order)
        self.gate_y, self.shield_y = {}, []
        y = GATE_TRACK
        for index, net in enumerate(self._gate_order(gates)):
            if index:
                previous = list(self.gate_y)[-1]
                if self.quiet is None or not {net, previous} & set(self.quiet):
                    y -= tech.TRACK_PITCH
                    self.shield_y.append(y)
                y -= tech.TRACK_PITCH
            self.gate_y[net] = y
        self.strip_y = {}
        for index, net in enumerate(strips):
            if net is not None:
                self.strip_y.setdefault(net, SD_TRACK + index * tech.TRACK_PITCH)
        self.strip_shields = [SD_TRACK + index * tech.TRACK_PITCH for index in shields]

    def _gate_order(self, gates):
        """Quiet gate nets between the switching ones, so that fewer shields are needed."""
        if self.quiet is None:
            return gates
        loud = [net for net in gates if net not in self.quiet]
        calm = [net for net in gates if net in self.quiet]
        order = []
        while loud or calm:
            for pool in (loud, calm):
                if pool:
                    order.append(pool.pop(0))
        return order

    def _via(self, net, x, y):
        via1(self.drawing, x, y)
        self._vias.setdefault((net, y), []).append(x)

    def _draw(self):
        self._assign_tracks()
        lengths = [f.length for island in self.islands for f in island.fingers]
        inner = strip_width(min(lengths))
        outer = max(inner, tech.SD_END)
        x = 0
        for index, island in enumerate(self.islands):
            if index:
                x += tech.DIFF_SPACE
            x = self._island(index, island, x, inner, outer)
        self.width = x
        self._npc()
        for net, xs in self.taps.items():
            for x in xs:
                self._via(net, x, self.strip_y[net])
        for (net, y), xs in self._vias.items():
            left = min(xs) - tech.VIA_REACH
            right = max(xs) + tech.VIA_REACH
            self.drawing.box("met2", left, y - HALF_WIRE, right, y + HALF_WIRE)
            self.tracks.append(Track(net, y, left, right))

        # RAIL SHIELDS BETWEEN STRIP TRACKS, ACROSS THE ROW
        for y in self.strip_shields:
            self.drawing.box("met2", 0, y - HALF_WIRE, self.width, y + HALF_WIRE)
            self.tracks.append(Track(self.rail, y, 0, self.width))

        # RAIL SHIELDS BETWEEN GATE TRACKS
        gate_tracks = [track for track in self.tracks if track.y in self.gate_y.values()]
        for y in self.shield_y:
            left = min(track.left for track in gate_tracks)
            right = max(track.right for track in gate_tracks)
            self.drawing.box("met2", left, y - HALF_WIRE, right, y + HALF_WIRE)
            self.tracks.append(Track(self.rail, y, left, right))

    # ONE ISLAND
    def _island(self, index, island, x, inner, outer):
        drawing = self.drawing
        count = len(island.fingers)
        strips, gates = [], []
        cursor = x
        for position in range(count + 1):
            width = outer if position in (0, count) else inner
            strips.append((cursor, cursor + width))
            cursor += width
            if position < count:
                length = island.fingers[position].length
                gates.append((cursor, cursor + length))
                cursor += length
        top = island.width
        drawing.box("diff", x, 0, cursor, top)

        for finger, (left, right) in zip(island.fingers, gates):
            drawing.box("poly", left, BAR_BOTTOM, right, top + tech.ENDCAP)
            self.fingers.append((finger.device, left, right, index))

        strip_li = [self._strip(net, span, top) for net, span in zip(island.strips, strips)]

        position = 0
        while position < count:
            finger = island.fingers[position]
            if finger.device is None:
                outward_left = position == 0
                strip = 0 if outward_left else count
                self._dummy_pad(gates[position], outward_left, strip_li[strip])
                position += 1
                continue
            end = position
            while (end + 1 < count and island.fingers[end + 1].device is not None
                   and island.fingers[end + 1].gate == finger.gate):
                end += 1
            self._bar(gates[position][0], gates[end][1], finger.gate)
            position = end + 1
        return cursor

    # SOURCE AND DRAIN STRIP
    def _strip(self, net, span, top):
        drawing = self.drawing
        left, right = span
        centre = left + (right - left) // 2 // tech.GRID * tech.GRID
        edges = spread(tech.DIFF_LICON, top - tech.DIFF_LICON, tech.CONTACT, tech.LICON_SPACE)
        for bottom in edges:
            drawing.box("licon", centre - HALF_CUT, bottom, centre + HALF_CUT, bottom + tech.CONTACT)
        low = edges[0] - tech.LI_LICON_END
        high = edges[-1] + tech.CONTACT + tech.LI_LICON_END
        if high - low < tech.LI_MIN_LENGTH:
            extra = tech.snap((tech.LI_MIN_LENGTH - (high - low)) / 2)
            low, high = low - extra, high + extra
        li = drawing.box("li", centre - HALF_CUT, low, centre + HALF_CUT, high)

        # The met1 strap stops at the strip's own track, so that it runs past
        # as little of the gates and of the other tracks as it can.
        y = self.strip_y[net]
        strap = max(y + tech.VIA_REACH, tech.M1_MIN_LENGTH)
        for bottom in spread(max(tech.DIFF_LICON, low), min(top - tech.DIFF_LICON, high, strap - tech.M1_MCON_END),
                             tech.CONTACT, tech.MCON_SPACE):
            drawing.box("mcon", centre - HALF_CUT, bottom, centre + HALF_CUT, bottom + tech.CONTACT)
        drawing.box("met1", centre - HALF_WIRE, 0, centre + HALF_WIRE, strap)
        self._via(net, centre, y)
        return (centre, li)

    # GATE BAR OF A RUN OF FINGERS ON ONE NET
    def _bar(self, left, right, net):
        drawing = self.drawing
        extra = tech.snap(max(0, tech.PAD_WIDTH - (right - left)) / 2)
        left, right = left - extra, right + extra
        drawing.box("poly", left, BAR_BOTTOM, right, BAR_TOP)
        margin = tech.PAD_LICON_END if right - left >= tech.CONTACT + 2 * tech.PAD_LICON_END else tech.PAD_LICON
        edges = spread(left + margin, right - margin, tech.CONTACT, tech.LICON_SPACE)
        for edge in edges:
            drawing.box("licon", edge, PC_BOTTOM, edge + tech.CONTACT, PC_TOP)
            self._licons.append(edge)
        low = edges[0] - tech.LI_LICON_END
        high = edges[-1] + tech.CONTACT + tech.LI_LICON_END
        if high - low < tech.LI_MIN_LENGTH:
            extra = tech.snap((tech.LI_MIN_LENGTH - (high - low)) / 2)
            low, high = low - extra, high + extra
        drawing.box("li", low, PC_BOTTOM, high, PC_TOP)
        centre = (left + right) // 2 // tech.GRID * tech.GRID
        drawing.box("mcon", centre - HALF_CUT, PC_BOTTOM, centre + HALF_CUT, PC_TOP)
        y = self.gate_y[net]
        drawing.box("met1", centre - HALF_WIRE, y - tech.VIA_REACH, centre + HALF_WIRE, RISER_TOP)
        self._via(net, centre, y)

    # DUMMY GATE TIED TO ITS OUTER STRIP
    def _dummy_pad(self, gate, outward_left, strip):
        drawing = self.drawing
        left, right = gate
        width = max(right - left, tech.PAD_WIDTH)
        if outward_left:
            left = right - width
        else:
            right = left + width
        drawing.box("poly", left, BAR_BOTTOM, right, BAR_TOP)
        centre = (left + right) // 2 // tech.GRID * tech.GRID
        drawing.box("licon", centre - HALF_CUT, PC_BOTTOM, centre + HALF_CUT, PC_TOP)
        self._licons.append(centre - HALF_CUT)
        strip_centre, strip_li = strip
        low = min(centre - HALF_CUT - tech.LI_LICON_END, strip_centre - HALF_CUT)
        high = max(centre + HALF_CUT + tech.LI_LICON_END, strip_centre + HALF_CUT)
        drawing.box("li", low, PC_BOTTOM, high, PC_TOP)
        drawing.box("li", strip_centre - HALF_CUT, PC_BOTTOM, strip_centre + HALF_CUT, strip_li.bottom)

    def _npc(self):
        left = min(self._licons) - tech.NPC_LICON
        right = max(self._licons) + tech.CONTACT + tech.NPC_LICON
        self.drawing.box("npc", left, NPC_BOTTOM, right, NPC_TOP)

    # QUERIES
    def gates(self):
        """Each finger as (device, gate box), dummies as None."""
        for device, left, right, index in self.fingers:
            yield device, db.Box(left, 0, right, self.islands[index].width)

    def devices(self):
        """Finger count of each real device in the row."""
        counts = {}
        for device, *_ in self.fingers:
            if device is not None:
                counts[device] = counts.get(device, 0) + 1
        return counts

    def dummies(self):
        return [finger for finger in self.fingers if finger[0] is None]
