import dataclasses
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from chrel import cli
from chrel import design as design_file
from chrel.layout import core, floorplan, mos, pair, ring, tech
from chrel.layout.draw import LayoutError
from chrel.layout.group import Group

DESIGN = Path(__file__).parents[1] / "designs" / "trig.toml"
CONDUCTORS = ("diff", "poly", "licon", "li", "mcon", "met1", "via1", "met2")

# sizings other than the drawn one, each still within the floorplan's rules
SIZINGS = [
    {"M1": {"nf": 6}, "M2": {"nf": 6}},
    {"M1": {"nf": 16, "w": 0.42}, "M2": {"nf": 16, "w": 0.42}},
    {"M3": {"nf": 4, "l": 0.15}, "M4": {"nf": 4, "l": 0.15}, "M9": {"nf": 4, "l": 0.15}, "M8": {"nf": 8, "l": 0.15}},
    {"M3": {"nf": 6}, "M4": {"nf": 6}, "M9": {"nf": 6}, "M8": {"nf": 2}},
    {"MB": {"nf": 3}, "M5": {"nf": 21}},
    {"M10": {"nf": 4}, "M11": {"nf": 2}},
    {"M11": {"nf": 6}},
    {"M12": {"nf": 4}, "M13": {"nf": 4}},
    {"M19": {"nf": 6}, "M20": {"nf": 6}},
    {"M17": {"l": 4.0, "nf": 16}},
    {"M30": {"nf": 3}, "M28": {"nf": 1}, "M18": {"nf": 2}},
]
LONE_MB = {"MB": {"nf": 1, "w": 2.0}}  # M5 leaves the reference chain


@pytest.fixture(scope="module")
def trig():
    return design_file.load(DESIGN)


@pytest.fixture(scope="module")
def block(trig):
    return floorplan.best(trig)


@pytest.fixture(scope="module")
def drawn(trig, tmp_path_factory):
    path, area = floorplan.write(trig, tmp_path_factory.mktemp("gds"))
    return read(path), area


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def resized(design, **changes):
    devices = dict(design.devices)
    for name, fields in changes.items():
        devices[name] = dataclasses.replace(devices[name], **fields)
    return dataclasses.replace(design, devices=devices)


def emit(drawing):
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, drawing.emit(layout)


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer])))


# CONNECTIVITY OF A DRAWN CELL
class Nets:
    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {name: self.l2n.make_polygon_layer(layout.layer(*tech.LAYERS[name]), name)
                       for name in CONDUCTORS}
        strips = self.layers["diff"] - self.layers["poly"]
        self.l2n.register(strips, "strips")
        self.layers["strips"] = strips
        chain = ("strips", "licon", "li", "mcon", "met1", "via1", "met2")
        for name in chain + ("poly",):
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(chain, chain[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.connect(self.layers["poly"], self.layers["licon"])
        self.l2n.extract_netlist()

    def at(self, layer, x, y):
        net = self.l2n.probe_net(self.layers[layer], db.DPoint(x * tech.DBU, y * tech.DBU))
        assert net is not None, f"nothing on {layer} at {x} {y}"
        return net.cluster_id


def rail_row(nf, rail="S"):
    island = mos.device_island("MX", 1000, 350, nf, "D", "G", rail)
    return mos.Row("probe", mos.with_dummies(island, rail), rail, "p", True)


def track_net(nets, row, net):
    track = next(track for track in row.tracks if track.net == net)
    return nets.at("met2", (track.left + track.right) // 2, track.y)


# FINGERS OF A BLOCK IN TOP-CELL COORDINATES
def gate_boxes(block):
    found = []
    for group, group_trans in block.placed:
        for row, row_trans, _ in group.placed:
            for device, box in row.gates():
                found.append((device, box.transformed(group_trans * row_trans)))
    return found


def finger_counts(block):
    counts = {}
    for device, _ in gate_boxes(block):
        if device is not None:
            counts[device] = counts.get(device, 0) + 1
    return counts


def matched_groups(design):
    return design.module.MATCHED + design.module.UNITS


def centroid(boxes, name):
    centres = [box.center() for device, box in boxes if device == name]
    return (sum(point.x for point in centres) / len(centres), sum(point.y for point in centres) / len(centres))


def centroid_spread(boxes, group):
    found = [centroid(boxes, name) for name in group]
    return max(max(point[axis] for point in found) - min(point[axis] for point in found) for axis in (0, 1))


def drawn_gates(layout, name):
    top = layout.cell(name)
    return (region(layout, top, "poly") & region(layout, top, "diff")).merged()


def rows_of(block):
    return [row for group, _ in block.placed for row, _, _ in group.placed]


def island_of(block, name):
    return next(island for row in rows_of(block) for island in row.islands
                if name in [finger.device for finger in island.fingers])


def lone_dummy(island):
    return all(finger.device is None for finger in island.fingers)


def dummy_faults(design, block):
    """Islands that lack a dummy they need or hold one they should not."""
    matched = {name for group in matched_groups(design) for name in group}
    faults = []
    for row in rows_of(block):
        islands = row.islands
        served = set()
        for index, island in enumerate(islands):
            if lone_dummy(island):
                continue
            names = sorted({finger.device for finger in island.fingers if finger.device})
            if not any(name in matched or design.devices[name].nf > 1 for name in names):
                if any(finger.device is None for finger in island.fingers):
                    faults.append(f"{row.name}: {names} has a dummy")
                continue
            for end, step in ((0, -1), (-1, 1)):
                if island.fingers[end].device is None:
                    continue
                neighbour = index + step
                if not (0 <= neighbour < len(islands) and lone_dummy(islands[neighbour])):
                    faults.append(f"{row.name}: {names} has no dummy on one end")
                served.add(neighbour)
        for index, island in enumerate(islands):
            if lone_dummy(island) and index not in served:
                faults.append(f"{row.name}: dummy island {index} serves no device")
            if index and lone_dummy(island) and lone_dummy(islands[index - 1]):
                faults.append(f"{row.name}: dummy islands {index - 1} and {index} are not merged")
    return faults


def test_derived_sizes_meet_the_minimums():
    assert tech.WIRE >= tech.M1_WIDTH
    assert (tech.WIRE - tech.CONTACT) // 2 >= tech.M1_MCON
    assert tech.CONTACT >= tech.LI_WIDTH
    assert tech.NWELL_TAP >= tech.NWELL_PDIFF
    assert tech.TAP_WIDTH + 2 * tech.IMPLANT_DIFF >= tech.IMPLANT_MIN
    assert tech.TRACK_PITCH - tech.WIRE >= tech.M2_SPACE
    assert mos.strip_width(150) >= tech.SD_MIN


def test_wells_implants_and_lvtn_keep_their_width_and_space(drawn, trig):
    layout, _ = drawn
    top = layout.cell(trig.name)
    for layer, width, space in (("nwell", tech.NWELL_WIDTH, tech.NWELL_SPACE),
                                ("nsdm", tech.IMPLANT_MIN, tech.IMPLANT_MIN),
                                ("psdm", tech.IMPLANT_MIN, tech.IMPLANT_MIN),
                                ("lvtn", tech.LVTN_MIN, tech.LVTN_MIN)):
        shapes = region(layout, top, layer).merged()
        assert not shapes.is_empty(), layer
        assert shapes.width_check(width).is_empty(), layer
        assert shapes.space_check(space).is_empty(), layer


# MOS PRIMITIVE
@pytest.mark.parametrize("nf", [1, 2, 5, 8])
def test_drawn_fingers_match_nf(nf):
    row = rail_row(nf)
    assert row.devices() == {"MX": nf}
    layout, cell = emit(row.drawing)
    gates = (region(layout, cell, "poly") & region(layout, cell, "diff")).merged()
    assert gates.count() == nf + 2


@pytest.mark.parametrize("nf", [2, 3])
def test_dummies_are_shorted_to_the_rail(nf):
    row = rail_row(nf)
    layout, cell = emit(row.drawing)
    nets = Nets(layout, cell)
    rail = track_net(nets, row, "S")
    dummies = row.dummies()
    assert len(dummies) == 2
    assert dummies[0][1] == min(left for _, left, _, _ in row.fingers)
    assert dummies[1][2] == max(right for _, _, right, _ in row.fingers)
    for _, left, right, _ in dummies:
        assert nets.at("poly", (left + right) // 2, 500) == rail
        assert nets.at("strips", left - 100, 500) == rail
        assert nets.at("strips", right + 100, 500) == rail
    for device, left, right, _ in row.fingers:
        if device is not None:
            assert nets.at("poly", (left + right) // 2, 500) == track_net(nets, row, "G")


def test_drain_end_dummy_stands_on_its_own_island():
    islands = mos.with_dummies(mos.device_island("MX", 1000, 350, 3, "D", "G", "S"), "S")
    assert [len(island.fingers) for island in islands] == [4, 1]
    assert islands[1].strips == ["S", "S"]


@pytest.mark.parametrize("length, dummy", [(350, 350), (500, 500), (505, 500), (4000, 500)])
def test_dummies_of_long_devices_are_capped(length, dummy):
    islands = mos.with_dummies(mos.device_island("MX", 1000, length, 2, "D", "G", "S"), "S", 500)
    fingers = [finger for island in islands for finger in island.fingers]
    assert [finger.length for finger in fingers] == [dummy, length, length, dummy]
    uncapped = mos.with_dummies(mos.device_island("MX", 1000, length, 2, "D", "G", "S"), "S")
    assert {finger.length for island in uncapped for finger in island.fingers} == {length}


def test_block_dummies_keep_to_the_cap(block):
    fingers = [finger for row in rows_of(block) for finger in row.fingers]
    assert max(right - left for device, left, right, _ in fingers if device is None) == floorplan.DUMMY_LENGTH
    assert {right - left for device, left, right, _ in fingers if device == "M19"} == {4000}


def test_island_with_strips_missing_fails():
    with pytest.raises(LayoutError, match="one strip more"):
        mos.Island(1000, [mos.Finger("MX", "G", 350)], ["S"])


# FINGER ORDERS
def place_centroid(island, device):
    places = [index for index, finger in enumerate(island.fingers) if finger.device == device]
    return sum(places) / len(places)


def on_drains(island, drains):
    return all(drains[finger.device] in island.strips[index:index + 2] for index, finger in enumerate(island.fingers))


@pytest.mark.parametrize("nf", [2, 4, 6, 8, 12, 16])
def test_even_pairs_share_a_centroid(nf):
    island = pair.pair_island(("M1", "A", "VIN"), ("M2", "B", "VTH"), 5000, 1000, nf, "S")
    assert sum(finger.device == "M1" for finger in island.fingers) == nf
    assert sum(finger.device == "M2" for finger in island.fingers) == nf
    assert place_centroid(island, "M1") == place_centroid(island, "M2")


@pytest.mark.parametrize("nf", [1, 3, 5])
def test_odd_pairs_sit_within_a_pitch(nf):
    island = pair.pair_island(("M1", "A", "VIN"), ("M2", "B", "VTH"), 5000, 1000, nf, "S")
    assert abs(place_centroid(island, "M1") - place_centroid(island, "M2")) <= 1


def test_cross_quad_swaps_the_rows():
    upper, lower = pair.cross_quad(("M1", "A", "VIN"), ("M2", "B", "VTH"), 5000, 1000, 6, "S")
    assert [f.device for f in upper.fingers] == [{"M1": "M2", "M2": "M1"}[f.device] for f in lower.fingers]


def test_cross_quad_of_odd_count_fails():
    with pytest.raises(LayoutError, match="even finger count"):
        pair.cross_quad(("M1", "A", "VIN"), ("M2", "B", "VTH"), 5000, 1000, 3, "S")


def test_every_finger_lands_on_its_drain():
    for nf in range(1, 17):
        island = pair.pair_island(("M3", "A", "A"), ("M4", "B", "B"), 4000, 2000, nf, "VSS")
        assert on_drains(island, {"M3": "A", "M4": "B"}), nf


def test_single_finger_inside_a_chain_fails():
    units = [("M5", 2, "S", "IBIAS", 1000), ("MB", 1, "IBIAS", "IBIAS", 1000), ("M5", 2, "S", "IBIAS", 1000)]
    with pytest.raises(LayoutError, match="must stand at an end"):
        pair.chain(1000, units, "VDD")


# LINES OF PIECES
DRAINS = {"MA": "A", "MB": "B", "MC": "C"}


def pieces(*counts):
    return [(name, count, DRAINS[name], "G", 350) for name, count in zip(DRAINS, counts)]


def devices(islands):
    return [[finger.device for finger in island.fingers] for island in islands]


def test_line_of_even_pieces_is_one_island():
    islands = pair.line(1000, pieces(2, 4, 2), "S")
    assert devices(islands) == [["MA"] * 2 + ["MB"] * 4 + ["MC"] * 2]
    assert islands[0].strips[::2] == ["S"] * 5


def test_odd_first_piece_opens_the_island():
    islands = pair.line(1000, pieces(1, 2), "S")
    assert devices(islands) == [["MA", "MB", "MB"]]
    assert islands[0].strips == ["A", "S", "B", "S"]


def test_odd_piece_after_the_first_closes_its_island():
    islands = pair.line(1000, pieces(2, 3, 2), "S")
    assert devices(islands) == [["MA", "MA", "MB", "MB", "MB"], ["MC", "MC"]]
    assert islands[0].strips[-1] == "B"
    assert all(on_drains(island, DRAINS) for island in islands)


def test_line_of_odd_pieces_pairs_them_off():
    islands = pair.line(1000, pieces(1, 1, 1), "S")
    assert devices(islands) == [["MA", "MB"], ["MC"]]
    assert all(on_drains(island, DRAINS) for island in islands)


def test_empty_piece_fails():
    with pytest.raises(LayoutError, match="one finger or more"):
        pair.line(1000, pieces(2, 0), "S")


def test_mirrored_reads_the_islands_from_the_other_end():
    islands = pair.line(1000, pieces(2, 3, 2), "S")
    turned = pair.mirrored(islands)
    assert devices(turned) == [["MC", "MC"], ["MB", "MB", "MB", "MA", "MA"]]
    assert turned[1].strips == islands[0].strips[::-1]
    assert pair.mirrored(turned) == islands


# TRACKS
def two_gate_row():
    island = mos.Island(1000, [mos.Finger("MX", "G", 350), mos.Finger("MY", "H", 350)], ["S", "D", "E"])
    return mos.Row("probe", mos.with_dummies(island, "S"), "S", "p", True)


def gate_row(gates, quiet):
    fingers = [mos.Finger(f"M{index}", net, 350) for index, net in enumerate(gates)]
    strips = ["S" if index % 2 == 0 else "D" for index in range(len(gates) + 1)]
    return mos.Row("probe", [mos.Island(1000, fingers, strips)], "S", "p", True, quiet)


@pytest.mark.parametrize("gates, quiet, order, shields", [
    (["C", "E"], ("N",), ["C", "E"], 1),
    (["C", "N"], ("N",), ["C", "N"], 0),
    (["N", "C"], ("N",), ["C", "N"], 0),
    (["C", "E", "N"], ("N",), ["C", "N", "E"], 0),
    (["C", "E", "F", "N"], ("N",), ["C", "N", "E", "F"], 1),
    (["C", "N"], None, ["C", "N"], 1),
])
def test_shields_stand_only_between_two_switching_gates(gates, quiet, order, shields):
    row = gate_row(gates, quiet)
    assert sorted(row.gate_y, key=row.gate_y.get, reverse=True) == order
    assert len(row.shield_y) == shields
    ys = sorted([*row.gate_y.values(), *row.shield_y], reverse=True)
    assert all(high - low == tech.TRACK_PITCH for high, low in zip(ys, ys[1:]))


def test_a_rail_shield_runs_between_gate_tracks():
    row = two_gate_row()
    gates = sorted(row.gate_y.values())
    assert len(gates) == 2 and row.shield_y == [sum(gates) // 2]
    shield = next(track for track in row.tracks if track.y == row.shield_y[0])
    assert shield.net == "S"
    for track in row.tracks:
        if track.y in gates:
            assert shield.left <= track.left and track.right <= shield.right
    layout, cell = emit(row.drawing)
    nets = Nets(layout, cell)
    others = {nets.at("met2", (track.left + track.right) // 2, track.y) for track in row.tracks if track.y in gates}
    assert nets.at("met2", (shield.left + shield.right) // 2, shield.y) not in others
    assert len(others) == 2


def test_one_gate_net_needs_no_shield():
    assert rail_row(3).shield_y == []


def test_strip_straps_stop_at_their_track():
    row = rail_row(2)
    layout, cell = emit(row.drawing)
    straps = region(layout, cell, "met1") & db.Region(db.Box(-1000, 0, row.width + 1000, 1000))
    highest = max(row.strip_y.values()) + tech.VIA_REACH
    assert straps.bbox().top <= max(highest, tech.M1_MIN_LENGTH)
    mcons = region(layout, cell, "mcon") & db.Region(db.Box(-1000, 0, row.width + 1000, 1000))
    assert not mcons.is_empty()
    assert (mcons - region(layout, cell, "met1")).is_empty()


# CHANNEL SIDES
@pytest.mark.parametrize("turned, side", [(False, "right"), (True, "left")])
def test_a_net_leaves_on_its_nearer_side(turned, side):
    islands = [mos.device_island("MX", 1000, 350, 4, "D", "G", "S"),
               mos.Island(1000, [mos.Finger("MY", "G", 350)], ["S", "Q"])]
    row = mos.Row("probe", pair.mirrored(islands) if turned else islands, "S", "p", True)
    sides = floorplan._nearer_sides([[row]])
    assert sides["Q"] == side
    assert "S" not in sides


def test_fixed_ports_keep_their_side(block):
    for net in floorplan.RIGHT + floorplan.LEFT:
        side = "right" if net in floorplan.RIGHT else "left"
        assert {entry[0] for entry in block.ports[net]} == {side}, net


# GUARD RINGS
def test_each_ring_is_closed_around_its_devices(drawn):
    layout, _ = drawn
    rings = [cell for cell in layout.each_cell() if cell.name.endswith("_ring")]
    assert len(rings) == 4
    for cell in rings:
        tap = region(layout, cell, "tap").merged()
        assert tap.count() == 1, cell.name
        loop = next(iter(tap.each()))
        assert loop.holes() >= 1, cell.name
        hole = db.Region()
        for index in range(loop.holes()):
            hole.insert(db.Polygon(list(loop.each_point_hole(index))))
        group = layout.cell(next(iter(cell.each_parent_cell())))
        diffusion = region(layout, group, "diff")
        assert not diffusion.is_empty()
        assert (diffusion - hole).is_empty(), cell.name


def test_pair_well_has_no_tap_but_its_ring(trig):
    well = floorplan.Block(trig).groups["pair"]
    layout, cell = emit(well.drawing)
    tap = region(layout, cell, "tap")
    ring_layout, ring_cell = emit(well.ring)
    assert (tap ^ region(ring_layout, ring_cell, "tap")).is_empty()
    bare = Group("bare", well.rows, "p", "S")
    layout, cell = emit(bare.drawing)
    assert region(layout, cell, "tap").is_empty()


def test_rail_tracks_land_on_the_ring(block):
    for group in block.groups.values():
        layout, cell = emit(group.drawing)
        nets = Nets(layout, cell)
        ring_net = nets.at("met1", group.frame.left + tech.TAP_WIDTH // 2, group.frame.center().y)
        for port in group.ports:
            on_ring = nets.at("met2", port.x, port.y) == ring_net
            assert on_ring == (port.net == group.rail), (group.name, port.net)


def test_pair_ring_reaches_vdd_through_its_stub(block, drawn, trig):
    well = block.groups["pair"]
    assert well.rail == "VDD" and {row.rail for row in well.rows} == {"S"}
    assert all(track.net != "VDD" for row in well.rows for track in row.tracks)
    assert {finger.gate for row in well.rows for island in row.islands
            for finger in island.fingers if finger.device is None} == {"S"}
    stubs = [port for port in well.ports if port.net == "VDD"]
    assert len(stubs) == 1
    assert well.frame.bottom < stubs[0].y < well.frame.bottom + tech.TAP_WIDTH

    # ring, VDD label and S tracks in the written top cell
    layout, _ = drawn
    top = layout.cell(trig.name)
    nets = Nets(layout, top)
    trans = next(trans for group, trans in block.placed if group is well)
    frame = well.frame.transformed(trans)
    ring_net = nets.at("met1", frame.left + tech.TAP_WIDTH // 2, frame.center().y)
    labels = {}
    for metal in ("met1", "met2"):
        for text in top.shapes(layout.layer(*tech.LAYERS[tech.LABEL[metal][0]])).each():
            if text.is_text():
                point = text.text.trans.disp
                labels[text.text.string] = nets.at(metal, point.x, point.y)
    assert ring_net == labels["VDD"]
    assert ring_net != labels["VSS"]
    source = next(port for port in well.ports if port.net == "S")
    assert ring_net != nets.at("met2", source.x + trans.disp.x, source.y + trans.disp.y)


def test_pair_well_keeps_its_space_from_the_bias_well(block):
    placed = {group.name.rsplit("_", 1)[1]: (group, trans) for group, trans in block.placed}
    (left, low), (right, high) = placed["pair"], placed["bias"]
    assert left.rail == right.rail == "VDD" and left.own_well
    pair_well = left.envelope().transformed(low)
    bias_well = right.envelope().transformed(high)
    assert bias_well.left - pair_well.right == tech.NWELL_SPACE
    assert bias_well.bottom < pair_well.top and pair_well.bottom < bias_well.top


def test_s_joins_the_pair_and_the_bias_between_their_wells(block, drawn, trig):
    layout, _ = drawn
    nets = Nets(layout, layout.cell(trig.name))
    placed = {group.name.rsplit("_", 1)[1]: (group, trans) for group, trans in block.placed}
    segment = next(box for net, box in block.channels if net == "S")
    wells = {name: group.envelope().transformed(trans) for name, (group, trans) in placed.items()}
    assert wells["pair"].right < segment.left and segment.right < wells["bias"].left
    lane = nets.at("met1", segment.center().x, segment.center().y)
    for name in ("pair", "bias"):
        group, trans = placed[name]
        ports = [port for port in group.ports if port.net == "S"]
        assert ports, name
        for port in ports:
            assert nets.at("met2", port.x + trans.disp.x, port.y + trans.disp.y) == lane


def test_every_diffusion_lies_within_the_latchup_distance_of_a_tap(trig, tmp_path):
    tall = resized(trig, **{name: {"w": 10.0} for name in ("M3", "M4", "M8", "M9", "M19", "M20")})
    assert floorplan.best(tall).groups["nmos"].bars
    path, _ = floorplan.write(tall, tmp_path)
    layout = read(path)
    top = layout.cell(trig.name)
    near = region(layout, top, "tap").sized(tech.nm(14.9))
    assert (region(layout, top, "diff") - near).is_empty()


# DEVICES OF THE BLOCK
def test_matched_groups_share_a_centroid(block, drawn, trig):
    boxes = gate_boxes(block)
    for group in matched_groups(trig):
        assert centroid_spread(boxes, group) <= tech.GRID, group

    # the records are the gates of the written GDS
    layout, area = drawn
    assert block.area_um2 == pytest.approx(area)
    gates = drawn_gates(layout, trig.name)
    assert gates.count() == len(boxes)
    assert (gates ^ db.Region([box for _, box in boxes])).is_empty()
    dummies = sum(device is None for device, _ in boxes)
    assert len(boxes) == sum(device.nf for device in trig.devices.values()) + dummies


@pytest.mark.parametrize("option", floorplan.OPTIONS)
def test_every_option_keeps_the_centroids(trig, option):
    boxes = gate_boxes(floorplan.Block(trig, *option))
    for group in matched_groups(trig):
        assert centroid_spread(boxes, group) <= tech.GRID, group


def test_every_device_is_drawn_once_with_its_fingers(block, trig):
    assert finger_counts(block) == {name: trig.devices[name].nf for name in trig.module.TERMINALS}


@pytest.mark.parametrize("changes", [{}] + SIZINGS + [LONE_MB])
def test_dummies_stand_where_they_are_needed(trig, changes):
    design = resized(trig, **changes)
    assert dummy_faults(design, floorplan.best(design)) == []


@pytest.mark.parametrize("name, strips", [("M30", ["A", "C", "A"]), ("M25", ["VSS", "G", "VSS"])])
def test_internal_node_takes_the_inner_strips(block, name, strips):
    island = island_of(block, name)
    places = [index for index, finger in enumerate(island.fingers) if finger.device == name]
    assert island.strips[places[0]:places[-1] + 2] == strips


def test_devices_of_two_models_cannot_share_a_row(trig):
    with pytest.raises(LayoutError, match="two models cannot share a row"):
        floorplan.best(resized(trig, M18={"model": "nfet_01v8"}))


def test_devices_of_two_models_cannot_share_an_island_of_the_core(trig):
    floorplan.best(resized(trig, M17={"model": "pfet_01v8"}))
    with pytest.raises(LayoutError, match="M24, M23: devices of two models cannot share an island"):
        floorplan.best(resized(trig, M23={"model": "nfet_01v8"}))


# TOP CELL
def test_every_port_is_labelled_on_metal(drawn, trig):
    layout, _ = drawn
    top = layout.cell(trig.name)
    found = {}
    for metal in ("met1", "met2"):
        label = layout.layer(*tech.LAYERS[tech.LABEL[metal][0]])
        shapes = region(layout, top, metal)
        for text in top.shapes(label).each():
            if text.is_text():
                point = text.text.trans.disp
                assert shapes.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count(), text.text.string
                found[text.text.string] = metal
    assert sorted(found) == sorted(trig.module.PORTS)


def test_printed_area_is_the_bounding_box(tmp_path, capsys, trig):
    shutil.copyfile(DESIGN, tmp_path / "design.toml")
    assert cli.main(["layout", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    area = float(printed["area_um2"])
    layout = read(tmp_path / f"{trig.name}.gds")
    box = layout.cell(trig.name).dbbox()
    assert area == pytest.approx(box.width() * box.height(), abs=5e-4)
    assert 0 < area < 1500


def test_layout_of_a_folder_without_design_fails(tmp_path, capsys):
    assert cli.main(["layout", str(tmp_path)]) == 2
    assert "design.toml" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.gds"))


def test_area_is_the_sum_of_the_primitives(block):
    total = db.Box()
    for group, trans in block.placed:
        total += group.drawing.extent().transformed(trans)
    for channel, trans in block.routes:
        total += channel.extent().transformed(trans)
    assert block.area_um2 == pytest.approx(total.width() * total.height() * tech.DBU ** 2)


def test_the_smallest_floorplan_wins_in_either_order(trig, monkeypatch):
    areas = [floorplan.Block(trig, *option).area_um2 for option in floorplan.OPTIONS]
    assert max(areas) > min(areas)
    for order in (floorplan.OPTIONS, floorplan.OPTIONS[::-1]):
        monkeypatch.setattr(floorplan, "OPTIONS", order)
        assert floorplan.best(trig).area_um2 == pytest.approx(min(areas))


@pytest.mark.parametrize("changes", SIZINGS)
def test_other_sizings_draw(trig, tmp_path, changes):
    design = resized(trig, **changes)
    path, area = floorplan.write(design, tmp_path)
    layout = read(path)
    box = layout.cell(trig.name).dbbox()
    assert area == pytest.approx(box.width() * box.height(), abs=1e-6)
    block = floorplan.best(design)
    assert finger_counts(block) == {name: device.nf for name, device in design.devices.items()}
    assert drawn_gates(layout, trig.name).count() == len(gate_boxes(block))
    top = layout.cell(trig.name)
    for layer, space in (("poly", tech.POLY_SPACE), ("li", tech.LI_SPACE), ("met1", tech.M1_SPACE),
                         ("met2", tech.M2_SPACE)):
        assert region(layout, top, layer).merged().space_check(space).is_empty(), layer


def test_a_planted_metal_notch_is_seen(drawn, trig):
    layout, _ = drawn
    top = layout.cell(trig.name)
    shapes = region(layout, top, "met2").merged()
    box = next(iter(shapes.each())).bbox()
    near = db.Box(box.right + tech.M2_SPACE - tech.GRID, box.bottom, box.right + 500, box.bottom + 300)
    assert not (shapes + db.Region(near)).merged().space_check(tech.M2_SPACE).is_empty()


# REFUSED INPUT
def test_zero_fingers_fail(trig, tmp_path):
    with pytest.raises(LayoutError, match="nf must be a whole number"):
        floorplan.write(resized(trig, M12={"nf": 0}, M13={"nf": 0}), tmp_path)
    assert not (tmp_path / f"{trig.name}.gds").exists()


def test_fingers_past_the_limit_fail(trig):
    floorplan.check(resized(trig, M16={"nf": floorplan.MAX_FINGERS}))
    with pytest.raises(LayoutError, match="nf must be a whole number"):
        floorplan.check(resized(trig, M16={"nf": floorplan.MAX_FINGERS + 1}))


def test_missing_device_fails(trig, tmp_path):
    devices = dict(trig.devices)
    del devices["M9"]
    with pytest.raises(LayoutError, match="missing device M9"):
        floorplan.write(dataclasses.replace(trig, devices=devices), tmp_path)


def test_garbled_size_fails(trig):
    with pytest.raises(LayoutError, match="w must be a number"):
        floorplan.check(resized(trig, M14={"w": "0.42"}))
    with pytest.raises(LayoutError, match="nf must be a whole number"):
        floorplan.check(resized(trig, M14={"nf": 1.5}))


def test_width_just_below_the_minimum_fails(trig):
    floorplan.check(resized(trig, M14={"w": design_file.W_MIN}))
    with pytest.raises(LayoutError, match="below"):
        floorplan.check(resized(trig, M14={"w": design_file.W_MIN - 0.005}))


def test_length_just_below_the_minimum_fails(trig):
    floorplan.check(resized(trig, M1={"l": 0.35}, M2={"l": 0.35}))
    with pytest.raises(LayoutError, match="below"):
        floorplan.check(resized(trig, M1={"l": 0.345}, M2={"l": 0.345}))


def test_off_grid_size_fails(trig):
    with pytest.raises(LayoutError, match="off the"):
        floorplan.check(resized(trig, M16={"w": 1.002}))


def test_other_topology_fails(trig):
    with pytest.raises(LayoutError, match="no floorplan for topology"):
        floorplan.check(dataclasses.replace(trig, topology="ct3-native"))


def test_unequal_pair_fails(trig):
    with pytest.raises(LayoutError, match="M1, M2 must be equal"):
        floorplan.check(resized(trig, M2={"nf": trig.devices["M1"].nf + 2}))


def test_odd_cross_coupled_pair_fails(trig):
    floorplan.check(resized(trig, M12={"nf": 4}, M13={"nf": 4}))
    with pytest.raises(LayoutError, match="M12: a common-centroid group needs an even finger count, not 3"):
        floorplan.check(resized(trig, M12={"nf": 3}, M13={"nf": 3}))


@pytest.mark.parametrize("changes", [{"M24": {"w": 1.005}}, {"M23": {"nf": 2}}])
def test_chain_of_unlike_fingers_fails(trig, changes):
    with pytest.raises(LayoutError, match="a chain takes single fingers of one width"):
        floorplan.best(resized(trig, **changes))


# ONE ISLAND, ONE SIZE
@pytest.mark.parametrize("changes, names", [
    ({"M13": {"w": 0.5}}, "M12, M13"),
    ({"M12": {"w": 0.5}}, "M12, M13"),
    ({"M2": {"w": 5.0}}, "M1, M2"),
    ({"M1": {"l": 0.6}}, "M1, M2"),
    ({"M2": {"nf": 4}}, "M1, M2"),
    ({"M10": {"w": 1.0}}, "M11, M10"),
    ({"M9": {"w": 1.2}}, "M3, M4, M8, M9"),
])
def test_devices_of_one_island_must_share_their_size(trig, changes, names):
    with pytest.raises(floorplan.LayoutError, match=f"{names}: one island takes one"):
        floorplan.Block(resized(trig, **changes))



# DECISION CORE
DECISION = ("C", "E", "F", "G")
RAILS = ("VDD", "VSS")
WIRING = ("li", "met1", "met2")


def core_box(block):
    box = db.Box()
    for group, trans in block.placed:
        if group.name.endswith(("_pmos", "_nmos")):
            box += group.frame.transformed(trans)
    return box


def net_regions(block, layout, cell):
    """Shapes of the decision nets and the rails on each conductor, found from the legs of the gap and the labels."""
    nets = Nets(layout, cell)
    found = {}

    def probe(name, layer, point):
        found.setdefault(name, nets.l2n.probe_net(nets.layers[layer], db.DPoint(point.x * tech.DBU,
                                                                                point.y * tech.DBU)))

    for leg in block.gap.legs:
        probe(leg.net, "met2", block.gap_trans.trans(db.Point(leg.x, block.gap.assignment[leg.net])))
    for metal in ("met1", "met2"):
        for text in cell.shapes(layout.layer(*tech.LAYERS[tech.LABEL[metal][0]])).each():
            if text.is_text() and text.text.string in RAILS:
                probe(text.text.string, metal, text.text.trans.disp)
    return {name: {layer: nets.l2n.shapes_of_net(found[name], nets.layers[layer], True).merged()
                   for layer in ("poly",) + WIRING} for name in DECISION + RAILS}


def outside_core(regions, box, lanes):
    """Decision nets with a shape outside the core's box, or with a lane in a side channel."""
    faults = {name for name in lanes if name in DECISION}
    for name in DECISION:
        for region in regions[name].values():
            if not (region - db.Region(box)).is_empty():
                faults.add(name)
    return sorted(faults)


def side_by_side(regions, first, second):
    """Edges of two nets that face each other on one wiring layer closer than a track pitch, over more
    than a track pitch, with no rail shape between them."""
    faults = []
    for layer in WIRING:
        rails = db.Region()
        for rail in RAILS:
            rails += regions[rail][layer]
        pairs = regions[first][layer].separation_check(regions[second][layer], tech.TRACK_PITCH, False,
                                                       db.Metrics.Projection, None, tech.TRACK_PITCH + 1)
        for pair in pairs.each():
            if (db.Region(pair.polygon(0)) & rails).is_empty():
                faults.append((layer, pair.bbox()))
    return faults


@pytest.fixture(scope="module")
def regions(block, drawn, trig):
    layout, _ = drawn
    return net_regions(block, layout, layout.cell(trig.name))


def planted(regions, name, layer, box):
    copy = {net: dict(layers) for net, layers in regions.items()}
    copy[name][layer] = copy[name][layer] + db.Region(box)
    return copy


def test_decision_nets_stay_in_the_core(block, regions):
    assert all(not regions[name]["met1"].is_empty() for name in DECISION)
    assert outside_core(regions, core_box(block), [name for name, _ in block.channels]) == []
    assert not any(port.net in DECISION for group in block.groups.values() for port in group.ports)


def test_a_decision_net_past_the_core_fails(block, regions):
    box = core_box(block)
    lanes = [name for name, _ in block.channels]
    past = planted(regions, "F", "met2", db.Box(box.right - 100, box.top - 500, box.right + 300, box.top - 240))
    assert outside_core(past, box, lanes) == ["F"]
    assert outside_core(regions, box, lanes + ["C"]) == ["C"]


@pytest.mark.parametrize("pair", [("C", "E"), ("F", "G")])
def test_coupled_nets_never_run_side_by_side(regions, pair):
    assert side_by_side(regions, *pair) == []


@pytest.mark.parametrize("first, second", [("C", "E"), ("E", "C"), ("F", "G"), ("G", "F")])
def test_a_planted_neighbour_fails(regions, first, second):
    # a strip of the second net one minimum space from a shape of the first, a little over a pitch long
    shape = next(iter(regions[first]["met1"].each())).bbox()
    run = tech.TRACK_PITCH + 100
    box = db.Box(shape.right + tech.M1_SPACE, shape.bottom, shape.right + tech.M1_SPACE + tech.WIRE,
                 shape.bottom + run)
    assert side_by_side(planted(regions, second, "met1", box), first, second)
    short = db.Box(box.left, box.bottom, box.right, box.bottom + tech.TRACK_PITCH - 100)
    assert side_by_side(planted(regions, second, "met1", short), first, second) == []


def test_a_rail_between_neighbours_passes():
    regions = {name: {layer: db.Region() for layer in ("poly",) + WIRING} for name in DECISION + RAILS}
    regions["C"]["met2"] = db.Region(db.Box(0, 0, 260, 2000))
    regions["E"]["met2"] = db.Region(db.Box(560, 0, 820, 2000))
    assert side_by_side(regions, "C", "E")
    regions["VSS"]["met2"] = db.Region(db.Box(300, -100, 520, 2100))
    assert side_by_side(regions, "C", "E") == []
    regions["E"]["met2"] = db.Region(db.Box(260 + tech.TRACK_PITCH, 0, 520 + tech.TRACK_PITCH, 2000))
    regions["VSS"]["met2"] = db.Region()
    assert side_by_side(regions, "C", "E") == []


# WIRING OF THE GAP
GAP_HEIGHT = 2170
RINGS = (core.Ring("VDD", 785, -2000, 8000), core.Ring("VSS", GAP_HEIGHT - 785, -2000, 8000))


def gap(legs, coupled=()):
    return core.Gap("probe", [core.Leg(*leg) for leg in legs], GAP_HEIGHT, RINGS, coupled)


@pytest.mark.parametrize("low, high", [("P", "Q"), ("Q", "P")])
def test_a_leg_from_below_stops_under_a_leg_from_above(low, high):
    found = gap([(low, 0, 0, "bottom"), (low, 2000, 0, "bottom"), (high, 300, GAP_HEIGHT, "top"),
                 (high, 2000, GAP_HEIGHT, "top")])
    assert found.assignment[low] < found.assignment[high]
    layout, cell = emit(found.draw("probe"))
    assert region(layout, cell, "met1").merged().space_check(tech.M1_SPACE).is_empty()
    assert region(layout, cell, "met2").merged().space_check(tech.M2_SPACE).is_empty()


def test_legs_of_two_nets_on_one_side_too_close_fail():
    with pytest.raises(LayoutError, match="too close"):
        gap([("P", 0, 0, "bottom"), ("Q", core.PITCH - tech.GRID, 0, "bottom")])
    gap([("P", 0, 0, "bottom"), ("Q", core.PITCH, 0, "bottom")])


def test_coupled_tracks_that_overlap_get_a_ring_level_between():
    legs = [("C", 0, 0, "bottom"), ("C", 3000, GAP_HEIGHT, "top"), ("E", 1000, 0, "bottom"),
            ("E", 4000, GAP_HEIGHT, "top")]
    plain = gap(legs)
    assert not plain.shields
    found = gap(legs, [("C", "E")])
    low, high = sorted(found.assignment.values())
    assert [shield for shield in found.shields if low < shield[0].y < high]
    layout, cell = emit(found.draw("probe"))
    shield = found.shields[0]
    assert not (region(layout, cell, "met2") & db.Region(db.Box(shield[1], shield[0].y - 1, shield[2],
                                                                  shield[0].y + 1))).is_empty()


def test_a_gap_without_levels_for_its_nets_fails():
    # each net must stop under the other
    found = gap([("P", 0, 0, "bottom"), ("Q", 100, GAP_HEIGHT, "top"), ("Q", 3000, 0, "bottom"),
                 ("P", 3100, GAP_HEIGHT, "top")])
    assert found.assignment is None
    with pytest.raises(LayoutError, match="no level"):
        found.draw("probe")


def test_the_gap_of_the_block_keeps_its_metal_apart(block):
    layout, cell = emit(block.routes[0][0])
    assert region(layout, cell, "met1").merged().space_check(tech.M1_SPACE).is_empty()
    assert region(layout, cell, "met2").merged().space_check(tech.M2_SPACE).is_empty()


# GUARD RING OPEN ON ONE SIDE
@pytest.mark.parametrize("side", ["top", "bottom"])
def test_an_open_ring_keeps_its_tap_closed_and_leaves_met1_off_one_bar(side):
    inner = db.Box(0, 0, 5000, 3000)
    drawing = ring.guard_ring("probe", inner, "ptap", open_side=side)
    layout, cell = emit(drawing)
    tap = region(layout, cell, "tap").merged()
    assert tap.count() == 1 and next(iter(tap.each())).holes() == 1
    bar = db.Box(inner.left, inner.top, inner.right, drawing.outer.top) if side == "top" else \
        db.Box(inner.left, drawing.outer.bottom, inner.right, inner.bottom)
    for layer in ("met1", "mcon"):
        assert (region(layout, cell, layer) & db.Region(bar)).is_empty(), layer
    assert not (region(layout, cell, "li") & db.Region(bar)).is_empty()
    closed = ring.guard_ring("probe", inner, "ptap")
    layout, cell = emit(closed)
    assert not (region(layout, cell, "met1") & db.Region(bar)).is_empty()


# ROWS OF THE CORE
def core_row(islands, flavours, gap_nets=("C", "E")):
    return core.CoreRow("probe", islands, flavours, "VSS", "n", gap_nets, ("VSS", "N"), [("C", "E")])


def test_islands_of_two_thresholds_keep_their_space():
    islands = [mos.device_island("MX", 1000, 150, 1, "C", "N", "VSS"),
               mos.device_island("MY", 1000, 150, 1, "E", "N", "VSS"),
               mos.device_island("MZ", 1000, 150, 1, "E", "N", "VSS")]
    row = core_row(islands, [True, False, False])
    boxes = [box for box, _ in row.diffusions]
    assert boxes[1].left - boxes[0].right == tech.VT_ISLAND_SPACE
    assert boxes[2].left - boxes[1].right == tech.DIFF_SPACE
    assert row.lvt is None and row.lvt_boxes() == [boxes[0]]


@pytest.mark.parametrize("blank, merged", [(0, True), (tech.LVTN_MIN + 2 * tech.LVTN_GATE - tech.DIFF_SPACE - 5, True),
                                           (tech.LVTN_MIN + 2 * tech.LVTN_GATE - tech.DIFF_SPACE, False)])
def test_close_low_threshold_islands_share_one_mark(blank, merged):
    islands = [mos.device_island("MX", 1000, 150, 1, "C", "N", "VSS"),
               mos.device_island("MY", 1000, 150, 1, "E", "N", "VSS")]
    items = [islands[0]] + ([core.Blank(blank)] if blank else []) + [islands[1]]
    row = core_row(items, [True] + ([None] if blank else []) + [True])
    assert len(row.lvt_boxes()) == (1 if merged else 2)
    layout, cell = emit(row.drawing)
    marks = db.Region([box.enlarged(tech.LVTN_GATE, tech.LVTN_GATE) for box in row.lvt_boxes()]).merged()
    assert marks.space_check(tech.LVTN_MIN).is_empty()


def test_gate_pads_keep_a_pitch_from_the_legs_of_the_strips():
    island = mos.Island(1000, [mos.Finger("MX", "E", 150), mos.Finger("MY", "E", 150)], ["VSS", "C", "VSS"])
    row = core_row([island], [True])
    pads = [leg.x for leg in row.verticals if leg.kind == "gate"]
    strips = [leg.x for leg in row.verticals if leg.kind == "strip"]
    assert len(pads) == 1 and len(strips) == 1
    assert abs(pads[0] - strips[0]) >= core.PITCH
    layout, cell = emit(row.drawing)
    assert region(layout, cell, "met1").merged().space_check(tech.M1_SPACE).is_empty()


def test_a_gate_pad_with_no_room_fails():
    # gap strips on both sides of every gate, and a bar of its own on every gate, leave no slot
    fingers = [mos.Finger(f"M{index}", "EC"[index % 2], 150) for index in range(9)]
    island = mos.Island(1000, fingers, ["C"] * 10)
    with pytest.raises(LayoutError, match="no room for the pad"):
        core_row([island], [True])


def test_legs_of_the_facing_rows_line_up(block):
    pmos, nmos = block.core
    shift = block.placed[0][1].disp.x - block.placed[1][1].disp.x
    for net in ("D", "F"):
        below = {leg.x + shift for leg in pmos.verticals if leg.net == net and leg.kind == "strip"}
        above = {leg.x for leg in nmos.verticals if leg.net == net and leg.kind == "strip"}
        above |= {x for name, x in nmos.holes if name == net}
        assert below & above, net


def test_the_loads_send_d_and_c_up_through_the_hole(block):
    nmos = block.core[1]
    behind = block.groups["nmos"].rows[1]
    assert {"C", "D"} <= behind.internal
    assert [name for name, _ in nmos.holes] == ["D", "C"]
    for name, x in nmos.holes:
        legs = [leg for leg in block.gap.legs if leg.net == name and leg.side == "top"]
        assert any(leg.x == x + block.placed[1][1].disp.x for leg in legs), name


def two_islands():
    return [mos.device_island("MX", 1000, 350, 2, "D", "G", "S"), mos.device_island("MY", 1000, 350, 2, "C", "G", "S")]


def test_a_free_track_keeps_two_neighbours_apart():
    islands = two_islands()
    packed = mos.Row("probe", islands, "S", "p", True, order=["S", "D", "C"])
    spaced = mos.Row("probe", islands, "S", "p", True, order=["S", "D", None, "C"])
    assert packed.strip_y["C"] - packed.strip_y["D"] == tech.TRACK_PITCH
    assert spaced.strip_y["C"] - spaced.strip_y["D"] == 2 * tech.TRACK_PITCH


@pytest.mark.parametrize("order", [["S", "D"], ["S", "D", "C", "C"], ["S", "D", "C", "X"]])
def test_a_track_order_that_is_not_the_rows_nets_fails(order):
    islands = two_islands()
    with pytest.raises(LayoutError, match="track order"):
        mos.Row("probe", islands, "S", "p", True, order=order)


@pytest.mark.parametrize("changes", [{}] + SIZINGS[2:4])
def test_the_leg_of_c_keeps_clear_of_the_straps_of_the_loads(trig, changes):
    block = floorplan.best(resized(trig, **changes))
    nmos_group = block.groups["nmos"]
    behind, shift = nmos_group.rows[1], nmos_group.shifts[1]
    hole = dict(block.core[1].holes)
    x = hole["C"] - shift
    level = behind.strip_y["C"]
    for (net, y), xs in behind._vias.items():
        if net != "C" and y > level - tech.TRACK_PITCH:
            assert all(abs(x - other) >= core.PITCH for other in xs), net


def test_no_room_for_the_leg_of_c_fails():
    import types

    vias = {("D", 160): [0], ("C", 560): [1000], ("VSS", 400): list(range(0, 4000, 300))}
    crowded = types.SimpleNamespace(_vias=vias, strip_y={"C": 560}, name="probe")
    with pytest.raises(LayoutError, match="no room for the leg of C"):
        floorplan.Block._hole_spacing(crowded)
    vias[("VSS", 400)] = [300, 2000]
    # a leg near a via of C moves onto it
    assert floorplan.Block._hole_spacing(crowded) == 1000
    vias[("C", 560)] = [3000]
    assert floorplan.Block._hole_spacing(crowded) == 2 * core.PITCH
