"""The decision core: an NMOS row and a PMOS row that face each other across a gap."""

import itertools
from dataclasses import dataclass, field

import klayout.db as db

from chrel.layout import mos, tech
from chrel.layout.draw import Drawing, LayoutError, spread, via1
from chrel.layout.mos import HALF_CUT, HALF_WIRE, Track, _ordered, strip_width

# GAP SIDE, above the top edge of the diffusion at y = 0
GAP_PC_BOTTOM = tech.PC_DIFF
GAP_PC_TOP = GAP_PC_BOTTOM + tech.CONTACT
GAP_BAR_BOTTOM = GAP_PC_BOTTOM - tech.PAD_LICON_END
GAP_BAR_TOP = GAP_PC_TOP + tech.PAD_LICON_END
GAP_NPC_BOTTOM = GAP_PC_BOTTOM - tech.NPC_LICON
GAP_NPC_TOP = GAP_PC_TOP + tech.NPC_LICON
GAP_LEVEL = (GAP_PC_BOTTOM + GAP_PC_TOP) // 2  # the first level of the gap sits on the gate contacts
PAD_BOTTOM = GAP_LEVEL - tech.VIA_REACH
STRAP_TOP = PAD_BOTTOM - tech.M1_SPACE  # straps of the far side end here, clear of the gate pads
GAP_STRAP = 600  # reach of the met1 strap into a strip that leaves through the gap

PITCH = tech.WIRE + tech.M1_SPACE  # two met1 verticals side by side, centre to centre
LEVEL_PITCH = PITCH + 2 * tech.VIA_REACH - tech.WIRE  # levels far enough apart for verticals from both sides
HOLE_MARGIN = PITCH - (tech.SD_END - tech.WIRE) // 2  # from a neighbouring island to a vertical in a hole
SIDE = tech.TRACK_PITCH  # tracks of two coupled nets closer than this along x run side by side
COUPLING = 2  # a run side by side costs this many times its length, at a pitch of APART
APART = 2 * PITCH  # legs of two coupled nets at least this far apart run beside each other no more


@dataclass
class Hole:
    """Room in a row for verticals that pass from a row behind it into the gap."""

    nets: tuple
    spacing: int = 2 * PITCH
    width: int = field(init=False)

    def __post_init__(self):
        self.width = tech.snap(2 * HOLE_MARGIN + (len(self.nets) - 1) * self.spacing)

    def offsets(self):
        return [(net, HOLE_MARGIN + index * self.spacing) for index, net in enumerate(self.nets)]


@dataclass(frozen=True)
class Blank:
    """Extra room between two islands, so that legs of the facing rows line up."""

    width: int


@dataclass(frozen=True)
class Vertical:
    net: str
    x: int
    y: int  # where the met1 starts, in the row's frame
    kind: str  # strip, gate or hole


class CoreRow:
    """Islands hung from a common top edge at y = 0, which faces the gap.

    Gates on a gap net are contacted above the diffusion and their pads, like the
    strips of gap nets, leave as met1 verticals that the core routes. Every other
    gate is contacted on bars below the deepest island, with met2 tracks under
    them, and every other strip reaches a met2 track in a band just under the top
    edge.
    """

    def __init__(self, name, items, flavours, rail, channel, gap, quiet=None, coupled=()):
        islands = [item for item in items if isinstance(item, mos.Island)]
        if not islands:
            raise LayoutError(f"{name}: a row needs at least one island")
        if len(flavours) != len(items):
            raise LayoutError(f"{name}: one flavour for each island")
        self.name = name
        self.items = items
        self.islands = islands
        self.flavours = [flavour for item, flavour in zip(items, flavours) if isinstance(item, mos.Island)]
        self.rail = rail
        self.channel = channel
        self.gap = set(gap)
        self.quiet = quiet
        self.partners = {}
        for first, second in coupled:
            self.partners[first], self.partners[second] = second, first
        self.lvt = self.flavours[0] if len(set(self.flavours)) == 1 else None
        self.drawing = Drawing(name)
        self.fingers = []  # (device, left, right, island index)
        self.tracks = []
        self.verticals = []
        self.holes = []  # (net, x)
        self.spans = []  # (left, right) of each item
        self.internal = set()
        self.diffusions = []  # (box, lvt) of each island
        self._vias = {}
        self._far_licons = []
        self._gap_licons = []
        self._runs = []
        self._draw()

    # NETS AND TRACKS
    def _assign_tracks(self):
        fingers = [f for island in self.islands for f in island.fingers if f.device]
        gates = _ordered(f.gate for f in fingers if f.gate not in self.gap)
        strips = _ordered(net for island in self.islands for net in island.strips
                          if net != self.rail and net not in self.gap)
        if any(net == self.rail for island in self.islands for net in island.strips):
            strips = [self.rail] + strips
        self.strip_y = {net: -mos.SD_TRACK - index * tech.TRACK_PITCH for index, net in enumerate(strips)}
        lowest = min(self.strip_y.values(), default=0) - tech.VIA_REACH
        lowest = min(lowest, STRAP_TOP - tech.M1_MIN_LENGTH, -GAP_STRAP - tech.M1_MCON_END)
        # far risers keep clear of the lowest strap
        self.depth = max(max(island.width for island in self.islands),
                         tech.M1_SPACE - lowest - mos.RISER_TOP)
        self.gate_y, self.shield_y = {}, []
        y = -self.depth + mos.GATE_TRACK
        for index, net in enumerate(self._gate_order(gates)):
            if index:
                previous = list(self.gate_y)[-1]
                if self.quiet is None or not {net, previous} & set(self.quiet):
                    y -= tech.TRACK_PITCH
                    self.shield_y.append(y)
                y -= tech.TRACK_PITCH
            self.gate_y[net] = y

    def _gate_order(self, gates):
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
        index = 0
        previous = None
        for item in self.items:
            if isinstance(item, Blank):
                x += item.width
                self.spans.append((x - item.width, x))
                continue
            if isinstance(item, Hole):
                for net, offset in item.offsets():
                    self.holes.append((net, x + offset))
                x += item.width
                self.spans.append((x - item.width, x))
                previous = None
                continue
            lvt = self.flavours[index]
            if previous is not None:
                x += tech.DIFF_SPACE if previous == lvt else tech.VT_ISLAND_SPACE
            start = x
            x = self._island(index, item, x, inner, outer)
            self.diffusions.append((db.Box(start, -item.width, x, 0), lvt))
            self.spans.append((start, x))
            previous = lvt
            index += 1
        self.width = x
        self._place_gap_pads()
        self._npc()
        for (net, y), xs in self._vias.items():
            left = min(xs) - tech.VIA_REACH
            right = max(xs) + tech.VIA_REACH
            self.drawing.box("met2", left, y - HALF_WIRE, right, y + HALF_WIRE)
            self.tracks.append(Track(net, y, left, right))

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
        bottom = -island.width
        drawing.box("diff", x, bottom, cursor, 0)
        far = -self.depth

        for finger, (left, right) in zip(island.fingers, gates):
            if finger.device is not None and finger.gate in self.gap:
                drawing.box("poly", left, bottom - tech.ENDCAP, right, GAP_BAR_TOP)
            else:
                drawing.box("poly", left, far + mos.BAR_BOTTOM, right, tech.ENDCAP)
            self.fingers.append((finger.device, left, right, index))

        strip_li = [self._strip(net, span, bottom) for net, span in zip(island.strips, strips)]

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
            if finger.gate in self.gap:
                self._runs.append((gates[position][0], gates[end][1], finger.gate))
            else:
                self._far_bar(gates[position][0], gates[end][1], finger.gate)
            position = end + 1
        return cursor

    # SOURCE AND DRAIN STRIP
    def _strip(self, net, span, bottom):
        drawing = self.drawing
        left, right = span
        centre = left + (right - left) // 2 // tech.GRID * tech.GRID
        edges = spread(bottom + tech.DIFF_LICON, -tech.DIFF_LICON, tech.CONTACT, tech.LICON_SPACE)
        for edge in edges:
            drawing.box("licon", centre - HALF_CUT, edge, centre + HALF_CUT, edge + tech.CONTACT)
        low = edges[0] - tech.LI_LICON_END
        high = edges[-1] + tech.CONTACT + tech.LI_LICON_END
        if high - low < tech.LI_MIN_LENGTH:
            extra = tech.snap((tech.LI_MIN_LENGTH - (high - low)) / 2)
            low, high = low - extra, high + extra
        li = drawing.box("li", centre - HALF_CUT, low, centre + HALF_CUT, high)

        if net in self.gap:
            # Only the top of the strip is strapped, so that the gap net carries
            # as little met1 over the diffusion as it can.
            cuts = spread(max(bottom + tech.DIFF_LICON, low, -GAP_STRAP), min(-tech.DIFF_LICON, high),
                          tech.CONTACT, tech.MCON_SPACE)
            for edge in cuts:
                drawing.box("mcon", centre - HALF_CUT, edge, centre + HALF_CUT, edge + tech.CONTACT)
            start = cuts[0] - tech.M1_MCON_END
            drawing.box("met1", centre - HALF_WIRE, start, centre + HALF_WIRE, 0)
            self.verticals.append(Vertical(net, centre, start, "strip"))
            return (centre, li)

        y = self.strip_y[net]
        strap_low = min(y - tech.VIA_REACH, STRAP_TOP - tech.M1_MIN_LENGTH)
        cuts = spread(max(bottom + tech.DIFF_LICON, low, strap_low + tech.M1_MCON_END),
                      min(-tech.DIFF_LICON, high, STRAP_TOP - tech.M1_MCON_END), tech.CONTACT, tech.MCON_SPACE)
        for edge in cuts:
            drawing.box("mcon", centre - HALF_CUT, edge, centre + HALF_CUT, edge + tech.CONTACT)
        drawing.box("met1", centre - HALF_WIRE, strap_low, centre + HALF_WIRE, STRAP_TOP)
        self._via(net, centre, y)
        return (centre, li)

    # GATE BAR BELOW THE DEEPEST ISLAND
    def _far_bar(self, left, right, net):
        drawing = self.drawing
        far = -self.depth
        extra = tech.snap(max(0, tech.PAD_WIDTH - (right - left)) / 2)
        left, right = left - extra, right + extra
        drawing.box("poly", left, far + mos.BAR_BOTTOM, right, far + mos.BAR_TOP)
        edges = self._bar_licons(left, right)
        for edge in edges:
            drawing.box("licon", edge, far + mos.PC_BOTTOM, edge + tech.CONTACT, far + mos.PC_TOP)
            self._far_licons.append(edge)
        low, high = _li_span(edges)
        drawing.box("li", low, far + mos.PC_BOTTOM, high, far + mos.PC_TOP)
        centre = (left + right) // 2 // tech.GRID * tech.GRID
        drawing.box("mcon", centre - HALF_CUT, far + mos.PC_BOTTOM, centre + HALF_CUT, far + mos.PC_TOP)
        y = self.gate_y[net]
        drawing.box("met1", centre - HALF_WIRE, y - tech.VIA_REACH, centre + HALF_WIRE, far + mos.RISER_TOP)
        self._via(net, centre, y)

    @staticmethod
    def _bar_licons(left, right):
        margin = tech.PAD_LICON_END if right - left >= tech.CONTACT + 2 * tech.PAD_LICON_END else tech.PAD_LICON
        return spread(left + margin, right - margin, tech.CONTACT, tech.LICON_SPACE)

    # GATE PADS ABOVE THE DIFFUSION
    def _place_gap_pads(self):
        """Bars of the gap gates, each with its pad where no other met1 vertical is near."""
        blocked = [vertical.x for vertical in self.verticals]
        bars = []
        for left, right, net in sorted(self._runs):
            extra = tech.snap(max(0, tech.PAD_WIDTH - (right - left)) / 2)
            left, right = left - extra, right + extra
            edges = self._bar_licons(left, right)
            bars.append((left, right, net, edges, _li_span(edges)))
        spans = [bar[4] for bar in bars]
        for index, (left, right, net, edges, span) in enumerate(bars):
            centre = (left + right) // 2 // tech.GRID * tech.GRID
            before = spans[index - 1][1] + tech.LI_SPACE if index else None
            after = spans[index + 1][0] - tech.LI_SPACE if index + 1 < len(spans) else None
            partner = [leg.x for leg in self.verticals if leg.net == self.partners.get(net)]
            x = _free_slot(centre, blocked, span, before, after, partner)
            if x is None:
                raise LayoutError(f"{self.name}: no room for the pad of the {net} gate at {centre}")
            blocked.append(x)
            low = min(span[0], x - HALF_CUT - tech.LI_LICON_END)
            high = max(span[1], x + HALF_CUT + tech.LI_LICON_END)
            if high - low < tech.LI_MIN_LENGTH:
                grow = tech.snap((tech.LI_MIN_LENGTH - (high - low)) / 2)
                low, high = low - grow, high + grow
            spans[index] = (low, high)
            drawing = self.drawing
            drawing.box("poly", left, GAP_BAR_BOTTOM, right, GAP_BAR_TOP)
            for edge in edges:
                drawing.box("licon", edge, GAP_PC_BOTTOM, edge + tech.CONTACT, GAP_PC_TOP)
                self._gap_licons.append(edge)
            drawing.box("li", low, GAP_PC_BOTTOM, high, GAP_PC_TOP)
            drawing.box("mcon", x - HALF_CUT, GAP_PC_BOTTOM, x + HALF_CUT, GAP_PC_TOP)
            drawing.box("met1", x - HALF_WIRE, PAD_BOTTOM, x + HALF_WIRE, GAP_LEVEL + tech.VIA_REACH)
            self.verticals.append(Vertical(net, x, PAD_BOTTOM, "gate"))

    # DUMMY GATE TIED TO ITS OUTER STRIP
    def _dummy_pad(self, gate, outward_left, strip):
        drawing = self.drawing
        far = -self.depth
        left, right = gate
        width = max(right - left, tech.PAD_WIDTH)
        if outward_left:
            left = right - width
        else:
            right = left + width
        drawing.box("poly", left, far + mos.BAR_BOTTOM, right, far + mos.BAR_TOP)
        centre = (left + right) // 2 // tech.GRID * tech.GRID
        drawing.box("licon", centre - HALF_CUT, far + mos.PC_BOTTOM, centre + HALF_CUT, far + mos.PC_TOP)
        self._far_licons.append(centre - HALF_CUT)
        strip_centre, strip_li = strip
        low = min(centre - HALF_CUT - tech.LI_LICON_END, strip_centre - HALF_CUT)
        high = max(centre + HALF_CUT + tech.LI_LICON_END, strip_centre + HALF_CUT)
        drawing.box("li", low, far + mos.PC_BOTTOM, high, far + mos.PC_TOP)
        drawing.box("li", strip_centre - HALF_CUT, far + mos.PC_BOTTOM, strip_centre + HALF_CUT, strip_li.bottom)

    def _npc(self):
        far = -self.depth
        for licons, bottom, top in ((self._far_licons, far + mos.NPC_BOTTOM, far + mos.NPC_TOP),
                                    (self._gap_licons, GAP_NPC_BOTTOM, GAP_NPC_TOP)):
            if licons:
                left = min(licons) - tech.NPC_LICON
                right = max(licons) + tech.CONTACT + tech.NPC_LICON
                self.drawing.box("npc", left, bottom, right, top)

    # QUERIES
    def gates(self):
        """Each finger as (device, gate box), dummies as None."""
        for device, left, right, index in self.fingers:
            yield device, db.Box(left, -self.islands[index].width, right, 0)

    def devices(self):
        counts = {}
        for device, *_ in self.fingers:
            if device is not None:
                counts[device] = counts.get(device, 0) + 1
        return counts

    def dummies(self):
        return [finger for finger in self.fingers if finger[0] is None]

    def lvt_boxes(self):
        """Diffusion of the low-threshold islands, those closer than the threshold layer's spacing taken as one."""
        boxes = []
        for box, lvt in self.diffusions:
            if not lvt:
                boxes.append(None)
                continue
            if boxes and boxes[-1] is not None and box.left - boxes[-1].right < tech.LVTN_MIN + 2 * tech.LVTN_GATE:
                boxes[-1] = boxes[-1] + box
            else:
                boxes.append(box)
        return [box for box in boxes if box is not None]


def _li_span(edges):
    low = edges[0] - tech.LI_LICON_END
    high = edges[-1] + tech.CONTACT + tech.LI_LICON_END
    if high - low < tech.LI_MIN_LENGTH:
        extra = tech.snap((tech.LI_MIN_LENGTH - (high - low)) / 2)
        low, high = low - extra, high + extra
    return low, high


def _free_slot(centre, blocked, span, before, after, partner=()):
    """The x nearest centre for a pad whose li still reaches its bar without meeting a neighbour's.

    A slot next to a leg of the net that swings against the pad's counts as
    further away, so that the two legs keep apart where the bar leaves room.
    """
    reach = HALF_CUT + tech.LI_LICON_END
    best = None
    for step in range(0, 4000, tech.GRID):
        if best is not None and step >= best[0]:
            break
        for x in (centre - step, centre + step):
            if any(abs(x - other) < PITCH for other in blocked):
                continue
            if before is not None and min(span[0], x - reach) < before:
                continue
            if after is not None and max(span[1], x + reach) > after:
                continue
            score = step + (APART if any(abs(x - other) < APART for other in partner) else 0)
            if best is None or score < best[0]:
                best = (score, x)
    return best[1] if best else None


# WIRING OF THE GAP
@dataclass(frozen=True)
class Leg:
    """A met1 vertical in the frame of the gap, from y towards its level."""

    net: str
    x: int
    y: int
    side: str  # bottom or top row


@dataclass(frozen=True)
class Ring:
    """The bar of a guard ring that faces the gap."""

    net: str
    y: int  # centre line of the bar
    left: int
    right: int


class Gap:
    """Met2 tracks on levels between the rows, and the met1 legs that reach them.

    The bottom row's diffusion ends at y = 0 and the top row's starts at height. The
    levels are the pads of either row, the two ring bars and as many levels between
    the bars as fit. Each net takes one level. A leg from below must stop under a
    leg from above that it passes, so its net takes the lower level. Two nets that
    swing against each other and overlap along x take levels with a ring bar
    between them, and a rail track on that bar runs between their tracks.
    """

    def __init__(self, name, legs, height, rings, coupled):
        self.name = name
        self.legs = legs
        self.height = height
        self.rings = rings  # bottom, top
        self.coupled = coupled
        low, high = rings[0].y, rings[1].y
        count = max(0, (high - low) // LEVEL_PITCH - 1)
        middle = [low + (high - low) * (index + 1) // (count + 1) // tech.GRID * tech.GRID
                  for index in range(count)]
        self.levels = [GAP_LEVEL, low] + middle + [high, height - GAP_LEVEL]
        self.shield_levels = {1: rings[0], len(self.levels) - 2: rings[1]}
        self.assignment = None
        self.shields = []
        self._check_legs()
        self._solve()

    def _check_legs(self):
        for first, second in itertools.combinations(self.legs, 2):
            if first.side == second.side and first.net != second.net and abs(first.x - second.x) < PITCH:
                raise LayoutError(f"{self.name}: legs of {first.net} and {second.net} at {first.x} and "
                                  f"{second.x} are too close")

    # LEVELS
    def _solve(self):
        nets = sorted({leg.net for leg in self.legs})
        spans = {net: (min(leg.x for leg in self.legs if leg.net == net) - tech.VIA_REACH,
                       max(leg.x for leg in self.legs if leg.net == net) + tech.VIA_REACH) for net in nets}
        below = set()
        for first, second in itertools.product(self.legs, repeat=2):
            if (first.side == "bottom" and second.side == "top" and first.net != second.net
                    and abs(first.x - second.x) < PITCH):
                below.add((first.net, second.net))
        pairs = []
        for a, b in self.coupled:
            if a in spans and b in spans:
                lo = max(spans[a][0], spans[b][0])
                hi = min(spans[a][1], spans[b][1])
                if lo < hi + SIDE:
                    pairs.append((a, b, lo - SIDE, hi + SIDE))
        # each pair's shield on either ring level, reaching a via down to the ring
        shields = {index: [self._shield(ring, lo, hi) for _, _, lo, hi in pairs]
                   for index, ring in self.shield_levels.items()}
        cost = {net: [self._cost(net, level) for level in self.levels] for net in nets}
        partners = {}
        for a, b in self.coupled:
            partners.setdefault(a, []).append(b)
            partners.setdefault(b, []).append(a)
        order = sorted(nets, key=lambda net: -sum(net in pair for pair in below) - (spans[net][1] - spans[net][0]))
        best = [None, None]

        def fits(net, index, chosen):
            lo, hi = spans[net]
            for other, level in chosen.items():
                if (net, other) in below and not index < level:
                    return False
                if (other, net) in below and not level < index:
                    return False
                if level == index:
                    olo, ohi = spans[other]
                    if lo < ohi + tech.M2_SPACE and olo < hi + tech.M2_SPACE:
                        return False
            return True

        def shielded(chosen):
            used = []
            for number, (a, b, _, _) in enumerate(pairs):
                first, second = sorted((chosen[a], chosen[b]))
                options = [index for index in shields if first < index < second]
                if not options:
                    return None
                used.append((options[0], number))
            # a shield's level holds no other track across the shield
            for index, number in used:
                low, high, _ = shields[index][number]
                for net, level in chosen.items():
                    if level == index and spans[net][0] < high + tech.M2_SPACE and low < spans[net][1] + tech.M2_SPACE:
                        return None
            return used

        def search(position, chosen, total):
            if best[0] is not None and total >= best[0]:
                return
            if position == len(order):
                used = shielded(chosen)
                if used is not None:
                    best[0], best[1] = total, (dict(chosen), used)
                return
            net = order[position]
            for index in sorted(range(len(self.levels)), key=lambda index: cost[net][index]):
                if fits(net, index, chosen):
                    extra = sum(self._beside(net, self.levels[index], other, self.levels[chosen[other]])
                                for other in partners.get(net, ()) if other in chosen)
                    chosen[net] = index
                    search(position + 1, chosen, total + cost[net][index] + extra)
                    del chosen[net]

        search(0, {}, 0)
        if best[1] is None:
            return
        self.assignment = {net: self.levels[index] for net, index in best[1][0].items()}
        self.spans = spans
        for index, number in best[1][1]:
            self.shields.append((self.shield_levels[index], *shields[index][number]))

    def _cost(self, net, level):
        total = 0
        for leg in self.legs:
            if leg.net == net:
                total += abs(level - leg.y)
        return total

    def _beside(self, net, level, other, other_level):
        """Length that legs of two coupled nets run side by side, weighted up the closer they are."""
        total = 0
        for first in self.legs:
            if first.net != net:
                continue
            for second in self.legs:
                if second.net != other or abs(first.x - second.x) >= APART:
                    continue
                span = sorted((first.y, level))
                other_span = sorted((second.y, other_level))
                run = min(span[1], other_span[1]) - max(span[0], other_span[0])
                if run > 0:
                    total += run * COUPLING * APART // max(abs(first.x - second.x), PITCH)
        return total

    def _shield(self, ring, lo, hi):
        """A rail track on a ring bar over lo to hi, stretched to a via down to the bar: (low, high, x)."""
        x = self._patch(ring, lo, hi)
        return min(lo, x - tech.VIA_REACH), max(hi, x + tech.VIA_REACH), x

    def _patch(self, ring, lo, hi):
        """x of a via down to the ring bar, clear of every leg, nearest the span lo to hi."""
        blocked = [leg.x for leg in self.legs]
        start = (lo + hi) // 2 // tech.GRID * tech.GRID
        for step in range(0, ring.right - ring.left, tech.GRID):
            for x in (start - step, start + step):
                if ring.left + tech.TAP_WIDTH <= x <= ring.right - tech.TAP_WIDTH and \
                        all(abs(x - other) >= PITCH for other in blocked):
                    return x
        raise LayoutError(f"{self.name}: no room for a via down to the {ring.net} ring")

    # DRAWING
    def draw(self, name):
        if self.assignment is None:
            raise LayoutError(f"{self.name}: the gap has no level for each net")
        drawing = Drawing(name)
        for net, y in self.assignment.items():
            lo, hi = self.spans[net]
            drawing.box("met2", lo, y - HALF_WIRE, hi, y + HALF_WIRE)
        landed = []
        for leg in self.legs:
            y = self.assignment[leg.net]
            if leg.side == "bottom":
                drawing.box("met1", leg.x - HALF_WIRE, leg.y, leg.x + HALF_WIRE, y + tech.VIA_REACH)
            else:
                drawing.box("met1", leg.x - HALF_WIRE, y - tech.VIA_REACH, leg.x + HALF_WIRE, leg.y)
            # legs of one net from both rows that nearly meet share a via and a met1 bridge
            near = next((x for net, x in landed if net == leg.net and abs(x - leg.x) < PITCH), None)
            if near is None:
                via1(drawing, leg.x, y)
                landed.append((leg.net, leg.x))
            elif near != leg.x:
                drawing.box("met1", min(near, leg.x) - HALF_WIRE, y - tech.VIA_REACH,
                            max(near, leg.x) + HALF_WIRE, y + tech.VIA_REACH)
        patched = []
        for ring, lo, hi, x in self.shields:
            drawing.box("met2", lo, ring.y - HALF_WIRE, hi, ring.y + HALF_WIRE)
            if any(ring == other and abs(x - done) < tech.VIA + tech.VIA_SPACE for other, done in patched):
                continue
            patched.append((ring, x))
            via1(drawing, x, ring.y)
            drawing.box("met1", x - HALF_WIRE, ring.y - tech.M1_MIN_LENGTH // 2,
                        x + HALF_WIRE, ring.y + tech.M1_MIN_LENGTH // 2)
            drawing.box("mcon", x - HALF_CUT, ring.y - HALF_CUT, x + HALF_CUT, ring.y + HALF_CUT)
        return drawing
