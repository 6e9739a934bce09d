#!/usr/bin/env python3
# =============================================================================
# layout.py  The integrator drawn whole from its schematic
# =============================================================================
import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cerloom import block, capacitor, gallery, netlist, pair, route, tech
from cerloom.device import JUMPER, TAP_WIDTH, VIA, VIA2, Canvas, tap_strip
from cerloom.guard import guard_ring
from cerloom.pair import RING_CLEARANCE
from cerloom.tech import rule

HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE / "integrator.spice"
CONSTRAINTS = HERE / "matching.toml"
NAME = "integrator"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# -----------------------------------------------------------------------------
# Floorplan spacings, um
# -----------------------------------------------------------------------------
GAP = 2.5                # ring to ring side by side, above nwell.2a between wells of two nets
TIER_GAP = 3.0           # between items one above the other
STACK_GAP = 1.5          # between the rows of a bias group, room for a route out of a row between two long ones
SHELF_GAP = 1.5          # between the shelves of a bias group, round a tap row
BAND = 24.0              # shelves of a bias group between two tap rows, so every diffusion lies within 15 um
TAP_BREAK = 0.30         # a bias group's tap row to its ring, above difftap.3
BIAS_WIDTH = 54.0        # rows of a bias group, within the MIM string's width, which sets the block's half
MIM_GAP = 3.0            # capacitor plates to the active area, above capm.11
STRING_GAP = 2.0         # between the buses of two strings of the integrating capacitors
PORT_PAD = 0.60          # met3 port pad
PORT_ROOM = 3.0          # port row above the highest item
ROUTE_PITCH = 1.0        # placements keep every cell's own 0.5 um tracks on the router's met3 rows
REPAIRS = 16             # repair searches of one net in the router
RETRIES = 10             # routings of the whole order after the first, each with the net that failed moved first
WIDTH_STEP = 2.0         # block widths tried by the packer
HALF_STEPS = 60          # half widths tried by the floorplan, WIDTH_STEP / 2 apart
FLOORPLANS = 6           # floorplans handed to the router in turn, the smallest first, until one routes


# -----------------------------------------------------------------------------
# Drawn items
# -----------------------------------------------------------------------------
@dataclass
class Item:
    """A drawn cell to place: its pins as (net, x, y, layer) and how it sits about the axis."""

    name: str
    cell: db.Cell
    pins: list
    form: str                          # centre, pair (a twin item mirrors it) or free
    twin: "Item" = None
    where: tuple = None                # (dx, dy) of the placed cell, um
    shift: float = 0.0                 # added to a placement on the grid
    plate: bool = False                # a MIM capacitor, kept MIM_GAP from every other item
    box: tuple = field(init=False)

    def __post_init__(self):
        box = self.cell.dbbox()
        self.box = (box.left, box.bottom, box.right, box.top)

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


def pin_list(pins):
    """(net, x, y, layer) of a pin map, whose net may give a list of points."""
    return [(net, point[0], point[1], point[2] if len(point) > 2 else "met2") for net, points in pins.items()
            for point in (points if isinstance(points, list) else [points])]


def draw_group(layout, group, devices, ring=True):
    """One group of cerloom.block as a cell with its ring; (cell, pins)."""
    members = {name: devices[name] for name in group.devices}
    if not group.stack:
        options = dict(fingers=group.fingers, outer="s", rail=group.rail, ring=ring, group=group.name,
                       twins=group.twins or None, form=group.form, matched=group.matched)
        # A group whose halves are not twins, as when a device of one half is resized alone, cannot be drawn
        # as mirror images; it is drawn whole, and its twin nets keep plain routes.
        mirror = group.mirrored
        if mirror:
            scratch = db.Layout()
            scratch.dbu = tech.DBU
            try:
                pair.arrange(scratch, group.name, members, group.rows, mirror=True, **options)
            except ValueError:
                mirror = False
        cell, pins = pair.arrange(layout, f"{NAME}_{group.name}", members, group.rows, mirror=mirror, **options)
        found = pin_list(pins)
        if ring:
            found = [pin for pin in found if pin[0] != group.rail] + [rail_track(cell, group.rail)]
        return cell, found

    # bias rows, each one device with its dummies, packed in columns on shelves inside one ring
    canvas = Canvas(layout, f"{NAME}_{group.name}")
    rows = []
    for name in group.devices:
        cell, pins = pair.arrange(layout, f"{NAME}_{group.name}_{name.lower()}", {name: members[name]}, [[name]],
                                  fingers=members[name].nf, outer="s", rail=group.rail, ring=False,
                                  form="interdigitated", matched=[])
        rows.append((cell, pin_list(pins)))
    boxes = [(box.left, box.bottom, box.right, box.top) for box in (cell.dbbox() for cell, _ in rows)]
    places, spans, gaps = packed(boxes)
    found, shelves = [], [[] for _ in spans]
    for (cell, pins), (shelf, dx, dy) in zip(rows, places):
        canvas.place(cell, dx, dy)
        moved = [(net, tech.snap(px + dx), tech.snap(py + dy), layer) for net, px, py, layer in pins]
        shelves[shelf] += [(px, py) for net, px, py, _ in moved if net == group.rail]
        found += [pin for pin in moved if pin[0] != group.rail]
    shelves = [sorted(taps, key=lambda tap: (tap[1], tap[0])) for taps in shelves if taps]
    left, bottom, right, top = canvas.bbox()
    inner = (left - RING_CLEARANCE, bottom - RING_CLEARANCE, right + RING_CLEARANCE, top + RING_CLEARANCE)

    # each shelf's rail tracks join on one met3 bus, tied to the ring's left side
    tie = inner[0] - TAP_WIDTH / 2
    for taps in shelves:
        bus = taps[0][1]
        canvas.rect("met3", tie - JUMPER / 2, bus - JUMPER / 2, max(px for px, _ in taps) + JUMPER / 2,
                      bus + JUMPER / 2)
        for px, py in taps:
            canvas.square("via2", px, py, VIA2)
            canvas.rect("met3", px - JUMPER / 2, min(py, bus) - JUMPER / 2, px + JUMPER / 2, max(py, bus) + JUMPER / 2)
        canvas.square("via2", tie, bus, VIA2)
        canvas.square("via", tie, bus, VIA)
        pad = VIA2 / 2 + rule("via2.5")
        canvas.rect("met2", tie - pad, bus - pad, tie + pad, bus + pad)
    if ring:
        kind = "p" if group.kind == "nfet" else "n"
        guard_ring(canvas, inner, kind)

        # A tap row between shelves keeps every diffusion within LU.2's and LU.3's 15 um of a tap. Its tap
        # stops short of the ring, so that the ring stays one closed ring for the matching check, and its met1
        # reaches the ring.
        for below, above in gaps:
            middle = tech.snap((below + above) / 2)
            low, high = middle - TAP_WIDTH / 2, middle + TAP_WIDTH / 2
            tap_strip(canvas, kind, inner[0] + TAP_BREAK, low, inner[2] - TAP_BREAK, high)
            canvas.rect("met1", inner[0] - TAP_WIDTH, low, inner[2] + TAP_WIDTH, high)
            grow = rule("nsd.5a")
            canvas.rect("psdm" if kind == "p" else "nsdm", inner[0] - TAP_WIDTH, low - grow, inner[2] + TAP_WIDTH,
                        high + grow)
    found += [(group.rail, px, py, "met2") for taps in shelves for px, py in taps[:1]]
    canvas.text("text", group.name, (inner[0] + inner[2]) / 2, sum(spans[0]) / 2)
    return canvas.cell, found


def shelf_places(boxes, width):
    """Origins (shelf, dx, dy) on the router's grid of cells of boxes [(left, bottom, right, top)] in shelves of
    width, each shelf's (bottom, top), and the (below, above) of each gap that holds a tap row.

    Rows go tallest first, each into the first column of a shelf that it fits
    under, else beside the shelf's columns, else onto a new shelf. Shelves
    stack in bands no taller than BAND, with a tap row between bands.
    """
    order = sorted(range(len(boxes)), key=lambda k: (-(boxes[k][3] - boxes[k][1]), -(boxes[k][2] - boxes[k][0]), k))
    shelves = []                                   # [bottom, top, right, columns [left, right, top]]
    places, taps, band = [None] * len(boxes), [], 0.0
    for k in order:
        left, bottom, right, top = boxes[k]
        for number, shelf in enumerate(shelves):
            for column in shelf[3]:
                dx, dy = on_grid(column[0] - left), on_grid(column[2] + STACK_GAP - bottom)
                if dx + right <= column[1] + 1e-9 and dy + top <= shelf[1] + 1e-9:
                    places[k] = (number, dx, dy)
                    column[2] = dy + top
                    break
            else:
                start = shelf[2] + STACK_GAP if shelf[3] else 0.0
                dx, dy = on_grid(start - left), on_grid(shelf[0] - bottom)
                if dx + right > width + 1e-9 or dy + top > shelf[1] + 1e-9:
                    continue
                places[k] = (number, dx, dy)
                shelf[2] = dx + right
                shelf[3].append([dx + left, dx + right, dy + top])
            break
        else:
            dx, dy = on_grid(-left), on_grid((shelves[-1][1] + STACK_GAP if shelves else 0.0) - bottom)
            if shelves and dy + top - band > BAND + 1e-9:
                dy = on_grid(shelves[-1][1] + SHELF_GAP - bottom)
                taps.append((shelves[-1][1], dy + bottom))
                band = dy + bottom
            places[k] = (len(shelves), dx, dy)
            shelves.append([dy + bottom, dy + top, dx + right, [[dx + left, dx + right, dy + top]]])
    return places, [(shelf[0], shelf[1]) for shelf in shelves], taps


def packed(boxes, limit=BIAS_WIDTH):
    """shelf_places at the shelf width up to limit that gives the lowest group, the least area among equals."""
    widest = max(right - left for left, _, right, _ in boxes) + ROUTE_PITCH
    best = None
    for step in range(max(int((limit - widest) / WIDTH_STEP), 0) + 1):
        places, shelves, taps = shelf_places(boxes, widest + step * WIDTH_STEP)
        right = max(dx + boxes[k][2] for k, (_, dx, _) in enumerate(places))
        height = shelves[-1][1] - shelves[0][0]
        key = (round(height, 3), right * height)
        if best is None or key < best[0]:
            best = (key, places, shelves, taps)
    return best[1:]


def on_grid(value):
    """value rounded up to the router's pitch, so that every channel track of a placed cell lies on a node."""
    return tech.snap(math.ceil(value / ROUTE_PITCH - 1e-9) * ROUTE_PITCH)


def rail_track(cell, rail):
    """A pin on the met2 rail track that arrange ties to the ring's left side, which lies on the grid."""
    layout = cell.layout()
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layers()["tap"]))).merged()
    tie = tap.bbox().left + round(TAP_WIDTH / 2 / tech.DBU)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layers()["met2"]))).merged()
    for polygon in metal.each():
        box = polygon.bbox()
        if box.left <= tie <= box.right and box.width() > box.height():
            return (rail, (tie + 2 * box.height()) * tech.DBU, box.center().y * tech.DBU, "met2")
    raise ValueError(f"{cell.name}: no met2 track of {rail} reaches the ring")


def unit_count(instance):
    """Units of a capacitor instance: its m, which ngspice multiplies by (MF it ignores)."""
    return int(instance.params.get("m", 1))


def draw_capacitor(layout, instance, units=None):
    """One capacitor of the schematic as a row of its units, or of the given number of them; (cell, pins)."""
    units = units or unit_count(instance)
    top, bottom = instance.nets
    cell, pins = capacitor.mim_stripes(layout, f"{NAME}_{instance.name.lower()}", instance.params["w"],
                                       instance.params["l"], "A" * units, {"A": (top, bottom)}, dummies=0)
    layers = {top: "met3", bottom: "met2"}
    return cell, [(net, x, y, layers[net]) for net, (x, y) in pins.items()]


def draw_strings(layout, one, other):
    """The units of twin capacitors one and other in two strings parallel to the axis; (cell, pins).

    The cell is the half left of the axis: an outer string of one's and
    other's units in turn, AB AB, and an inner string BA BA. The half right of
    the axis is the same cell drawn with the two capacitors swapped and
    mirrored, so the mirror maps one onto other, and the units of each lie
    about one centroid on the axis. A unit of each ends a string as often as
    a unit of its twin does, so the strings need no dummy units.
    """
    units = unit_count(one)
    if units % 4 or unit_count(other) != units:
        raise ValueError(f"{one.name} and {other.name} hold {units} and {unit_count(other)} units; the "
                         "strings need the same multiple of four")
    if (one.params["w"], one.params["l"]) != (other.params["w"], other.params["l"]):
        raise ValueError(f"{one.name} and {other.name} have units of different sizes")
    nets = {"A": tuple(one.nets), "B": tuple(other.nets)}
    canvas = Canvas(layout, f"{NAME}_{one.name.lower()}_strings")
    found = []
    x = 0.0
    for where, order in (("outer", "AB"), ("inner", "BA")):
        cell, pins = capacitor.mim_stripes(layout, f"{NAME}_{one.name.lower()}_{where}", one.params["w"],
                                           one.params["l"], order * (units // 4), nets, dummies=0)
        box = cell.dbbox()

        # turned a quarter left, so that the string runs along y with its top plates' buses on its left
        dx = tech.snap(x + box.top)
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, round(dx / tech.DBU), 0)))
        for net, (px, py) in pins.items():
            layer = "met3" if net in (nets["A"][0], nets["B"][0]) else "met2"
            found.append((net, tech.snap(dx - py), tech.snap(px), layer))

        x = dx - box.bottom + STRING_GAP
    return canvas.cell, found


def items(layout, schematic, ring=True):
    """Every group and capacitor of the block as items, and the integrating capacitors' strings."""
    devices = schematic.mos()
    by_name = {}
    for group in block.groups(devices):
        cell, pins = draw_group(layout, group, devices, ring=ring)
        form = {"centre": "centre", "left": "pair", "right": "twin"}[group.place]
        by_name[group.name] = Item(group.name, cell, pins, form if not group.stack else "free")
    for group in block.groups(devices):
        if group.place == "left":
            by_name[group.name].twin = by_name[group.name + "p"]
    found = [item for item in by_name.values() if item.form != "twin"]

    # capacitors: the largest twin pair in strings beside the active area, the rest as rows whose 1 um buses
    # straddle a met3 row of the router's grid, twins mirrored
    capacitors = {name: instance for name, instance in schematic.instances.items() if instance.model == MIM}
    twins = [name for name in capacitors if name + "P" in capacitors]
    if not twins:
        raise ValueError("the schematic holds no twin capacitors to place beside the active area")
    area = lambda instance: instance.params["w"] * instance.params["l"] * unit_count(instance)
    largest = max(twins, key=lambda name: (area(capacitors[name]), name))
    for name in capacitors:
        if name in (largest, largest + "P") or name.endswith("P") and name[:-1] in capacitors:
            continue
        instance = capacitors[name]
        units = unit_count(instance)
        if name + "P" not in capacitors and units % 2 == 0:
            # a capacitor of an even number of units: half of them on each side, mirrored
            cell, pins = draw_capacitor(layout, instance, units // 2)
            item = Item(name.lower(), cell, pins, "pair", shift=ROUTE_PITCH / 2, plate=True)
            item.twin = Item(name.lower() + "_mirrored", cell, pins, "twin", shift=ROUTE_PITCH / 2, plate=True)
            found.append(item)
            continue
        cell, pins = draw_capacitor(layout, instance)
        item = Item(name.lower(), cell, pins, "free", shift=ROUTE_PITCH / 2, plate=True)
        if name + "P" in capacitors:
            twin_cell, twin_pins = draw_capacitor(layout, capacitors[name + "P"])
            item.form = "pair"
            item.twin = Item(name.lower() + "p", twin_cell, twin_pins, "twin", shift=ROUTE_PITCH / 2, plate=True)
        found.append(item)
    one, other = capacitors[largest], capacitors[largest + "P"]
    cell, pins = draw_strings(layout, one, other)
    strings = Item(largest.lower(), cell, pins, "pair", plate=True)
    twin_cell, twin_pins = draw_strings(layout, other, one)
    strings.twin = Item(largest.lower() + "p", twin_cell, twin_pins, "twin", plate=True)
    return found, strings


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
@dataclass
class Spot:
    """A placed item: its box's left and bottom edges in the block, and its side of the axis."""

    item: Item
    side: int                          # 0 across the axis, -1 left (a pair's twin mirrored right), 1 right
    left: float
    bottom: float


ORDERS = {
    "centre first, tallest": lambda item: (item.form != "centre", -item.height, item.name),
    "centre first, widest": lambda item: (item.form != "centre", -item.width, item.name),
    "tallest": lambda item: (-item.height, item.name),
    "largest": lambda item: (-item.width * item.height, item.name),
    "widest": lambda item: (-item.width, item.name),
}


def apart(one, other):
    """True if boxes (left, bottom, right, top, plate) keep the floorplan's gaps."""
    gap = MIM_GAP if one[4] or other[4] else GAP
    return (one[2] + gap <= other[0] + 1e-9 or other[2] + gap <= one[0] + 1e-9
            or one[3] + TIER_GAP <= other[1] + 1e-9 or other[3] + TIER_GAP <= one[1] + 1e-9)


def fill(found, half, order):
    """Spots of every item in a block of width 2 half, each placed lowest and then nearest the axis, in order;
    None if an item does not fit the width.

    A centre item straddles the axis, a pair's twin takes the mirror image of
    its place, and a free item goes to either side.
    """
    boxes, spots = [], []
    for item in sorted(found, key=ORDERS[order]):
        width = item.width
        edge = (MIM_GAP if item.plate else GAP) / 2
        sides = (0,) if item.form == "centre" else (-1,) if item.form == "pair" else (-1, 1)
        if item.form == "centre" and width / 2 > half + 1e-9:
            return None
        bottoms = sorted({on_grid(-item.box[1]) + item.shift + item.box[1]}
                         | {on_grid(box[3] + TIER_GAP - item.box[1]) + item.shift + item.box[1] for box in boxes})
        chosen = None
        for bottom in bottoms:
            top = bottom + item.height
            found_here = []
            for side in sides:
                if side == 0:
                    lefts = [tech.snap(-width / 2)]
                else:
                    near = -edge - width if side < 0 else edge
                    lefts = {near} | {box[0] - GAP - width for box in boxes} | {box[2] + GAP for box in boxes}
                    lefts = [tech.snap(left) for left in lefts
                             if (left + width <= -edge + 1e-9 if side < 0 else left >= edge - 1e-9)
                             and -half - 1e-9 <= left and left + width <= half + 1e-9]
                for left in lefts:
                    mine = [(left, bottom, left + width, top, item.plate)]
                    if item.form == "pair":
                        mine.append((-left - width, bottom, -left, top, item.plate))
                    if all(apart(one, box) for one in mine for box in boxes):
                        found_here.append((abs(left + width / 2), side, left))
            if found_here:
                _, side, left = min(found_here)
                chosen = (side, left, bottom)
                break
        if chosen is None:
            return None
        side, left, bottom = chosen
        boxes.append((left, bottom, left + width, bottom + item.height, item.plate))
        if item.form == "pair":
            boxes.append((-left - width, bottom, -left, bottom + item.height, item.plate))
        spots.append(Spot(item, side, left, bottom))
    return spots


def floorplans(found):
    """[(area, spots, half width)] over the widths and orders tried, the smallest area first, one for each area."""
    least = max(item.width / 2 if item.form == "centre" else item.width + GAP / 2 for item in found)
    found_plans = {}
    for step in range(HALF_STEPS):
        half = tech.snap(least + step * WIDTH_STEP / 2)
        for order in ORDERS:
            spots = fill(found, half, order)
            if spots is None:
                continue
            height = max(spot.bottom + spot.item.height for spot in spots) - min(spot.bottom for spot in spots)
            area = round(2 * half * height, 3)
            found_plans.setdefault(area, (area, spots, half))
    if not found_plans:
        raise ValueError("no floorplan width holds every group")
    return [found_plans[area] for area in sorted(found_plans)]


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
def place(top, item, dx, dy, mirrored=False):
    """Place item's cell moved by (dx, dy), which fill keeps on the grid; mirrored about x = 0."""
    dx, dy = tech.snap(dx), tech.snap(dy)
    if mirrored:
        trans = db.Trans(db.Trans.M90, round(-dx / tech.DBU), round(dy / tech.DBU))
    else:
        trans = db.Trans(round(dx / tech.DBU), round(dy / tech.DBU))
    top.cell.insert(db.CellInstArray(item.cell.cell_index(), trans))
    item.where = (-dx if mirrored else dx, dy, mirrored)
    sign = -1 if mirrored else 1
    return [(net, sign * (x + dx), y + dy, layer, f"{item.name}.{net}") for net, x, y, layer in item.pins]


def draw(layout, schematic, ring=True, choice=0):
    """The block's top cell with every item placed by the floorplan of rank choice; (canvas, pins for the router,
    half width), or None if fewer floorplans were found."""
    found, strings = items(layout, schematic, ring=ring)
    plans = floorplans(found + [strings])
    if choice >= len(plans):
        return None
    _, spots, half = plans[choice]
    top = Canvas(layout, NAME)
    pins = []
    for spot in spots:
        item = spot.item
        dx, dy = spot.left - item.box[0], spot.bottom - item.box[1]
        pins += place(top, item, dx, dy)
        if item.form == "pair":
            pins += place(top, item.twin, dx, dy, mirrored=True)
    return top, pins, half


# -----------------------------------------------------------------------------
# Ports and routing
# -----------------------------------------------------------------------------
def ports(top, schematic, pins):
    """A met3 pad and label for every port in a row above the groups; twins mirrored about the axis."""
    box = top.cell.dbbox()
    y = on_grid(box.top + PORT_ROOM)
    names = list(schematic.ports)
    lone = [name for name in names if not (name.endswith("P") and name[:-1] + "N" in names
                                             or name.endswith("N") and name[:-1] + "P" in names)]
    paired = [name for name in names if name.endswith("N") and name[:-1] + "P" in names]
    x = 2.0
    found = []
    for name in paired:
        found += [(name, -x), (name[:-1] + "P", x)]
        x += 2.0
    for index, name in enumerate(lone):
        found.append((name, (-x if index % 2 == 0 else x)))
        if index % 2:
            x += 2.0
    for name, px in found:
        top.rect("met3", px - PORT_PAD / 2, y - PORT_PAD / 2, px + PORT_PAD / 2, y + PORT_PAD / 2)
        top.text("met3.label", name, px, y)
        pins.append((name, px, y, "met3", f"port {name}"))
    return {name: (px, y, "met3") for name, px in found}


def twin_nets(nets):
    """Pairs of nets named as twins: X and XP, or a port's N and P."""
    pairs = [(net, net + "P") for net in sorted(nets) if net + "P" in nets]
    pairs += [(net, net[:-1] + "P") for net in sorted(nets) if net.endswith("N") and net[:-1] + "P" in nets
              and net + "P" not in nets]
    return [pair for pair in pairs if pair[0] not in {other for _, other in pairs}]


def mirrored_pairs(top, router_pins, pairs):
    """The pairs whose every pin the mirror about x = 0 maps onto a pin of the twin."""
    probe = route.Router(top.cell, router_pins, 0.0, route.PITCH, route.Costs(), route.LIMIT, route.WEIGHT)
    found = []
    for pair in pairs:
        try:
            probe._check_mirror(*pair)
        except route.RouteError:
            continue
        found.append(pair)
    return found


KEEP = 0.5               # added to a plain net's spacing from a twin's route, um
UNEVEN = 0.75            # added to a twin's step beside a plain route that its image lacks, in met3 steps
BESIDE_TWIN = 1.0        # added to a plain net's step over, under or beside a twin's route, in met3 steps
SUPPLIES = tuple(sorted(set(block.RAIL.values())))   # the rails of cerloom.block, VDD then VSS


def join(top, pins):
    """Route every net of pins with cerloom.route, twins whose pins are mirror images in the mirror mode.

    Twins with a pin in a group that is not mirrored about the axis keep
    plain routes. The supplies go first and the twins next, so that the
    crossovers of those that cross the axis find free rows beside the centre
    groups. A twin's step beside a supply's route that its image lacks costs
    UNEVEN more, and the plain nets after the twins keep KEEP from them and
    pay BESIDE_TWIN for each step near them.
    """
    # The loop's met3 jumpers sit beside the nets' own pins, and the router's default of four repair
    # searches a net is too few there.
    router_pins = [route.Pin(net, layer, tech.snap(x), tech.snap(y), name) for net, x, y, layer, name in pins]
    nets = {pin.net for pin in router_pins}
    twins = mirrored_pairs(top, router_pins, twin_nets(nets))
    paired = {net for pair in twins for net in pair}
    order = sorted(nets, key=lambda net: (SUPPLIES.index(net) if net in SUPPLIES else len(SUPPLIES), net not in paired,
                                          -sum(pin.net == net for pin in router_pins), net))
    return route.route(top.cell, router_pins, order, twins=twins, axis=0.0 if twins else None, repairs=REPAIRS,
                       keep=KEEP, costs=route.Costs(uneven=UNEVEN, beside_twin=BESIDE_TWIN), retries=RETRIES), twins


def build(folder, schematic_path=SCHEMATIC, ring=True, routed=True):
    """Draw the block into folder/integrator.gds; (path, area um2, seconds to draw, seconds to route, mirrored twins,
    [(floorplan rank, the router's error)] of the floorplans that did not route).

    The floorplans are drawn smallest first, and the first that the router
    completes is kept, FLOORPLANS at most.
    """
    schematic = netlist.read(schematic_path, NAME)
    missed = []
    for choice in range(FLOORPLANS):
        start = time.perf_counter()
        layout = db.Layout()
        layout.dbu = tech.DBU
        drawn_block = draw(layout, schematic, ring=ring, choice=choice)
        if drawn_block is None:
            break
        top, pins, _half = drawn_block
        labels = ports(top, schematic, pins)
        drawn = time.perf_counter()
        twins = []
        if routed:
            try:
                _routes, twins = join(top, [pin for pin in pins if sum(other[0] == pin[0] for other in pins) > 1])
            except route.RouteError as error:
                missed.append((choice + 1, str(error)))
                continue
        finished = time.perf_counter()
        box = top.cell.dbbox()
        path = Path(folder) / f"{NAME}.gds"
        layout.write(str(path), gallery.write_options())
        missing = [port for port in schematic.ports if port not in labels]
        if missing:
            raise ValueError(f"no label for the ports {', '.join(missing)}")
        return path, box.width() * box.height(), drawn - start, finished - drawn, twins, missed
    raise route.RouteError("no floorplan routed: " + "; ".join(f"floorplan {rank}: {error}" for rank, error in missed))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the integrator from its schematic.")
    parser.add_argument("folder", help="output folder, which must exist")
    parser.add_argument("--unrouted", action="store_true", help="place and ring the groups, and route nothing")
    parser.add_argument("--constraints", action="store_true",
                        help=f"also rewrite {CONSTRAINTS.relative_to(HERE.parent.parent)} from the schematic")
    args = parser.parse_args(argv)
    if args.constraints:
        CONSTRAINTS.write_text(block.constraints_text(netlist.read(SCHEMATIC, NAME).mos()))
        print(CONSTRAINTS)
    folder = gallery.output_folder(args.folder)
    try:
        path, area, drawing, routing, twins, missed = build(folder, routed=not args.unrouted)
    except (ValueError, OSError, route.RouteError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for rank, error in missed:
        print(f"floorplan {rank} did not route: {error}")
    print(path)
    print(f"integrator: {area:.1f} um2, floorplan {len(missed) + 1}, drawn in {drawing:.2f} s, routed in "
          f"{routing:.2f} s" + (" (not routed)" if args.unrouted else ""))
    if twins:
        print("twins routed as mirror images: " + ", ".join(f"{one} and {other}" for one, other in twins))
    return 0


if __name__ == "__main__":
    sys.exit(main())
