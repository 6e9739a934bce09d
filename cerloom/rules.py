# =============================================================================
# rules.py  Matching checks of labelled groups in a GDS
# =============================================================================
"""Checks each matched group that a constraints file names against the GDS.

Every fact is read from the geometry. The group's text label only locates the
group, and the constraints file gives the intent. A gate is poly over diff,
and a dummy is a gate that has its own poly shape and whose gate net is the
net of the ring that holds it. The schematic is the subcircuit named as the
GDS's top cell, and a file without it fails.

The constraints file is TOML, with one [[group]] table for each group. An
optional top-level exempt list names the schematic devices that belong to no
group, which are the dummies that the schematic writes out with their ties.
Every other device of the schematic must be in a group.

    exempt = ["DA", "DB"]

    [[group]]
    name    = "pair"                # text label of the group, layer text
    devices = ["MA", "MB", "MC"]    # schematic instance names
    ring    = "p"                   # p+ tap for NMOS, n+ tap for PMOS
    form    = "common_centroid"     # or "interdigitated"
    matched = [["MA", "MB"]]        # optional

Each list in matched is a set of devices that must match each other. Without
the key every device of the group is one set, and matched = [] declares none.

A group first passes the ring and dummy checks. Its label is placed once, the
innermost closed tap ring of its type around the label is contacted to met1
on every side and holds no other group's label, each end of each row holds a
dummy, and the ring holds as many active gates as the devices have fingers.
Rows run along the current, so for horizontal gates they are the layout's
columns.

Each active gate is then given to the one device whose gate, source and drain
nets are the gate's own, named by the met1 to met3 labels. Once every gate has
its device and every device its fingers, each matched set must meet the rules
below.

    orientation    every gate of the group, dummies included, vertical
                   (diffusion left and right) or every gate horizontal
    centroid       area-weighted centroids of the gates at most one grid step
                   apart (common_centroid), or half a unit pitch apart
                   (interdigitated); a unit pitch is the row's most common
                   gate pitch times the shortest run of one device's gates
    direction      (source-left - drain-left) / fingers equal within 1e-9,
                   source-below for horizontal gates; a device whose source
                   is its drain is not judged, and the rule is not applied
                   while the orientation rule fails
    metal          the fraction of gate area under each of li1, met1 to met5
                   and capm within 0.01 between every two devices

Each fault is one line, prefixed with the group's name, and a rule that picks
the worst names the two devices farthest apart.
"""

import argparse
import functools
import math
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import netlist, tech

GROUP_KEYS = {"name", "devices", "ring", "form"}
OPTIONAL_KEYS = {"matched"}
TOP_KEYS = {"group", "exempt"}
RING_KINDS = {"p": "nfet", "n": "pfet"}
FORMS = ("common_centroid", "interdigitated")
SIDES = ("left", "bottom", "right", "top")
COVER_LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5", "capm")
LABEL_LAYERS = ("met1", "met2", "met3")
COVER_LIMIT = 0.01
DIRECTION_LIMIT = 1e-9
SLACK = 1e-9             # um, rounding of float centroids


class ReadError(Exception):
    pass


@dataclass
class Group:
    name: str
    devices: list
    ring: str
    form: str
    matched: list = field(default_factory=list)


@dataclass
class Constraints:
    groups: list
    exempt: list


@dataclass
class Ring:
    polygon: db.Polygon
    hole: db.Region
    outer: db.Box
    inner: db.Box


@dataclass
class Gate:
    polygon: db.Polygon
    dummy: bool
    sides: dict                      # side: net name of the diffusion beside it
    device: str = None

    @property
    def vertical(self):
        return set(self.sides) == {"left", "right"}

    @property
    def horizontal(self):
        return set(self.sides) == {"bottom", "top"}


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
def names_list(value):
    return isinstance(value, list) and all(isinstance(item, str) and item for item in value)


def read_constraints(path):
    """Constraints from a TOML file of [[group]] tables and an optional exempt list."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such constraints file")
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ReadError(f"{path}: cannot be read as TOML ({error})") from None
    unknown = sorted(set(data) - TOP_KEYS)
    if unknown:
        raise ReadError(f"{path}: unknown table or key {', '.join(unknown)}; groups are [[group]] tables")
    tables = data.get("group")
    if not tables:
        raise ReadError(f"{path}: holds no [[group]]")
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise ReadError(f"{path}: group must be an array of tables ([[group]])")
    exempt = data.get("exempt", [])
    if not names_list(exempt):
        raise ReadError(f"{path}: exempt must be a list of instance names")
    twice = sorted(name for name, count in Counter(exempt).items() if count > 1)
    if twice:
        raise ReadError(f"{path}: exempt names {', '.join(twice)} twice")

    groups = []
    for number, table in enumerate(tables, start=1):
        groups.append(read_group(table, f"{path}: group {number}", groups))
    for group in groups:
        both = [name for name in group.devices if name in exempt]
        if both:
            raise ReadError(f"{path}: {', '.join(both)} both exempt and in group {group.name}")
    return Constraints(groups, list(exempt))


def read_group(table, where, groups):
    extra = sorted(set(table) - GROUP_KEYS - OPTIONAL_KEYS)
    missing = sorted(GROUP_KEYS - set(table))
    if extra:
        raise ReadError(f"{where} has unknown keys {', '.join(extra)}")
    if missing:
        raise ReadError(f"{where} lacks the keys {', '.join(missing)}")
    name, devices, ring, form = table["name"], table["devices"], table["ring"], table["form"]
    if not isinstance(name, str) or not name.strip():
        raise ReadError(f"{where}: name must be a non-empty string")
    if not names_list(devices) or not devices:
        raise ReadError(f"{where} ({name}): devices must be a non-empty list of instance names")
    twice = sorted(device for device, count in Counter(devices).items() if count > 1)
    if twice:
        raise ReadError(f"{where} ({name}): devices lists {', '.join(twice)} twice")
    if ring not in RING_KINDS:
        raise ReadError(f"{where} ({name}): ring {ring!r} is not \"p\" or \"n\"")
    if form not in FORMS:
        raise ReadError(f"{where} ({name}): form {form!r} is not \"common_centroid\" or \"interdigitated\"")
    if name in (group.name for group in groups):
        raise ReadError(f"{where}: group {name} is named twice")

    matched = table.get("matched", [list(devices)] if len(devices) > 1 else [])
    if not isinstance(matched, list) or not all(names_list(item) for item in matched):
        raise ReadError(f"{where} ({name}): matched must be a list of lists of instance names")
    seen = set()
    for members in matched:
        outside = [member for member in members if member not in devices]
        if outside:
            raise ReadError(f"{where} ({name}): matched names {', '.join(outside)}, which devices does not list")
        if len(set(members)) < 2 or len(set(members)) != len(members):
            raise ReadError(f"{where} ({name}): matched set {members} needs two or more different devices")
        again = sorted(seen & set(members))
        if again:
            raise ReadError(f"{where} ({name}): {', '.join(again)} in two matched sets")
        seen |= set(members)
    return Group(name, list(devices), ring, form, [list(members) for members in matched])


def read_layout(path):
    """(layout, flattened top cell) of the GDS at path."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadError(f"{path}: cannot be read as GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ReadError(f"{path}: holds {len(tops)} top cells, not one")
    top = tops[0]
    top.flatten(True)
    return layout, top


def read_schematic(path, name):
    """{instance: Mos} of subcircuit name, which must be in the file."""
    try:
        return netlist.read(path, name).mos()
    except (ValueError, OSError) as error:
        raise ReadError(f"{path}: {error}" if str(path) not in str(error) else str(error)) from None


@functools.lru_cache(maxsize=None)
def kit_layer(name):
    """(layer, datatype) of a drawing layer that cerloom.tech does not list, from the kit's layer file."""
    path = tech.layer_file()
    match = re.search(rf"<name>\s*{re.escape(name)}\s*-\s*(\d+)/(\d+)\s*</name>", path.read_text())
    if not match:
        raise ReadError(f"{path}: names no layer {name}")
    return int(match.group(1)), int(match.group(2))


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------
class Geometry:
    """Layers, tap rings, gates and connectivity of one flattened top cell."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.numbers = dict(tech.layers())
        self.numbers["met5"] = kit_layer("met5.drawing")
        well = self.region("nwell")
        tap = self.region("tap")
        self.taps = {"p": ((tap & self.region("psdm")) - well).merged(),
                     "n": ((tap & self.region("nsdm")) & well).merged()}
        self.poly = self.region("poly")
        self.gates = (self.poly & self.region("diff")).merged()
        self.diffusion = (self.region("diff") - self.poly).merged()
        self.labels = self.texts("text")
        self.connect()

    def region(self, name):
        index = self.layout.find_layer(*self.numbers[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, name):
        """[(string, point)] of the texts on layer name."""
        index = self.layout.find_layer(*self.numbers[name])
        if index is None:
            return []
        return [(shape.text_string, shape.text_trans.disp) for shape in self.top.shapes(index).each()
                if shape.is_text()]

    def connect(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        layer = {}
        for name in ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"):
            index = self.layout.find_layer(*self.numbers[name])
            layer[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
        diffusion = layer["diff"] - layer["poly"]
        l2n.register(diffusion, "diffusion")
        layer["diffusion"] = diffusion
        for name in ("tap", "poly", "li1", "met1", "met2", "met3"):
            l2n.connect(layer[name])
        l2n.connect(diffusion)
        for lower, cut, upper in ((diffusion, "licon", "li1"), (layer["poly"], "licon", "li1"),
                                  (layer["tap"], "licon", "li1"), (layer["li1"], "mcon", "met1"),
                                  (layer["met1"], "via", "met2"), (layer["met2"], "via2", "met3")):
            l2n.connect(lower, layer[cut])
            l2n.connect(layer[cut], layer[upper])

        # net names come from the labels on metal
        for name in LABEL_LAYERS:
            index = self.layout.find_layer(*self.numbers[f"{name}.label"])
            if index is not None:
                l2n.connect(layer[name], l2n.make_text_layer(index, f"{name}.label"))
        l2n.extract_netlist()
        self.l2n, self.layer = l2n, layer

    def probe(self, name, point):
        return self.l2n.probe_net(self.layer[name], db.DPoint(point.x * self.layout.dbu, point.y * self.layout.dbu))

    def net(self, name, point):
        """Cluster id of the net of layer name under point (dbu), or None."""
        net = self.probe(name, point)
        return None if net is None else net.cluster_id

    def rings(self, kind):
        """Closed tap rings of kind, one for each hole of each tap polygon."""
        found = []
        for polygon in self.taps[kind].each():
            hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
            holes = hull - db.Region(polygon)
            for hole in holes.each():
                found.append(Ring(polygon, db.Region(hole), polygon.bbox(), hole.bbox()))
        return found

    def open_taps(self, kind):
        """Tap polygons of kind that hold no hole."""
        return [polygon for polygon in self.taps[kind].each() if polygon.holes() == 0]

    def beside(self, gate):
        """{side: [net names]} of the diffusion that touches each side of the gate's box."""
        box = gate.bbox()
        slivers = {
            "left": db.Box(box.left - 2, box.bottom + 1, box.left, box.top - 1),
            "bottom": db.Box(box.left + 1, box.bottom - 2, box.right - 1, box.bottom),
            "right": db.Box(box.right, box.bottom + 1, box.right + 2, box.top - 1),
            "top": db.Box(box.left + 1, box.top, box.right - 1, box.top + 2),
        }
        found = {}
        for side, sliver in slivers.items():
            pieces = self.diffusion & db.Region(sliver)
            if pieces.is_empty():
                continue
            names = set()
            for piece in pieces.each():
                net = self.probe("diffusion", piece.bbox().center())
                names.add(net.name if net is not None and net.name else None)
            found[side] = sorted(names, key=lambda item: item or "")
        return found


def inside(region, point):
    return not region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


def side_boxes(ring):
    """The four sides of ring, each clear of the corners, as boxes."""
    outer, inner = ring.outer, ring.inner
    return {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }


def centre(polygon):
    """(x, y) area centroid of polygon, dbu. KLayout winds holes against the hull, so their sums subtract."""
    contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(hole))
                                                     for hole in range(polygon.holes())]
    twice_area = x = y = 0.0
    for points in contours:
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            twice_area += cross
            x += (first.x + second.x) * cross
            y += (first.y + second.y) * cross
    return x / (3 * twice_area), y / (3 * twice_area)


def place(geometry, polygon):
    x, y = centre(polygon)
    dbu = geometry.layout.dbu
    return f"({x * dbu:.3f}, {y * dbu:.3f})"


# -----------------------------------------------------------------------------
# Ring and dummy checks
# -----------------------------------------------------------------------------
def own_ring(geometry, group, point):
    """(ring, fault) of the innermost closed ring around point."""
    closed = [ring for ring in geometry.rings(group.ring) if inside(ring.hole, point)]
    closed.sort(key=lambda ring: ring.hole.area())
    opened = [polygon for polygon in geometry.open_taps(group.ring) if polygon.bbox().contains(point)]
    opened.sort(key=lambda polygon: polygon.bbox().area())
    if opened and (not closed or opened[0].bbox().area() < closed[0].outer.area()):
        return None, "guard ring has a gap"
    if not closed:
        return None, "guard ring missing"
    return closed[0], None


def contact_faults(geometry, ring):
    licon, li1 = geometry.region("licon"), geometry.region("li1")
    mcon, met1 = geometry.region("mcon"), geometry.region("met1")
    tap = db.Region(ring.polygon)
    faults = []
    for side, box in side_boxes(ring).items():
        band = tap & db.Region(box)
        contacts = (licon & band) & li1
        stacked = ((mcon & band) & li1) & met1
        if contacts.is_empty() or stacked.is_empty():
            faults.append(f"guard ring is not contacted to met1 on its {side} side")
    return faults


def rows_of(gates, vertical=True):
    """Gates in rows along the current, row 1 lowest (leftmost for horizontal gates), each row in order."""
    def span(gate):
        box = gate.polygon.bbox()
        return (box.bottom, box.top, box.left) if vertical else (box.left, box.right, box.bottom)

    rows = []
    for gate in sorted(gates, key=lambda item: (span(item)[0], span(item)[2])):
        low, high, _ = span(gate)
        if rows and low < rows[-1]["high"]:
            rows[-1]["gates"].append(gate)
            rows[-1]["high"] = max(rows[-1]["high"], high)
        else:
            rows.append({"high": high, "gates": [gate]})
    return [sorted(row["gates"], key=lambda item: span(item)[2]) for row in rows]


def is_dummy(geometry, polygon, ring_net):
    shape = geometry.poly.interacting(db.Region(polygon))
    if geometry.gates.interacting(shape).count() != 1:
        return False
    return geometry.net("poly", polygon.bbox().center()) == ring_net


# -----------------------------------------------------------------------------
# Device checks
# -----------------------------------------------------------------------------
def assign(geometry, gates, devices):
    """Fault lines of gates that match no device or two; sets gate.device on the rest."""
    faults = []
    for gate in gates:
        if gate.dummy:
            continue
        gate_net = geometry.probe("poly", gate.polygon.bbox().center())
        gate_name = gate_net.name if gate_net is not None and gate_net.name else None
        pair = sorted(gate.sides.values(), key=lambda name: name or "")
        found = [device.name for device in devices
                 if device.g == gate_name and sorted((device.s, device.d)) == pair]
        terminals = f"gate {gate_name or 'unnamed'}, diffusions {' and '.join(name or 'unnamed' for name in pair)}"
        if len(found) == 1:
            gate.device = found[0]
        elif found:
            faults.append(f"gate at {place(geometry, gate.polygon)} matches {' and '.join(found)} ({terminals})")
        else:
            faults.append(f"gate at {place(geometry, gate.polygon)} matches no device of the group ({terminals})")
    return faults


def orientation_fault(geometry, gates):
    """Fault line naming the lowest gate of the rarer orientation (horizontal on a tie), or None."""
    vertical = [gate for gate in gates if gate.vertical]
    horizontal = [gate for gate in gates if gate.horizontal]
    if not vertical or not horizontal:
        return None
    odd, common = (horizontal, vertical) if len(horizontal) <= len(vertical) else (vertical, horizontal)
    names = ("horizontal", "vertical") if odd is horizontal else ("vertical", "horizontal")
    first = min(odd, key=lambda gate: (gate.polygon.bbox().bottom, gate.polygon.bbox().left))
    who = first.device or "a dummy"
    return (f"gates in two orientations, {len(odd)} {names[0]} (first {who} at {place(geometry, first.polygon)}) "
            f"and {len(common)} {names[1]}")


def worst_pair(members, values, gap):
    """(first, second, gap) of the two members whose values lie farthest apart, earliest pair on a tie."""
    worst = None
    for index, first in enumerate(members):
        for second in members[index + 1:]:
            size = gap(values[first], values[second])
            if worst is None or size > worst[2]:
                worst = (first, second, size)
    return worst


def centroid_fault(members, centroids, limit, note=""):
    """Fault line when two centroids (x, y) um lie more than limit um apart."""
    first, second, distance = worst_pair(members, centroids, lambda one, other: math.dist(one, other))
    if distance <= limit + SLACK:
        return None
    return f"{first} and {second} centroids {distance:.3f} um apart, limit {limit:.3f} um{note}"


def direction_fault(members, counts, vertical=True):
    """Fault line when two devices' (source-first - drain-first) / fingers differ; counts: {name: (source, drain)}."""
    judged = [name for name in members if name in counts]
    if len(judged) < 2:
        return None
    balance = {name: (counts[name][0] - counts[name][1]) / sum(counts[name]) for name in judged}
    first, second, gap = worst_pair(judged, balance, lambda one, other: abs(one - other))
    if gap <= DIRECTION_LIMIT:
        return None
    source, drain = ("source-left", "drain-left") if vertical else ("source-below", "drain-below")
    (source_a, drain_a), (source_b, drain_b) = counts[first], counts[second]
    return (f"{first} and {second} differ in direction, {source_a} {source} and {drain_a} {drain} "
            f"against {source_b} and {drain_b}")


def cover_fault(layer, members, fractions):
    """Fault line when a layer covers two devices' gate areas more than COVER_LIMIT apart."""
    first, second, gap = worst_pair(members, fractions, lambda one, other: abs(one - other))
    if gap <= COVER_LIMIT + SLACK:
        return None
    return (f"{layer} covers {fractions[first]:.4f} of {first}'s gate area and {fractions[second]:.4f} "
            f"of {second}'s, more than {COVER_LIMIT} apart")


def unit_pitch(rows, members, vertical):
    """Smallest unit pitch, dbu, of the rows that hold gates of members, or None."""
    pitches = []
    for row in rows:
        if not any(gate.device in members for gate in row):
            continue
        along = [centre(gate.polygon)[0 if vertical else 1] for gate in row]
        gaps = Counter(round(second - first) for first, second in zip(along, along[1:]))
        if not gaps:
            continue
        most = max(gaps.values())
        pitch = min(gap for gap, count in gaps.items() if count == most)
        runs, length, last = [], 0, None
        for gate in row:
            if gate.device in members and gate.device == last:
                length += 1
            else:
                if last in members:
                    runs.append(length)
                length, last = 1, gate.device
        if last in members:
            runs.append(length)
        pitches.append(pitch * min(runs))
    return min(pitches) if pitches else None


def centroids(geometry, own):
    """{device: (x, y) um} of the area-weighted gate centres of each device."""
    found = {}
    for name, gates in own.items():
        weights = [gate.polygon.area() for gate in gates]
        points = [centre(gate.polygon) for gate in gates]
        total = sum(weights)
        found[name] = tuple(sum(weight * point[axis] for weight, point in zip(weights, points)) / total
                            * geometry.layout.dbu for axis in (0, 1))
    return found


def direction_counts(own, devices, vertical):
    """{device: (source-first fingers, drain-first fingers)}, leaving out devices whose source is their drain."""
    first = "left" if vertical else "bottom"
    counts = {}
    for name, gates in own.items():
        device = devices[name]
        if device.s != device.d:
            source = sum(gate.sides[first] == device.s for gate in gates)
            counts[name] = (source, len(gates) - source)
    return counts


def coverage(geometry, own):
    """{layer: {device: fraction of its gate area under the layer}}."""
    areas = {name: db.Region([gate.polygon for gate in gates]) for name, gates in own.items()}
    found = {}
    for layer in COVER_LAYERS:
        metal = geometry.region(layer)
        found[layer] = {name: (area & metal).area() / area.area() for name, area in areas.items()}
    return found


def device_faults(geometry, group, gates, rows, devices):
    """Fault lines of the orientation, centroid, direction and metal rules of every matched set."""
    faults = []
    turned = orientation_fault(geometry, gates)
    if turned:
        faults.append(turned)
    vertical = sum(gate.vertical for gate in gates) >= sum(gate.horizontal for gate in gates)
    dbu = geometry.layout.dbu
    own = {name: [gate for gate in gates if gate.device == name] for name in group.devices}
    own = {name: found for name, found in own.items() if found}
    middles = centroids(geometry, own)
    # direction is defined along the current, which a turned gate does not share
    counts = {} if turned else direction_counts(own, devices, vertical)
    cover = coverage(geometry, own)

    for members in group.matched:
        present = [name for name in members if name in own]
        if len(present) < 2:
            continue
        if group.form == "common_centroid":
            fault = centroid_fault(present, middles, tech.GRID)
        else:
            pitch = unit_pitch(rows, present, vertical)
            if pitch is None:
                fault = f"unit pitch of {', '.join(present)} cannot be measured, no row holds two gates"
            else:
                fault = centroid_fault(present, middles, pitch * dbu / 2,
                                       f", half a unit pitch of {pitch * dbu:.3f} um")
        faults.append(fault)
        faults.append(direction_fault(present, counts, vertical))
        faults += [cover_fault(layer, present, cover[layer]) for layer in COVER_LAYERS]
    return [fault for fault in faults if fault]


# -----------------------------------------------------------------------------
# Group
# -----------------------------------------------------------------------------
def check_group(geometry, group, devices, others):
    """Fault lines of one group, each without the group's name."""
    points = [point for string, point in geometry.labels if string == group.name]
    if not points:
        return ["label missing"]
    if len(points) > 1:
        return [f"label placed {len(points)} times"]
    point = points[0]

    faults = []
    unknown = [name for name in group.devices if name not in devices]
    if unknown:
        faults.append(f"devices {', '.join(unknown)} are not in the schematic")
    kinds = {devices[name].kind for name in group.devices if name in devices}
    if kinds - {RING_KINDS[group.ring]}:
        faults.append(f"a {group.ring}+ ring does not suit {', '.join(sorted(kinds))} devices")

    ring, fault = own_ring(geometry, group, point)
    if fault:
        return faults + [fault]
    shared = [other for other, other_point in others if inside(ring.hole, other_point)]
    if shared:
        return faults + [f"guard ring missing, the ring around its label also holds group {', '.join(shared)}"]
    faults += contact_faults(geometry, ring)

    polygons = sorted(geometry.gates.inside(ring.hole).each(), key=lambda gate: (gate.bbox().bottom, gate.bbox().left))
    if not polygons:
        return faults + ["ring holds no gate"]
    ring_net = geometry.net("tap", side_boxes(ring)["left"].center())
    if ring_net is None:
        return faults + ["guard ring net cannot be traced"]
    gates = [Gate(polygon, is_dummy(geometry, polygon, ring_net), {}) for polygon in polygons]

    # each gate between two diffusions of one net each
    for gate in gates:
        beside = geometry.beside(gate.polygon)
        gate.sides = {side: names[0] for side, names in beside.items()}
        if set(beside) not in ({"left", "right"}, {"bottom", "top"}):
            text = " and ".join(side for side in SIDES if side in beside) or "none"
            faults.append(f"gate at {place(geometry, gate.polygon)} does not lie between two diffusions "
                          f"(diffusion on its sides: {text})")
        else:
            split = [side for side in SIDES if len(beside.get(side, [])) > 1]
            if split:
                faults.append(f"gate at {place(geometry, gate.polygon)} has diffusions of two nets "
                              f"on its {split[0]} side")

    vertical = sum(gate.vertical for gate in gates) >= sum(gate.horizontal for gate in gates)
    ends = ("left", "right") if vertical else ("bottom", "top")
    rows = rows_of(gates, vertical)
    for number, row in enumerate(rows, start=1):
        for end, gate in zip(ends, (row[0], row[-1])):
            if not gate.dummy:
                faults.append(f"dummy missing at the {end} end of row {number}")

    active = [gate for gate in gates if not gate.dummy]
    wanted = sum(devices[name].nf for name in group.devices if name in devices)
    if not unknown and len(active) != wanted:
        faults.append(f"ring holds {len(active)} device gates, and the devices have {wanted} fingers")
    if faults or unknown:
        return faults

    # every gate to its device, then the rules of the matched sets
    faults = assign(geometry, gates, [devices[name] for name in group.devices])
    if faults:
        return faults
    for name in group.devices:
        found = sum(gate.device == name for gate in gates)
        if found != devices[name].nf:
            faults.append(f"{name} has {found} gates in the ring, and the schematic gives it "
                          f"{devices[name].nf} fingers")
    if faults:
        return faults
    return device_faults(geometry, group, gates, rows, devices)


def check(gds, schematic, constraints):
    """(fault lines, summary) of one GDS against its schematic and constraints."""
    try:
        intent = read_constraints(constraints)
        layout, top = read_layout(gds)
        devices = read_schematic(schematic, top.name)
        geometry = Geometry(layout, top)
    except ReadError as error:
        return [str(error)], None
    groups = intent.groups

    faults = []
    strangers = [name for name in intent.exempt if name not in devices]
    if strangers:
        faults.append(f"{constraints}: exempt names {', '.join(strangers)}, which the schematic does not hold")
    held = {name for group in groups for name in group.devices} | set(intent.exempt)
    loose = sorted(name for name in devices if name not in held)
    if loose:
        faults.append(f"{constraints}: devices {', '.join(loose)} of the schematic are in no group and not exempt")

    labels = {string: point for string, point in geometry.labels}
    for group in groups:
        others = [(other.name, labels[other.name]) for other in groups
                  if other.name != group.name and other.name in labels]
        faults += [f"{group.name}: {fault}" for fault in check_group(geometry, group, devices, others)]
    names = ", ".join(group.name for group in groups)
    verb = "passes" if len(groups) == 1 else "pass"
    summary = f"{gds}: {len(groups)} matched group{'s' if len(groups) > 1 else ''} {verb} ({names})"
    return faults, summary


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the matched groups of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("constraints")
    args = parser.parse_args(argv)
    faults, summary = check(args.gds, args.schematic, args.constraints)
    if faults:
        for fault in faults:
            print(fault)
        return 1
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
