# =============================================================================
# test_device.py  Size limits and cuts of the LVT devices
# =============================================================================
import klayout.db as db
import pytest

from cerloom import device, tech
from conftest import new_layout

KINDS = ["nfet", "pfet"]


@pytest.mark.parametrize("kind", KINDS)
def test_shortest_length_draws(kind):
    cell, pins = device.mos(new_layout(), kind, 0.84, 0.35, 2)
    assert set(pins) == {"D", "G", "S"}


@pytest.mark.parametrize("kind", KINDS)
def test_length_just_below_minimum_raises(kind):
    with pytest.raises(ValueError, match="minimum length"):
        device.mos(new_layout(), kind, 0.84, 0.345, 2)


@pytest.mark.parametrize("kind", KINDS)
def test_longest_length_draws(kind):
    device.mos(new_layout(), kind, 0.42, 20.0, 1)


@pytest.mark.parametrize("kind", KINDS)
def test_length_just_above_maximum_raises(kind):
    with pytest.raises(ValueError, match="maximum length"):
        device.mos(new_layout(), kind, 0.42, 20.005, 1)


@pytest.mark.parametrize("kind", KINDS)
def test_narrowest_finger_draws(kind):
    device.mos(new_layout(), kind, 0.42, 1.0, 1)


@pytest.mark.parametrize("kind", KINDS)
def test_finger_just_below_minimum_raises(kind):
    with pytest.raises(ValueError, match="W per finger"):
        device.mos(new_layout(), kind, 0.83, 1.0, 2)
    with pytest.raises(ValueError, match="W per finger"):
        device.mos(new_layout(), kind, 0.415, 1.0, 1)


def test_unknown_type_raises():
    with pytest.raises(ValueError, match="device type"):
        device.mos(new_layout(), "nfet_hv", 1.0, 1.0, 1)


def test_zero_fingers_raise():
    with pytest.raises(ValueError, match="fingers"):
        device.mos(new_layout(), "nfet", 1.0, 1.0, 0)


@pytest.mark.parametrize("length", [0.555, 1.315, 1.32])
def test_cuts_keep_their_size_at_any_length_on_the_grid(length):
    layout = new_layout()
    cell, _ = device.mos(layout, "nfet", 8.0, length, 8)
    for name, size in (("licon", 0.17), ("mcon", 0.17), ("via", 0.15)):
        index = layout.find_layer(*tech.layers()[name])
        boxes = {(cut.bbox().width(), cut.bbox().height()) for cut in db.Region(cell.begin_shapes_rec(index)).each()}
        assert boxes == {(round(size / tech.DBU),) * 2}, f"{name} cuts of L = {length} um: {boxes}"
