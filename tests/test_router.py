import math

import pytest

from jimco.drawing import Box, Drawing
from jimco.router import Blockage, Channel, Net, Pin, RouteError, draw, route
from jimco.rules import RULES

TRACKS = tuple(210 + 420 * k for k in range(12))
COLUMNS = tuple(240 + 480 * k for k in range(20))
HEIGHT = 5040
SLICE = Channel(9600, HEIGHT, COLUMNS, TRACKS)
HALF = RULES.nm("Mn.a") // 2
AREA = RULES["Mn.d"] * 1e6


def cell(column, y0, y1=None, name=""):
    return Pin("cell", COLUMNS[column], y0, y0 if y1 is None else y1, name=name)


def bottom(column):
    return Pin("bottom", COLUMNS[column], 0, 0)


def gap(first, second):
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    return math.hypot(dx, dy)


def faults(routing, channel):
    """Pairs of Metal2 or Metal3 shapes of different nets, or a shape and a blockage, closer than Mn.b."""
    shapes = [("Metal2", net, box) for net, _, box in routing.branches] + \
        [("Metal3", net, box) for net, _, box in routing.trunks]
    found = []
    for index, (layer, net, box) in enumerate(shapes):
        others = shapes[index + 1:] + [(block.layer, block.net, block.box) for block in channel.blockages]
        for other_layer, other_net, other in others:
            if layer == other_layer and net != other_net and gap(box, other) < RULES.nm("Mn.b"):
                found.append((net, other_net, box, other))
    return found


# Four nets of density three over a channel of three tracks, in which d can share a track with a
FOUR = [Net("a", (bottom(0), bottom(4))), Net("b", (bottom(1), bottom(5))),
        Net("c", (bottom(2), bottom(6))), Net("d", (bottom(8), bottom(9)))]


def test_channel_at_its_density_routes():
    channel = Channel(4800, 1260, COLUMNS[:10], TRACKS[:3])
    routing = route(channel, FOUR)
    assert routing.tracks_used == {"a": [2], "b": [1], "c": [0], "d": [2]}
    assert route(channel, FOUR[::-1]) == routing
    assert faults(routing, channel) == []
    first, second = [box for net, track, box in routing.trunks if track == 2]
    assert gap(first, second) >= RULES.nm("Mn.b")


def test_channel_a_track_short_names_the_nets_left_over():
    channel = Channel(4800, 840, COLUMNS[:10], TRACKS[:2])
    for nets in (FOUR, FOUR[::-1]):
        with pytest.raises(RouteError, match=r"no track left for nets c in"):
            route(channel, nets)


# a lies below b on column 1 and above it on column 5, and has a middle pin on column 3
CYCLE = [Net("a", (cell(1, 1000), cell(3, 2500), cell(5, 4000))), Net("b", (cell(1, 4000), cell(5, 1000)))]


def test_cycle_is_broken_by_a_dogleg():
    routing = route(SLICE, CYCLE)
    assert routing.doglegs == [("a", COLUMNS[3])]
    assert len(routing.tracks_used["a"]) == 2 and len(routing.tracks_used["b"]) == 1
    assert route(SLICE, CYCLE[::-1]) == routing
    assert faults(routing, SLICE) == []
    low, high = routing.tracks_used["a"]
    assert low < routing.tracks_used["b"][0] < high


def test_cycle_without_a_middle_pin_fails():
    nets = [Net("a", (cell(1, 1000), cell(5, 4000))), Net("b", (cell(1, 4000), cell(5, 1000)))]
    with pytest.raises(RouteError, match="no track left for nets a, b"):
        route(SLICE, nets)


def column_block(column, y0, y1, net=None):
    return Blockage("Metal2", Box(COLUMNS[column] - HALF, y0, COLUMNS[column] + HALF, y1), net)


def test_pin_under_a_blockage_fails():
    channel = Channel(9600, HEIGHT, COLUMNS, TRACKS, (column_block(2, 800, 1600),))
    nets = [Net("a", (cell(2, 1000, 1400, name="xor.A"), bottom(6)))]
    with pytest.raises(RouteError, match="net a: pin xor.A is on a blocked column"):
        route(channel, nets)


def test_blockage_above_a_pin_keeps_the_trunk_below_it():
    nets = [Net("a", (cell(2, 2000, name="xor.A"), cell(6, 2000)))]
    assert route(SLICE, nets).tracks_used == {"a": [11]}

    channel = Channel(9600, HEIGHT, COLUMNS, TRACKS, (column_block(2, 3000, 3400),))
    routing = route(channel, nets)
    assert routing.tracks_used == {"a": [5]}
    assert faults(routing, channel) == []

    own = Channel(9600, HEIGHT, COLUMNS, TRACKS, (column_block(2, 3000, 3400, "a"),))
    assert route(own, nets).tracks_used == {"a": [11]}


def test_shape_of_the_same_net_beside_a_branch_keeps_its_space():
    nets = [Net("a", (cell(2, 2000, name="xor.A"), cell(6, 2000)))]
    x = COLUMNS[2] + HALF
    for space, track in ((RULES.nm("Mn.b") - 5, 5), (RULES.nm("Mn.b"), 11)):
        beside = Blockage("Metal2", Box(x + space, 3000, x + space + 200, 3400), "a")
        channel = Channel(9600, HEIGHT, COLUMNS, TRACKS, (beside,))
        assert route(channel, nets).tracks_used == {"a": [track]}


def test_metal3_blockage_moves_a_trunk_off_its_track():
    block = Blockage("Metal3", Box(0, TRACKS[11] - HALF, 9600, TRACKS[11] + HALF), None)
    channel = Channel(9600, HEIGHT, COLUMNS, TRACKS, (block,))
    routing = route(channel, [Net("a", (cell(2, 2000), cell(6, 2000)))])
    assert routing.tracks_used == {"a": [10]}
    assert faults(routing, channel) == []


GARBLED = {
    "unknown side": [Net("n", (Pin("middle", COLUMNS[1], 1000, 1000), bottom(2)))],
    "one pin": [Net("n", (cell(1, 1000),))],
    "twice": [Net("n", (cell(1, 1000), bottom(2))), Net("n", (cell(3, 1000), bottom(4)))],
    "off every column": [Net("n", (Pin("cell", 250, 1000, 1000), bottom(2)))],
    "left off every track": [Net("n", (Pin("left", 0, 400, 400), bottom(2)))],
    "left off the edge": [Net("n", (Pin("left", COLUMNS[0], TRACKS[2], TRACKS[2]), bottom(2)))],
    "top under the edge": [Net("n", (Pin("top", COLUMNS[1], 5000, 5000), bottom(2)))],
    "y0 above y1": [Net("n", (cell(1, 2000, 1000), bottom(2)))],
    "outside": [Net("n", (cell(1, 4000, 6000), bottom(2)))],
    "two left pins": [Net("m", (Pin("left", 0, TRACKS[2], TRACKS[2]), bottom(2))),
                      Net("n", (Pin("left", 0, TRACKS[2], TRACKS[2]), bottom(4)))],
}


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_net_list_fails(kind):
    with pytest.raises(RouteError, match=r"\bn\b"):
        route(SLICE, GARBLED[kind])


def test_edge_pins_run_the_trunk_across_the_channel():
    nets = [Net("link", (Pin("left", 0, TRACKS[2], TRACKS[2]), Pin("right", 9600, TRACKS[2], TRACKS[2]),
                         cell(3, 1000)))]
    routing = route(SLICE, nets)
    assert routing.trunks == [("link", 2, Box(0, TRACKS[2] - HALF, 9600, TRACKS[2] + HALF))]
    assert routing.tracks_used == {"link": [2]}


def test_single_column_net_has_no_trunk():
    routing = route(SLICE, [Net("n", (cell(4, 2000), bottom(4)))])
    landing = RULES.nm("V1.a") // 2 + RULES.nm("V1.c1")
    assert routing.trunks == []
    assert routing.tracks_used == {"n": []}
    assert routing.branches == [("n", COLUMNS[4], Box(COLUMNS[4] - HALF, 0, COLUMNS[4] + HALF, 2000 + landing))]
    assert routing.vias == [("n", "Via1", COLUMNS[4], 2000)]


def test_range_pin_takes_its_via_nearest_the_trunk():
    routing = route(SLICE, [Net("n", (cell(2, 1000, 3000), cell(6, 2000)))])
    assert routing.tracks_used == {"n": [11]}
    assert ("n", "Via1", COLUMNS[2], 3000) in routing.vias


def test_short_branch_is_grown_to_minimum_area():
    nets = [Net("n", (Pin("left", 0, TRACKS[6], TRACKS[6]), cell(0, TRACKS[6])))]
    routing = route(SLICE, nets)
    [(_, x, branch)] = routing.branches
    assert x == COLUMNS[0] and branch.centre == (COLUMNS[0], TRACKS[6])
    assert AREA <= branch.width * branch.height < AREA + 2 * RULES.grid * branch.width

    # The trunk from the edge to column 0 is short as well, and grows into the channel
    [(_, _, trunk)] = routing.trunks
    assert trunk.x0 == 0 and trunk.width * trunk.height >= AREA


def test_draw_adds_the_vias_and_wires():
    routing = route(SLICE, CYCLE)
    drawing = Drawing("slice")
    draw(routing, drawing)
    for kind in ("Via1", "Via2"):
        centres = sorted(box.centre for box in drawing.on(f"{kind}.drawing"))
        assert centres == sorted((x, y) for _, found, x, y in routing.vias if found == kind)

    for layer, wires in (("Metal2", routing.branches), ("Metal3", routing.trunks)):
        shapes = [(shape.net, shape.box) for shape in drawing.shapes if shape.layer == f"{layer}.drawing"]
        assert all((net, box) in shapes for net, _, box in wires)
        for net, box in shapes:
            assert any(net == wire_net and wire.x0 <= box.x0 and box.x1 <= wire.x1 and wire.y0 <= box.y0
                       and box.y1 <= wire.y1 for wire_net, _, wire in wires)
