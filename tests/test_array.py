# =============================================================================
# test_array.py  Limits, centroids, edges and bench of the unit arrays
# =============================================================================
import os
import subprocess
import sys
from collections import Counter

import klayout.db as db
import numpy as np
import pytest

from cerloom import array, netlist, spice, tech
from cerloom.tech import rule
from conftest import ROOT, new_layout
from geometry import Drawn

NAME = "unit_array_13"
ARRAYS = {"unit_array_13": "VDD", "unit_array_5n": "VSS"}
KINDS = {"NMOS": "nfet", "PMOS": "pfet"}


def draw_cell(name, folder):
    """The gallery cell drawn by its script: (Drawn, printed order)."""
    result = subprocess.run([sys.executable, str(ROOT / "cells" / f"{name}.py"), str(folder)], capture_output=True,
                            text=True, check=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    order = [line.split(":", 1)[1].split() for line in result.stdout.splitlines() if line.startswith("row ")]
    return Drawn(folder / f"{name}.gds", name), order


@pytest.fixture(scope="module")
def arrays(tmp_path_factory):
    """Every unit array of the gallery drawn by its script: {name: (Drawn, printed order)}."""
    folder = tmp_path_factory.mktemp("array")
    return {name: draw_cell(name, folder) for name in ARRAYS}


@pytest.fixture(scope="module")
def built(arrays):
    return arrays[NAME]


def active_rows(drawn_cell):
    """Active fingers by row, top row first, each left to right."""
    rows = [[t for t in row if t.gate == "G"] for row in drawn_cell.rows()]
    return [row for row in rows if row][::-1]


def unit_of(transistor):
    """Unit name from the finger's own drain; extraction may name either diffusion the drain."""
    drain = transistor.source if transistor.drain in ARRAYS.values() else transistor.drain
    return "U" + drain[1:]


def drawn_positions(drawn_cell):
    positions = {}
    for transistor in drawn_cell.transistors:
        if transistor.gate == "G":
            positions.setdefault(unit_of(transistor), []).append((transistor.x, transistor.y))
    return positions


def fingers(drawn_cell, rail):
    """{unit: [(source side, drain side, source on the left)]} of every active finger.

    A side is ("gate", diffusion to the next gate) where the diffusion goes on,
    or ("end", diffusion to its edge, gap to the next diffusion of the row or
    None at the row end), in um.
    """
    dbu = drawn_cell.layout.dbu
    layer = "nsd" if rail == "VSS" else "psd"
    islands = [db.DBox(polygon.bbox()) * dbu for polygon in drawn_cell.region("diff").each()]
    gates = [db.DBox(polygon.bbox()) * dbu for polygon in drawn_cell.gates().each()]

    def side(box, span, direction):
        beside = [gate for gate in gates
                  if span.contains(gate.center()) and (gate.center().x - box.center().x) * direction > 0]
        if beside:
            nearest = min(beside, key=lambda gate: abs(gate.center().x - box.center().x))
            space = nearest.left - box.right if direction > 0 else box.left - nearest.right
            return ("gate", round(space, 3))
        row = [island for island in islands if abs(island.bottom - span.bottom) < dbu / 2 and island != span]
        if direction > 0:
            gaps = [island.left - span.right for island in row if island.left >= span.right]
            extension = span.right - box.right
        else:
            gaps = [span.left - island.right for island in row if island.right <= span.left]
            extension = box.left - span.left
        return ("end", round(extension, 3), round(min(gaps), 3) if gaps else None)

    found = {}
    for transistor in drawn_cell.transistors:
        if transistor.gate != "G":
            continue
        point = db.DPoint(transistor.x, transistor.y)
        box = next(gate for gate in gates if gate.contains(point))
        span = next(island for island in islands if island.contains(point))
        left = drawn_cell.net_at(layer, box.left - 0.05, point.y)
        right = drawn_cell.net_at(layer, box.right + 0.05, point.y)
        assert (left == rail) != (right == rail), f"finger at {point} lies between {left} and {right}"
        sides = {left: side(box, span, -1), right: side(box, span, 1)}
        drain = right if left == rail else left
        found.setdefault("U" + drain[1:], []).append((sides[rail], sides[drain], left == rail))
    return found


def half_pitch(drawn_cell):
    xs = [t.x for t in active_rows(drawn_cell)[0]]
    return 2 * min(b - a for a, b in zip(xs, xs[1:]))


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("count", [0, -1])
def test_no_units_raise(count):
    with pytest.raises(ValueError, match="at least one unit"):
        array.unit_array(new_layout(), "none", count, 2.0, 4.0)


@pytest.mark.parametrize("w, l, message", [(1.2, 4.0, "W per finger"), (2.0, 0.3, "minimum length")])
def test_units_below_the_limits_raise(w, l, message):
    with pytest.raises(ValueError, match=message):
        array.unit_array(new_layout(), "small", 13, w, l)


def test_odd_fingers_raise():
    with pytest.raises(ValueError, match="even"):
        array.unit_array(new_layout(), "odd", 13, 3.0, 4.0, fingers=3)


# -----------------------------------------------------------------------------
# Order and centroids
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ARRAYS)
def test_printed_order_is_the_drawn_order(arrays, name):
    drawn_cell, order = arrays[name]
    assert len(order) == 2
    for names, row in zip(order, active_rows(drawn_cell)):
        units = [unit_of(t) for t in row]
        assert [unit for k, unit in enumerate(units) if k == 0 or units[k - 1] != unit] == names


def test_every_drawn_unit_is_centred(built):
    drawn_cell, _ = built
    positions = drawn_positions(drawn_cell)
    assert len(positions) == 13 and all(len(fingers) == 4 for fingers in positions.values())
    array.check_centroid(positions, half_pitch(drawn_cell))
    assert max(array.centroid_errors(positions, half_pitch(drawn_cell)).values()) < 0.01


def test_swapped_units_fail_the_centroid_check(built):
    drawn_cell, order = built
    swapped = [list(names) for names in order]
    swapped[0][0], swapped[0][-1] = swapped[0][-1], swapped[0][0]
    with pytest.raises(ValueError, match="off the array centre"):
        array.check_centroid(array.grid_positions(swapped))

    # the same swap applied to the drawn positions
    first, last = swapped[0][-1], swapped[0][0]
    positions = drawn_positions(drawn_cell)
    top = max(y for fingers in positions.values() for _, y in fingers)
    moved = {name: [p for p in fingers if abs(p[1] - top) > 0.01] for name, fingers in positions.items()}
    moved[first] += [p for p in positions[last] if abs(p[1] - top) <= 0.01]
    moved[last] += [p for p in positions[first] if abs(p[1] - top) <= 0.01]
    with pytest.raises(ValueError, match="off the array centre"):
        array.check_centroid(moved, half_pitch(drawn_cell))

    with pytest.raises(ValueError, match="off the array centre"):
        array.unit_array(new_layout(), "swapped", 13, 2.0, 4.0, order=swapped)


def test_bottom_row_not_reversed_fails_the_centroid_check():
    order = array.centre_out(5)
    order[1][1], order[1][2] = order[1][2], order[1][1]
    errors = array.centroid_errors(array.grid_positions(order))
    assert max(errors.values()) == pytest.approx(0.5)
    with pytest.raises(ValueError, match=r"off the array centre: U1 \(0.50 pitches\), U3 \(0.50 pitches\)$"):
        array.unit_array(new_layout(), "unturned", 5, 6.02, 0.35, kind="nfet", fingers=2, order=order)


@pytest.mark.parametrize("offset, fails", [(0.0102, True), (0.0098, False)])
def test_centroid_tolerance(offset, fails):
    # U2 and U3 move apart by offset, so the centre stays and each is offset / 2 from it.
    positions = {"U1": [(1.0, 0.0), (1.0, -1.0)], "U2": [(0.0, 0.0), (2.0 + offset, -1.0)],
                 "U3": [(2.0, 0.0), (0.0 - offset, -1.0)]}
    errors = array.centroid_errors(positions)
    assert errors["U1"] == pytest.approx(0.0) and errors["U2"] == pytest.approx(offset / 2)
    if fails:
        with pytest.raises(ValueError, match=r"off the array centre: U2 \(0.01 pitches\), U3 \(0.01 pitches\)$"):
            array.check_centroid(positions, tolerance=0.005)
    else:
        array.check_centroid(positions, tolerance=0.005)


@pytest.mark.parametrize("name", ARRAYS)
def test_every_unit_centroid_is_the_array_centre(arrays, name):
    drawn_cell, _ = arrays[name]
    positions = drawn_positions(drawn_cell)
    centroids = {unit: np.mean(points, axis=0) for unit, points in positions.items()}
    assert len(centroids) == len(array.unit_names(len(centroids)))
    spread = max(np.hypot(*(one - other)) for one in centroids.values() for other in centroids.values())
    assert spread < 1e-6


# -----------------------------------------------------------------------------
# Row ends, edges and directions
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ARRAYS)
def test_every_row_ends_on_the_rail(arrays, name):
    drawn_cell, _ = arrays[name]
    rail = ARRAYS[name]
    rows = drawn_cell.rows()
    assert len(rows) == 4
    for row in rows:
        for end in (row[0], row[-1]):
            assert {end.source, end.gate, end.drain} == {rail}, f"row end at x = {end.x} is on {end.source}"


@pytest.mark.parametrize("name", ARRAYS)
def test_every_unit_sees_the_same_edges(arrays, name):
    drawn_cell, _ = arrays[name]
    found = fingers(drawn_cell, ARRAYS[name])
    sides = {unit: sorted(finger[:2] for finger in unit_fingers) for unit, unit_fingers in found.items()}
    first = sides["U1"]
    assert all(unit_sides == first for unit_sides in sides.values()), sides


@pytest.mark.parametrize("name", ARRAYS)
def test_every_unit_balances_its_directions(arrays, name):
    drawn_cell, _ = arrays[name]
    found = fingers(drawn_cell, ARRAYS[name])
    balance = {unit: sum(1 if source_left else -1 for *_, source_left in unit_fingers)
               for unit, unit_fingers in found.items()}
    assert set(balance.values()) == {0}, balance


@pytest.mark.parametrize("name", ARRAYS)
def test_metal_covers_every_unit_alike(arrays, name):
    drawn_cell, _ = arrays[name]
    gates = drawn_cell.gates()
    units = {}
    for transistor in drawn_cell.transistors:
        if transistor.gate == "G":
            point = db.DPoint(transistor.x, transistor.y).to_itype(drawn_cell.layout.dbu)
            units.setdefault(unit_of(transistor), db.Region()).insert(
                next(gate for gate in gates.each() if gate.bbox().contains(point)))
    for layer in ("li1", "met1", "met2", "met3", "met4", "capm"):
        metal = drawn_cell.region(layer)
        fractions = {unit: (region & metal).area() / region.area() for unit, region in units.items()}
        assert max(fractions.values()) - min(fractions.values()) <= 0.01, f"{layer}: {fractions}"


@pytest.mark.parametrize("name", ARRAYS)
def test_devices_kept_by_lvs_are_the_schematic(arrays, name):
    # LVS drops a finger whose drain, gate and source are one net and merges
    # parallel fingers, so the kept fingers are counted by nets and size.
    drawn_cell, _ = arrays[name]
    dbu = drawn_cell.layout.dbu
    gates = [db.DBox(polygon.bbox()) * dbu for polygon in drawn_cell.gates().each()]
    drawn_devices = Counter()
    for transistor in drawn_cell.transistors:
        if transistor.source == transistor.gate == transistor.drain:
            continue
        box = next(gate for gate in gates if gate.contains(db.DPoint(transistor.x, transistor.y)))
        key = (KINDS[transistor.kind], transistor.gate, frozenset((transistor.source, transistor.drain)),
               round(box.height(), 3), round(box.width(), 3))
        drawn_devices[key] += 1
    schematic = Counter()
    for device in netlist.read(ROOT / "cells" / f"{name}.spice", name).mos().values():
        key = (device.kind, device.g, frozenset((device.s, device.d)), round(device.finger_w, 3), device.l)
        schematic[key] += device.nf
    assert drawn_devices == schematic


# -----------------------------------------------------------------------------
# Lengths of an odd number of grid steps
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("length", [3.705, 3.71])
def test_every_cut_keeps_its_size(length):
    # An L of an odd number of 5 nm steps puts each gate centre between grid points.
    layout = new_layout()
    cell, _, _ = array.unit_array(layout, "odd_length", 2, 2.99, length, kind="nfet", fingers=2)
    sizes = {"licon": rule("licon.1"), "mcon": rule("ct.1"), "via": rule("via.1a"), "via2": rule("via2.1a")}
    for layer, size in sizes.items():
        boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(*tech.layers()[layer])).each()]
        assert boxes
        odd = [box for box in boxes if (round(box.width(), 6), round(box.height(), 6)) != (size, size)]
        assert not odd, f"{len(odd)} {layer} cuts are not {size} um square, the first {odd[0]}"


# -----------------------------------------------------------------------------
# Dummies and ring
# -----------------------------------------------------------------------------
def test_array_is_ringed_by_dummies(built):
    drawn_cell, _ = built
    rows = drawn_cell.rows()
    assert len(rows) == 4
    for row in (rows[0], rows[-1]):
        assert all({t.source, t.gate, t.drain} == {"VDD"} for t in row)
    for row in rows[1:3]:
        for dummy in (row[0], row[-1]):
            assert {dummy.source, dummy.gate, dummy.drain} == {"VDD"}


def test_closed_guard_ring_holds_every_gate(built):
    drawn_cell, _ = built
    rings = [polygon for polygon in drawn_cell.region("tap").each() if polygon.holes() == 1]
    assert len(rings) == 1
    hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    gates = drawn_cell.gates()
    assert (gates & hole).merged().area() == gates.merged().area()


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def test_bench_spread_matches_its_currents(tmp_path):
    # Run the bench on the schematic with one mismatch draw, then recompute
    # the statistics from the thirteen printed currents.
    lines = (ROOT / "benches" / "unit_array.sp").read_text().splitlines()[1:]
    body = (ROOT / "cells" / f"{NAME}.spice").read_text() + "\n".join(line for line in lines if line.strip() != ".end")
    figures = spice.run("unit array", body, spice.corners()["tt"], tmp_path, seed=3)
    currents = np.array([figures[f"unit{k}_na"] for k in range(1, 14)])
    mean = currents.mean()
    assert figures["mean_na"] == pytest.approx(mean, rel=1e-3)
    assert figures["spread_pct"] == pytest.approx((currents.max() - currents.min()) / mean * 100, rel=1e-3)
    assert figures["sigma_pct"] == pytest.approx(currents.std(ddof=1) / mean * 100, rel=1e-3)
    assert figures["spread_pct"] > 1.0
    assert 30 < mean < 50
