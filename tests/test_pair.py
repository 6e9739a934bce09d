# =============================================================================
# test_pair.py  Arrangement limits of the matched groups
# =============================================================================
import klayout.db as db
import pytest

from cerloom import pair, tech
from conftest import new_layout
from cerloom.device import Mos
from geometry import Drawn


def devices(count, nf=2):
    return {f"M{i}": Mos(f"M{i}", "nfet", 2.0 * nf, 1.0, nf, f"D{i}", f"G{i}", "S", "VSS") for i in range(count)}


def test_two_devices_draw():
    cell, pins = pair.interdigitated(new_layout(), "two", devices(2), ["M0", "M1", "M1", "M0"], fingers=1)
    assert {"D0", "D1", "G0", "G1", "S", "VSS"} <= set(pins)


def test_eight_devices_draw(tmp_path):
    names = list(devices(8))
    layout = new_layout()
    cell, pins = pair.common_centroid(layout, "eight", devices(8), [names, names[::-1]], fingers=1)
    layout.write(str(tmp_path / "eight.gds"))
    drawn = Drawn(tmp_path / "eight.gds", "eight")

    assert {f"{terminal}{i}" for terminal in "DG" for i in range(8)} | {"S", "VSS"} <= set(pins)
    rows = drawn.rows()
    assert len(rows) == 2
    for row in rows:
        assert row[0].gate == row[-1].gate == "VSS", "a row does not end in dummies"
        active = [t for t in row if t.gate != "VSS"]
        assert sorted(t.gate for t in active) == [f"G{i}" for i in range(8)], "each device has one finger a row"
        for t in active:
            assert {t.source, t.drain} == {"S", f"D{t.gate[1:]}"}, f"{t.gate} is wired to {t.source}, {t.drain}"

    # units pair up on the shared source, so each row holds four islands, each ending in two dummies
    dummies = [t for row in rows for t in row if t.gate == "VSS"]
    assert len(dummies) == 2 * 4 * 2
    assert all(t.source == t.drain for t in dummies), "a dummy joins two nets"
    gates = list(drawn.gates().each())
    assert len(gates) == 2 * 8 + len(dummies)
    for gate in gates:
        assert gate.is_box(), "a gate is not a rectangle"
        assert gate.bbox().width() * tech.DBU == pytest.approx(1.0, abs=tech.DBU / 2), "gate length"
        assert gate.bbox().height() * tech.DBU == pytest.approx(2.0, abs=tech.DBU / 2), "W per finger"


def test_nine_devices_raise():
    names = list(devices(9))
    with pytest.raises(ValueError, match="two to eight"):
        pair.common_centroid(new_layout(), "nine", devices(9), [names, names[::-1]], fingers=1)


def test_one_device_raises():
    with pytest.raises(ValueError, match="two to eight"):
        pair.interdigitated(new_layout(), "one", devices(1), ["M0", "M0"], fingers=1)


def test_three_rows_raise():
    with pytest.raises(ValueError, match="one or two rows"):
        pair.common_centroid(new_layout(), "rows", devices(2, nf=3), [["M0", "M1"]] * 3, fingers=1)


def test_no_dummies_raise():
    with pytest.raises(ValueError, match="dummy"):
        pair.interdigitated(new_layout(), "bare", devices(2), ["M0", "M1", "M1", "M0"], fingers=1, dummies=0)


def test_unplaced_fingers_raise():
    with pytest.raises(ValueError, match="M1 has 2 fingers, and the rows place 1"):
        pair.interdigitated(new_layout(), "short", devices(2), ["M0", "M1", "M0"], fingers=1)


def test_body_off_the_ring_raises():
    group = devices(2)
    group["M0"] = Mos("M0", "nfet", 4.0, 1.0, 2, "D0", "G0", "S", "SUB")
    with pytest.raises(ValueError, match="ring net"):
        pair.interdigitated(new_layout(), "body", group, ["M0", "M1", "M1", "M0"], fingers=1)


def test_mixed_types_raise():
    group = devices(2)
    group["M0"] = Mos("M0", "pfet", 4.0, 1.0, 2, "D0", "G0", "S", "VSS")
    with pytest.raises(ValueError, match="one device type"):
        pair.interdigitated(new_layout(), "mixed", group, ["M0", "M1", "M1", "M0"], fingers=1)


# -----------------------------------------------------------------------------
# Groups across an axis
# -----------------------------------------------------------------------------
def halves():
    """A loop-like group: M1 and M2 of one half and their twins, sharing the source S."""
    found = {}
    for suffix in ("", "P"):
        found[f"M1{suffix}"] = Mos(f"M1{suffix}", "nfet", 4.0, 1.0, 2, f"D1{suffix}", f"A{suffix}", f"B{suffix}", "VSS")
        found[f"M2{suffix}"] = Mos(f"M2{suffix}", "nfet", 4.0, 1.0, 2, f"D2{suffix}", f"A{suffix}", "S", "VSS")
    return found


HALF_ROWS = [["M1", "M2", "M2P", "M1P"], ["M1P", "M2P", "M2", "M1"]]


def met2_pieces(cell, pins):
    """{net: [met2 polygon]} of every point of a pin map whose net may give a list of points."""
    layout = cell.layout()
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layers()["met2"]))).merged()
    found = {}
    for net, points in pins.items():
        for x, y, layer in points if isinstance(points, list) else [points]:
            if layer != "met2":
                continue
            probe = db.Region(db.Box(round(x / tech.DBU) - 1, round(y / tech.DBU) - 1, round(x / tech.DBU) + 1,
                                     round(y / tech.DBU) + 1))
            found.setdefault(net, []).append(metal.interacting(probe))
    return found


@pytest.mark.parametrize("twins", [[("M1", "M1P"), ("M2", "M2P")], [("M2P", "M2"), ("M1P", "M1")]])
def test_mirrored_group_places_each_twin_piece_at_its_twins_image(twins):
    layout = new_layout()
    cell, pins = pair.common_centroid(layout, "halves", halves(), HALF_ROWS, fingers=1, group="loop", twins=twins,
                                      mirror=True)
    box = cell.bbox()
    centre = box.left + box.right
    pieces = met2_pieces(cell, pins)
    for net, twin in (("A", "AP"), ("B", "BP"), ("D1", "D1P"), ("D2", "D2P")):
        assert len(pieces[net]) == len(pieces[twin]) == 2, f"{net} lies on both sides of the centre in two rows"
        for piece in pieces[net]:
            image = piece.transformed(db.Trans(db.Trans.M90, centre, 0))
            assert any((image ^ other).is_empty() for other in pieces[twin]), f"{net} has no image among {twin}'s"
            assert piece.bbox().right < centre / 2 or piece.bbox().left > centre / 2, f"{net} crosses the centre"


def test_mirrored_group_keeps_the_layout_in_either_order_of_twins():
    drawn = []
    for twins in ([("M1", "M1P"), ("M2", "M2P")], [("M2P", "M2"), ("M1P", "M1")]):
        layout = new_layout()
        cell, pins = pair.common_centroid(layout, "halves", halves(), HALF_ROWS, fingers=1, twins=twins,
                                          mirror=True)
        layer = layout.layer(*tech.layers()["met2"])
        drawn.append(sorted(str(polygon) for polygon in db.Region(cell.begin_shapes_rec(layer)).merged().each()))
    assert drawn[0] == drawn[1]


def test_mirrored_group_needs_its_twins():
    with pytest.raises(ValueError, match="needs its twin devices"):
        pair.common_centroid(new_layout(), "halves", halves(), HALF_ROWS, fingers=1, mirror=True)


def test_twin_stripe_on_the_centre_line_fails():
    group = halves()
    group["X"] = Mos("X", "nfet", 4.0, 1.0, 2, "D2", "GX", "S", "VSS")
    rows = [["M2", "X", "M2P"]]
    with pytest.raises(ValueError, match="net D2 has a stripe on the group's centre line"):
        pair.arrange(new_layout(), "centre", {name: group[name] for name in ("M2", "X", "M2P")}, rows, fingers=2,
                     twins=[("M2", "M2P")], form="interdigitated", matched=[], mirror=True)


@pytest.mark.parametrize("right, fails", [([8.0, 9.0], False), ([8.0, 9.005], True)])
def test_twin_tracks_must_be_mirror_images(right, fails):
    held = {("A", -1): [1.0, 2.0], ("AP", 1): right}
    if fails:
        with pytest.raises(ValueError, match="tracks of twin nets A and AP are not mirror images"):
            pair.sided_tracks(held, {}, 5.0, {"A": "AP", "AP": "A"})
    else:
        placed, count = pair.sided_tracks(held, {}, 5.0, {"A": "AP", "AP": "A"})
        assert count == 1 and {key for _, key, _, _ in placed} == {("A", -1), ("AP", 1)}


@pytest.mark.parametrize("x, fails", [(4.43, False), (4.44, True)])
def test_twin_tracks_keep_their_spacing_across_the_centre(x, fails):
    # a lone via grows its track to 1 um, so pieces at 4.43 and 5.57 end 0.14 um apart, the met2 spacing
    held = {("A", -1): [x], ("AP", 1): [round(10.0 - x, 6)]}
    if fails:
        with pytest.raises(ValueError, match="tracks of twin nets A and AP meet at the group's centre"):
            pair.sided_tracks(held, {}, 5.0, {"A": "AP", "AP": "A"})
    else:
        assert pair.sided_tracks(held, {}, 5.0, {"A": "AP", "AP": "A"})[1] == 1


@pytest.mark.parametrize("order", [["N", "M"], ["M", "N"]])
def test_pieces_share_the_nearest_track_that_they_clear(order):
    spans = {"N": [1.0, 2.0], "M": [3.0, 4.0], "Q": [1.5, 3.5]}
    held = {(net, 0): spans[net] for net in order + ["Q"]}
    placed, count = pair.sided_tracks(held, {}, 10.0, {})
    index = {key[0]: number for number, key, _, _ in placed}
    assert count == 2 and index["N"] == index["M"] == 0 and index["Q"] == 1
