# =============================================================================
# test_block.py  Groups and dummies of the integrator's layout
# =============================================================================
import sys

import pytest

from cerloom import block, netlist
from cerloom.device import Mos
from conftest import ROOT

SCHEMATIC = ROOT / "blocks" / "integrator" / "integrator.spice"


def devices():
    return netlist.read(SCHEMATIC, "integrator").mos()


def mos(name, d, g, s, b="VSS", kind="nfet", w=2.0, l=1.0, nf=2):
    return Mos(name, kind, w, l, nf, d, g, s, b)


def test_every_active_device_in_one_group():
    found = devices()
    held = [name for group in block.groups(found) for name in group.devices]
    assert sorted(held) == sorted(block.active(found))
    assert len(held) == len(set(held))


def test_schematic_lists_the_drawn_dummies():
    found = devices()
    listed = {name: (device.d, device.g, device.b, device.w, device.l, device.nf)
              for name, device in found.items() if block.is_dummy(device)}
    drawn = {name: (net, gate, body, width, length, count)
             for name, kind, net, gate, body, width, length, count in block.dummies(found)}
    assert listed == drawn


def test_constraints_file_is_the_generated_one():
    text = (ROOT / "blocks" / "integrator" / "matching.toml").read_text()
    assert text == block.constraints_text(devices())


def test_twin_names():
    found = {"M1": None, "M1P": None, "PB": None, "P": None}
    assert block.twin("M1", found) == "M1P"
    assert block.twin("M1P", found) == "M1"
    assert block.twin("PB", found) is None
    assert block.twin("P", found) is None
    assert block.twin("Q", found) is None


def test_dummy_needs_its_gate_on_its_body():
    assert block.is_dummy(mos("DVREF", "VREF", "VSS", "VREF"))
    assert not block.is_dummy(mos("DVREF", "VREF", "A", "VREF"))
    assert not block.is_dummy(mos("MVREF", "VREF", "VSS", "VREF"))
    assert not block.is_dummy(mos("DVREF", "VREF", "VSS", "B"))


def test_loop_device_without_twin_fails():
    found = {"M1": mos("M1", "D1", "A", "VREF", nf=4), "M2": mos("M2", "D2", "A", "B", nf=4),
             "M2P": mos("M2P", "D2P", "AP", "BP", nf=4)}
    with pytest.raises(ValueError, match="M1 have no twin"):
        block.groups(found)


def test_doubled_device_keeps_the_loop_centred():
    found = block.active(devices())
    doubled = dict(found)
    device = found["M1P"]
    doubled["M1P"] = Mos("M1P", device.kind, device.w * 2, device.l, device.nf * 2, device.d, device.g, device.s,
                         device.b)
    loop = next(group for group in block.groups(doubled) if group.name == "loop")
    assert loop.rows[1] == loop.rows[0][::-1]
    assert loop.rows[0].count("M1P") == 2 * loop.rows[0].count("M1")


def test_dummies_merge_parallel_sets_in_either_order():
    first = {"MA": mos("MA", "X", "G", "Y"), "MAP": mos("MAP", "XP", "GP", "YP")}
    second = dict(reversed(list(first.items())))
    assert block.dummies(first) == block.dummies(second)


def layout_module():
    import importlib.util

    spec = importlib.util.spec_from_file_location("integrator_layout", ROOT / "blocks" / "integrator" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def test_placed_block_passes_the_matching_check(tmp_path):
    from cerloom import rules

    path, area, _, _, _, _ = layout_module().build(tmp_path, routed=False)
    found, summary = rules.check(path, SCHEMATIC, ROOT / "blocks" / "integrator" / "matching.toml")
    assert found == []
    assert area > 0


def test_block_without_one_ring_fails_the_matching_check(tmp_path):
    from cerloom import rules

    module = layout_module()
    draw = module.draw_group
    module.draw_group = lambda layout, group, devices, ring=True: draw(layout, group, devices, ring and
                                                                        group.name != "loop")
    path, _, _, _, _, _ = module.build(tmp_path, routed=False)
    found, _ = rules.check(path, SCHEMATIC, ROOT / "blocks" / "integrator" / "matching.toml")
    assert found == ["loop: guard ring missing"]


# -----------------------------------------------------------------------------
# Twin nets of the router's mirror mode
# -----------------------------------------------------------------------------
def test_twin_nets_pair_primed_nets_and_port_pairs():
    nets = {"A", "AP", "INN", "INP", "OUTN", "OUTP", "VREF", "D1", "D1P", "NB"}
    assert layout_module().twin_nets(nets) == [("A", "AP"), ("D1", "D1P"), ("INN", "INP"), ("OUTN", "OUTP")]


def test_twin_nets_leave_lone_nets_alone():
    assert layout_module().twin_nets({"VREF", "NB", "P", "EN"}) == []
    assert layout_module().twin_nets({"AP"}) == []


def placed_block():
    """(module, top, router pins) of the placed and unrouted block, with the nets of two or more pins."""
    import klayout.db as db

    from cerloom import route, tech

    module = layout_module()
    layout = db.Layout()
    layout.dbu = tech.DBU
    schematic = netlist.read(SCHEMATIC, "integrator")
    top, pins, _ = module.draw(layout, schematic)
    module.ports(top, schematic, pins)
    pins = [pin for pin in pins if sum(other[0] == pin[0] for other in pins) > 1]
    return module, top, [route.Pin(net, layer, tech.snap(x), tech.snap(y), name) for net, x, y, layer, name in pins]


def test_every_twin_pair_of_the_block_mirrors():
    module, top, pins = placed_block()
    pairs = module.twin_nets({pin.net for pin in pins})
    assert {"A", "B", "D1", "D2", "D4", "G1", "G2", "KG1", "M1S", "XD", "INN", "OUTN"} <= {one for one, _ in pairs}
    assert module.mirrored_pairs(top, pins, pairs) == pairs


def test_a_twin_piece_one_grid_step_wider_leaves_the_mirror_mode():
    import klayout.db as db

    from cerloom import tech

    module, top, pins = placed_block()
    piece = next(pin for pin in pins if pin.name == "loop.A")
    layer = top.cell.layout().layer(*tech.layers()["met2"])
    x, y = round(piece.x / tech.DBU), round(piece.y / tech.DBU)
    metal = db.Region(top.cell.begin_shapes_rec(layer)).merged()
    shape = metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
    top.cell.shapes(layer).insert(shape.bbox().moved(-round(tech.GRID / tech.DBU), 0))
    pairs = module.mirrored_pairs(top, pins, module.twin_nets({pin.net for pin in pins}))
    assert ("A", "AP") not in pairs and ("B", "BP") in pairs


# -----------------------------------------------------------------------------
# Twin devices of the bias groups
# -----------------------------------------------------------------------------
def test_bias_twins_form_pair_groups_across_the_axis():
    found = block.groups(devices())
    held = {name: group for group in found for name in group.devices}
    for name in ("SM1", "TG1", "KG1", "TG2", "KG2", "SA", "PG", "S1", "S2"):
        group = held[name]
        assert group is held[name + "P"] and group.name.startswith("pairs_") and group.mirrored, name
        row = next(row for row in group.rows if name in row)
        assert row == [block.twin(unit, devices()) for unit in reversed(row)]
    for group in found:
        if group.stack:
            assert not [name for name in group.devices if name + "P" in held], group.name


def test_lone_bias_device_stays_in_the_bias_group():
    found = {"SW": mos("SW", "X", "EN", "VSS"), "SWP": mos("SWP", "XP", "EN", "VSS"), "MB": mos("MB", "Y", "Y", "VSS"),
             "MBQ": mos("MBQ", "Y", "Y", "VSS")}
    groups = {group.name: group for group in block.groups(found)}
    assert groups["pairs_n1"].rows == [["SW", "SW", "SWP", "SWP"]]
    assert groups["bias_n"].devices == ["MB", "MBQ"]


# -----------------------------------------------------------------------------
# Bias groups' shelves and tap rows
# -----------------------------------------------------------------------------
def placed_boxes(boxes, places):
    return [(dx + left, dy + bottom, dx + right, dy + top)
            for (left, bottom, right, top), (_, dx, dy) in zip(boxes, places)]


def test_shelves_keep_rows_apart_and_within_width():
    module = layout_module()
    boxes = [(0.0, 0.0, 9.9, 16.6), (0.0, 0.0, 15.9, 10.3), (0.0, 0.0, 5.4, 3.3), (0.0, 0.0, 5.4, 3.3),
             (0.2, 0.1, 14.6, 3.4), (0.0, 0.0, 19.2, 2.3), (0.0, 0.0, 3.4, 2.8)] * 3
    places, shelves, gaps = module.shelf_places(boxes, 40.0)
    drawn = placed_boxes(boxes, places)
    assert all(right <= 40.0 + 1e-9 for _, _, right, _ in drawn)
    for index, one in enumerate(drawn):
        for other in drawn[index + 1:]:
            apart = max(other[0] - one[2], one[0] - other[2], other[1] - one[3], one[1] - other[3])
            assert apart >= module.STACK_GAP - 1e-9


def test_bands_between_tap_rows_stay_within_the_band():
    module = layout_module()
    boxes = [(0.0, 0.0, 14.4, 2.8)] * 30
    places, shelves, gaps = module.shelf_places(boxes, 30.0)
    assert gaps
    edges = [shelves[0][0]] + [edge for gap in gaps for edge in gap] + [shelves[-1][1]]
    for bottom, top in zip(edges[::2], edges[1::2]):
        assert top - bottom <= module.BAND + 1e-9
    assert all(above - below >= module.SHELF_GAP - 1e-9 for below, above in gaps)
    drawn = placed_boxes(boxes, places)
    for below, above in gaps:
        assert not any(bottom < above - 1e-9 and top > below + 1e-9 for _, bottom, _, top in drawn)


def test_short_stack_needs_no_tap_row():
    module = layout_module()
    places, shelves, gaps = module.shelf_places([(0.0, 0.0, 14.4, 2.8)] * 3, 50.0)
    assert gaps == [] and len(shelves) == 1


# -----------------------------------------------------------------------------
# Integrating capacitors' strings
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def capacitor_units(tmp_path_factory):
    """{net of the top plate: [capm box in um]} of the unrouted block, each unit's net read from the GDS."""
    import klayout.db as db

    from cerloom import tech

    path, _, _, _, _, _ = layout_module().build(tmp_path_factory.mktemp("block"), routed=False)
    drawing = db.Layout()
    drawing.read(str(path))
    top = drawing.cell("integrator")
    top.flatten(True)
    region = lambda name: db.Region(top.begin_shapes_rec(drawing.layer(*tech.layers()[name]))).merged()
    capm, met4, via3, met3 = region("capm"), region("met4"), region("via3"), region("met3")
    labels = db.Texts(top.begin_shapes_rec(drawing.layer(*tech.layers()["met3.label"])))
    found = {}
    for unit in capm.each():
        plate = met4.interacting(db.Region(unit))
        landing = (via3 & plate) - capm
        buses = met3.interacting(landing)
        names = {text.string for text in labels.interacting(buses).each()}
        assert len(names) == 1, f"unit at {unit.bbox()} lands on {names or 'no labelled bus'}"
        box = unit.bbox()
        found.setdefault(names.pop(), []).append((box.left * tech.DBU, box.bottom * tech.DBU,
                                                  box.right * tech.DBU, box.top * tech.DBU))
    return found


def test_strings_hold_four_units_of_each_integrating_capacitor(capacitor_units):
    assert len(capacitor_units["A"]) == 4 and len(capacitor_units["AP"]) == 4


def test_mirror_maps_each_unit_of_c_onto_one_of_cp(capacitor_units):
    image = sorted((round(-right, 3), round(bottom, 3), round(-left, 3), round(top, 3))
                   for left, bottom, right, top in capacitor_units["A"])
    assert image == sorted(tuple(round(value, 3) for value in box) for box in capacitor_units["AP"])


def test_c_and_cp_share_one_centroid_on_the_axis(capacitor_units):
    def centroid(boxes):
        return (sum(left + right for left, _, right, _ in boxes) / (2 * len(boxes)),
                sum(bottom + top for _, bottom, _, top in boxes) / (2 * len(boxes)))

    one, other = centroid(capacitor_units["A"]), centroid(capacitor_units["AP"])
    assert one[0] == pytest.approx(0.0, abs=0.005) and other[0] == pytest.approx(0.0, abs=0.005)
    assert one[1] == pytest.approx(other[1], abs=0.005)


def test_every_string_runs_parallel_to_the_axis_and_holds_both(capacitor_units):
    columns = {}
    for net, boxes in capacitor_units.items():
        if net in ("A", "AP"):
            for left, _, right, _ in boxes:
                columns.setdefault(round((left + right) / 2, 3), []).append(net)
    assert len(columns) == 4
    assert all(sorted(nets) == ["A", "AP"] for nets in columns.values())


# -----------------------------------------------------------------------------
# Tiers of the floorplan
# -----------------------------------------------------------------------------
def boxed(module, drawing, name, width, height, form):
    import klayout.db as db

    from cerloom import tech

    cell = drawing.create_cell(name)
    cell.shapes(drawing.layer(*tech.layers()["met1"])).insert(db.DBox(0, 0, width, height))
    return module.Item(name, cell, [], form)


def drawing():
    import klayout.db as db

    result = db.Layout()
    result.dbu = 0.005
    return result


def test_centre_item_straddles_the_axis_and_a_pair_sits_beside_it():
    module = layout_module()
    found = drawing()
    centre = boxed(module, found, "centre", 40.0, 20.0, "centre")
    pair = boxed(module, found, "pair", 10.0, 8.0, "pair")
    spots = module.fill([centre, pair], 40.0, "centre first, tallest")
    placed = {spot.item.name: spot for spot in spots}
    assert placed["centre"].left == pytest.approx(-20.0) and placed["centre"].bottom == pytest.approx(0.0)
    assert placed["pair"].side == -1 and placed["pair"].bottom == pytest.approx(0.0)
    assert placed["pair"].left + 10.0 == pytest.approx(-20.0 - module.GAP)


def test_pair_without_room_beside_goes_above():
    module = layout_module()
    found = drawing()
    centre = boxed(module, found, "centre", 40.0, 20.0, "centre")
    pair = boxed(module, found, "pair", 10.0, 8.0, "pair")
    spots = module.fill([centre, pair], 29.0, "centre first, tallest")
    placed = {spot.item.name: spot for spot in spots}
    assert placed["pair"].bottom >= 20.0 + module.TIER_GAP - 1e-9


def test_item_too_wide_for_the_half_fails_the_width():
    module = layout_module()
    found = drawing()
    centre = boxed(module, found, "centre", 40.0, 20.0, "centre")
    wide = boxed(module, found, "wide", 40.0, 5.0, "free")
    assert module.fill([centre, wide], 40.0, "tallest") is None
    assert module.fill([boxed(module, found, "broad", 80.01, 5.0, "centre")], 40.0, "tallest") is None


@pytest.mark.parametrize("plate, gap", [(False, 2.5), (True, 3.0)])
def test_boxes_keep_the_gap_and_fail_a_grid_step_closer(plate, gap):
    module = layout_module()
    one = (0.0, 0.0, 10.0, 10.0, plate)
    assert module.apart(one, (10.0 + gap, 0.0, 20.0, 10.0, False))
    assert not module.apart(one, (10.0 + gap - 0.005, 0.0, 20.0, 10.0, False))
    assert module.apart((10.0 + gap, 0.0, 20.0, 10.0, False), one)
    assert not module.apart((10.0 + gap - 0.005, 0.0, 20.0, 10.0, False), one)
    assert module.apart(one, (0.0, 10.0 + module.TIER_GAP, 10.0, 20.0, False))
    assert not module.apart(one, (0.0, 10.0 + module.TIER_GAP - 0.005, 10.0, 20.0, False))


# -----------------------------------------------------------------------------
# Floorplans handed to the router in turn
# -----------------------------------------------------------------------------
def stub_join(monkeypatch, module, failures, message):
    """Stands in for the block's router: the first failures calls raise RouteError(message); [box of each call]."""
    from cerloom import route

    calls = []

    def join(top, pins):
        calls.append(top.cell.dbbox())
        if len(calls) <= failures:
            raise route.RouteError(message)
        return None, []

    monkeypatch.setattr(module, "join", join)
    return calls


def test_a_floorplan_that_does_not_route_gives_way_to_the_next(tmp_path, monkeypatch):
    module = layout_module()
    calls = stub_join(monkeypatch, module, 1, "net X: pin X.A is walled in")
    path, area, _, _, twins, missed = module.build(tmp_path)
    assert missed == [(1, "net X: pin X.A is walled in")]
    assert path.is_file() and len(calls) == 2
    assert calls[0].width() * calls[0].height() <= calls[1].width() * calls[1].height()


def test_no_floorplan_routing_fails_naming_each(tmp_path, monkeypatch):
    from cerloom import route

    module = layout_module()
    monkeypatch.setattr(module, "FLOORPLANS", 2)
    stub_join(monkeypatch, module, 2, "net X: walled in")
    with pytest.raises(route.RouteError, match="floorplan 1: net X: walled in; floorplan 2: net X: walled in"):
        module.build(tmp_path)


def test_group_whose_halves_are_not_twins_is_drawn_whole():
    import dataclasses

    import klayout.db as db

    found = devices()
    m2p = found["M2P"]
    found["M2P"] = dataclasses.replace(m2p, w=2 * m2p.w, nf=2 * m2p.nf)
    loop = next(group for group in block.groups(found) if group.name == "loop")
    assert loop.mirrored
    drawing = db.Layout()
    drawing.dbu = 0.005
    cell, pins = layout_module().draw_group(drawing, loop, found)
    assert {"A", "AP", "INN", "INP"} <= {net for net, *_ in pins}


def test_supplies_route_first_and_twins_pass_them_alike(monkeypatch):
    import klayout.db as db

    from cerloom import tech
    from cerloom.device import Canvas

    module = layout_module()
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = Canvas(layout, "top")
    pins = []
    for net, x, y in (("A", -4, 0), ("A", -4, 6), ("AP", 4, 0), ("AP", 4, 6), ("N", -8, 0), ("N", 8, 0),
                      ("VSS", -8, 6), ("VSS", 8, 6), ("VDD", -8, 9), ("VDD", 8, 9)):
        top.rect("met2", x - 0.15, y - 0.5, x + 0.15, y + 0.5)
        pins.append((net, x, y, "met2", f"{net} at {x}"))
    found = {}

    def capture(cell, router_pins, order, **options):
        found.update(order=order, **options)
        return None

    monkeypatch.setattr(module.route, "route", capture)
    _, twins = module.join(top, pins)
    assert twins == [("A", "AP")]
    assert found["order"] == ["VDD", "VSS", "A", "AP", "N"]
    assert found["costs"].uneven == module.UNEVEN > 0 and found["keep"] == module.KEEP
    assert found["costs"].beside_twin == module.BESIDE_TWIN > 0
