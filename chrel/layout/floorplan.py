"""Floorplan of the ct3 block, drawn as the top cell of its GDS."""

import itertools
import math
from pathlib import Path

import klayout.db as db

from chrel.design import MODELS, W_MIN
from chrel.layout import core, tech
from chrel.layout.core import Blank, CoreRow, Gap, Hole, Leg, Ring
from chrel.layout.draw import Drawing, LayoutError, via1
from chrel.layout.group import Group
from chrel.layout.mos import Finger, Island, Row, device_island, with_dummies
from chrel.layout.pair import chain, cross_quad, line, mirrored, pair_island

TOPOLOGY = "ct3"
# ports with a fixed channel; every other net takes the side its tracks reach sooner
RIGHT = ("VDD", "IBIAS", "OUT")
LEFT = ("VSS", "VIN", "VTH")
FIXED_SIDES = {**{net: "right" for net in RIGHT}, **{net: "left" for net in LEFT}}
# nets joined on a lane between the input pair and the bias mirror, which stand side by side
MIDDLE = ("S",)
# bias and rail nets, which need no shield from a neighbouring gate track
QUIET = ("VDD", "VSS", "IBIAS", "N", "VCL", "X", "H", "S")
MAX_FINGERS = 64
MAX_TRIES = 256  # choices of rail tracks tried for the channels
DUMMY_LENGTH = 500  # nm; dummies of longer devices are drawn this long

# row counts of the bias mirror and of the input pair
OPTIONS = tuple(itertools.product((1, 2, 3), (1, 2)))

# mirror outputs of the reference, drawn in its chain where they share its finger size
MIRRORED = ("M5",)
# further outputs of the reference, drawn beside it
BIASED = ("M7",)
# nets wired between the rows of the decision core, on short met1 legs and met2 tracks
GAP = ("C", "D", "E", "F", "G", "VCL", "X")
HOLE = "hole"  # room in the NMOS row of the core for the legs of D and C from the loads
MAX_LEVELS = 6  # levels added between the ring bars before the gap is given up

# matched groups drawn as one arrangement, and the finger counts each needs
EVEN = ("M1", "M2", "M3", "M4", "M8", "M9", "M10", "M11", "M12", "M13", "M19", "M20")


def check(design):
    """Refuses a design the primitives cannot draw."""
    if design.topology != TOPOLOGY:
        raise LayoutError(f"{design.name}: no floorplan for topology {design.topology!r}")
    terminals = design.module.TERMINALS
    for name in terminals:
        if name not in design.devices:
            raise LayoutError(f"{design.name}: missing device {name}")
    for name, device in design.devices.items():
        if name not in terminals:
            raise LayoutError(f"{design.name}: device {name} is not part of {design.topology}")
        if device.model not in MODELS:
            raise LayoutError(f"{name}: unknown model {device.model!r}")
        nf = device.nf
        if isinstance(nf, bool) or not isinstance(nf, int) or not 1 <= nf <= MAX_FINGERS:
            raise LayoutError(f"{name}: nf must be a whole number from 1 to {MAX_FINGERS}, not {nf!r}")
        for key, value in (("w", device.w), ("l", device.l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LayoutError(f"{name}: {key} must be a number, not {value!r}")
        if device.w < W_MIN - 1e-9:
            raise LayoutError(f"{name}: finger width {device.w} um is below {W_MIN} um")
        if device.l < MODELS[device.model]["l_min"] - 1e-9:
            raise LayoutError(f"{name}: length {device.l} um is below the model's minimum")
        for key, value in (("w", device.w), ("l", device.l)):
            if abs(value / (tech.GRID * tech.DBU) - round(value / (tech.GRID * tech.DBU))) > 1e-6:
                raise LayoutError(f"{name}: {key} = {value} is off the {tech.GRID} nm grid")
    for group in design.module.MATCHED:
        sizes = {(design.devices[name].model, design.devices[name].w, design.devices[name].l,
                  design.devices[name].nf) for name in group}
        if len(sizes) > 1:
            raise LayoutError(f"{', '.join(group)} must be equal to be drawn as one group")
    for group in design.module.UNITS:
        sizes = {(design.devices[name].model, design.devices[name].w, design.devices[name].l) for name in group}
        if len(sizes) > 1:
            raise LayoutError(f"{', '.join(group)} must share one finger size to be drawn together")
    for name in EVEN:
        nf = design.devices[name].nf
        if nf % 2:
            raise LayoutError(f"{name}: a common-centroid group needs an even finger count, not {nf}")


class Block:
    """From the bottom: the PMOS row of the decision core in a VDD well, the NMOS row
    of the core facing it across the gap with the loads and the bleeds behind it in
    one p-tap ring, the input pair in a well of its own on VDD, and the bias mirror in
    a VDD well."""

    def __init__(self, design, bias_rows=1, pair_rows=1):
        self.design = design
        self.terminals = design.module.TERMINALS
        self.drawing = Drawing(design.name)
        self.groups = {}
        self.channels = []
        self.routes = []
        self._build(bias_rows, pair_rows)
        self._check_centroids()

    # DEVICES
    def _size(self, name):
        device = self.design.devices[name]
        return tech.nm(device.w), tech.nm(device.l), device.nf

    def _shared_size(self, names, whole=False):
        """Devices drawn on one island share a finger width; a pair shares its length and count too."""
        sizes = {name: self._size(name) for name in names}
        kinds = {size if whole else size[0] for size in sizes.values()}
        if len(kinds) > 1:
            what = "finger width, length and count" if whole else "finger width"
            found = ", ".join(f"{name} {width / 1000:g}/{length / 1000:g} nf {nf}"
                              for name, (width, length, nf) in sizes.items())
            raise LayoutError(f"{', '.join(names)}: one island takes one {what}, not {found}")
        return sizes[names[0]]

    def _model(self, name):
        model = self.design.devices[name].model
        return MODELS[model]["channel"], model.endswith("_lvt")

    def _piece(self, name, count):
        drain, gate = self.terminals[name][:2]
        return (name, count, drain, gate, self._size(name)[1])

    def _islands(self, parts, rail):
        """Islands of the parts with their dummies, one dummy standing between two parts."""
        islands = []
        for _, group, dummies in parts:
            for island in group:
                for part in (with_dummies(island, rail, DUMMY_LENGTH) if dummies else [island]):
                    if islands and _lone_dummy(islands[-1]) and _lone_dummy(part):
                        continue
                    islands.append(part)
        return islands

    def _row(self, tag, parts, rail, **options):
        """One row of parts given as (devices, islands, dummies); every device of a row shares a model flavour."""
        flavour = {self._model(name) for names, _, _ in parts for name in names}
        if len(flavour) != 1:
            raise LayoutError(f"{tag}: devices of two models cannot share a row")
        channel, lvt = flavour.pop()
        islands = self._islands(parts, rail)
        return Row(f"{self.design.name}_{tag}", islands, rail, channel, lvt, QUIET, **options)

    def _core_row(self, tag, parts, rail, blanks=None):
        """A row of the core, whose islands may differ in flavour; HOLE keeps room for legs from behind.

        blanks gives extra room before a part, by the part's index. The row's
        parts attribute holds the item indices of each part.
        """
        blanks = blanks or {}
        channels = {self._model(name)[0] for part in parts if part is not HOLE for name in part[0]}
        if len(channels) != 1:
            raise LayoutError(f"{tag}: NMOS and PMOS cannot share a row")
        items, flavours, owners = [], [], []
        for index, part in enumerate(parts):
            if blanks.get(index):
                # a dummy the part will share with the one before stays next to it
                shared = bool(items) and isinstance(items[-1], Island) and _lone_dummy(items[-1])
                items.insert(len(items) - shared, Blank(blanks[index]))
                flavours.insert(len(flavours) - shared, None)
            first = len(items)
            if part is HOLE:
                items.append(self.hole)
                flavours.append(None)
                owners.append(range(first, len(items)))
                continue
            kinds = {self._model(name)[1] for name in part[0]}
            if len(kinds) != 1:
                raise LayoutError(f"{', '.join(part[0])}: devices of two models cannot share an island")
            islands = self._islands([part], rail)
            lvt = kinds.pop()
            for island in islands:
                # a dummy between two parts serves both and takes the flavour of the one before
                if items and _lone_dummy(island) and isinstance(items[-1], Island) and _lone_dummy(items[-1]):
                    continue
                items.append(island)
                flavours.append(lvt)
            owners.append(range(first, len(items)))
        row = CoreRow(f"{self.design.name}_{tag}", items, flavours, rail, channels.pop(), GAP, QUIET,
                      self.design.module.COUPLED)
        row.parts = owners
        return row

    @staticmethod
    def _hole_spacing(row):
        """Distance from the leg of D to the leg of C, which rise from their tracks past the straps of the row.

        The D leg goes on from the first D strap. The C leg must keep a pitch from
        every strap that reaches a track beyond the C track, and clear of other C vias.
        """
        start = min(x for (net, _), xs in row._vias.items() if net == "D" for x in xs)
        level = row.strip_y["C"]
        beyond = [x for (net, y), xs in row._vias.items() if net != "C" and y > level - tech.TRACK_PITCH
                  for x in xs]
        drains = [x for (net, _), xs in row._vias.items() if net == "C" for x in xs]
        for spacing in range(2 * core.PITCH, 8 * core.PITCH, tech.GRID):
            x = start + spacing
            if all(abs(x - other) >= core.PITCH for other in beyond) and \
                    all(x == other or abs(x - other) >= tech.VIA + tech.VIA_SPACE for other in drains):
                return spacing
        raise LayoutError(f"{row.name}: no room for the leg of C beside the straps")

    @staticmethod
    def _leg(row, part, net, pick=min):
        """x of the leftmost (or, with pick max, the rightmost) strip leg of net in one part of a core row.

        Where the part has no strip of net, its gate legs count.
        """
        left = min(row.spans[index][0] for index in row.parts[part])
        right = max(row.spans[index][1] for index in row.parts[part])
        legs = [leg for leg in row.verticals if leg.net == net and left <= leg.x <= right]
        found = [leg.x for leg in legs if leg.kind == "strip"] or [leg.x for leg in legs]
        found += [x for name, x in row.holes if name == net and left <= x <= right]
        if not found:
            raise LayoutError(f"{row.name}: no leg of {net} in part {part}")
        return pick(found)

    def _core(self, n_parts, p_parts, anchors):
        """Both rows of the core, with blanks that line up each anchor's legs, from the left.

        The first anchor places the PMOS row along x; each further one is met by a
        blank in whichever row lags.
        """
        blanks = ({}, {})
        for _ in range(len(anchors) * 4):
            nmos = self._core_row("nmos0", n_parts, "VSS", blanks[0])
            pmos = self._core_row("pmos0", p_parts, "VDD", blanks[1])
            (n_part, p_part, net), *others = anchors
            shift = self._leg(nmos, n_part, net) - self._leg(pmos, p_part, net)
            for n_part, p_part, net, *more in others:
                pick, offset = (more + [min, 0])[:2] if more else (min, 0)
                lag = self._leg(pmos, p_part, net, pick) + offset + shift - self._leg(nmos, n_part, net)
                if lag:
                    row, part = (0, n_part) if lag > 0 else (1, p_part)
                    blanks[row][part] = blanks[row].get(part, 0) + abs(lag)
                    break
            else:
                return nmos, pmos, shift
        raise LayoutError("the rows of the core cannot be lined up")

    # PARTS
    def _single(self, name, flip=False):
        """One device; with one finger its drain is on the right, or on the left when flipped.

        With more fingers the internal node takes the inner strips, which are fewer.
        """
        width, length, nf = self._size(name)
        drain, gate, source, _ = self.terminals[name]
        inner = drain
        if source in GAP + self.design.module.WIRED and drain not in GAP:
            inner = source
        outer = source if inner == drain else drain
        island = device_island(name, width, length, nf, inner, gate, outer)
        if nf == 1:
            island = device_island(name, width, length, nf, drain, gate, source)
            if flip:
                island = mirrored([island])[0]
        return (name,), [island], nf > 1

    def _chain(self, *names):
        """Single-finger devices of one width in series, each sharing a strip with the next."""
        width = self._size(names[0])[0]
        first, following = self.terminals[names[0]], self.terminals[names[1]]
        shared = first[0] if first[0] in (following[0], following[2]) else first[2]
        strips = [first[2] if shared == first[0] else first[0]]
        fingers = []
        for name in names:
            drain, gate, source, _ = self.terminals[name]
            w, length, nf = self._size(name)
            if nf != 1 or w != width:
                raise LayoutError(f"{name}: a chain takes single fingers of one width")
            if strips[-1] not in (drain, source):
                raise LayoutError(f"{name}: shares no strip with the device before it")
            fingers.append(Finger(name, gate, length))
            strips.append(source if strips[-1] == drain else drain)
        return names, [Island(width, fingers, strips)], False

    def _couple(self, first, second):
        """A matched pair on one island, with its drains and gates from the topology."""
        width, length, nf = self._shared_size((first, second), whole=True)
        source = self.terminals[first][2]
        a = (first, *self.terminals[first][:2])
        b = (second, *self.terminals[second][:2])
        return (first, second), [pair_island(a, b, width, length, nf, source)], True

    def _cross(self, first, second):
        """A matched pair over two rows, swapped between them."""
        width, length, nf = self._shared_size((first, second), whole=True)
        source = self.terminals[first][2]
        a = (first, *self.terminals[first][:2])
        b = (second, *self.terminals[second][:2])
        top, bottom = cross_quad(a, b, width, length, nf, source)
        return [((first, second), [top], True), ((first, second), [bottom], True)]

    def _ratio(self, outer, inner):
        """inner in the middle of outer, units of two fingers each side."""
        width = self._shared_size((outer, inner))[0]
        source = self.terminals[outer][2]
        half = self._size(outer)[2] // 2
        pieces = [self._piece(outer, half), self._piece(inner, self._size(inner)[2]), self._piece(outer, half)]
        return (outer, inner), line(width, pieces, source), True

    def _loads(self):
        """Loads and mirrors in one row, read the same from either end, M9 in the middle between the halves of M8."""
        names = ("M3", "M4", "M8", "M9")
        width = self._shared_size(names)[0]
        source = self.terminals["M3"][2]
        half = line(width, [self._piece(name, self._size(name)[2] // 2) for name in names], source)
        turned = mirrored(half)
        joined = Island(width, half[-1].fingers + turned[0].fingers, half[-1].strips + turned[0].strips[1:])
        return names, half[:-1] + [joined] + turned[1:], True

    def _bias(self, rows):
        """The reference diode MB amid the mirror outputs of its finger size, over up to three rows."""
        width, length, nf_b = self._size("MB")
        source = self.terminals["MB"][2]
        chained = [name for name in MIRRORED
                   if (self._size(name)[:2], self._model(name)) == ((width, length), self._model("MB"))]
        apart = [name for name in MIRRORED + BIASED if name not in chained]
        doubles = [name for name in chained for _ in range(self._size(name)[2] // 2)]
        singles = [name for name in ["MB"] + chained if self._size(name)[2] % 2]
        centre = nf_b // 2
        rows = max(1, min(rows, len(doubles) + centre))
        middle = rows // 2
        share = -(-(len(doubles) + centre) // rows)
        lines = [[] for _ in range(rows)]
        for index, name in enumerate(doubles):
            target = index // share if index // share < rows else rows - 1
            lines[target].append(name)
        while len(lines[middle]) + centre > share and middle + 1 < rows:
            lines[middle + 1].insert(0, lines[middle].pop())
        half = len(lines[middle]) // 2
        lines[middle][half:half] = ["MB"] * centre
        ends = [[] for _ in range(rows)]
        for name in singles:
            row = min((row for row in range(rows) if len(ends[row]) < 2),
                      key=lambda row: len(lines[row]), default=None)
            if row is None:
                raise LayoutError(f"{name}: no island end is left for its odd finger")
            ends[row].append(name)
        result = []
        for index in range(rows):
            units = [self._piece(name, 2) for name in lines[index]]
            if ends[index]:
                units.insert(0, self._piece(ends[index][0], 1))
            if len(ends[index]) > 1:
                units.append(self._piece(ends[index][1], 1))
            names = tuple(dict.fromkeys(unit[0] for unit in units))
            dummies = any(self._size(name)[2] > 1 for name in names)
            result.append([(names, [chain(width, units, source)], dummies)] if units else [])
        for name in apart:
            shortest = min(range(rows), key=lambda row: sum(len(self._fingers(part)) for part in result[row]))
            result[shortest].append(self._single(name))
        return [row for row in result if row]

    @staticmethod
    def _fingers(part):
        return [finger for island in part[1] for finger in island.fingers]

    # GROUPS
    def _build(self, bias_rows, pair_rows):
        name = self.design.name
        sides = {net: "right" for net in RIGHT}
        single = self._single

        # BEHIND THE NMOS ROW, first to find where its legs of D and C can leave
        loads = self._loads()
        order = ["A", "B", "D", "VSS", None, "C"]
        first = self._row("nmos1", [loads], "VSS", order=order)
        self.hole = Hole(("D", "C"), self._hole_spacing(first))

        # CORE ROWS, from the left, and the legs lined up across the gap
        n_parts = [self._chain("M24", "M23"), single("M21", flip=True), HOLE, single("M30"), single("M29", flip=True),
                   single("M14"), single("M16"), single("M25"), single("M27")]
        # the E strip of M14 a pitch beyond the last E strip of the cross-coupled pair, so that its C
        # gate meets the pair's last C gate, then each inverter under its partner
        p_parts = [single("M6"), single("M22"), self._ratio("M11", "M10"), self._couple("M12", "M13"),
                   single("M15"), single("M17"), single("M26"), single("M28")]
        anchors = [(2, 2, "D"), (5, 3, "E", max, core.PITCH), (6, 5, "F"), (7, 6, "G"), (8, 7, "G")]
        nmos, pmos, self.core_shift = self._core(n_parts, p_parts, anchors)

        hole = dict(nmos.holes)
        track = next(track for track in first.tracks if track.net == "D")
        shift = hole["D"] - (track.left + tech.VIA_REACH)
        taps = {"D": [hole["D"] - shift], "C": [hole["C"] - shift]}
        behind = self._row("nmos1", [loads], "VSS", order=order, taps=taps)
        behind.internal |= {"C", "D"}
        bleeds = self._row("nmos2", [self._couple("M20", "M19"), single("M18")], "VSS")

        if pair_rows == 2:
            inputs = [self._row(f"pair{index}", [part], "S") for index, part in enumerate(self._cross("M1", "M2"))]
        else:
            inputs = [self._row("pair0", [self._couple("M1", "M2")], "S")]
        bias = [self._row(f"bias{index}", parts, "VDD") for index, parts in enumerate(self._bias(bias_rows))]

        rows = [pmos, nmos, behind, bleeds] + inputs + bias
        self._keep_inside(rows)
        sides.update(_nearer_sides([[pmos], [nmos, behind, bleeds], inputs, bias]))
        # the pair's nets leave on the left and the bias mirror's on the right, since the two stand side by side
        for rows, side in ((inputs, "left"), (bias, "right")):
            rails = {row.rail for row in rows} | {"VDD"}
            for net in {track.net for row in rows for track in row.tracks} - set(MIDDLE) - rails:
                if net in FIXED_SIDES and FIXED_SIDES[net] != side:
                    raise LayoutError(f"{net}: the port must leave on the {FIXED_SIDES[net]}, not past the pair")
                sides[net] = side
        order = [
            Group(f"{name}_pmos", [pmos], "p", "VDD", sides, flips=[False]),
            Group(f"{name}_nmos", [nmos, behind, bleeds], "n", "VSS", sides, flips=[True, True, False],
                  shifts=[0, shift, 0]),
            Group(f"{name}_pair", inputs, "p", "VDD", dict(sides, **{net: "right" for net in MIDDLE}),
                  own_well=True),
            Group(f"{name}_bias", bias, "p", "VDD", dict(sides, **{net: "left" for net in MIDDLE})),
        ]

        bands = [band for _, _, band in order[1].placed]
        if bands[0] != bands[1]:
            raise LayoutError(f"{name}: a tap bar would stand across the legs from the loads to the core")

        # RINGS, open where the legs of the gap cross them
        order[0].add_ring("top")
        order[1].add_ring("bottom")
        for group in order[2:]:
            group.add_ring()

        self.groups = {group.name.rsplit("_", 1)[1]: group for group in order}
        self.core = (pmos, nmos)
        self._place(order, nmos.holes)
        self._route()
        self._label()

    def _keep_inside(self, rows):
        """Nets that live in one row keep their tracks there."""
        homes = {}
        for row in rows:
            for track in row.tracks:
                homes.setdefault(track.net, set()).add(id(row))
        for row in rows:
            for track in row.tracks:
                if (homes[track.net] == {id(row)} and track.net not in self.design.module.PORTS
                        and track.net != row.rail):
                    row.internal.add(track.net)

    # PLACEMENT
    def _place(self, order, holes):
        """The PMOS group at the bottom, the NMOS group over the gap, then the pair and the bias."""
        pmos_group, nmos_group, *others = order
        pmos, nmos = self.core
        behind = nmos_group.rows[1]

        # the PMOS row moved along x as the first anchor of the core asks
        x_nmos = -nmos_group.frame.left
        x_pmos = x_nmos + self.core_shift
        y_pmos = -pmos_group.envelope().bottom
        p_trans = db.Trans(x_pmos, y_pmos)
        edge = (p_trans * pmos_group.placed[0][1]).trans(db.Point(0, 0)).y
        lowest = tech.snap(p_trans.disp.y + pmos_group.envelope().top + tech.NWELL_PTAP - nmos_group.frame.bottom)

        gap = None
        for step in range(MAX_LEVELS + 1):
            y_nmos = lowest + step * core.LEVEL_PITCH
            n_trans = db.Trans(x_nmos, y_nmos)
            height = (n_trans * nmos_group.placed[0][1]).trans(db.Point(0, 0)).y - edge
            legs = [Leg(leg.net, leg.x + x_pmos, leg.y, "bottom") for leg in pmos.verticals]
            legs += [Leg(leg.net, leg.x + x_nmos, height - leg.y, "top") for leg in nmos.verticals]
            row_trans = n_trans * nmos_group.placed[1][1]
            for net, x in holes:
                track = next(track for track in behind.tracks if track.net == net)
                y = row_trans.trans(db.Point(0, track.y)).y - edge
                legs.append(Leg(net, x + x_nmos, y + tech.VIA_REACH, "top"))
            p_frame = pmos_group.frame.transformed(p_trans)
            n_frame = nmos_group.frame.transformed(n_trans)
            rings = (Ring("VDD", p_frame.top - tech.TAP_WIDTH // 2 - edge, p_frame.left, p_frame.right),
                     Ring("VSS", n_frame.bottom + tech.TAP_WIDTH // 2 - edge, n_frame.left, n_frame.right))
            gap = Gap(f"{self.design.name}_gap", legs, height, rings, self.design.module.COUPLED)
            if gap.assignment is not None:
                break
        self.gap = gap
        wiring = gap.draw(f"{self.design.name}_gap")

        self.placed = [(pmos_group, p_trans), (nmos_group, n_trans)]
        self.drawing.place(pmos_group.drawing, p_trans)
        self.drawing.place(nmos_group.drawing, n_trans)
        self.gap_trans = db.Trans(0, edge)
        self.drawing.place(wiring, self.gap_trans)
        self.routes.append((wiring, self.gap_trans))
        # the pair on the left and the bias mirror beside it, with a lane for S between their wells
        x = x_nmos + nmos_group.frame.left
        for group in others:
            y = self._gap(nmos_group, group, n_trans.disp.y)
            trans = db.Trans(x - group.envelope().left, y)
            self.drawing.place(group.drawing, trans)
            self.placed.append((group, trans))
            x = group.envelope().transformed(trans).right + tech.NWELL_SPACE

    def _check_centroids(self):
        """Every matched group of the topology, drawn, shares one centroid within a grid step."""
        for group in self.design.module.MATCHED + self.design.module.UNITS:
            found = {name: self.centroid(name) for name in group}
            xs = [point[0] for point in found.values()]
            ys = [point[1] for point in found.values()]
            if max(xs) - min(xs) > tech.GRID or max(ys) - min(ys) > tech.GRID:
                raise LayoutError(f"{', '.join(group)}: centroids differ, {found}")

    def centroid(self, name):
        """Mean gate centre of a device's fingers, in the top cell."""
        points = []
        for group, trans in self.placed:
            for row, row_trans, _ in group.placed:
                for device, box in row.gates():
                    if device == name:
                        points.append((trans * row_trans).trans(box.center()))
        if not points:
            raise LayoutError(f"{name} is not drawn")
        return (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))

    @staticmethod
    def _gap(below, above, shift):
        if below.channel == "p" and above.channel == "p":
            apart = below.rail != above.rail or below.own_well or above.own_well
            space = tech.NWELL_SPACE if apart else 0
            return tech.snap(shift + below.envelope().top + space - above.envelope().bottom)
        if below.channel == "n" and above.channel == "n":
            return tech.snap(shift + below.frame.top + tech.DIFF_SPACE - above.frame.bottom)
        return tech.snap(shift + below.envelope().top + tech.NWELL_PTAP - above.envelope().bottom)

    # CHANNELS
    def _route(self):
        ports = {}
        for group, trans in self.placed:
            for port in group.ports:
                ports.setdefault(port.net, []).append((group, port.side, port.x + trans.disp.x,
                                                       port.y + trans.disp.y))
        self.ports = {net: [entry[1:] for entry in entries] for net, entries in ports.items()}
        fixed, choices = {}, []
        for net in MIDDLE:
            if net in ports:
                self._draw_middle(net, ports.pop(net))
        for net, entries in ports.items():
            groups = list(dict.fromkeys(entry[0] for entry in entries))
            if len(groups) == 1 and groups[0].rail == net:
                continue
            if len({entry[1] for entry in entries}) != 1:
                raise LayoutError(f"{net}: tracks leave on both sides")
            fixed[net] = []
            for group in groups:
                own = [entry for entry in entries if entry[0] is group]
                if group.rail == net:
                    # the ring joins these tracks already, so one of them is enough
                    choices.append((net, own))
                else:
                    fixed[net] += own
        found = None
        for picks in itertools.islice(itertools.product(*(own for _, own in choices)), MAX_TRIES):
            routed = {net: list(entries) for net, entries in fixed.items()}
            for (net, _), entry in zip(choices, picks):
                routed[net].append(entry)
            lanes = self._lanes(routed)
            width = max(x for _, x, _, _ in lanes) - min(x for _, x, _, _ in lanes)
            if found is None or width < found[0]:
                found = (width, routed, lanes)
        if found is not None:
            self._draw_channels(*found[1:])

    def _draw_middle(self, net, entries):
        """A lane between the group whose tracks leave on the right and the one whose tracks leave on the left."""
        frames = {id(group): group.frame.transformed(trans) for group, trans in self.placed}
        lefts = [frames[id(entry[0])] for entry in entries if entry[1] == "right"]
        rights = [frames[id(entry[0])] for entry in entries if entry[1] == "left"]
        if not lefts or not rights or max(f.right for f in lefts) >= min(f.left for f in rights):
            raise LayoutError(f"{net}: no two groups face each other across a lane")
        x = (max(f.right for f in lefts) + min(f.left for f in rights)) // 2 // tech.GRID * tech.GRID
        half = tech.WIRE // 2
        ys = [entry[3] for entry in entries]
        low, high = min(ys) - tech.VIA_REACH, max(ys) + tech.VIA_REACH
        drawing = Drawing(f"{self.design.name}_channel_middle")
        self.drawing.place(drawing)
        self.routes.append((drawing, db.Trans()))
        self.channels.append((net, drawing.box("met1", x - half, low, x + half, high)))
        landed = []
        for _, _, edge, y in sorted(entries, key=lambda entry: entry[3]):
            drawing.box("met2", min(edge, x - tech.VIA_REACH), y - half, max(edge, x + tech.VIA_REACH), y + half)
            # tracks that arrive at nearly one height are bridged, and share a via when closer still
            if landed and y - landed[-1] < tech.TRACK_PITCH:
                drawing.box("met2", x - tech.VIA_REACH, landed[-1] - half, x + tech.VIA_REACH, y + half)
                if y - landed[-1] < tech.VIA + tech.VIA_SPACE:
                    continue
            via1(drawing, x, y)
            landed.append(y)

    def _lanes(self, routed):
        """Met1 segments beside the groups, each as close to the groups it passes as it can go."""
        half = tech.WIRE // 2
        metal_inset = (tech.TAP_WIDTH - tech.WIRE) // 2
        frames = [group.frame.transformed(trans) for group, trans in self.placed]
        spans = []
        for net, entries in routed.items():
            ys = [entry[3] for entry in entries]
            low, high = min(ys) - tech.VIA_REACH, max(ys) + tech.VIA_REACH
            if high - low < tech.M1_MIN_LENGTH:
                grow = tech.snap((tech.M1_MIN_LENGTH - (high - low)) / 2)
                low, high = low - grow, high + grow
            spans.append((entries[0][1], low, high, net))
        lanes = []
        # longest first, so that the nets spanning the block keep to the groups
        for side, low, high, net in sorted(spans, key=lambda span: span[1] - span[2]):
            near = [frame for frame in frames
                    if frame.bottom - tech.TRACK_PITCH < high and low < frame.top + tech.TRACK_PITCH]
            direction = -1 if side == "left" else 1
            edge = min(f.left for f in near) if side == "left" else max(f.right for f in near)
            x = edge + direction * (tech.M1_SPACE + half - metal_inset)
            while any(abs(x - other) < tech.TRACK_PITCH and low < top + tech.M1_SPACE
                      and bottom < high + tech.M1_SPACE for _, other, bottom, top in lanes):
                x += direction * tech.TRACK_PITCH
            lanes.append((net, x, low, high))
        return lanes

    def _draw_channels(self, routed, lanes):
        half = tech.WIRE // 2
        drawings = {}
        for net, x, low, high in lanes:
            side = routed[net][0][1]
            if side not in drawings:
                drawings[side] = Drawing(f"{self.design.name}_channel_{side}")
                self.drawing.place(drawings[side])
                self.routes.append((drawings[side], db.Trans()))
            channel = drawings[side]
            segment = channel.box("met1", x - half, low, x + half, high)
            self.channels.append((net, segment))
            reach = x + (-1 if side == "left" else 1) * tech.VIA_REACH
            for _, _, edge, y in routed[net]:
                channel.box("met2", min(edge, reach), y - half, max(edge, reach), y + half)
                via1(channel, x, y)

    # PORT LABELS
    def _label(self):
        for net in self.design.module.PORTS:
            segment = next((box for name, box in self.channels if name == net), None)
            if segment is not None:
                layer = "met1"
                x, y = segment.center().x, segment.center().y
                pin = segment
            else:
                if net not in self.ports:
                    raise LayoutError(f"port {net} has no metal to label")
                side, edge, y = self.ports[net][0]
                x = edge + (1 if side == "left" else -1) * (tech.TAP_WIDTH // 2 // tech.GRID * tech.GRID)
                layer = "met2"
                half = tech.WIRE // 2
                pin = db.Box(x - half, y - half, x + half, y + half)
            label, pin_layer = tech.LABEL[layer]
            self.drawing.text(label, net, x, y)
            self.drawing.text(pin_layer, net, x, y)
            self.drawing.rect(pin_layer, pin)

    @property
    def area_um2(self):
        box = self.drawing.extent()
        return box.width() * box.height() * tech.DBU * tech.DBU


def _nearer_sides(groups):
    """Side of each net whose tracks, summed over the rows, run the shorter way to the group's edge."""
    lengths = {}
    for rows in groups:
        width = max(row.width for row in rows)
        for row in rows:
            for track in row.tracks:
                if track.net in RIGHT + LEFT or track.net == row.rail:
                    continue
                left, right = lengths.get(track.net, (0, 0))
                lengths[track.net] = (left + track.left, right + width - track.right)
    return {net: "right" if right < left else "left" for net, (left, right) in lengths.items()}


def _lone_dummy(island):
    return len(island.fingers) == 1 and island.fingers[0].device is None


def best(design):
    """The smallest of the floorplans in OPTIONS."""
    check(design)
    found = None
    for option in OPTIONS:
        block = Block(design, *option)
        if found is None or block.area_um2 < found.area_um2 - 1e-9:
            found = block
    return found


def write(design, folder):
    block = best(design)
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = block.drawing.emit(layout)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{design.name}.gds"
    layout.write(str(path))
    area = top.bbox().width() * top.bbox().height() * tech.DBU * tech.DBU
    if abs(area - block.area_um2) > 1e-6:
        raise LayoutError(f"drawn area {area} differs from the primitives' sum {block.area_um2}")
    return path, area
