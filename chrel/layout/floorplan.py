"""Floorplan of the ct3_first block, drawn as the top cell of its GDS."""

import itertools
import math
from pathlib import Path

import klayout.db as db

from chrel.design import MODELS, W_MIN
from chrel.layout import tech
from chrel.layout.draw import Drawing, LayoutError, via1
from chrel.layout.group import Group
from chrel.layout.mos import Row, device_island, with_dummies
from chrel.layout.pair import chain, cross_quad, pair_island

RIGHT = ("VDD", "E", "OUT", "D", "VTH")  # nets routed in the right channel, the rest go left
MAX_FINGERS = 64
MAX_TRIES = 256  # choices of rail tracks tried for the channels

# row counts of the bias mirror, the input pair and the loads and mirrors, and
# whether the pair's gates face each other
OPTIONS = tuple(itertools.product((1, 2, 3), (1, 2), (1, 2), (False, True)))


def check(design):
    """Refuses a design the primitives cannot draw."""
    if design.topology != "ct3_first":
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
    for first, second in design.module.MATCHED:
        a, b = design.devices[first], design.devices[second]
        if (a.model, a.w, a.l, a.nf) != (b.model, b.w, b.l, b.nf):
            raise LayoutError(f"{first} and {second} must be equal to be drawn as a pair")


class Block:
    """From the bottom: latch and output PMOS in a VDD well, every NMOS in one p-tap
    ring, the input pair in its own well on S, and the bias mirror in a VDD well."""

    def __init__(self, design, bias_rows=1, pair_rows=1, load_rows=1, gates_inside=False):
        self.design = design
        self.terminals = design.module.TERMINALS
        self.drawing = Drawing(design.name)
        self.groups = {}
        self.channels = []
        self.routes = []
        self._build(bias_rows, pair_rows, load_rows, gates_inside)

    # DEVICES
    def _size(self, name):
        device = self.design.devices[name]
        return tech.nm(device.w), tech.nm(device.l), device.nf

    def _model(self, name):
        model = self.design.devices[name].model
        return MODELS[model]["channel"], model.endswith("_lvt")

    def _rows(self, tag, parts, rail):
        """Rows of islands given as (devices, island), one row for each model flavour."""
        flavours = {}
        for names, island in parts:
            flavour = {self._model(name) for name in names}
            if len(flavour) != 1:
                raise LayoutError(f"{tag}: {' and '.join(names)} differ in model and cannot share an island")
            flavours.setdefault(flavour.pop(), []).append(island)
        rows = []
        for index, ((channel, lvt), islands) in enumerate(flavours.items()):
            islands = [part for island in islands for part in with_dummies(island, rail)]
            name = f"{self.design.name}_{tag}" + (f"_{index}" if len(flavours) > 1 else "")
            rows.append(Row(name, islands, rail, channel, lvt))
        return rows

    def _single(self, name):
        width, length, nf = self._size(name)
        drain, gate, source, _ = self.terminals[name]
        return device_island(name, width, length, nf, drain, gate, source)

    def _couple(self, first, second):
        """A matched pair on one island, with its drains and gates from the topology."""
        source = self.terminals[first][2]
        a = (first, *self.terminals[first][:2])
        b = (second, *self.terminals[second][:2])
        return (first, second), pair_island(a, b, *self._size(first), source)

    def _pair(self, tag, first, second, rows):
        width, length, nf = self._size(first)
        source, rail = self.terminals[first][2:]
        if rows == 2 and nf % 2 == 0:
            a = (first, *self.terminals[first][:2])
            b = (second, *self.terminals[second][:2])
            islands = cross_quad(a, b, width, length, nf, source)
            return [row for index, island in enumerate(islands)
                    for row in self._rows(f"{tag}{index}", [((first, second), island)], rail)]
        return self._rows(tag, [self._couple(first, second)], rail)

    def _mirror(self, rows):
        """MB inside M5 where both have one size, the mirror over up to three rows."""
        w_b, l_b, nf_b = self._size("MB")
        w_t, l_t, nf_t = self._size("M5")
        drain_b, gate, source, rail = self.terminals["MB"]
        drain_t = self.terminals["M5"][0]
        if (w_b, l_b, self._model("MB")) != (w_t, l_t, self._model("M5")):
            return self._rows("tail", [(("MB",), self._single("MB")), (("M5",), self._single("M5"))], rail)
        doubles = nf_t // 2
        rows = max(1, min(rows, doubles + nf_b // 2))
        middle = rows // 2
        inside = min(doubles, max(0, -(-(doubles + nf_b // 2) // rows) - nf_b // 2))
        if rows == 1:
            inside = doubles
        outside = [2] * (doubles - inside)
        shares = [outside[index::rows - 1] if rows > 1 else [] for index in range(rows - 1)]
        shares.insert(middle, [2] * inside)
        result = []
        for index, share in enumerate(shares):
            units = [("M5", count, drain_t, gate, l_t) for count in share]
            if index == middle:
                half = len(units) // 2
                units = units[:half] + [("MB", 2, drain_b, gate, l_b)] * (nf_b // 2) + units[half:]
                if nf_b % 2:
                    units.append(("MB", 1, drain_b, gate, l_b))
            if index == 0 and nf_t % 2:
                units.insert(0, ("M5", 1, drain_t, gate, l_t))
            if not units:
                continue
            result += self._rows(f"tail{index}", [(("MB", "M5"), chain(w_b, units, source))], rail)
        return result

    # GROUPS
    def _build(self, bias_rows, pair_rows, load_rows, gates_inside):
        sides = {net: "right" for net in RIGHT}
        latch = self._rows("cross", [self._couple("M10", "M11"), self._couple("M12", "M13")], "VDD")
        output_p = self._rows("outp", [(("M15",), self._single("M15")), (("M17",), self._single("M17"))], "VDD")
        output_n = self._rows("outn", [(("M14",), self._single("M14")), (("M16",), self._single("M16"))], "VSS")
        mirrors = self._pair("mirror", "M8", "M9", load_rows)
        loads = self._pair("load", "M3", "M4", load_rows)
        inputs = self._pair("input", "M1", "M2", pair_rows)
        bias = self._mirror(bias_rows)

        name = self.design.name
        upper = Group(f"{name}_latch", output_p + latch, "p", "VDD", sides, flip_first=True)
        nmos = Group(f"{name}_nmos", output_n + mirrors + loads, "n", "VSS", sides, flip_first=True)
        pair = Group(f"{name}_pair", inputs, "p", "S", sides, flip_first=gates_inside)
        mirror = Group(f"{name}_bias", bias, "p", "VDD", sides)

        # RINGS
        upper.add_ring()
        nmos.add_ring()
        pair.add_ring()
        mirror.add_ring()

        order = [upper, nmos, pair, mirror]
        self.groups = {group.name.rsplit("_", 1)[1]: group for group in order}
        self._stack(order)
        self._route()
        self._label()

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
            space = tech.NWELL_SPACE if below.rail != above.rail else 0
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
