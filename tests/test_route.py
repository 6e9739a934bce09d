# =============================================================================
# test_route.py  Grid router, its obstructions and its mirror mode
# =============================================================================
import klayout.db as db
import pytest

from cerloom import route, tech
from cerloom.device import Canvas
from cerloom.route import Pin, RouteError
from conftest import new_layout

LAYERS = route.LAYERS


def canvas():
    return Canvas(new_layout(), "top")


def stub(top, layer, x, y, length=1.0):
    """A met2-like pin stub across the layer's direction, centred on (x, y)."""
    top.rect(layer, x - 0.15, y - length / 2, x + 0.15, y + length / 2)


def shapes(cell):
    """{layer: merged region} of every routing and cut layer of cell."""
    layout = cell.layout()
    found = {}
    for name in LAYERS + route.CUTS:
        index = layout.find_layer(*tech.layers()[name])
        found[name] = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    return found


def apart(one, other):
    """True where two routes neither touch nor come closer than each layer's spacing."""
    for layer in LAYERS:
        a, b = one.region(layer), other.region(layer)
        if not a.interacting(b).is_empty():
            return False
        if a.separation_check(b, route.dbu(tech.rule(route.SPACE[layer]))).count():
            return False
    for cut in route.CUTS:
        if not one.region(cut).interacting(other.region(cut)).is_empty():
            return False
    return True


def mirror(region, axis=0.0):
    return region.transformed(db.Trans(db.Trans.M90, route.dbu(2 * axis), 0))


# -----------------------------------------------------------------------------
# Pitches and pads (design review, finding 11)
# -----------------------------------------------------------------------------
def test_every_gap_between_neighbouring_tracks_keeps_the_spacing():
    for (layer, case), gap in route.clearances().items():
        assert gap >= tech.rule(route.SPACE[layer]) - 1e-9, f"{layer} {case}: {gap} um"


def test_via2_pad_and_neighbouring_vias_keep_their_rules():
    # at a pitch of width plus spacing the via2 pad sat 0.025 um from the next met2 track
    assert route.clearances()[("met2", "pad beside wire")] >= tech.rule("m2.2")
    # vias on neighbouring met1 and met2 tracks were 0.13 um apart
    assert route.PITCH - tech.rule("via.1a") >= tech.rule("via.2")
    assert route.PITCH - tech.rule("via2.1a") >= tech.rule("via2.2")


@pytest.mark.parametrize("cut, layer", list(route.PADS))
def test_every_pad_meets_its_minimum_area_and_enclosure(cut, layer):
    width, height = route.PADS[(cut, layer)]
    assert width * height >= tech.rule(route.AREA[layer]) - 1e-9
    size = tech.rule(route.CUT_SIZE[cut])
    across, along = (tech.rule(name) if name else 0.0 for name in route.ENCLOSURE[(cut, layer)])
    assert min(width, height) >= size + 2 * across - 1e-9
    assert max(width, height) >= size + 2 * along - 1e-9


def test_a_stack_from_li1_to_met4_has_every_pad_and_cut():
    top = canvas()
    top.rect("li1", -0.5, -0.085, 0.5, 0.085)
    top.rect("met4", -0.4, -0.4, 0.4, 0.4)
    routes = route.route(top.cell, [Pin("S", "li1", 0, 0), Pin("S", "met4", 0, 0)])
    assert routes.nets["S"].vias() == {cut: 1 for cut in route.CUTS}
    assert routes.nets["S"].length == {}


# -----------------------------------------------------------------------------
# Obstructions: spacing, wide metal, capm and gates, each just inside and just past
# -----------------------------------------------------------------------------
def free_met3_node(shapes_to_draw, y):
    """Whether the met3 node at (0, y) is free once shapes_to_draw [(layer, box)] are drawn."""
    top = canvas()
    stub(top, "met2", -10, 0)
    stub(top, "met2", 10, 0)
    for layer, box in shapes_to_draw:
        top.rect(layer, *box)
    router = route.Router(top.cell, [Pin("N", "met2", -10, 0), Pin("N", "met2", 10, 0)])
    maps = router._maps(router.base)
    return bool(maps["node"][router.grid.node("met3", 0, route.dbu(y))])


@pytest.mark.parametrize("width, free", [(3.0, True), (3.01, False)])
def test_met3_wider_than_3_um_takes_the_wide_spacing(width, free):
    # the node's wire edge is 0.35 um from the plate: enough beside 3.0 um, not beside 3.01 um (m3.3cd)
    plate = ("met3", (-width / 2, -4.0 - width, width / 2, -0.5))
    assert free_met3_node([plate], 0.0) is free


@pytest.mark.parametrize("gap, free", [(1.49, True), (1.485, False)])
def test_met3_keeps_capm_11_from_a_mim(gap, free):
    # a met3 wire 0.30 um wide keeps 1.34 um from capm when its centre is 1.49 um away
    capm = ("capm", (-2.0, -2.0 - gap, 2.0, -gap))
    plate = ("met3", (-2.14, -2.14 - gap, 2.14, 0.14 - gap))
    assert free_met3_node([capm, plate], 0.0) is free


def test_no_route_crosses_a_gate():
    top = canvas()
    stub(top, "met2", -5, 0)
    stub(top, "met2", 5, 0)
    top.rect("diff", -0.5, -20, 0.5, 20)
    top.rect("poly", -1, -20, 1, 20)
    routes = route.route(top.cell, [Pin("N", "met2", -5, 0), Pin("N", "met2", 5, 0)])
    gate = db.Region(db.Box(route.dbu(-0.5), route.dbu(-20), route.dbu(0.5), route.dbu(20)))
    for layer in LAYERS:
        assert routes.nets["N"].region(layer).interacting(gate).is_empty()


def test_obstructions_in_either_order_give_one_route():
    boxes = [("met2", (-2, -3, -1.7, 3)), ("met3", (0, -4, 0.4, 6)), ("met1", (-6, 2, 6, 2.3)),
             ("met4", (3, -8, 3.4, 1))]
    found = []
    for order in (boxes, boxes[::-1]):
        top = canvas()
        stub(top, "met2", -8, 0)
        stub(top, "met2", 8, 1)
        for layer, box in order:
            top.rect(layer, *box)
        routes = route.route(top.cell, [Pin("N", "met2", -8, 0), Pin("N", "met2", 8, 1)])
        found.append({layer: sorted(routes.nets["N"].shapes.get(layer, [])) for layer in LAYERS})
    assert found[0] == found[1]


# -----------------------------------------------------------------------------
# Nets
# -----------------------------------------------------------------------------
def walled_cell():
    top = canvas()
    stub(top, "met2", 0, 0)
    stub(top, "met2", 20, 0)
    for layer in LAYERS:
        top.rect(layer, -3, 2, 3, 3)
        top.rect(layer, -3, -3, 3, -2)
        top.rect(layer, -3, -3, -2, 3)
        top.rect(layer, 2, -3, 3, 3)
    return top


@pytest.mark.parametrize("first", [True, False])
def test_a_walled_in_pin_fails_with_its_name(first):
    top = walled_cell()
    pins = [Pin("N", "met2", 0, 0, "inner"), Pin("N", "met2", 20, 0, "outer")]
    with pytest.raises(RouteError, match=r"^net N: pin inner is walled in; no route reaches it$"):
        route.route(top.cell, pins if first else pins[::-1])


def test_nothing_is_drawn_when_a_net_fails():
    top = walled_cell()
    stub(top, "met2", -10, 8)
    stub(top, "met2", 10, 8)
    before = {layer: region.area() for layer, region in shapes(top.cell).items()}
    pins = [Pin("M", "met2", -10, 8), Pin("M", "met2", 10, 8), Pin("N", "met2", 0, 0), Pin("N", "met2", 20, 0)]
    with pytest.raises(RouteError, match="walled in"):
        route.route(top.cell, pins)
    assert {layer: region.area() for layer, region in shapes(top.cell).items()} == before


def test_two_nets_that_would_cross_on_met1_are_both_routed_apart():
    top = canvas()
    top.rect("met1", -8.5, -0.15, -7.5, 0.15)
    top.rect("met1", 7.5, -0.15, 8.5, 0.15)
    top.rect("met1", -0.15, -8.5, 0.15, -7.5)
    top.rect("met1", -0.15, 7.5, 0.15, 8.5)
    pins = [Pin("X", "met1", -8, 0), Pin("X", "met1", 8, 0), Pin("Y", "met1", 0, -8), Pin("Y", "met1", 0, 8)]
    routes = route.route(top.cell, pins)
    assert apart(routes.nets["X"], routes.nets["Y"])


def retry_cell():
    """Y's pin can only be left by a via2 up at (0, 0), and X's straight met3 route runs over that node."""
    top = canvas()
    top.rect("met2", -0.15, -0.15, 0.15, 0.15)
    for box in ((-1.0, -1.0, -0.3, 1.0), (0.3, -1.0, 1.0, 1.0), (-1.0, 0.33, 1.0, 1.0), (-1.0, -1.0, 1.0, -0.33)):
        top.rect("met2", *box)
    for layer in ("li1", "met1"):
        top.rect(layer, -1.0, -1.0, 1.0, 1.0)
    stub(top, "met2", 0, -6)
    for x in (-5, 5):
        top.rect("met3", x - 0.5, -0.15, x + 0.5, 0.15)
    return top, [Pin("X", "met3", -5, 0), Pin("X", "met3", 5, 0), Pin("Y", "met2", 0, 0, "pocket"),
                 Pin("Y", "met2", 0, -6)]


def test_a_net_walled_in_by_an_earlier_one_is_routed_first_on_the_retry():
    top, pins = retry_cell()
    routes = route.route(top.cell, pins, order=["X", "Y"])
    assert routes.attempts == 2
    assert apart(routes.nets["X"], routes.nets["Y"])


def test_retries_are_bounded_by_count():
    top, pins = retry_cell()
    with pytest.raises(RouteError, match=r"^net Y: pin pocket is walled in"):
        route.route(top.cell, pins, order=["X", "Y"], retries=0)


def test_the_search_stops_at_its_limit_of_nodes():
    top = canvas()
    stub(top, "met2", -20, 0)
    stub(top, "met2", 20, 0)
    with pytest.raises(RouteError, match=r"^net N: the search took its limit of 50 grid nodes$"):
        route.route(top.cell, [Pin("N", "met2", -20, 0), Pin("N", "met2", 20, 0)], limit=50)


@pytest.mark.parametrize("pins, message", [
    ([Pin("N", "met2", 0.25, 0.25), Pin("N", "met2", 5, 0)], r"^pin N at \(0.25, 0.25\) on met2 of net N is off the grid"),
    ([Pin("N", "met2", 5, 0)], r"^net N has one pin; a route joins two or more$"),
    ([Pin("N", "met7", 5, 0), Pin("N", "met2", 5, 0)], r"^pin N at \(5, 0\) on met7: layer 'met7' is not one of"),
    ([Pin("N", "met3", 5, 0), Pin("N", "met2", 5, 0)], r"^pin N at \(5, 0\) on met3: nothing is drawn on met3"),
])
def test_a_bad_request_fails_with_one_line(pins, message):
    top = canvas()
    top.rect("met2", 0.1, 0.1, 0.4, 0.4)
    stub(top, "met2", 5, 0)
    with pytest.raises(RouteError, match=message) as failure:
        route.route(top.cell, pins)
    assert "\n" not in str(failure.value)


def test_pins_of_a_mirrored_placement():
    pins = route.pins_from_map({"A": (1.0, 2.0, "met2"), "B": (3.0, -1.0)}, x=10.0, y=5.0, mirror=True,
                               prefix="g.", layer="met3")
    assert pins == [Pin("A", "met2", 9.0, 7.0, "g.A"), Pin("B", "met3", 7.0, 4.0, "g.B")]


# -----------------------------------------------------------------------------
# Mirror mode (design review, finding 12)
# -----------------------------------------------------------------------------
def twin_cell(points, twin_points=None):
    """Stubs of A at points and of AP at their mirror images about x = 0; returns (cell, pins)."""
    top = canvas()
    pins = []
    for x, y in points:
        stub(top, "met2", x, y)
        pins.append(Pin("A", "met2", x, y))
    for x, y in twin_points or [(-x, y) for x, y in points]:
        stub(top, "met2", x, y)
        pins.append(Pin("AP", "met2", x, y))
    return top, pins


def test_twins_are_mirror_images_of_equal_length_in_either_order():
    found = []
    for twins, order in (([("A", "AP")], ["A", "AP"]), ([("AP", "A")], ["AP", "A"])):
        top, pins = twin_cell([(-8, 0), (-3, 9)])
        routes = route.route(top.cell, pins, order, twins=twins, axis=0.0)
        one, other = routes.nets["A"], routes.nets["AP"]
        assert one.length == other.length and one.vias() == other.vias()
        for layer in LAYERS + route.CUTS:
            assert (mirror(one.region(layer)) ^ other.region(layer)).is_empty()
        found.append({layer: sorted(boxes) for layer, boxes in one.shapes.items()})
    assert found[0] == found[1]


def test_a_near_axis_twin_keeps_off_its_image():
    # walls leave one column free between the pins, on the axis itself, where A would meet its image
    top, pins = twin_cell([(-1.0, 0), (-1.0, 8)])
    for layer in LAYERS:
        top.rect(layer, -3, 2, -0.3, 6)
        top.rect(layer, 0.3, 2, 3, 6)
    routes = route.route(top.cell, pins, twins=[("A", "AP")], axis=0.0)
    assert apart(routes.nets["A"], routes.nets["AP"])
    assert routes.nets["A"].length == routes.nets["AP"].length
    axis = db.Region(db.Box(-1, route.dbu(-30), 1, route.dbu(30)))
    for layer in LAYERS:
        space = route.dbu(tech.rule(route.SPACE[layer]))
        assert routes.nets["A"].region(layer).separation_check(axis, space).count() == 0


@pytest.mark.parametrize("twins", [[("A", "AP")], [("AP", "A")]])
def test_a_crossing_twin_keeps_off_its_image_through_one_crossover(twins):
    # A joins (-9, 0) to (9, 5), so AP joins (9, 0) to (-9, 5): they must cross the axis
    top, pins = twin_cell([(-9, 0), (9, 5)])
    routes = route.route(top.cell, pins, twins=twins, axis=0.0)
    one, other = routes.nets["A"], routes.nets["AP"]
    assert apart(one, other)
    assert one.length == other.length and one.vias() == other.vias()
    axis = db.Region(db.Box(-1, route.dbu(-30), 1, route.dbu(30)))
    crossings = [layer for layer in LAYERS if not one.region(layer).interacting(axis).is_empty()]
    assert crossings == ["met3"]


def test_a_twin_whose_pins_do_not_mirror_fails_with_both_names():
    top, pins = twin_cell([(-8, 0), (-3, 9)], [(8, 0), (3.5, 9)])
    with pytest.raises(RouteError, match=r"^twins A and AP: the mirror about x = 0 um maps pin A at \(-3, 9\) on met2 "
                                         r"of A onto no pin of AP$"):
        route.route(top.cell, pins, twins=[("A", "AP")], axis=0.0)


def test_a_symmetric_net_is_its_own_mirror_image():
    top = canvas()
    for x in (-7, 7):
        stub(top, "met2", x, 3)
    routes = route.route(top.cell, [Pin("V", "met2", -7, 3), Pin("V", "met2", 7, 3)], symmetric=["V"], axis=0.0)
    for layer in LAYERS + route.CUTS:
        region = routes.nets["V"].region(layer)
        assert (mirror(region) ^ region).is_empty()


def test_twins_need_an_axis_on_a_met4_track():
    top, pins = twin_cell([(-8, 0), (-3, 9)])
    with pytest.raises(RouteError, match="twins and symmetric nets need a mirror axis"):
        route.route(top.cell, pins, twins=[("A", "AP")])
    with pytest.raises(RouteError, match=r"mirror axis at x = 0.5 um lies on no met4 track"):
        route.route(top.cell, pins, twins=[("A", "AP")], axis=0.5)


# -----------------------------------------------------------------------------
# Region check of a route, each rule just kept and just broken
# -----------------------------------------------------------------------------
def checked(layer, box, drawn=()):
    """Rules that a route of one box on layer breaks among drawn [(layer, box)] of another net."""
    top = canvas()
    stub(top, "met2", -20, -20)
    stub(top, "met2", 20, -20)
    for on, shape in drawn:
        top.rect(on, *shape)
    router = route.Router(top.cell, [Pin("N", "met2", -20, -20), Pin("N", "met2", 20, -20)])
    piece = route.Route("N", {layer: [tuple(route.dbu(value) for value in box)]} if layer in LAYERS else {},
                        {layer: [tuple(route.dbu(value) for value in box)]} if layer in route.CUTS else {})
    return sorted({fault[2] for fault in router.check(piece, {})})


@pytest.mark.parametrize("gap, faults", [(0.30, []), (0.295, ["spacing"])])
def test_check_takes_a_route_just_inside_the_spacing(gap, faults):
    assert checked("met3", (0, 0, 2, 0.5), [("met3", (0, 0.5 + gap, 2, 1.5 + gap))]) == faults


@pytest.mark.parametrize("gap, faults", [(1.34, []), (1.335, ["capm.11"])])
def test_check_takes_met3_just_inside_capm_11(gap, faults):
    assert checked("met3", (0, 0, 2, 0.5), [("capm", (0, 0.5 + gap, 2, 3 + gap))]) == faults


@pytest.mark.parametrize("gap, faults", [(0.17, []), (0.165, ["cut spacing"])])
def test_check_takes_a_cut_just_inside_its_spacing(gap, faults):
    assert checked("via", (0, 0, 0.15, 0.15), [("via", (0.15 + gap, 0, 0.3 + gap, 0.15))]) == faults


@pytest.mark.parametrize("width, faults", [(0.24, []), (0.23, ["area"])])
def test_check_takes_a_met3_piece_just_under_its_area(width, faults):
    assert checked("met3", (0, 0, width, 1.0)) == faults


def test_check_takes_a_short_and_a_gate():
    assert checked("met1", (0, 0, 2, 0.14), [("met1", (1, 0, 3, 0.14))]) == ["short"]
    assert checked("met2", (0, 0, 2, 0.14), [("poly", (0.5, -1, 0.8, 1)), ("diff", (0, -0.5, 2, 0.5))]) == ["gate"]


def lowest_met4(routes, net):
    return min(box[1] for box in routes.nets[net].shapes["met4"]) + route.dbu(route.PADS[("via3", "met4")][1]) // 2


@pytest.mark.parametrize("blocked, lowest", [(None, 1.0), (2.0, 0.0), (1.0, 2.0)])
def test_crossover_takes_the_free_row_nearest_the_pins(blocked, lowest):
    # the pins' centres lie at 0 and 5 um, so a free crossover's terminal rows are 2 and 3 um and its met4
    # reaches down to 1 um; a block on the axis at 2 um moves it a track down, and one at 1 um a track up
    top, pins = twin_cell([(-9, 0), (9, 5)])
    if blocked is not None:
        top.rect("met3", -0.2, blocked - 0.2, 0.2, blocked + 0.2)
    routes = route.route(top.cell, pins, twins=[("A", "AP")], axis=0.0, draw=False)
    assert lowest_met4(routes, "A") == route.dbu(lowest)
    assert routes.nets["A"].length == routes.nets["AP"].length


@pytest.mark.parametrize("change, message", [
    (lambda layout: setattr(layout, "dbu", 0.005), r"^the layout's database unit is 0.005 um, not 0.001 um$"),
])
def test_a_layout_on_another_database_unit_fails(change, message):
    top = canvas()
    stub(top, "met2", -5, 0)
    stub(top, "met2", 5, 0)
    change(top.layout)
    with pytest.raises(RouteError, match=message):
        route.route(top.cell, [Pin("N", "met2", -5, 0), Pin("N", "met2", 5, 0)])


@pytest.mark.parametrize("order, twins, message", [
    (["N"], [], r"^net M has pins but is not in the order$"),
    (["N", "M", "Q"], [], r"^net Q has no pin$"),
    (["N", "M"], [("N", "Q")], r"^twins N and Q: net Q has no pin$"),
    (["N", "M"], [("N", "N")], r"^twins N and N: a net is not its own twin; list it as symmetric$"),
])
def test_a_bad_order_fails_with_one_line(order, twins, message):
    top = canvas()
    for x in (-5, 5):
        stub(top, "met2", x, 0)
        stub(top, "met2", x, 4)
    pins = [Pin("N", "met2", -5, 0), Pin("N", "met2", 5, 0), Pin("M", "met2", -5, 4), Pin("M", "met2", 5, 4)]
    with pytest.raises(RouteError, match=message):
        route.route(top.cell, pins, order, twins=twins, axis=0.0)


@pytest.mark.parametrize("layer, x, free", [("met2", 0.0, False), ("met2", -0.5, True), ("met3", -0.5, True),
                                            ("met4", -1.0, True), ("met4", 0.0, False)])
def test_the_band_keeps_a_twin_its_spacing_from_the_axis(layer, x, free):
    top, pins = twin_cell([(-8, 0), (-3, 9)])
    router = route.Router(top.cell, pins, axis=0.0)
    maps = router._maps(router.base, band=True)
    assert bool(maps["node"][router.grid.node(layer, route.dbu(x), route.dbu(4.0))]) is free


# -----------------------------------------------------------------------------
# Crossovers walled in from the pins, and the keep from twins
# -----------------------------------------------------------------------------
def fenced_cell():
    """The crossing twins of (-9, 0) and (9, 5), with a frame on every layer round the crossovers nearest them.

    Two specks far off widen the grid, so that rows outside the frame hold crossovers too.
    """
    top, pins = twin_cell([(-9, 0), (9, 5)])
    top.rect("met1", -12.2, -10.2, -12.0, -10.0)
    top.rect("met1", 12.0, 15.0, 12.2, 15.2)
    for layer in LAYERS:
        for box in ((-3.3, -0.3, 3.3, 0.0), (-3.3, 5.0, 3.3, 5.3), (-3.3, 0.0, -3.0, 5.0), (3.0, 0.0, 3.3, 5.0)):
            top.rect(layer, *box)
    return top, pins


@pytest.mark.parametrize("tries, routed", [(1, False), (2, True)])
def test_a_walled_in_crossover_gives_way_to_the_next_that_fits(monkeypatch, tries, routed):
    # every row counts as a channel, so the rows inside the frame, nearest the pins, are tried first
    monkeypatch.setattr(route, "CROSSOVER_TRIES", tries)
    monkeypatch.setattr(route.Router, "_in_channel", lambda router, row: True)
    top, pins = fenced_cell()
    if not routed:
        with pytest.raises(RouteError, match="walled in"):
            route.route(top.cell, pins, twins=[("A", "AP")], axis=0.0, draw=False, retries=0)
        return
    routes = route.route(top.cell, pins, twins=[("A", "AP")], axis=0.0, draw=False, retries=0)
    one, other = routes.nets["A"], routes.nets["AP"]
    assert one.length == other.length and apart(one, other)
    inside = db.Region(db.Box(route.dbu(-3.0), 0, route.dbu(3.0), route.dbu(5.0)))
    assert one.region("met4").interacting(inside).is_empty()


def keep_cell():
    """Twins A and AP along y = 0, and a plain net N whose shortest route runs beside A."""
    top, pins = twin_cell([(-9, 0), (-3, 0)])
    for x in (-9.5, -3.5):
        stub(top, "met2", x, 1.5)
        pins.append(Pin("N", "met2", x, 1.5))
    return top, pins


@pytest.mark.parametrize("keep, near", [(0.0, True), (0.5, False)])
def test_a_plain_net_keeps_its_keep_from_the_twins(keep, near):
    top, pins = keep_cell()
    routes = route.route(top.cell, pins, ["A", "AP", "N"], twins=[("A", "AP")], axis=0.0, draw=False, keep=keep)
    found = False
    for layer in LAYERS:
        space = route.dbu(tech.rule(route.SPACE[layer]) + 0.5)
        for twin in ("A", "AP"):
            found |= routes.nets["N"].region(layer).separation_check(routes.nets[twin].region(layer), space).count() > 0
    assert found is near


@pytest.mark.parametrize("y, channel", [(0.0, False), (2.5, False), (9.0, True), (-6.0, True)])
def test_a_row_over_drawn_wiring_at_the_axis_is_no_channel(y, channel):
    top, pins = fenced_cell()
    router = route.Router(top.cell, pins, axis=0.0)
    assert router._in_channel(route.dbu(y) // router.pitch) is channel


def test_the_first_crossover_tried_lies_in_a_channel(monkeypatch):
    # one try: the frame's rows are no longer tried first, so the twins route
    monkeypatch.setattr(route, "CROSSOVER_TRIES", 1)
    top, pins = fenced_cell()
    routes = route.route(top.cell, pins, twins=[("A", "AP")], axis=0.0, draw=False, retries=0)
    assert routes.nets["A"].length == routes.nets["AP"].length


# -----------------------------------------------------------------------------
# A net's own wide metal
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("x, free", [(4.0, True), (3.0, False), (1.0, True)])
def test_a_route_beside_its_own_wide_plate_keeps_the_wide_spacing(x, free):
    """A 5 um met4 plate of N from x = -2.5 to 2.5: beside it without touching, N keeps m4.5ab's 0.4 um, which
    a 0.3 um met4 wire at x = 3 misses by 0.05 um though it keeps m4.2's 0.3 um; at x = 1 it lies on the plate,
    which it may touch."""
    top = canvas()
    top.rect("met4", -2.5, -2.5, 2.5, 2.5)
    top.rect("met3", -0.2, -0.2, 0.2, 0.2)
    top.square("via3", 0.0, 0.0, tech.rule("via3.1"))
    stub(top, "met2", 0.0, 10.0)
    top.rect("met3", -0.3, 9.7, 0.3, 10.3)
    pins = [Pin("N", "met3", 0.0, 0.0), Pin("N", "met2", 0.0, 10.0)]
    router = route.Router(top.cell, pins)
    maps = router._maps(router._without(router.base, "N", {}))
    assert bool(maps["node"][router.grid.node("met4", route.dbu(x), route.dbu(0.0))]) is free


# -----------------------------------------------------------------------------
# Twins beside plain routes, and a crossover with no free row
# -----------------------------------------------------------------------------
def uneven_cell():
    """Twins from (-4, 0) to (-4, 8) and their images, and a plain net N whose met2 run lies 1.5 um left of A's."""
    top, pins = twin_cell([(-4, 0), (-4, 8)])
    for y in (0, 8):
        stub(top, "met2", -5.5, y)
        pins.append(Pin("N", "met2", -5.5, y))
    return top, pins


@pytest.mark.parametrize("uneven, beside", [(0.0, True), (4.0, False)])
def test_a_twin_leaves_a_plain_route_that_its_image_lacks(uneven, beside):
    # N is routed first; A's straight met2 run lies within BESIDE of N's, and its image has no such neighbour
    top, pins = uneven_cell()
    routes = route.route(top.cell, pins, ["N", "A", "AP"], twins=[("A", "AP")], axis=0.0, draw=False,
                         costs=route.Costs(uneven=uneven))
    one, other = routes.nets["A"], routes.nets["AP"]
    assert one.length == other.length
    assert ("met2" in one.length) is beside
    for layer in LAYERS:
        assert (mirror(one.region(layer)) ^ other.region(layer)).is_empty()


def test_twins_with_no_free_crossover_row_fail_naming_both():
    # a met4 wall along the axis takes every crossover, on every attempt of the order
    top, pins = twin_cell([(-9, 0), (9, 5)])
    top.rect("met4", -0.5, -20.0, 0.5, 25.0)
    with pytest.raises(RouteError, match="twins A and AP: no met3 row"):
        route.route(top.cell, pins, twins=[("A", "AP")], axis=0.0, draw=False, retries=1)


@pytest.mark.parametrize("cost, crosses", [(0.0, True), (8.0, False)])
def test_a_plain_net_after_the_twins_goes_round_a_twin_at_its_cost(cost, crosses):
    # N's straight met2 run from (-5, 2.5) to (-5, -2.5) crosses under A's short route between (-6, 0) and (-4, 0)
    top, pins = twin_cell([(-6, 0), (-4, 0)])
    for y in (2.5, -2.5):
        stub(top, "met2", -5, y)
        pins.append(Pin("N", "met2", -5, y))
    routes = route.route(top.cell, pins, ["A", "AP", "N"], twins=[("A", "AP")], axis=0.0, draw=False, keep=0.5,
                         costs=route.Costs(beside_twin=cost))
    twin = db.Region()
    for layer in LAYERS:
        twin += routes.nets["A"].region(layer)
    near = twin.sized(route.dbu(route.SHADOW))
    assert any(not (routes.nets["N"].region(layer) & near).is_empty() for layer in LAYERS) is crosses
