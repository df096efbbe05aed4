import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from chrel import design as design_file
from chrel.layout import floorplan, mos, pair, tech
from chrel.layout.draw import LayoutError
from chrel.layout.group import Group

DESIGN = Path(__file__).parents[1] / "designs" / "trig.toml"
CONDUCTORS = ("diff", "poly", "licon", "li", "mcon", "met1", "via1", "met2")


@pytest.fixture(scope="module")
def trig():
    return design_file.load(DESIGN)


@pytest.fixture(scope="module")
def drawn(trig, tmp_path_factory):
    path, area = floorplan.write(trig, tmp_path_factory.mktemp("gds"))
    layout = db.Layout()
    layout.read(str(path))
    return layout, area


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


def test_island_with_strips_missing_fails():
    with pytest.raises(LayoutError, match="one strip more"):
        mos.Island(1000, [mos.Finger("MX", "G", 350)], ["S"])


# COMMON CENTROID
def centroid(island, device):
    places = [index for index, finger in enumerate(island.fingers) if finger.device == device]
    return sum(places) / len(places)


@pytest.mark.parametrize("nf", [2, 4, 6, 8, 12, 16])
def test_even_pairs_share_a_centroid(nf):
    island = pair.pair_island(("M1", "A", "VIN"), ("M2", "B", "VTH"), 5000, 1000, nf, "S")
    assert sum(finger.device == "M1" for finger in island.fingers) == nf
    assert sum(finger.device == "M2" for finger in island.fingers) == nf
    assert centroid(island, "M1") == centroid(island, "M2")


@pytest.mark.parametrize("nf", [1, 3, 5])
def test_odd_pairs_sit_within_a_pitch(nf):
    island = pair.pair_island(("M1", "A", "VIN"), ("M2", "B", "VTH"), 5000, 1000, nf, "S")
    assert abs(centroid(island, "M1") - centroid(island, "M2")) <= 1


def test_cross_quad_swaps_the_rows():
    upper, lower = pair.cross_quad(("M1", "A", "VIN"), ("M2", "B", "VTH"), 5000, 1000, 6, "S")
    assert [f.device for f in upper.fingers] == [{"M1": "M2", "M2": "M1"}[f.device] for f in lower.fingers]


def test_cross_quad_of_odd_count_fails():
    with pytest.raises(LayoutError, match="even finger count"):
        pair.cross_quad(("M1", "A", "VIN"), ("M2", "B", "VTH"), 5000, 1000, 3, "S")


def test_every_finger_lands_on_its_drain():
    for nf in range(1, 17):
        island = pair.pair_island(("M3", "A", "A"), ("M4", "B", "B"), 4000, 2000, nf, "VSS")
        for index, finger in enumerate(island.fingers):
            drain = {"M3": "A", "M4": "B"}[finger.device]
            assert drain in island.strips[index:index + 2]


def test_single_finger_inside_a_chain_fails():
    units = [("M5", 2, "S", "IBIAS", 1000), ("MB", 1, "IBIAS", "IBIAS", 1000), ("M5", 2, "S", "IBIAS", 1000)]
    with pytest.raises(LayoutError, match="must stand at an end"):
        pair.chain(1000, units, "VDD")


# TRACKS
def two_gate_row():
    island = mos.Island(1000, [mos.Finger("MX", "G", 350), mos.Finger("MY", "H", 350)], ["S", "D", "E"])
    return mos.Row("probe", mos.with_dummies(island, "S"), "S", "p", True)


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


def test_latch_nodes_leave_on_opposite_sides(trig):
    block = floorplan.best(trig)
    assert {side for side, _, _ in block.ports["C"]} == {"left"}
    assert {side for side, _, _ in block.ports["D"]} == {"right"}
    assert {side for side, _, _ in block.ports["VIN"]} != {side for side, _, _ in block.ports["VTH"]}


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
    block = floorplan.Block(trig)
    well = block.groups["pair"]
    layout, cell = emit(well.drawing)
    tap = region(layout, cell, "tap")
    ring_layout, ring_cell = emit(well.ring)
    assert (tap ^ region(ring_layout, ring_cell, "tap")).is_empty()
    bare = Group("bare", well.rows, "p", "S")
    layout, cell = emit(bare.drawing)
    assert region(layout, cell, "tap").is_empty()


def test_rail_tracks_land_on_the_ring(trig):
    block = floorplan.Block(trig)
    for group in block.groups.values():
        layout, cell = emit(group.drawing)
        nets = Nets(layout, cell)
        ring_net = nets.at("met1", group.frame.left + tech.TAP_WIDTH // 2, group.frame.center().y)
        for port in group.ports:
            on_ring = nets.at("met2", port.x, port.y) == ring_net
            assert on_ring == (port.net == group.rail), (group.name, port.net)


def test_every_diffusion_lies_within_the_latchup_distance_of_a_tap(trig, tmp_path):
    tall = resized(trig, **{name: {"w": 10.0, "nf": 16} for name in ("M3", "M4", "M8", "M9")})
    block = floorplan.best(tall)
    assert block.groups["nmos"].bars
    path, _ = floorplan.write(tall, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(trig.name)
    near = region(layout, top, "tap").sized(tech.nm(14.9))
    assert (region(layout, top, "diff") - near).is_empty()


def test_devices_of_two_models_take_two_rows(trig):
    mixed = resized(trig, M17={"model": "pfet_01v8_lvt", "l": 0.35})
    rows = floorplan.best(mixed).groups["latch"].rows
    assert {"M17"} in [set(row.devices()) for row in rows]
    assert {"M15"} in [set(row.devices()) for row in rows]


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


def test_area_is_the_bounding_box(drawn, trig):
    layout, area = drawn
    box = layout.cell(trig.name).dbbox()
    assert area == pytest.approx(box.width() * box.height(), abs=1e-6)
    assert 0 < area < 1500


def test_area_is_the_sum_of_the_primitives(trig):
    block = floorplan.best(trig)
    total = db.Box()
    for group, trans in block.placed:
        total += group.drawing.extent().transformed(trans)
    for channel in block.routes:
        total += channel.extent()
    assert block.area_um2 == pytest.approx(total.width() * total.height() * tech.DBU ** 2)


def test_the_smallest_floorplan_wins_in_either_order(trig, monkeypatch):
    areas = [floorplan.Block(trig, *option).area_um2 for option in floorplan.OPTIONS]
    assert max(areas) > min(areas)
    for order in (floorplan.OPTIONS, floorplan.OPTIONS[::-1]):
        monkeypatch.setattr(floorplan, "OPTIONS", order)
        assert floorplan.best(trig).area_um2 == pytest.approx(min(areas))


@pytest.mark.parametrize("changes", [
    {"M1": {"nf": 1}, "M2": {"nf": 1}},
    {"M1": {"nf": 16, "w": 0.42}, "M2": {"nf": 16, "w": 0.42}},
    {"M3": {"nf": 5, "l": 0.15}, "M4": {"nf": 5, "l": 0.15}},
    {"M5": {"nf": 1}, "MB": {"nf": 1, "w": 2.0}},
    {"M10": {"nf": 3, "w": 10.0}, "M11": {"nf": 3, "w": 10.0}, "M17": {"l": 4.0, "nf": 16}},
])
def test_other_sizings_draw(trig, tmp_path, changes):
    path, area = floorplan.write(resized(trig, **changes), tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    box = layout.cell(trig.name).dbbox()
    assert area == pytest.approx(box.width() * box.height(), abs=1e-6)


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


def test_next_circuit_is_not_drawn_yet():
    following = design_file.load(DESIGN.parent / "trig_next.toml")
    with pytest.raises(LayoutError, match="no floorplan for topology 'ct3'"):
        floorplan.check(following)


def test_unequal_pair_fails(trig):
    with pytest.raises(LayoutError, match="M1 and M2 must be equal"):
        floorplan.check(resized(trig, M2={"nf": trig.devices["M1"].nf + 1}))
