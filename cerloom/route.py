# =============================================================================
# route.py  Grid router with via stacks and a mirror mode
# =============================================================================
"""Wires between the pins of placed cells, on one grid of tracks.

li1 carries short stubs in either direction, met1 and met3 run horizontally,
met2 and met4 vertically, and a step against a layer's direction costs more.
Every layer shares one grid of PITCH. met3 takes every second row and met4
every second column, so that a pad beside a pad on the next track keeps the
layer's spacing on every layer. A via stack changes layer at one node, and
every pad of it is drawn at its layer's minimum area.

Obstructions are the drawn shapes of the cell, read as klayout.db Regions and
grown by the rules: each layer's spacing, the wide-metal spacing beside metal
wider than 3 um, capm.11 between met3 and capm, capm.8 and capm.5 between
capm and via2 and via3, each cut's spacing, and no metal over a gate. A pin is
the drawn shape of its net that holds a point of a generator's pin map, and
the shapes joined to it through cuts are the net's own. A route may touch its
own shapes, and keeps its spacing from them where it does not.

Nets are routed in a fixed order by an A* search. A net that cannot be
routed is moved to the front and every net is routed again, a bounded number
of times. Each net's shapes are checked with Regions before the next net
starts, and nothing is drawn until every net is routed.

In the mirror mode the obstructions are mirrored about a vertical axis. A
twin pair is routed once, against the obstructions and their mirror image and
outside a band beside the axis, and the twin is the mirror image of that
route, so both have the same length, vias and neighbours. Twins with pins on
both sides of the axis cross it through one crossover on met3 and met4, in
which both nets have the same length on each layer and the same vias. A net
that is its own mirror image, such as a supply, is routed on the left side
to the axis and mirrored.
"""

import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from . import tech
from .tech import rule

# -----------------------------------------------------------------------------
# Layers and rules
# -----------------------------------------------------------------------------
LAYERS = ("li1", "met1", "met2", "met3", "met4")
CUTS = ("mcon", "via", "via2", "via3")           # CUTS[k] joins LAYERS[k] and LAYERS[k + 1]
DIRECTION = {"li1": None, "met1": "x", "met2": "y", "met3": "x", "met4": "y"}
MOVES = {"li1": "xy", "met1": "xy", "met2": "xy", "met3": "x", "met4": "y"}
PERIOD = {"li1": (1, 1), "met1": (1, 1), "met2": (1, 1), "met3": (1, 2), "met4": (2, 1)}  # nodes, in grid steps
PITCH = 0.50

WIDTH = {"li1": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
SPACE = {"li1": "li.3", "met1": "m1.2", "met2": "m2.2", "met3": "m3.2", "met4": "m4.2"}
WIDE_SPACE = {"met1": "m1.3ab", "met2": "m2.3ab", "met3": "m3.3cd", "met4": "m4.5ab"}
AREA = {"li1": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}
CUT_SIZE = {"mcon": "ct.1", "via": "via.1a", "via2": "via2.1a", "via3": "via3.1"}
CUT_SPACE = {"mcon": "ct.2", "via": "via.2", "via2": "via2.2", "via3": "via3.2"}
CUT_CAPM = {"via2": "capm.8", "via3": "capm.5"}

# enclosure of each cut across and along its layer's direction; li1 covers mcon (ct.4)
ENCLOSURE = {
    ("mcon", "li1"):  (None, None),
    ("mcon", "met1"): ("m1.5", "m1.5"),
    ("via", "met1"):  ("via.4a", "via.5a"),
    ("via", "met2"):  ("m2.4", "m2.5"),
    ("via2", "met2"): ("via2.4", "via2.5"),
    ("via2", "met3"): ("m3.4", "m3.4"),
    ("via3", "met3"): ("via3.5", "via3.5"),
    ("via3", "met4"): ("m4.3", "m4.3"),
}
SQUARE_PADS = ("met3", "met4")


def dbu(value):
    return int(round(value / tech.DBU))


def pad_size(cut, layer):
    """(x, y) size in um of the pad of cut on layer, at least the layer's minimum area."""
    size = rule(CUT_SIZE[cut])
    across, along = (rule(name) if name else 0.0 for name in ENCLOSURE[(cut, layer)])
    area = rule(AREA[layer])
    step = 2 * tech.GRID

    def up(value):
        return round(math.ceil(value / step - 1e-9) * step, 6)

    if layer in SQUARE_PADS:
        side = up(max(size + 2 * max(across, along), math.sqrt(area)))
        return side, side
    cross = up(size + 2 * across)
    length = up(max(size + 2 * along, area / cross))
    return (cross, length) if DIRECTION[layer] == "y" else (length, cross)


PADS = {(cut, layer): pad_size(cut, layer) for cut, layer in ENCLOSURE}


def clearances():
    """{(layer, case): gap in um} between shapes of two nets on neighbouring tracks.

    The cases are a wire beside a wire, a pad beside a pad and a pad beside a
    wire, on the tracks of the layer's own direction.
    """
    gaps = {}
    for layer in LAYERS:
        across = 0 if DIRECTION[layer] == "y" else 1
        track = PITCH * PERIOD[layer][across]
        width = rule(WIDTH[layer])
        pad = max(PADS[key][across] for key in PADS if key[1] == layer)
        gaps[(layer, "wire beside wire")] = round(track - width, 6)
        gaps[(layer, "pad beside pad")] = round(track - pad, 6)
        gaps[(layer, "pad beside wire")] = round(track - pad / 2 - width / 2, 6)
    return gaps


class RouteError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Pins, costs and routes
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Pin:
    """A point in um of a net on a drawn shape of layer; name appears in messages."""

    net: str
    layer: str
    x: float
    y: float
    name: str = ""

    @property
    def label(self):
        return self.name or f"{self.net} at ({self.x:g}, {self.y:g}) on {self.layer}"


def pins_from_map(pin_map, x=0.0, y=0.0, mirror=False, prefix="", layer=None):
    """Pins of a generator's pin map {net: (x, y, layer)} for its cell placed at (x, y).

    mirror places the cell mirrored about its own y axis first, as
    db.Trans(db.Trans.M90, x, y) does. A map of bare (x, y) points takes layer.
    """
    found = []
    for net, point in pin_map.items():
        on = point[2] if len(point) > 2 else layer
        if on is None:
            raise RouteError(f"pin {prefix}{net}: the pin map gives no layer")
        px = -point[0] if mirror else point[0]
        found.append(Pin(net, on, tech.snap(px + x), tech.snap(point[1] + y), f"{prefix}{net}"))
    return found


@dataclass(frozen=True)
class Costs:
    """A via in um of met3, and each layer's step as a multiple of a step on met3.

    met1 and met2 cost more than met3 and met4, whose sheet resistance is
    lower, so long runs go up; li1 is for short stubs. uneven is added, as a
    multiple of a step on met3, to each step of a twin that ends within
    BESIDE of a plain net's route on its own layer where the mirror image of
    the step's end is not, or the other way round, so that the twin and its
    image pass the same plain routes wherever they can. beside_twin is added
    in the same way to each step of a plain net that ends within SHADOW of a
    twin's route on any layer, so that a plain net routed after the twins
    passes over, under and beside one of them as little as it can.
    """

    via: float = 2.0
    wrong_way: float = 4.0
    layer: tuple = (20.0, 1.5, 1.5, 1.0, 1.0)
    uneven: float = 0.0
    beside_twin: float = 0.0


@dataclass
class Route:
    """The wires, pads and cuts of one net, as boxes in database units."""

    net: str
    shapes: dict = field(default_factory=dict)     # layer: [box]
    cuts: dict = field(default_factory=dict)       # cut: [box]
    length: dict = field(default_factory=dict)     # layer: um of wire, node to node
    searched: int = 0
    _regions: dict = field(default_factory=dict, repr=False, compare=False)

    def add(self, other):
        for layer, boxes in other.shapes.items():
            self.shapes.setdefault(layer, []).extend(boxes)
        for cut, boxes in other.cuts.items():
            self.cuts.setdefault(cut, []).extend(boxes)
        for layer, value in other.length.items():
            self.length[layer] = round(self.length.get(layer, 0.0) + value, 6)
        self.searched += other.searched

    def mirrored(self, net, axis):
        """The mirror image about x = axis (dbu), as net."""
        def flip(box):
            return 2 * axis - box[2], box[1], 2 * axis - box[0], box[3]

        return Route(net, {layer: [flip(box) for box in boxes] for layer, boxes in self.shapes.items()},
                     {cut: [flip(box) for box in boxes] for cut, boxes in self.cuts.items()}, dict(self.length))

    def vias(self):
        return {cut: len(boxes) for cut, boxes in self.cuts.items() if boxes}

    def region(self, layer):
        """The merged shapes on a routing or cut layer; not to be changed."""
        boxes = self.shapes.get(layer, []) if layer in LAYERS else self.cuts.get(layer, [])
        cached = self._regions.get(layer)
        if cached is None or cached[0] != len(boxes):
            found = db.Region()
            for box in boxes:
                found.insert(db.Box(*box))
            cached = self._regions[layer] = (len(boxes), found.merged())
        return cached[1]


@dataclass
class Routes:
    nets: dict          # net: Route
    searched: int       # grid nodes that the searches took
    attempts: int       # routings of the whole order

    def draw(self, cell):
        layout = cell.layout()
        numbers = tech.layers()
        for route in self.nets.values():
            for name in LAYERS + CUTS:
                region = route.region(name)
                if not region.is_empty():
                    cell.shapes(layout.layer(*numbers[name])).insert(region)


# -----------------------------------------------------------------------------
# Grid and obstruction counts
# -----------------------------------------------------------------------------
class Grid:
    """Nodes at global indices (i0 + i, j0 + j), at x = (i0 + i) * pitch and y = (j0 + j) * pitch in dbu.

    A node's id is layer * size + j * nx + i.
    """

    def __init__(self, pitch, i0, j0, nx, ny):
        self.pitch, self.i0, self.j0, self.nx, self.ny = pitch, i0, j0, nx, ny
        self.size = nx * ny

    def x(self, i):
        return (self.i0 + i) * self.pitch

    def y(self, j):
        return (self.j0 + j) * self.pitch

    def node(self, layer, x, y):
        return LAYERS.index(layer) * self.size + (y // self.pitch - self.j0) * self.nx + (x // self.pitch - self.i0)

    def place(self, node):
        """(layer index, x, y) of a node id."""
        layer, rest = divmod(node, self.size)
        return layer, self.x(rest % self.nx), self.y(rest // self.nx)

    def tracks(self, layer):
        """Mask of the nodes that lie on layer's tracks."""
        px, py = PERIOD[layer]
        columns = (np.arange(self.nx) + self.i0) % px == 0
        rows = (np.arange(self.ny) + self.j0) % py == 0
        return rows[:, None] & columns[None, :]

    def spans(self, boxes, gx, gy):
        """Index ranges (ilo, ihi, jlo, jhi) of the nodes strictly inside each box grown by (gx, gy)."""
        p = self.pitch
        x0, y0 = self.i0 * p, self.j0 * p
        x1, y1 = boxes[:, 0] - gx - x0, boxes[:, 1] - gy - y0
        x2, y2 = boxes[:, 2] + gx - x0, boxes[:, 3] + gy - y0
        ilo, ihi = np.floor_divide(x1, p) + 1, -np.floor_divide(-x2, p) - 1
        jlo, jhi = np.floor_divide(y1, p) + 1, -np.floor_divide(-y2, p) - 1
        return ilo, ihi, jlo, jhi


def _paint(target, ilo, ihi, jlo, jhi, sign):
    """Add sign to target over [jlo, jhi] x [ilo, ihi] of every box, clipped to target."""
    ny, nx = target.shape
    ilo, ihi = np.clip(ilo, 0, nx), np.clip(ihi, -1, nx - 1)
    jlo, jhi = np.clip(jlo, 0, ny), np.clip(jhi, -1, ny - 1)
    keep = (ilo <= ihi) & (jlo <= jhi)
    if not keep.any():
        return
    ilo, ihi, jlo, jhi = ilo[keep], ihi[keep], jlo[keep], jhi[keep]
    i0, i1, j0, j1 = ilo.min(), ihi.max() + 1, jlo.min(), jhi.max() + 1
    change = np.zeros((j1 - j0 + 1, i1 - i0 + 1), dtype=np.int32)
    np.add.at(change, (jlo - j0, ilo - i0), sign)
    np.add.at(change, (jlo - j0, ihi + 1 - i0), -sign)
    np.add.at(change, (jhi + 1 - j0, ilo - i0), -sign)
    np.add.at(change, (jhi + 1 - j0, ihi + 1 - i0), sign)
    target[j0:j1, i0:i1] += change.cumsum(0).cumsum(1)[:-1, :-1]


class Counts:
    """How many grown obstructions cover each node, each edge to the next node and each via site."""

    def __init__(self, grid):
        self.grid = grid
        ny, nx = grid.ny, grid.nx
        self.node = {layer: np.zeros((ny, nx), np.int32) for layer in LAYERS}
        self.xedge = {layer: np.zeros((ny, max(nx - 1, 0)), np.int32) for layer in LAYERS}
        self.yedge = {layer: np.zeros((max(ny - 1, 0), nx), np.int32) for layer in LAYERS}
        self.pad = {key: np.zeros((ny, nx), np.int32) for key in PADS}
        self.cut = {cut: np.zeros((ny, nx), np.int32) for cut in CUTS}

    def copy(self):
        other = Counts.__new__(Counts)
        other.grid = self.grid
        for name in ("node", "xedge", "yedge", "pad", "cut"):
            setattr(other, name, {key: value.copy() for key, value in getattr(self, name).items()})
        return other

    def metal(self, layer, boxes, space, sign=1):
        """Boxes (dbu) on layer that wires and pads keep space from."""
        if not len(boxes):
            return
        grid = self.grid
        half = dbu(rule(WIDTH[layer])) // 2
        ilo, ihi, jlo, jhi = grid.spans(boxes, space + half, space + half)
        _paint(self.node[layer], ilo, ihi, jlo, jhi, sign)
        _paint(self.xedge[layer], ilo - 1, ihi, jlo, jhi, sign)
        _paint(self.yedge[layer], ilo, ihi, jlo - 1, jhi, sign)
        for cut in CUTS:
            if (cut, layer) in PADS:
                sx, sy = (dbu(value) // 2 for value in PADS[(cut, layer)])
                _paint(self.pad[(cut, layer)], *grid.spans(boxes, space + sx, space + sy), sign)

    def cuts(self, cut, boxes, space, sign=1):
        """Boxes (dbu) that the cut keeps space from."""
        if not len(boxes):
            return
        half = dbu(rule(CUT_SIZE[cut])) // 2
        _paint(self.cut[cut], *self.grid.spans(boxes, space + half, space + half), sign)


def as_boxes(region):
    """(n, 4) int64 array of the boxes that make up region."""
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    found = [(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in pieces.each())]
    return np.array(found, dtype=np.int64).reshape(-1, 4)


def _array(boxes):
    return np.array(boxes, dtype=np.int64).reshape(-1, 4)


# -----------------------------------------------------------------------------
# Drawn shapes
# -----------------------------------------------------------------------------
class Drawn:
    """The merged shapes of a cell on the routing, cut, capm and gate layers."""

    def __init__(self, cell):
        layout = cell.layout()
        if abs(layout.dbu - tech.DBU) > 1e-12:
            raise RouteError(f"the layout's database unit is {layout.dbu} um, not {tech.DBU} um")
        numbers = tech.layers()

        def read(name):
            index = layout.find_layer(*numbers[name])
            if index is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index)).merged()

        self.metal = {layer: read(layer) for layer in LAYERS}
        self.cut = {cut: read(cut) for cut in CUTS}
        self.capm = read("capm")
        self.gates = (read("poly") & read("diff")).merged()
        half = dbu(tech.WIDE) // 2
        self.wide = {layer: (self.metal[layer].sized(-half).sized(half) & self.metal[layer]).merged()
                     for layer in WIDE_SPACE}

        self._extract(cell)

    def _extract(self, cell):
        """Nets of the metal from li1 to met4 joined through its cuts, in a LayoutToNetlist."""
        # a flat copy, so that every net and its shapes belong to the top cell
        self.flat = db.Layout()
        self.flat.dbu = cell.layout().dbu
        flat = self.flat.create_cell(cell.name)
        flat.copy_tree(cell)
        flat.flatten(True)
        numbers = tech.layers()
        layout = self.flat
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, flat, []))
        found = {}
        for name in LAYERS + CUTS + ("capm",):
            index = layout.find_layer(*numbers[name])
            found[name] = extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)

        # via3 on capm joins the top plate to capm, not to met3
        below = found["via3"] - found["capm"]
        extractor.register(below, "via3_below")
        extractor.connect(below, found["via3"])
        for layer in LAYERS:
            extractor.connect(found[layer])
        for index, cut in enumerate(CUTS):
            extractor.connect(below if cut == "via3" else found[cut], found[LAYERS[index]])
            extractor.connect(found[cut], found[LAYERS[index + 1]])
        extractor.extract_netlist()
        self.nets, self.net_layers = extractor, found

    def shape_at(self, pin):
        if pin.layer not in LAYERS:
            raise RouteError(f"pin {pin.label}: layer {pin.layer!r} is not one of {', '.join(LAYERS)}")
        x, y = dbu(pin.x), dbu(pin.y)
        found = self.metal[pin.layer].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        if found.is_empty():
            raise RouteError(f"pin {pin.label}: nothing is drawn on {pin.layer} at ({pin.x:g}, {pin.y:g})")
        return found

    def connected(self, pin):
        """{layer: Region} of the drawn metal joined to the pin's shape through cuts."""
        self.shape_at(pin)
        layers = self.net_layers
        net = self.nets.probe_net(layers[pin.layer], db.DPoint(pin.x, pin.y))
        if net is None:
            raise RouteError(f"pin {pin.label}: no net holds ({pin.x:g}, {pin.y:g}) on {pin.layer}")
        return {layer: self.nets.shapes_of_net(net, layers[layer], True).merged() for layer in LAYERS}


# -----------------------------------------------------------------------------
# Router
# -----------------------------------------------------------------------------
MARGIN = 2.0             # grid beyond the pins and shapes, um
LIMIT = 2_000_000        # nodes that one search may take
WEIGHT = 1.2             # of the A* estimate; above 1 takes fewer nodes for a route up to WEIGHT times the cheapest
RETRIES = 3              # routings of the whole order after the first, each with the failed net moved first
REPAIRS = 4              # searches of one net while its Region check fails
REACH = 20000            # nodes flooded from each pin to find the walled-in one
CROSSOVER_ROWS = 160     # met3 rows on each side of the twins' pins tried for their crossover
CROSSOVER_TRIES = 6      # crossovers that fit, tried in turn while the pins cannot reach one
SHADOW = 1.0             # reach of a twin's route on every layer within which a plain net's step costs beside_twin
BESIDE = 2.5             # reach of a plain route on its layer within which a twin's step may cost Costs.uneven


class _Unroutable(Exception):
    def __init__(self, net, pin, message=None):
        super().__init__(net)
        self.net, self.pin = net, pin
        self.message = message or f"net {net}: pin {pin.label} is walled in; no route reaches it"


class Router:
    """Routes the nets of pins over the shapes of cell; route() returns Routes and draws nothing."""

    def __init__(self, cell, pins, axis=None, pitch=PITCH, costs=Costs(), limit=LIMIT, weight=WEIGHT, repairs=REPAIRS,
                 keep=0.0):
        self.cell, self.axis, self.costs, self.limit, self.weight = cell, axis, costs, limit, weight
        self.repairs, self.keep = repairs, keep
        self.twins = set()
        self.pitch = dbu(pitch)
        self.drawn = Drawn(cell)
        self.pins = {}
        for pin in pins:
            self.drawn.shape_at(pin)
            self.pins.setdefault(pin.net, []).append(pin)
        self.grid = self._grid()
        self.own = {net: self._own(net) for net in self.pins}
        self.base = self._base()
        self.searched = 0

    def _grid(self):
        """A grid over every pin and shape, with MARGIN, symmetric about the axis in the mirror mode."""
        box = self.cell.bbox()
        for pin in (pin for found in self.pins.values() for pin in found):
            box += db.Point(dbu(pin.x), dbu(pin.y))
        margin, p = dbu(MARGIN), self.pitch
        i_low, i_high = (box.left - margin) // p, -((-(box.right + margin)) // p)
        j_low, j_high = (box.bottom - margin) // p, -((-(box.top + margin)) // p)
        if self.axis is not None:
            axis = dbu(self.axis)
            if axis % (PERIOD["met4"][0] * p):
                raise RouteError(f"the mirror axis at x = {self.axis:g} um lies on no met4 track, which are "
                                 f"{PERIOD['met4'][0] * p * tech.DBU:g} um apart")
            k = axis // p
            reach = max(k - i_low, i_high - k)
            i_low, i_high = k - reach, k + reach
        return Grid(p, i_low, j_low, i_high - i_low + 1, j_high - j_low + 1)

    def _own(self, net):
        own = {layer: db.Region() for layer in LAYERS}
        for pin in self.pins[net]:
            found = self.drawn.connected(pin)
            for layer in LAYERS:
                own[layer] = (own[layer] + found[layer]).merged()
        for other, pins in self.pins.items():
            for pin in pins if other != net else ():
                if not own[pin.layer].interacting(self.drawn.shape_at(pin)).is_empty():
                    raise RouteError(f"the drawn shapes already join nets {net} and {other}")
        return own

    def _base(self):
        """Counts of every drawn shape; each net's own shapes are counted apart, so that they can be taken out."""
        counts = Counts(self.grid)
        drawn = self.drawn
        self.own_boxes = {net: {} for net in self.pins}
        for layer in LAYERS:
            owned = db.Region()
            for net in self.pins:
                owned += self.own[net][layer]
            counts.metal(layer, as_boxes(drawn.metal[layer] - owned), dbu(rule(SPACE[layer])))
            if layer in WIDE_SPACE:
                counts.metal(layer, as_boxes(drawn.wide[layer] - owned), dbu(rule(WIDE_SPACE[layer])))
            for net in self.pins:
                boxes = as_boxes(self.own[net][layer])
                counts.metal(layer, boxes, dbu(rule(SPACE[layer])))
                wide = boxes[:0]
                if layer in WIDE_SPACE:
                    wide = as_boxes(drawn.wide[layer] & self.own[net][layer])
                    counts.metal(layer, wide, dbu(rule(WIDE_SPACE[layer])))
                self.own_boxes[net][layer] = (boxes, wide)
            counts.metal(layer, as_boxes(drawn.gates), 0)
        counts.metal("met3", as_boxes(drawn.capm), dbu(rule("capm.11")))
        for cut in CUTS:
            counts.cuts(cut, as_boxes(drawn.cut[cut]), dbu(rule(CUT_SPACE[cut])))
            if cut in CUT_CAPM:
                counts.cuts(cut, as_boxes(drawn.capm), dbu(rule(CUT_CAPM[cut])))
        return counts

    def _add(self, counts, route, sign=1):
        for layer, boxes in route.shapes.items():
            counts.metal(layer, _array(boxes), dbu(rule(SPACE[layer])), sign)
        for cut, boxes in route.cuts.items():
            counts.cuts(cut, _array(boxes), dbu(rule(CUT_SPACE[cut])), sign)

    def _mirror(self, region):
        return region.transformed(db.Trans(db.Trans.M90, 2 * dbu(self.axis), 0))

    def _side(self, pin):
        """-1, 0 or 1 as the pin's shape lies left of, across or right of the axis."""
        box = self.drawn.shape_at(pin).bbox()
        axis = dbu(self.axis)
        return -1 if box.right < axis else (1 if box.left > axis else 0)

    # -------------------------------------------------------------------------
    # Maps of one net
    # -------------------------------------------------------------------------
    def _without(self, counts, net, routed):
        """counts without net's own shapes, and with a fence where a shape would come near them without touching."""
        mine = counts.copy()
        near, touch = Counts(self.grid), Counts(self.grid)
        pieces = {layer: [] for layer in LAYERS}
        for layer, (boxes, wide) in self.own_boxes.get(net, {}).items():
            mine.metal(layer, boxes, dbu(rule(SPACE[layer])), -1)
            if layer in WIDE_SPACE:
                mine.metal(layer, wide, dbu(rule(WIDE_SPACE[layer])), -1)
                # beside its own wide metal without touching it, a route keeps the wide spacing: DRC does not
                # know the two for one net
                near.metal(layer, wide, dbu(rule(WIDE_SPACE[layer])))
            pieces[layer].append(boxes)
        for route in routed.get(net, []):
            for layer, boxes in route.shapes.items():
                mine.metal(layer, _array(boxes), dbu(rule(SPACE[layer])), -1)
                pieces[layer].append(_array(boxes))
        for layer, found in pieces.items():
            if found:
                boxes = np.concatenate(found)
                near.metal(layer, boxes, dbu(rule(SPACE[layer])))
                touch.metal(layer, boxes, 0)
        for name in ("node", "xedge", "yedge", "pad"):
            for key, value in getattr(mine, name).items():
                value += (getattr(near, name)[key] > 0) & (getattr(touch, name)[key] == 0)
        return mine

    def _maps(self, counts, mirror=None, band=False):
        """Byte maps over node ids, 1 where free: "node", and the steps "east" to "down" out of each node.

        mirror adds counts whose mirror image obstructs too, and band keeps
        every shape its spacing away from the axis.
        """
        grid = self.grid
        beside = None
        if band:
            beside = Counts(grid)
            axis = dbu(self.axis)
            line = _array([(axis, grid.y(0) - grid.pitch, axis, grid.y(grid.ny - 1) + grid.pitch)])
            for layer in LAYERS:
                beside.metal(layer, line, dbu(rule(SPACE[layer])))

        def free(name, key):
            ok = getattr(counts, name)[key] == 0
            if mirror is not None:
                ok &= (getattr(mirror, name)[key] == 0)[:, ::-1]
            if beside is not None:
                ok &= getattr(beside, name)[key] == 0
            return ok

        shape = (len(LAYERS), grid.ny, grid.nx)
        node = np.zeros(shape, bool)
        steps = {name: np.zeros(shape, bool) for name in ("east", "west", "north", "south", "up", "down")}
        for index, layer in enumerate(LAYERS):
            node[index] = free("node", layer) & grid.tracks(layer)
        for index, layer in enumerate(LAYERS):
            here = node[index]
            if "x" in MOVES[layer]:
                edge = free("xedge", layer) & here[:, 1:] & here[:, :-1]
                steps["east"][index, :, :-1] = edge
                steps["west"][index, :, 1:] = edge
            if "y" in MOVES[layer]:
                edge = free("yedge", layer) & here[1:, :] & here[:-1, :]
                steps["north"][index, :-1, :] = edge
                steps["south"][index, 1:, :] = edge
        for index, cut in enumerate(CUTS):
            lower, upper = LAYERS[index], LAYERS[index + 1]
            ok = free("cut", cut) & free("pad", (cut, lower)) & free("pad", (cut, upper))
            ok &= node[index] & node[index + 1]
            steps["up"][index] = ok
            steps["down"][index + 1] = ok
        maps = {name: value.astype(np.uint8).tobytes() for name, value in steps.items()}
        maps["node"] = node.astype(np.uint8).tobytes()
        return maps

    def _access(self, pin, maps):
        """Free node ids inside the pin's shape; a pin whose shape holds no node is off the grid."""
        grid = self.grid
        layer = LAYERS.index(pin.layer)
        tracks = grid.tracks(pin.layer)
        inside = set()
        for a, b, c, d in zip(*grid.spans(as_boxes(self.drawn.shape_at(pin)), 0, 0)):
            for j in range(max(c, 0), min(d, grid.ny - 1) + 1):
                for i in range(max(a, 0), min(b, grid.nx - 1) + 1):
                    if tracks[j, i]:
                        inside.add(layer * grid.size + j * grid.nx + i)
        if not inside:
            raise RouteError(f"pin {pin.label} of net {pin.net} is off the grid: its shape holds no {pin.layer} "
                             f"node of the {grid.pitch * tech.DBU:g} um grid")
        return sorted(n for n in inside if maps["node"][n])

    # -------------------------------------------------------------------------
    # Search
    # -------------------------------------------------------------------------
    def _search(self, net, maps, sources, targets, extra=None):
        """Weighted A* from any source node to any target node of {node: goal}: (node path or None, nodes taken).

        extra, if given, holds a cost in dbu added to each step into a node.
        """
        grid = self.grid
        nx, size, p = grid.nx, grid.size, self.pitch
        costs = self.costs
        along = [int(round(factor * p)) for factor in costs.layer]
        across = [int(round(factor * costs.wrong_way * p)) for factor in costs.layer]
        x_cost = [along[i] if DIRECTION[layer] != "y" else across[i] for i, layer in enumerate(LAYERS)]
        y_cost = [along[i] if DIRECTION[layer] != "x" else across[i] for i, layer in enumerate(LAYERS)]
        via = dbu(costs.via)
        moves = [((maps["east"], 1, x_cost[index]), (maps["west"], -1, x_cost[index]),
                  (maps["north"], nx, y_cost[index]), (maps["south"], -nx, y_cost[index]),
                  (maps["up"], size, via), (maps["down"], -size, via)) for index in range(len(LAYERS))]

        # estimate: steps and layers to the nearest goal's box of nodes
        boxes = {}
        for n, goal in targets.items():
            layer, rest = divmod(n, size)
            i, j = rest % nx, rest // nx
            box = boxes.get(goal, (i, i, j, j, layer, layer))
            boxes[goal] = (min(box[0], i), max(box[1], i), min(box[2], j), max(box[3], j), min(box[4], layer),
                           max(box[5], layer))
        boxes = list(boxes.values())
        weight = self.weight

        def estimate(n):
            layer, rest = divmod(n, size)
            i, j = rest % nx, rest // nx
            best = None
            for x1, x2, y1, y2, l1, l2 in boxes:
                steps = (x1 - i if i < x1 else (i - x2 if i > x2 else 0)) + (y1 - j if j < y1 else (j - y2 if j > y2 else 0))
                cost = steps * p + (l1 - layer if layer < l1 else (layer - l2 if layer > l2 else 0)) * via
                if best is None or cost < best:
                    best = cost
            return int(best * weight)

        g, parent, heap = {}, {}, []
        for n in sorted(set(sources)):
            h = estimate(n)
            g[n], parent[n] = 0, -1
            heap.append((h, h, n))
        heapq.heapify(heap)
        closed, count, found = set(), 0, None
        pop, push = heapq.heappop, heapq.heappush
        while heap:
            _, _, n = pop(heap)
            if n in closed:
                continue
            closed.add(n)
            count += 1
            if n in targets:
                found = n
                break
            if count >= self.limit:
                self.searched += count
                raise RouteError(f"net {net}: the search took its limit of {self.limit} grid nodes")
            gn = g[n]
            for table, delta, cost in moves[n // size]:
                if table[n]:
                    m = n + delta
                    gm = gn + cost if extra is None else gn + cost + extra[m]
                    if m not in closed and gm < g.get(m, gm + 1):
                        g[m], parent[m] = gm, n
                        hm = estimate(m)
                        push(heap, (gm + hm, hm, m))
        self.searched += count
        if found is None:
            return None, count
        path = [found]
        while parent[path[-1]] != -1:
            path.append(parent[path[-1]])
        return path[::-1], count

    def _reach(self, maps, sources, bound):
        """How many nodes a flood from sources reaches, up to bound."""
        grid = self.grid
        tables = [(maps["east"], 1), (maps["west"], -1), (maps["north"], grid.nx), (maps["south"], -grid.nx),
                  (maps["up"], grid.size), (maps["down"], -grid.size)]
        seen, frontier = set(sources), list(sources)
        while frontier and len(seen) < bound:
            n = frontier.pop()
            for table, delta in tables:
                if table[n] and n + delta not in seen:
                    seen.add(n + delta)
                    frontier.append(n + delta)
        return len(seen)

    def _shapes(self, net, path):
        """The Route of a node path: a wire for each step, a cut and two pads for each change of layer."""
        route = Route(net)
        pads = {}
        for a, b in zip(path, path[1:]):
            la, xa, ya = self.grid.place(a)
            lb, xb, yb = self.grid.place(b)
            if la == lb:
                name = LAYERS[la]
                half = dbu(rule(WIDTH[name])) // 2
                route.shapes.setdefault(name, []).append(
                    (min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))
                route.length[name] = round(route.length.get(name, 0.0) + (abs(xb - xa) + abs(yb - ya)) * tech.DBU, 6)
                continue
            index = min(la, lb)
            cut = CUTS[index]
            half = dbu(rule(CUT_SIZE[cut])) // 2
            route.cuts.setdefault(cut, []).append((xa - half, ya - half, xa + half, ya + half))
            for name in (LAYERS[index], LAYERS[index + 1]):
                sx, sy = (dbu(value) // 2 for value in PADS[(cut, name)])
                pads[(name, xa, ya)] = (xa - sx, ya - sy, xa + sx, ya + sy)
                route.shapes.setdefault(name, []).append(pads[(name, xa, ya)])

        # square pads one step apart on met3 or met4 leave a notch narrower than the spacing: fill it
        for a, b in zip(path, path[1:]):
            la, xa, ya = self.grid.place(a)
            lb, xb, yb = self.grid.place(b)
            name = LAYERS[la]
            if la == lb and name in SQUARE_PADS and (name, xa, ya) in pads and (name, xb, yb) in pads:
                one, other = pads[(name, xa, ya)], pads[(name, xb, yb)]
                route.shapes[name].append((min(one[0], other[0]), min(one[1], other[1]), max(one[2], other[2]),
                                           max(one[3], other[3])))
        return route

    # -------------------------------------------------------------------------
    # Region checks
    # -------------------------------------------------------------------------
    def check(self, route, routed):
        """Faults [(layer, db.Box, rule)] of route against the drawn shapes and the routes of routed {net: [Route]}."""
        faults = []
        net = route.net
        own = self.own.get(net, {})
        for layer in LAYERS:
            mine = route.region(layer)
            if mine.is_empty():
                continue
            window = db.Region(mine.bbox().enlarged(dbu(3.0), dbu(3.0)))
            space = dbu(rule(SPACE[layer]))
            mine_own = own.get(layer, db.Region()) & window
            others = (self.drawn.metal[layer] & window) - mine_own
            for other, pieces in routed.items():
                for piece in pieces if other != net else ():
                    others += piece.region(layer) & window
            others.merge()
            faults += [(layer, polygon.bbox(), "short") for polygon in mine.interacting(others).each()]
            faults += [(layer, pair.bbox(), "spacing") for pair in mine.separation_check(others, space).each()]
            if layer in WIDE_SPACE:
                wide = (self.drawn.wide[layer] & window) - mine_own
                faults += [(layer, pair.bbox(), "wide-metal spacing")
                           for pair in mine.separation_check(wide, dbu(rule(WIDE_SPACE[layer]))).each()]

            # the net's own shapes, joined
            joined = mine + mine_own
            for piece in routed.get(net, []):
                if piece is not route:
                    joined += piece.region(layer) & window
            joined.merge()
            for pair in joined.space_check(space).each():
                if not mine.interacting(db.Region(pair.bbox().enlarged(1, 1))).is_empty():
                    faults.append((layer, pair.bbox(), "spacing within the net"))
            small = joined.interacting(mine).with_area(0, dbu(1.0) ** 2 * rule(AREA[layer]) - 1, False)
            faults += [(layer, polygon.bbox(), "area") for polygon in small.each()]
            faults += [(layer, polygon.bbox(), "gate") for polygon in mine.interacting(self.drawn.gates & window).each()]
            if layer == "met3":
                faults += [(layer, pair.bbox(), "capm.11")
                           for pair in mine.separation_check(self.drawn.capm & window, dbu(rule("capm.11"))).each()]
        for cut in CUTS:
            mine = route.region(cut)
            if mine.is_empty():
                continue
            window = db.Region(mine.bbox().enlarged(dbu(3.0), dbu(3.0)))
            others = self.drawn.cut[cut] & window
            for pieces in routed.values():
                for piece in pieces:
                    if piece is not route:
                        others += piece.region(cut) & window
            for pair in (mine + others).merged().space_check(dbu(rule(CUT_SPACE[cut]))).each():
                if not mine.interacting(db.Region(pair.bbox().enlarged(1, 1))).is_empty():
                    faults.append((cut, pair.bbox(), "cut spacing"))
            if cut in CUT_CAPM:
                capm = self.drawn.capm & window
                faults += [(cut, polygon.bbox(), CUT_CAPM[cut]) for polygon in mine.interacting(capm).each()]
                faults += [(cut, pair.bbox(), CUT_CAPM[cut])
                           for pair in mine.separation_check(capm, dbu(rule(CUT_CAPM[cut]))).each()]
        return faults

    def _block(self, counts, faults, mirrored=False):
        """Take every node near the faults, on the layers of the faults."""
        axis = dbu(self.axis) if mirrored else 0
        for name, box, _ in faults:
            if mirrored:
                box = db.Box(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)
            boxes = _array([(box.left, box.bottom, box.right, box.top)])
            index = LAYERS.index(name) if name in LAYERS else CUTS.index(name)
            for layer in [name] if name in LAYERS else LAYERS[index:index + 2]:
                counts.metal(layer, boxes, dbu(rule(SPACE[layer])))

    def _repaired(self, routed, build):
        """Run build(faults) until its routes pass the Region checks, at most repairs times: [(net, Route)]."""
        blocked = []
        for _ in range(self.repairs):
            pieces = build(blocked)
            trial = {net: list(found) for net, found in routed.items()}
            for net, route in pieces:
                trial.setdefault(net, []).append(route)
            faults = [(net, fault) for net, route in pieces for fault in self.check(route, trial)]
            if not faults:
                return pieces
            blocked += faults
        net, (layer, box, what) = faults[0]
        raise RouteError(f"net {net}: the route breaks {what} on {layer} near ({box.center().x * tech.DBU:g}, "
                         f"{box.center().y * tech.DBU:g}) after {self.repairs} searches")

    # -------------------------------------------------------------------------
    # Nets
    # -------------------------------------------------------------------------
    def _connect(self, net, pins, maps, extra=(), start=None, surcharge=None):
        """A tree over pins and over any one node of extra: a Route; raises _Unroutable.

        start is (pin, node ids) of a tree that stands before the first pin,
        such as a crossover, and surcharge is the extra cost of _search.
        """
        route = Route(net)
        access = []
        for pin in pins:
            free = self._access(pin, maps)
            if not free:
                raise _Unroutable(net, pin)
            access.append(free)
        if start is None:
            root, tree, goals = pins[0], set(access[0]), list(range(1, len(pins)))
        else:
            root, tree, goals = start[0], set(start[1]), list(range(len(pins)))
        if extra:
            goals.append("extra")
        while goals:
            targets = {}
            for goal in goals:
                for n in (extra if goal == "extra" else access[goal]):
                    targets.setdefault(n, goal)
            path, count = self._search(net, maps, tree, targets, surcharge)
            route.searched += count
            if path is None:
                candidates = [(root, list(tree))] + [(pins[goal], access[goal]) for goal in goals if goal != "extra"]
                raise _Unroutable(net, self._walled(maps, candidates))
            reached = targets[path[-1]]
            route.add(self._shapes(net, path))
            tree.update(path)
            if reached != "extra":
                tree.update(access[reached])
            goals.remove(reached)
        return route

    def _walled(self, maps, candidates):
        """The pin of candidates [(pin, nodes)] whose free region is the smallest, the first of equals."""
        sizes = [self._reach(maps, nodes, REACH) for _, nodes in candidates]
        return candidates[sizes.index(min(sizes))][0]

    def _route_net(self, counts, routed, net):
        def build(faults):
            mine = self._without(counts, net, routed)
            self._keep_off(mine, routed)
            self._block(mine, [fault for _, fault in faults])
            return [(net, self._connect(net, self.pins[net], self._maps(mine), surcharge=self._shadow(routed)))]

        return self._repaired(routed, build)

    def _keep_off(self, counts, routed):
        """Widen the spacing to the routes of twins by keep, so that a plain net passes both twins alike."""
        if not self.keep:
            return
        for net, pieces in routed.items():
            if net not in self.twins:
                continue
            for piece in pieces:
                for layer, boxes in piece.shapes.items():
                    counts.metal(layer, _array(boxes), dbu(rule(SPACE[layer]) + self.keep))

    def _near(self, boxes, reach):
        """Grid columns and rows, as booleans, within reach (dbu) of any of boxes; all False without boxes."""
        grid = self.grid
        near = np.zeros((grid.ny, grid.nx), np.int32)
        if boxes:
            _paint(near, *grid.spans(np.concatenate(boxes), reach, reach), 1)
        return near > 0

    def _steps(self, factor):
        """factor steps of met3, in dbu."""
        return int(round(factor * self.pitch * self.costs.layer[LAYERS.index("met3")]))

    def _shadow(self, routed):
        """Costs.beside_twin in dbu, as a list over node ids, on every node within SHADOW of a twin's route on any
        layer; None without the cost or a twin routed."""
        if not self.costs.beside_twin:
            return None
        boxes = [_array(shapes) for net, pieces in routed.items() if net in self.twins for piece in pieces
                 for shapes in piece.shapes.values() if shapes]
        if not boxes:
            return None
        near = self._near(boxes, dbu(SHADOW))
        return np.tile(near.astype(np.int64).ravel() * self._steps(self.costs.beside_twin), len(LAYERS)).tolist()

    def _uneven(self, routed):
        """Costs.uneven in dbu, as a list over node ids, on each node within BESIDE of a plain net's route on the
        node's layer whose mirror image is not, or the other way round; None without the cost or a plain route."""
        if not self.costs.uneven:
            return None
        cost = self._steps(self.costs.uneven)
        found, any_route = [], False
        for layer in LAYERS:
            boxes = [_array(piece.shapes[layer]) for net, pieces in routed.items() if net not in self.twins
                     for piece in pieces if piece.shapes.get(layer)]
            any_route = any_route or bool(boxes)
            near = self._near(boxes, dbu(BESIDE))
            found.append((near ^ near[:, ::-1]).astype(np.int64).ravel() * cost)
        return np.concatenate(found).tolist() if any_route else None

    def _route_symmetric(self, counts, routed, net):
        """A net that is its own mirror image: its left pins joined to the axis, and that route's mirror image."""
        axis = dbu(self.axis)
        grid = self.grid
        column = axis // self.pitch - grid.i0
        left = [pin for pin in self.pins[net] if self._side(pin) < 0]
        across = [pin for pin in self.pins[net] if self._side(pin) == 0]
        if not left:
            raise RouteError(f"symmetric net {net} has no pin left of the axis")

        def build(faults):
            mine = self._without(counts, net, routed)
            self._block(mine, [fault for _, fault in faults])
            self._block(mine, [fault for _, fault in faults], True)
            maps = self._maps(mine, mine)
            targets = {n for n in (layer * grid.size + j * grid.nx + column for layer in range(len(LAYERS))
                                   for j in range(grid.ny)) if maps["node"][n]}
            for pin in across:
                targets.update(self._access(pin, maps))
            half = self._connect(net, left, maps, extra=sorted(targets))
            whole = Route(net)
            whole.add(half)
            whole.add(half.mirrored(net, axis))
            return [(net, whole)]

        return self._repaired(routed, build)

    def _route_twins(self, counts, routed, one, other):
        """Twins: the one whose pins lie left of the axis is routed, and the other is its mirror image."""
        axis = dbu(self.axis)
        sides = {net: {self._side(pin) for pin in self.pins[net]} for net in (one, other)}
        for net in (one, other):
            for pin in self.pins[net]:
                if self._side(pin) == 0:
                    raise RouteError(f"twins {one} and {other}: pin {pin.label} of {net} lies across the axis")
        if len(sides[one]) > 1:
            return self._route_crossing(counts, routed, one, other)
        left, right = (one, other) if sides[one] == {-1} else (other, one)

        def build(faults):
            mine = self._without(counts, left, routed)
            theirs = self._without(counts, right, routed)
            self._block(mine, [fault for name, fault in faults if name == left])
            self._block(mine, [fault for name, fault in faults if name == right], True)
            route = self._connect(left, self.pins[left], self._maps(mine, theirs, band=True),
                                  surcharge=self._uneven(routed))
            return [(left, route), (right, route.mirrored(right, axis))]

        return self._repaired(routed, build)

    # -------------------------------------------------------------------------
    # Crossover
    # -------------------------------------------------------------------------
    def crossover(self, row, lower, upper):
        """The node paths of a crossover on the axis whose lower terminal row is the global grid row row.

        lower enters on the left at row y1 and leaves on the right at y2,
        upper the other way, one met3 track apart. lower dips to the track
        below y1 and upper rises to the track above y2, so that they pass
        each other on met3 and met4. Each has 8 grid steps of met3, 6 of met4
        and four via3. Returns ({net: path}, {net: left terminal (x, y)}).
        """
        grid = self.grid
        p, axis = self.pitch, dbu(self.axis)
        q, c, r = 2 * p, 4 * p, 2 * p
        y1 = row * p
        y0, y2, y3 = y1 - r, y1 + r, y1 + 2 * r
        corners = {
            lower: [("met3", axis - c, y1), ("met3", axis - q, y1), ("met4", axis - q, y1), ("met4", axis - q, y0),
                    ("met3", axis - q, y0), ("met3", axis + q, y0), ("met4", axis + q, y0), ("met4", axis + q, y2),
                    ("met3", axis + q, y2), ("met3", axis + c, y2)],
            upper: [("met3", axis - c, y2), ("met3", axis - q, y2), ("met4", axis - q, y2), ("met4", axis - q, y3),
                    ("met3", axis - q, y3), ("met3", axis, y3), ("met4", axis, y3), ("met4", axis, y1),
                    ("met3", axis, y1), ("met3", axis + c, y1)],
        }
        paths = {}
        for net, points in corners.items():
            path = [grid.node(*points[0])]
            for layer, x, y in points[1:]:
                target = grid.node(layer, x, y)
                if target // grid.size != path[-1] // grid.size:
                    path.append(target)
                    continue
                step = grid.nx if abs(target - path[-1]) >= grid.nx else 1
                step = step if target > path[-1] else -step
                path += list(range(path[-1] + step, target + step, step))
            paths[net] = path
        return paths, {lower: (axis - c, y1), upper: (axis - c, y2)}

    def _fits(self, maps, path):
        grid = self.grid
        steps = {1: "east", -1: "west", grid.nx: "north", -grid.nx: "south", grid.size: "up", -grid.size: "down"}
        return all(maps[steps[b - a]][a] for a, b in zip(path, path[1:]))

    def _route_crossing(self, counts, routed, one, other):
        """Twins with pins on both sides: each one's left part joins a crossover, and each one's right part is
        the mirror image of its twin's left part."""
        axis = dbu(self.axis)
        grid = self.grid
        lefts = {net: [pin for pin in self.pins[net] if self._side(pin) < 0] for net in (one, other)}
        for net in (one, other):
            if not lefts[net] or len(lefts[net]) == len(self.pins[net]):
                raise RouteError(f"twins {one} and {other}: {net} crosses the axis and its twin does not")
        centre = {net: sum(self.drawn.shape_at(pin).bbox().center().y for pin in lefts[net]) / len(lefts[net])
                  for net in (one, other)}
        lower, upper = sorted((one, other), key=lambda net: (centre[net], net))

        # the crossover on the free met3 row nearest the pins
        middle = int(round((centre[one] + centre[other]) / 2 / self.pitch))
        middle -= middle % PERIOD["met3"][1]
        rows = sorted({middle + PERIOD["met3"][1] * k for k in range(-CROSSOVER_ROWS, CROSSOVER_ROWS + 1)},
                      key=lambda row: (not self._in_channel(row), abs(row - middle), row))
        maps = {net: self._maps(self._without(counts, net, routed)) for net in (lower, upper)}
        tried, failed = 0, None
        for row in rows:
            if not (grid.j0 <= row - 2 and row + 4 <= grid.j0 + grid.ny - 1):
                continue
            paths, terminals = self.crossover(row, lower, upper)
            if not all(self._fits(maps[net], paths[net]) for net in (lower, upper)):
                continue

            # a crossover that fits may still be walled in from the pins; the next one that fits is tried
            try:
                return self._route_crossover(counts, routed, lefts, lower, upper, paths, terminals)
            except (_Unroutable, RouteError) as error:
                failed = error
                tried += 1
                if tried >= CROSSOVER_TRIES:
                    break
        if failed is not None:
            raise failed

        # routed earlier in the order, the pair may find a row free
        raise _Unroutable(lower, lefts[lower][0], f"twins {one} and {other}: no met3 row within {CROSSOVER_ROWS} "
                                                  f"of their pins holds their crossover")

    def _in_channel(self, row):
        """True if the band of a crossover on row, and a track beyond it, holds no drawn li1, met1 or met2: a
        channel between cells, where the pins' routes can reach it, rather than over a cell's own wiring."""
        p, axis = self.pitch, dbu(self.axis)
        c, r = 4 * p, 2 * p
        band = db.Region(db.Box(axis - c - 2 * p, row * p - r - 2 * p, axis + c + 2 * p, row * p + 2 * r + 2 * p))
        return all(self.drawn.metal[layer].interacting(band).is_empty() for layer in ("li1", "met1", "met2"))

    def _route_crossover(self, counts, routed, lefts, lower, upper, paths, terminals):
        """Twins joined through the crossover of paths: [(net, Route)] of both."""
        axis = dbu(self.axis)
        grid = self.grid
        cross = {net: self._shapes(net, paths[net]) for net in (lower, upper)}

        def build(faults):
            trial = {net: list(found) for net, found in routed.items()}
            state = counts.copy()
            for net in (lower, upper):
                trial.setdefault(net, []).append(cross[net])
                self._add(state, cross[net])
            parts = {}
            for net, twin in ((lower, upper), (upper, lower)):
                mine = self._without(state, net, trial)
                theirs = self._without(state, twin, trial)
                self._block(mine, [fault for name, fault in faults if name == net])
                self._block(mine, [fault for name, fault in faults if name == twin], True)
                x, y = terminals[net]
                terminal = Pin(net, "met3", x * tech.DBU, y * tech.DBU, f"crossover of {net}")
                part = self._connect(net, lefts[net], self._maps(mine, theirs, band=True),
                                     start=(terminal, [grid.node("met3", x, y)]), surcharge=self._uneven(trial))
                image = part.mirrored(twin, axis)
                parts[net] = part
                trial[net].append(part)
                trial[twin].append(image)
                self._add(state, part)
                self._add(state, image)
            found = []
            for net, twin in ((lower, upper), (upper, lower)):
                whole = Route(net)
                for piece in (parts[net], cross[net], parts[twin].mirrored(net, axis)):
                    whole.add(piece)
                found.append((net, whole))
            return found

        return self._repaired(routed, build)

    # -------------------------------------------------------------------------
    # Order
    # -------------------------------------------------------------------------
    def route(self, order, twins=(), symmetric=(), retries=RETRIES):
        units = self._units(order, twins, symmetric)
        self.twins = {net for pair in twins for net in pair}
        attempt = 0
        while True:
            try:
                routed = self._route_all(units)
            except _Unroutable as failed:
                if attempt >= retries:
                    raise RouteError(failed.message) from None
                attempt += 1
                unit = next(unit for unit in units if failed.net in unit[1])
                units = [unit] + [other for other in units if other is not unit]
                continue
            nets = {}
            for net, pieces in routed.items():
                nets[net] = Route(net)
                for piece in pieces:
                    nets[net].add(piece)
            return Routes(nets, self.searched, attempt + 1)

    def _route_all(self, units):
        counts = self.base.copy()
        routed = {}
        for kind, nets in units:
            if kind == "net":
                pieces = self._route_net(counts, routed, nets[0])
            elif kind == "symmetric":
                pieces = self._route_symmetric(counts, routed, nets[0])
            else:
                pieces = self._route_twins(counts, routed, *nets)
            for net, route in pieces:
                routed.setdefault(net, []).append(route)
                self._add(counts, route)
        return routed

    def _units(self, order, twins, symmetric):
        """[(kind, nets)] in order: a twin pair is one unit, in the order of its names."""
        nets = list(dict.fromkeys(order))
        for net in nets:
            if net not in self.pins:
                raise RouteError(f"net {net} has no pin")
        for net in self.pins:
            if net not in nets:
                raise RouteError(f"net {net} has pins but is not in the order")
        twin_of = {}
        for one, other in twins:
            if one == other:
                raise RouteError(f"twins {one} and {other}: a net is not its own twin; list it as symmetric")
            for net in (one, other):
                if net not in self.pins:
                    raise RouteError(f"twins {one} and {other}: net {net} has no pin")
                if net in twin_of:
                    raise RouteError(f"net {net} is in two twin pairs")
            twin_of[one], twin_of[other] = other, one
        for net in symmetric:
            if net not in self.pins:
                raise RouteError(f"symmetric net {net} has no pin")
            if net in twin_of:
                raise RouteError(f"net {net} is both symmetric and a twin")
        if (twins or symmetric) and self.axis is None:
            raise RouteError("twins and symmetric nets need a mirror axis")
        for net, pins in self.pins.items():
            if len(pins) < 2 and net not in symmetric:
                raise RouteError(f"net {net} has one pin; a route joins two or more")
        units, done = [], set()
        for net in nets:
            if net in done:
                continue
            if net in twin_of:
                pair = tuple(sorted((net, twin_of[net])))
                self._check_mirror(*pair)
                units.append(("twins", pair))
            elif net in symmetric:
                self._check_mirror(net, net)
                units.append(("symmetric", (net,)))
            else:
                units.append(("net", (net,)))
            done.update(units[-1][1])
        return units

    def _check_mirror(self, one, other):
        """The mirror must map every pin of one onto a pin of other, and back."""
        for first, second in ((one, other), (other, one)):
            shapes = [(pin.layer, self.drawn.shape_at(pin)) for pin in self.pins[second]]
            for pin in self.pins[first]:
                image = self._mirror(self.drawn.shape_at(pin))
                if not any(layer == pin.layer and (image ^ shape).is_empty() for layer, shape in shapes):
                    raise RouteError(f"twins {one} and {other}: the mirror about x = {self.axis:g} um maps pin "
                                     f"{pin.label} of {first} onto no pin of {second}")


def route(cell, pins, order=None, twins=(), symmetric=(), axis=None, pitch=PITCH, costs=Costs(), retries=RETRIES,
          limit=LIMIT, weight=WEIGHT, draw=True, repairs=REPAIRS, keep=0.0):
    """Route the nets of pins over the shapes drawn in cell, and draw them there.

    order lists the nets in the order they are routed, by default that of
    their first pins. twins lists pairs of nets routed as mirror images about
    the vertical line x = axis (um), and symmetric the nets that are their own
    mirror image. keep (um) is added to the spacing that a net routed after
    the twins keeps from their routes. Returns Routes. A net that cannot be
    routed raises RouteError, and then nothing is drawn.
    """
    pins = list(pins)
    for pin in pins:
        if pin.layer not in LAYERS:
            raise RouteError(f"pin {pin.label}: layer {pin.layer!r} is not one of {', '.join(LAYERS)}")
    router = Router(cell, pins, axis, pitch, costs, limit, weight, repairs, keep)
    order = list(order) if order is not None else list(dict.fromkeys(pin.net for pin in pins))
    routes = router.route(order, twins, symmetric, retries)
    if draw:
        routes.draw(cell)
    return routes
