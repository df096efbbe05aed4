"""A group of rows in one well or one substrate area, framed for its guard ring."""

from dataclasses import dataclass

import klayout.db as db

from chrel.layout import ring, tech
from chrel.layout.draw import Drawing, LayoutError

# row to row spacing, same layer
SPACE = {
    "diff": tech.DIFF_SPACE,
    "poly": tech.POLY_SPACE,
    "li": tech.LI_SPACE,
    "met1": tech.M1_SPACE,
    "met2": tech.M2_SPACE,
    "licon": tech.LICON_SPACE,
    "mcon": tech.MCON_SPACE,
    "via1": tech.VIA_SPACE,
    "npc": tech.NPC_SPACE,
}
# row to row spacing between layers, both ways
CROSS = (("poly", "diff", tech.POLY_DIFF), ("licon", "diff", tech.PC_DIFF), ("npc", "diff", tech.NPC_DIFF))

# distance from the rows' shapes to the inner edge of the tap ring
CLEAR = {
    "diff": tech.DIFF_SPACE,
    "poly": tech.POLY_TAP,
    "licon": tech.PC_DIFF,
    "li": tech.LI_SPACE - tech.TAP_LICON,
    "met1": tech.M1_SPACE - (tech.TAP_WIDTH - tech.WIRE) // 2,
    "npc": tech.NPC_DIFF,
    "lvtn": 0,
}

RING_KIND = {"p": "ntap", "n": "ptap"}
OVERHANG = 30  # a track reaches past the frame to enclose the via on the ring
ROW_IMPLANT = {"p": "psdm", "n": "nsdm"}


@dataclass(frozen=True)
class Port:
    net: str
    y: int
    side: str
    x: int  # frame edge where the track ends


def _reach(members, direction):
    """Nearest tap edge the rows allow above (direction 1) or below (-1) them."""
    edges = []
    for row, trans in members:
        for layer, clear in CLEAR.items():
            box = row.drawing.extent(layer).transformed(trans)
            if not box.empty():
                edges.append(box.top + clear if direction > 0 else box.bottom - clear)
    return max(edges) if direction > 0 else min(edges)


class Group:
    """Rows stacked in one frame; add_ring then draws the tap ring on the frame."""

    def __init__(self, name, rows, channel, rail, sides=None, flip_first=False, own_well=False, flips=None,
                 shifts=None):
        if not rows:
            raise LayoutError(f"{name}: a group needs at least one row")
        if channel not in RING_KIND:
            raise LayoutError(f"{name}: unknown channel {channel}")
        for row in rows:
            if row.channel != channel:
                raise LayoutError(f"{name}: row {row.name} is of the other channel type")
        self.name = name
        self.rows = rows
        self.channel = channel
        self.rail = rail
        self.sides = sides or {}
        self.flip_first = flip_first
        # each row mirrored or not, in place of the alternation, and moved along x
        self.flips = flips or [(index % 2 == 1) != flip_first for index in range(len(rows))]
        self.shifts = shifts or [0] * len(rows)
        if len(self.flips) != len(rows) or len(self.shifts) != len(rows):
            raise LayoutError(f"{name}: one flip and one shift for each row")
        self.own_well = own_well  # never merged with a neighbouring well on the same net
        self.drawing = Drawing(name)
        self.ring = None
        self._stack()
        self._frame()
        self._layers()
        self._ports()

    # ROWS, ALTERNATELY MIRRORED SO THAT LIKE SIDES FACE
    def _stack(self):
        """Stacks the rows upwards, in bands between tap bars where the group grows tall."""
        self.placed = []
        self.bars = []
        floor = None
        for index, row in enumerate(self.rows):
            base = db.Trans(self.shifts[index], 0) * db.Trans(0, self.flips[index], 0, 0)
            if not self.placed:
                trans = db.Trans(0, -row.drawing.extent().transformed(base).bottom) * base
                floor = _reach([(row, trans)], -1)
                self._put(row, trans, 0)
                continue
            band = self.placed[-1][2]
            members = [(placed, trans) for placed, trans, number in self.placed if number == band]
            trans = db.Trans(0, self._gap(members, row, base)) * base
            if _reach(members + [(row, trans)], 1) - floor > tech.LATCHUP_SPAN:
                bottom = _reach(members, 1)
                floor = bottom + tech.TAP_WIDTH
                self.bars.append((bottom, floor))
                shift = max(floor + clear - row.drawing.extent(layer).transformed(base).bottom
                            for layer, clear in CLEAR.items() if not row.drawing.extent(layer).empty())
                trans = db.Trans(0, tech.snap(shift)) * base
                band += 1
            self._put(row, trans, band)

    def _put(self, row, trans, band):
        self.placed.append((row, trans, band))
        self.drawing.place(row.drawing, trans)

    def _gap(self, members, row, base):
        def top(layer):
            boxes = [placed.drawing.extent(layer).transformed(trans) for placed, trans in members]
            boxes = [box for box in boxes if not box.empty()]
            return max(box.top for box in boxes) if boxes else None

        def bottom(layer):
            box = row.drawing.extent(layer).transformed(base)
            return None if box.empty() else box.bottom

        pairs = [(layer, layer, space) for layer, space in SPACE.items()]
        for first, second, space in CROSS:
            pairs += [(first, second, space), (second, first, space)]
        if any(placed.lvt != row.lvt for placed, _ in members):
            pairs.append(("diff", "diff", tech.VT_ROW_SPACE))
        shift = None
        for below, above, space in pairs:
            high, low = top(below), bottom(above)
            if high is None or low is None:
                continue
            need = high + space - low
            shift = need if shift is None else max(shift, need)
        return tech.snap(shift)

    # TAP RING FRAME
    def _frame(self):
        inner = db.Box()
        for layer, clear in CLEAR.items():
            box = self.drawing.extent(layer)
            if not box.empty():
                inner += box.enlarged(clear, clear)
        self.inner = inner
        self.frame = inner.enlarged(tech.TAP_WIDTH, tech.TAP_WIDTH)

    # WELL, IMPLANT AND THRESHOLD LAYERS, BAND BY BAND
    def _layers(self):
        drawing = self.drawing
        bands = {}
        for row, trans, band in self.placed:
            bands.setdefault(band, []).append((row, row.drawing.extent("diff").transformed(trans)))
        for members in bands.values():
            hull = db.Box()
            for _, box in members:
                hull += box
            drawing.rect(ROW_IMPLANT[self.channel], hull.enlarged(tech.IMPLANT_DIFF, tech.IMPLANT_DIFF))
            run = db.Box()
            for row, box in members + [(None, None)]:
                if row is not None and row.lvt:
                    run += box
                    continue
                if not run.empty():
                    drawing.rect("lvtn", run.enlarged(tech.LVTN_GATE, tech.LVTN_GATE))
                    run = db.Box()
        # a row of both flavours marks its low-threshold islands one by one
        for row, trans, _ in self.placed:
            if row.lvt is None:
                for box in row.lvt_boxes():
                    drawing.rect("lvtn", box.transformed(trans).enlarged(tech.LVTN_GATE, tech.LVTN_GATE))
        if self.channel == "p":
            drawing.rect("nwell", self.frame.enlarged(tech.NWELL_TAP, tech.NWELL_TAP))

    # TRACKS RUN OUT TO THE FRAME
    def _ports(self):
        self.ports = []
        for row, trans, _ in self.placed:
            for track in row.tracks:
                if track.net in row.internal:
                    continue
                y = trans.trans(db.Point(0, track.y)).y
                side = self.sides.get(track.net, "left")
                left = trans.trans(db.Point(track.left, 0)).x
                right = trans.trans(db.Point(track.right, 0)).x
                if side == "left":
                    left, edge = self.frame.left - OVERHANG, self.frame.left
                else:
                    right, edge = self.frame.right + OVERHANG, self.frame.right
                half = tech.WIRE // 2
                self.drawing.box("met2", left, y - half, right, y + half)
                self.ports.append(Port(track.net, y, side, edge))

    def add_ring(self, open_side=None):
        """Draws the guard ring on the frame, with vias where the rail's tracks cross it.

        Where no row has a track on the ring's net, a short met2 stub on the
        bottom bar of the ring takes the net out to the channel.
        """
        vias = [(ring.side_centre(self.frame, port.side), port.y) for port in self.ports if port.net == self.rail]
        if not vias:
            vias.append(self._stub())
        self.ring = ring.guard_ring(f"{self.name}_ring", self.inner, RING_KIND[self.channel], vias, self.bars,
                                    open_side)
        self.drawing.place(self.ring)
        return self.ring

    def _stub(self):
        # The via stands on the bottom bar clear of the corner, where the ring's
        # metal encloses it at both ends.
        side = self.sides.get(self.rail, "left")
        y = self.frame.bottom + tech.TAP_WIDTH // 2 // tech.GRID * tech.GRID
        half = tech.WIRE // 2
        reach = tech.TAP_WIDTH + tech.VIA
        if side == "left":
            x = self.frame.left + reach
            left, right, edge = self.frame.left - OVERHANG, x + tech.VIA_REACH, self.frame.left
        else:
            x = self.frame.right - reach
            left, right, edge = x - tech.VIA_REACH, self.frame.right + OVERHANG, self.frame.right
        self.drawing.box("met2", left, y - half, right, y + half)
        self.ports.append(Port(self.rail, y, side, edge))
        return x, y

    def envelope(self):
        """Outer box of the group: its well, or the tap frame of an NMOS group."""
        if self.channel == "p":
            return self.frame.enlarged(tech.NWELL_TAP, tech.NWELL_TAP)
        return self.frame
