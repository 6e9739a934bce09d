# =============================================================================
# test_capacitor.py  MIM unit value, fringe and centroid of mim_pair
# =============================================================================
import klayout.db as db
import pytest

from cerloom import capacitor, gallery, netlist, spice, tech
from conftest import ROOT, gallery_module

NETS = {"A": ("TA", "BA"), "B": ("TB", "BB")}
UNITS = {"A": 4, "B": 4}
FREQUENCY = 1e6


def layout():
    result = db.Layout()
    result.dbu = tech.DBU
    return result


@pytest.fixture(scope="module")
def schematic():
    return netlist.read(ROOT / "cells" / "mim_pair.spice", "mim_pair")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, schematic):
    path = gallery.build("mim_pair", gallery_module("mim_pair").draw, tmp_path_factory.mktemp("mim"))
    result = layout()
    result.read(str(path))
    cell = result.cell("mim_pair")
    cell.flatten(True)

    def region(name):
        return db.Region(cell.begin_shapes_rec(result.layer(*tech.layers()[name]))).merged()

    return region


# -----------------------------------------------------------------------------
# Unit value
# -----------------------------------------------------------------------------
def simulated_ff(words, folder):
    """Capacitance in fF of one capacitor instance, given as its model and parameters, from an AC run at tt."""
    body = (f"VDRIVE top 0 DC 0 AC 1\n"
            f"XUNITS top 0 {words}\n"
            f".control\nac lin 1 {FREQUENCY} {FREQUENCY}\n"
            f"let total_ff = abs(imag(i(vdrive))) / (2 * pi * {FREQUENCY}) * 1e15\n"
            f"echo total_ff = $&total_ff\n.endc\n")
    return spice.run("* MIM units", body, spice.corners()["tt"], folder)["total_ff"]


def test_unit_matches_area_and_perimeter_figure(schematic, tmp_path):
    params = schematic.instances["CA"].params
    w, l = params["w"], params["l"]
    found = simulated_ff(f"sky130_fd_pr__cap_mim_m3_1 W={w} L={l}", tmp_path)

    # 2 fF/um2 of area and 0.15 fF/um of perimeter, the kit's 0.15 um growth of W and L
    expected = 2.0 * w * l + 0.15 * 2 * (w + l)
    assert found == pytest.approx(expected, rel=0.05)


# -----------------------------------------------------------------------------
# Drawn row
# -----------------------------------------------------------------------------
def unit_boxes(drawn):
    return sorted((polygon.bbox() for polygon in drawn("capm").each()), key=lambda box: box.left)


def test_every_unit_sees_the_same_metal(drawn):
    boxes = unit_boxes(drawn)
    assert len(boxes) == sum(UNITS.values())
    space = tech.snap(capacitor.CAP_SPACE / 2) / tech.DBU
    everything = drawn("met3").bbox() + drawn("met4").bbox()
    for layer in ("met3", "met4"):
        metal = drawn(layer)
        areas = []
        for box in boxes:
            window = db.Region(db.Box(box.left - space, everything.bottom, box.right + space, everything.top))
            areas.append((metal & window).area())
        assert max(areas) - min(areas) <= 0.01 * min(areas), f"{layer} areas {areas}"


def test_common_centroid_at_the_row_centre(drawn):
    boxes = unit_boxes(drawn)
    letters = capacitor.parse_order(gallery_module("mim_pair").ORDER, NETS)
    whole = boxes[0] + boxes[-1]
    for letter in UNITS:
        mine = [box for box, owner in zip(boxes, letters) if owner == letter]
        x = sum(box.center().x for box in mine) / len(mine)
        y = sum(box.center().y for box in mine) / len(mine)
        assert abs(x - whole.center().x) * tech.DBU <= tech.GRID
        assert abs(y - whole.center().y) * tech.DBU <= tech.GRID


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------
def test_uneven_order_raises():
    with pytest.raises(ValueError, match="places 5 units of A, and it has 4"):
        capacitor.mim_stripes(layout(), "uneven", 10, 10, "ABBA BAAA", NETS, UNITS)


def test_unknown_letter_raises():
    with pytest.raises(ValueError, match="names C, which is not one of the capacitors"):
        capacitor.mim_stripes(layout(), "unknown", 10, 10, "ABBA BACB", NETS, UNITS)


def test_small_unit_raises():
    with pytest.raises(ValueError, match=r"below the minimum capm width of 1.0 um \(capm.1\)"):
        capacitor.mim_stripes(layout(), "small", 0.8, 10, "ABBA BAAB", NETS, UNITS)



# -----------------------------------------------------------------------------
# Shared plates
# -----------------------------------------------------------------------------
def buses(drawing, cell, name):
    found = db.Region(cell.begin_shapes_rec(drawing.layer(*tech.layers()[name]))).merged()
    return [polygon.bbox() for polygon in found.each() if polygon.bbox().width() > 10 * polygon.bbox().height()]


def test_shared_bottom_plate_takes_one_bus():
    drawing = layout()
    cell, pins = capacitor.mim_stripes(drawing, "shared", 4.0, 4.0, "ABBA", {"A": ("TA", "BOT"), "B": ("TB", "BOT")})
    assert len(buses(drawing, cell, "met3")) == 2
    assert len(buses(drawing, cell, "met2")) == 1
    assert sorted(pins) == ["BOT", "TA", "TB"]


def test_distinct_bottom_plates_take_a_bus_each():
    drawing = layout()
    cell, pins = capacitor.mim_stripes(drawing, "apart", 4.0, 4.0, "ABBA", NETS)
    assert len(buses(drawing, cell, "met3")) == 2
    assert len(buses(drawing, cell, "met2")) == 2
    assert sorted(pins) == ["BA", "BB", "TA", "TB"]


# -----------------------------------------------------------------------------
# Units of the integrator's capacitors in ngspice
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["C", "CF"])
def test_integrator_capacitor_line_simulates_every_unit(name, tmp_path):
    """The line of the schematic, simulated, against a hand figure of all its units; MF alone gives one."""
    instance = netlist.read(ROOT / "blocks" / "integrator" / "integrator.spice", "integrator").instances[name]
    line = next(line for line in (ROOT / "blocks" / "integrator" / "integrator.spice").read_text().splitlines()
                if line.startswith(f"X{name} "))
    found = simulated_ff(" ".join(line.split()[3:]), tmp_path)
    w, l, units = instance.params["w"], instance.params["l"], instance.params["m"]
    assert units > 1
    expected = units * (2.0 * w * l + 0.15 * 2 * (w + l))
    assert found == pytest.approx(expected, rel=0.02)
