# =============================================================================
# test_routed_halves.py  Router cases held by the routed gallery cell
# =============================================================================
import klayout.db as db
import pytest

from cerloom import gallery, netlist, route, tech
from conftest import ROOT, gallery_module, new_layout

CELL = "routed_halves"
module = gallery_module(CELL)


class Built:
    """The drawn cell, kept with its layout."""

    def __init__(self, path):
        self.layout = new_layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(CELL)
        self.shapes = route.Drawn(self.cell)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return Built(gallery.build(CELL, module.draw, tmp_path_factory.mktemp("routed")))


@pytest.fixture(scope="module")
def routes():
    top, pins, _ = module.unrouted(new_layout(), netlist.read(ROOT / "cells" / f"{CELL}.spice", CELL))
    return route.route(top.cell, pins, module.ORDER, module.TWINS, module.SYMMETRIC, module.AXIS, draw=False)


def region(built, name):
    return db.Region(built.cell.begin_shapes_rec(built.layout.layer(*tech.layers()[name]))).merged()


def centres(built, name):
    return {polygon.bbox().center() for polygon in region(built, name).each()}


def net(built, name):
    """{layer: Region} of the net whose port label in the top cell is name."""
    for layer in route.LAYERS:
        index = built.layout.find_layer(*tech.layers().get(f"{layer}.label", (-1, -1)))
        for shape in built.cell.shapes(index).each() if index is not None else ():
            if shape.is_text() and shape.text.string == name:
                point = shape.text.trans.disp
                pin = route.Pin(name, layer, point.x * tech.DBU, point.y * tech.DBU)
                return built.shapes.connected(pin)
    raise AssertionError(f"no port label {name}")


def test_twins_have_equal_routes(routes):
    for one, other in module.TWINS:
        assert routes.nets[one].length == routes.nets[other].length
        assert routes.nets[one].vias() == routes.nets[other].vias()


def test_in_rises_from_li1_to_met4_in_one_stack(drawn):
    stacks = set.intersection(*(centres(drawn, cut) for cut in route.CUTS))
    shapes = net(drawn, "IN")
    on_in = [point for point in stacks if not shapes["li1"].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()]
    assert len(on_in) == 1


def test_vias_of_two_nets_sit_on_neighbouring_met1_tracks(drawn):
    pitch = route.dbu(route.PITCH)
    found = sorted(centres(drawn, "via"), key=lambda point: (point.y, point.x))
    pairs = [(a, b) for a in found for b in found if b.y == a.y and b.x - a.x == pitch]
    nets = [(net_of(drawn, a), net_of(drawn, b)) for a, b in pairs]
    assert any(one != other for one, other in nets)


def net_of(cell, point):
    """The port whose net holds the met1 under point, or None."""
    probe = db.Region(db.Box(point, point).enlarged(1, 1))
    for name in ("A", "OUT", "AP", "OUTP", "IN", "INP", "VDD", "VSS"):
        if not net(cell, name)["met1"].interacting(probe).is_empty():
            return name
    return None


def test_a_met3_route_runs_beside_a_mim_plate_at_capm_11(drawn):
    capm = region(drawn, "capm")
    unrelated = region(drawn, "met3").not_interacting(capm)
    limit = route.dbu(tech.rule("capm.11"))
    assert unrelated.separation_check(capm, limit).count() == 0
    assert unrelated.separation_check(capm, limit + route.dbu(route.PITCH)).count() > 0


def test_the_crossing_twins_cross_the_axis_apart(drawn):
    axis = db.Region(db.Box(-1, -route.dbu(100), 1, route.dbu(100)))
    one, other = net(drawn, "A"), net(drawn, "AP")
    assert not one["met3"].interacting(axis).is_empty()
    assert not other["met3"].interacting(axis).is_empty()
    for layer in route.LAYERS:
        assert one[layer].interacting(other[layer]).is_empty()


@pytest.mark.parametrize("part", ["pair", "mirror", "cap"])
def test_the_halves_are_drawn_alike(drawn, part):
    layout = drawn.layout
    left, right = layout.cell(f"{CELL}_{part}"), layout.cell(f"{CELL}_{part}p")
    for name, (number, datatype) in tech.layers().items():
        if "label" in name or name == "text":
            continue
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        assert (db.Region(left.begin_shapes_rec(index)) ^ db.Region(right.begin_shapes_rec(index))).is_empty(), name
