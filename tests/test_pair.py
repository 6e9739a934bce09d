# =============================================================================
# test_pair.py  Arrangement limits of the matched groups
# =============================================================================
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
