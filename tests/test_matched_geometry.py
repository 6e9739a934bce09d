# =============================================================================
# test_matched_geometry.py  Centroids and finger directions of drawn groups
# =============================================================================
import itertools
import tomllib
from dataclasses import dataclass

import klayout.db as db
import pytest

from cerloom import gallery, hcrc, mirror, netlist, pair, tech
from cerloom.device import Mos
from conftest import ROOT, gallery_module, new_layout
from geometry import Drawn

CELLS = ROOT / "cells"
MATCHED = ["translinear_core", "pmos_mirror", "row_end_drain", "cascode_mirror_n", "hcrc_mirror_n",
           "cascode_mirror_n8", "quad_cc_p"]
RAILS = {"NMOS": "VSS", "PMOS": "VDD"}
KINDS = {"nfet": "NMOS", "pfet": "PMOS"}
PROBE = 0.01             # step off a gate's edge onto its diffusion, um
QUAD = ["MB", "MD", "MA", "MC", "MC", "MA", "MD", "MB"]


# -----------------------------------------------------------------------------
# Gates read back from the GDS
# -----------------------------------------------------------------------------
@dataclass
class Gate:
    kind: str
    x: float
    y: float
    length: float
    width: float
    gate: str
    left: str
    right: str

    @property
    def dummy(self):
        return self.gate == RAILS[self.kind]


class Fingers:
    """Every gate (poly over diff) of one GDS with the nets of its poly and of the diffusion on each side."""

    def __init__(self, path, top):
        self.drawn = Drawn(path, top)
        l2n, dbu = self.drawn.l2n, self.drawn.layout.dbu
        poly = l2n.layer_by_name("poly")
        diffusions = {"NMOS": l2n.layer_by_name("nsd"), "PMOS": l2n.layer_by_name("psd")}
        self.gates = []
        for polygon in self.drawn.gates().merged().each():
            box = polygon.bbox()
            x, y = box.center().x * dbu, box.center().y * dbu
            left, right = db.DPoint(box.left * dbu - PROBE, y), db.DPoint(box.right * dbu + PROBE, y)
            for kind, layer in diffusions.items():
                nets = [l2n.probe_net(layer, point) for point in (left, right)]
                if any(nets):
                    break
            names = [self.drawn._net_name(net) if net else None for net in nets]
            gate = self.drawn._net_name(l2n.probe_net(poly, db.DPoint(x, y)))
            self.gates.append(Gate(kind, x, y, box.width() * dbu, box.height() * dbu, gate, *names))
        self.sd = (self.drawn.region("diff") - self.drawn.region("poly")).merged()
        self.gate_region = self.drawn.gates().merged()

    def assign(self, devices):
        """{device: [Gate]} of every active gate, each to the one device whose gate and diffusion nets it has."""
        found = {}
        for gate in self.gates:
            if gate.dummy:
                continue
            owners = [name for name, device in devices.items() if KINDS[device.kind] == gate.kind
                      and device.g == gate.gate and {device.s, device.d} == {gate.left, gate.right}]
            assert len(owners) == 1, f"gate at ({gate.x}, {gate.y}) on {gate.gate} between {gate.left} and " \
                                     f"{gate.right} matches {owners or 'no device'}"
            found.setdefault(owners[0], []).append(gate)
        return found

    def neighbours(self, gate):
        """Gates that share the diffusion on the left and on the right of gate, this one excluded."""
        dbu = self.drawn.layout.dbu
        counts = []
        for x in (gate.x - gate.length / 2 - PROBE, gate.x + gate.length / 2 + PROBE):
            point = db.Box(round(x / dbu), round(gate.y / dbu), round(x / dbu) + 1, round(gate.y / dbu) + 1)
            piece = self.sd.interacting(db.Region(point))
            counts.append(self.gate_region.interacting(piece.sized(1)).count() - 1)
        return counts


def figures(assigned, devices):
    """{device: (centroid x, centroid y, source-left less drain-left fingers per finger or None, fingers)}."""
    found = {}
    for name, gates in assigned.items():
        device = devices[name]
        area = sum(gate.length * gate.width for gate in gates)
        x = sum(gate.x * gate.length * gate.width for gate in gates) / area
        y = sum(gate.y * gate.length * gate.width for gate in gates) / area
        ways = None
        if device.s != device.d:
            ways = sum(1 if gate.left == device.s else -1 for gate in gates) / len(gates)
        found[name] = (x, y, ways, len(gates))
    return found


def unit_pitch(fingers, assigned, names):
    """Gate pitch of the rows of names times the shortest run of consecutive gates of one device."""
    owner = {id(gate): name for name in names for gate in assigned[name]}
    members = [gate for name in names for gate in assigned[name]]
    low, high = min(gate.x for gate in members), max(gate.x for gate in members)
    levels = {round(gate.y, 3) for gate in members}
    rows = {}
    for gate in fingers.gates:
        if round(gate.y, 3) in levels and low - 1e-6 <= gate.x <= high + 1e-6:
            rows.setdefault(round(gate.y, 3), []).append((gate.x, owner.get(id(gate))))
    pitch, runs = None, []
    for row in rows.values():
        row.sort()
        steps = [after[0] - before[0] for before, after in zip(row, row[1:])]
        pitch = min([*steps, pitch] if pitch else steps)
        runs += [len(list(run)) for name, run in itertools.groupby(name for _, name in row) if name]
    return pitch * min(runs)


def spread(found, names):
    """Largest distance between two centroids of names, and the direction figures of names."""
    distance = max(((found[a][0] - found[b][0]) ** 2 + (found[a][1] - found[b][1]) ** 2) ** 0.5
                   for a in names for b in names)
    return distance, {name: found[name][2] for name in names}


def assert_matched(found, names, limit):
    distance, ways = spread(found, names)
    assert distance <= limit + 1e-9, f"{names}: centroids {distance:.4f} um apart, more than {limit} um"
    judged = {name: value for name, value in ways.items() if value is not None}
    assert len({round(value, 9) for value in judged.values()}) <= 1, f"{names}: directions {judged}"


def constraints(name):
    with (CELLS / f"{name}.matching.toml").open("rb") as handle:
        return tomllib.load(handle)["group"]


@pytest.fixture(scope="module")
def gallery_cells(tmp_path_factory):
    """{name: (Fingers, schematic devices)} of every matched gallery cell, drawn afresh."""
    folder = tmp_path_factory.mktemp("matched")
    cells = {}
    for name in MATCHED:
        path = gallery.build(name, gallery_module(name).draw, folder)
        cells[name] = (Fingers(path, name), netlist.read(CELLS / f"{name}.spice", name).mos())
    return cells


@pytest.fixture(scope="module")
def hcrc_default(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("hcrc"), "hcrc", hcrc.hcrc_mirror)


def draw(tmp_path, name, generator, *args, **options):
    """Fingers of generator(layout, name, *args, **options), written to tmp_path."""
    layout = new_layout()
    generator(layout, name, *args, **options)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return Fingers(path, name)


# -----------------------------------------------------------------------------
# Gallery cells against their constraints
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", MATCHED)
def test_matched_sets_share_centroid_and_direction(gallery_cells, name):
    fingers, devices = gallery_cells[name]
    assigned = fingers.assign(devices)
    found = figures(assigned, devices)
    for group in constraints(name):
        limit = tech.GRID
        if group["form"] == "interdigitated":
            limit = unit_pitch(fingers, assigned, group["devices"]) / 2
        for names in group.get("matched", [group["devices"]]):
            assert_matched(found, names, limit)


@pytest.mark.parametrize("name", MATCHED)
def test_every_device_has_its_fingers(gallery_cells, name):
    fingers, devices = gallery_cells[name]
    found = figures(fingers.assign(devices), devices)
    held = {device for group in constraints(name) for device in group["devices"]}
    assert {device: found[device][3] for device in held} == {device: devices[device].nf for device in held}


@pytest.mark.parametrize("name", MATCHED)
def test_every_gate_stands_between_left_and_right_diffusion(gallery_cells, name):
    fingers, _ = gallery_cells[name]
    assert all(gate.left and gate.right for gate in fingers.gates)


@pytest.mark.parametrize("name", MATCHED)
def test_every_active_gate_shares_both_diffusions(gallery_cells, name):
    fingers, _ = gallery_cells[name]
    for gate in fingers.gates:
        if not gate.dummy:
            assert min(fingers.neighbours(gate)) >= 1, f"gate at ({gate.x}, {gate.y}) faces a diffusion edge"


@pytest.mark.parametrize("name", MATCHED)
def test_every_dummy_sits_on_one_net(gallery_cells, name):
    fingers, _ = gallery_cells[name]
    for gate in fingers.gates:
        if gate.dummy:
            assert gate.left == gate.right, f"dummy at ({gate.x}, {gate.y}) joins {gate.left} and {gate.right}"


@pytest.mark.parametrize("name", MATCHED)
def test_schematic_lists_every_dummy(gallery_cells, name):
    fingers, devices = gallery_cells[name]
    drawn, listed = {}, {}
    for gate in fingers.gates:
        if gate.dummy and gate.left != RAILS[gate.kind]:
            key = (gate.kind, gate.left, round(gate.length, 3))
            drawn[key] = round(drawn.get(key, 0.0) + gate.width, 3)
    for device in devices.values():
        kind = KINDS[device.kind]
        if device.g == RAILS[kind] and device.s == device.d != RAILS[kind]:
            key = (kind, device.s, round(device.l, 3))
            listed[key] = round(listed.get(key, 0.0) + device.w, 3)
    assert drawn == listed


def test_hcrc_bias_pair_sits_side_by_side(gallery_cells):
    fingers, devices = gallery_cells["hcrc_mirror_n"]
    assigned = fingers.assign(devices)
    bias = sorted(gate.x for name in ("B", "T") for gate in assigned[name])
    pitch = min(b - a for a, b in zip(bias, bias[1:]))
    assert bias[-1] - bias[0] == pytest.approx(pitch * (len(bias) - 1))


# -----------------------------------------------------------------------------
# Parameter sets of the design review's matching finding
# -----------------------------------------------------------------------------
def quad_devices():
    return {name: Mos(name, "pfet", 9.44, 0.35, 4, f"D{name[1]}", "G", "S", "VDD") for name in ("MA", "MB", "MC", "MD")}


def test_hcrc_sets_match(hcrc_default):
    devices = hcrc.devices(hcrc.SIZES)
    found = figures(hcrc_default.assign(devices), devices)
    for names in (["M1", "M2"], ["M3", "M4"], ["P1", "P2"], ["N1", "N2"], ["B", "T"]):
        assert_matched(found, names, tech.GRID)
    assert {found[name][2] for name in found} == {0}


def test_hcrc_mirror_fingers_face_each_way_equally(hcrc_default):
    devices = hcrc.devices(hcrc.SIZES)
    found = figures(hcrc_default.assign(devices), devices)
    assert found["M1"][2] == found["M2"][2] == 0


def test_cascode_mirror_of_one_finger_units_matches(tmp_path):
    fingers = draw(tmp_path, "ratio8", mirror.cascode_mirror, "nfet", 8, 2.39, 0.35, 3.2, 0.35, fingers=1)
    devices, _ = mirror.cascode_devices("nfet", 8, 2.39, 0.35, 3.2, 0.35, fingers=1)
    found = figures(fingers.assign(devices), devices)
    assert devices["MI"].nf == 2
    for names in mirror.MATCHED:
        assert_matched(found, names, tech.GRID)


def test_quad_rows_repeated_match(tmp_path):
    fingers = draw(tmp_path, "quad", pair.common_centroid, quad_devices(), [QUAD, QUAD], fingers=1, outer="s")
    found = figures(fingers.assign(quad_devices()), quad_devices())
    assert_matched(found, ["MA", "MB", "MC", "MD"], tech.GRID)
    assert {found[name][2] for name in found} == {0}


def test_translinear_units_all_end_in_dummies(gallery_cells):
    fingers, _ = gallery_cells["translinear_core"]
    dummies = [gate for gate in fingers.gates if gate.dummy]
    assert len(dummies) == 2 * 2 * 8


# -----------------------------------------------------------------------------
# Requests that cannot match
# -----------------------------------------------------------------------------
def nfets(count, nf):
    return {f"M{i}": Mos(f"M{i}", "nfet", 2.0 * nf, 1.0, nf, f"D{i}", f"G{i}", "S", "VSS") for i in range(count)}


def test_odd_finger_centre_unit_raises():
    devices = nfets(2, 2)
    devices["M1"] = Mos("M1", "nfet", 2.0, 1.0, 1, "D1", "G1", "S", "VSS")
    with pytest.raises(ValueError, match="centre of the row has 1 finger, an odd count"):
        pair.interdigitated(new_layout(), "odd", devices, ["M0", "M1", "M0"], fingers=1)


def test_even_finger_centre_unit_draws():
    devices = nfets(2, 4)
    devices["M1"] = Mos("M1", "nfet", 4.0, 1.0, 2, "D1", "G1", "S", "VSS")
    pair.interdigitated(new_layout(), "even", devices, ["M0", "M1", "M0"], fingers=2)


def test_alternating_row_raises():
    with pytest.raises(ValueError, match="M0 and M1 have centroids 1.500 um apart, more than 0.75 um"):
        pair.interdigitated(new_layout(), "abab", nfets(2, 2), ["M0", "M1", "M0", "M1"], fingers=1)


def test_unknown_matched_name_raises():
    with pytest.raises(ValueError, match="matched names devices M7"):
        pair.interdigitated(new_layout(), "unknown", nfets(2, 2), ["M0", "M1", "M1", "M0"], matched=[["M0", "M7"]])


def test_unknown_form_raises():
    with pytest.raises(ValueError, match="form 'ring'"):
        pair.arrange(new_layout(), "form", nfets(2, 2), [["M0", "M1", "M1", "M0"]], fingers=1, form="ring")


# -----------------------------------------------------------------------------
# Matching faults of the generator's own check
# -----------------------------------------------------------------------------
PAIR = {name: Mos(name, "nfet", 4.0, 1.0, 4, f"D{name}", "G", "S", "VSS") for name in ("A", "B")}


def table(xa, xb, ways_a=0, ways_b=0):
    return {"A": (xa, 0.0, 1.0, ways_a), "B": (xb, 0.0, 1.0, ways_b)}


@pytest.mark.parametrize("xa, xb", [(0.0, 0.75), (0.75, 0.0)])
def test_centroids_at_the_limit_pass(xa, xb):
    assert pair.matching_faults(table(xa, xb), PAIR, [["A", "B"]], 0.75) == []


@pytest.mark.parametrize("xa, xb", [(0.0, 0.755), (0.755, 0.0)])
def test_centroids_one_grid_step_past_the_limit_fail(xa, xb):
    assert pair.matching_faults(table(xa, xb), PAIR, [["A", "B"]], 0.75) == [
        "A and B have centroids 0.755 um apart, more than 0.75 um"]


@pytest.mark.parametrize("ways_a, ways_b", [(2, 0), (0, 2)])
def test_unequal_directions_fail_in_either_order(ways_a, ways_b):
    assert pair.matching_faults(table(0.0, 0.0, ways_a, ways_b), PAIR, [["A", "B"]], 0.005) == [
        f"A and B face different ways: source-left less drain-left fingers {ways_a} of 4 and {ways_b} of 4"]


def test_directions_of_a_shorted_device_are_not_judged():
    devices = dict(PAIR, B=Mos("B", "nfet", 4.0, 1.0, 4, "S", "G", "S", "VSS"))
    assert pair.matching_faults(table(0.0, 0.0, 2, 0), devices, [["A", "B"]], 0.005) == []
