"""Floorplan of the ct3 block, drawn as the top cell of its GDS."""

import itertools
import math
from pathlib import Path

import klayout.db as db

from chrel.design import MODELS, W_MIN
from chrel.layout import tech
from chrel.layout.draw import Drawing, LayoutError, via1
from chrel.layout.group import Group
from chrel.layout.mos import Finger, Island, Row, device_island, with_dummies
from chrel.layout.pair import chain, cross_quad, line, mirrored, pair_island

TOPOLOGY = "ct3"
# ports with a fixed channel; every other net takes the side its tracks reach sooner
RIGHT = ("VDD", "VTH", "IBIAS", "OUT")
LEFT = ("VSS", "VIN")
# bias and rail nets, which need no shield from a neighbouring gate track
QUIET = ("VDD", "VSS", "IBIAS", "N", "VCL", "X", "H", "S")
MAX_FINGERS = 64
MAX_TRIES = 256  # choices of rail tracks tried for the channels
DUMMY_LENGTH = 500  # nm; dummies of longer devices are drawn this long

# row counts of the bias mirror and of the input pair
OPTIONS = tuple(itertools.product((1, 2, 3), (1, 2)))

# mirror outputs of the reference, drawn in its chain where they share its finger size
MIRRORED = ("M5",)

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
    """From the bottom: output stage, latch and the small PMOS in a VDD well, every
    NMOS in one p-tap ring, the input pair in a well of its own on VDD, and the
    bias mirror in a VDD well."""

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

    def _row(self, tag, parts, rail):
        """One row of parts given as (devices, islands, dummies); every device of a row shares a model flavour."""
        flavour = {self._model(name) for names, _, _ in parts for name in names}
        if len(flavour) != 1:
            raise LayoutError(f"{tag}: devices of two models cannot share a row")
        channel, lvt = flavour.pop()
        islands = []
        for _, group, dummies in parts:
            for island in group:
                for part in (with_dummies(island, rail, DUMMY_LENGTH) if dummies else [island]):
                    if islands and _lone_dummy(islands[-1]) and _lone_dummy(part):
                        continue
                    islands.append(part)
        return Row(f"{self.design.name}_{tag}", islands, rail, channel, lvt, QUIET)

    # PARTS
    def _single(self, name):
        width, length, nf = self._size(name)
        drain, gate, source, _ = self.terminals[name]
        if source in self.design.module.WIRED and drain not in self.design.module.WIRED:
            # the inner strips are fewer, so they take the internal node
            drain, source = source, drain
        return (name,), [device_island(name, width, length, nf, drain, gate, source)], nf > 1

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
        """Loads and mirrors over two rows, the second the first turned end for end."""
        names = ("M3", "M8", "M4", "M9")
        width = self._shared_size(names)[0]
        source = self.terminals["M3"][2]
        first = line(width, [self._piece(name, self._size(name)[2] // 2) for name in names], source)
        return [(names, first, True), (names, mirrored(first), True)]

    def _bias(self, rows):
        """The reference diode MB amid the mirror outputs of its finger size, over up to three rows."""
        width, length, nf_b = self._size("MB")
        source = self.terminals["MB"][2]
        chained = [name for name in MIRRORED
                   if (self._size(name)[:2], self._model(name)) == ((width, length), self._model("MB"))]
        apart = [name for name in MIRRORED if name not in chained]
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
        sides = {net: "right" for net in RIGHT}
        single = self._single
        rows = {}

        # each entry is a list of rows, and each row a list of parts, from the bottom of its group
        rows["latch"] = [
            [single("M6"), single("M7"), single("M22")],
            [single("M26"), single("M28")],
            [self._ratio("M11", "M10"), self._couple("M12", "M13"), single("M17"), single("M15")],
        ]
        loads = self._loads()
        bleeds = self._cross("M19", "M20")
        rows["nmos"] = [
            [single("M30"), single("M16"), single("M25"), single("M27")],
            [self._chain("M23", "M24"), self._chain("M29", "M21"), single("M14")],
            [loads[0]],
            [loads[1]],
            [bleeds[0], single("M18")],
            [bleeds[1]],
        ]
        if pair_rows == 2:
            rows["pair"] = [[part] for part in self._cross("M1", "M2")]
        else:
            rows["pair"] = [[self._couple("M1", "M2")]]
        rows["bias"] = self._bias(bias_rows)

        rails = {"latch": "VDD", "nmos": "VSS", "pair": "S", "bias": "VDD"}
        drawn = {
            tag: [self._row(f"{tag}{index}", parts, rails[tag]) for index, parts in enumerate(entries)]
            for tag, entries in rows.items()
        }
        sides.update(_nearer_sides(drawn.values()))
        name = self.design.name
        order = [
            Group(f"{name}_latch", drawn["latch"], "p", "VDD", sides),
            Group(f"{name}_nmos", drawn["nmos"], "n", "VSS", sides, flip_first=True),
            Group(f"{name}_pair", drawn["pair"], "p", "VDD", sides, own_well=True),
            Group(f"{name}_bias", drawn["bias"], "p", "VDD", sides),
        ]

        # RINGS
        for group in order:
            group.add_ring()

        self.groups = {group.name.rsplit("_", 1)[1]: group for group in order}
        self._stack(order)
        self._route()
        self._label()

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
                for device, left, right, index in row.fingers:
                    if device == name:
                        point = db.Point((left + right) // 2, row.islands[index].width // 2)
                        points.append((trans * row_trans).trans(point))
        if not points:
            raise LayoutError(f"{name} is not drawn")
        return (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))

    def _stack(self, order):
        """Places the groups upwards, their tap frames aligned on the left at x = 0."""
        self.placed = []
        previous = None
        for group in order:
            if previous is None:
                y = -group.envelope().bottom
            else:
                below, shift = previous
                y = self._gap(below, group, shift)
            trans = db.Trans(-group.frame.left, y)
            self.drawing.place(group.drawing, trans)
            self.placed.append((group, trans))
            previous = (group, y)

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
                self.routes.append(drawings[side])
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
