# =============================================================================
# device.py  LVT MOS fingers, taps and the shape canvas
# =============================================================================
"""MOS rows on shared diffusion, tap strips, and a single-device generator.

A row is drawn against a routing channel. Every diffusion column and every
gate has its own met1 stripe that runs from the row into the channel and
drops a via onto the met2 track of its net. The side of the row that faces
the channel holds the gate contacts.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import tech
from .tech import rule

# -----------------------------------------------------------------------------
# Row geometry, um
# -----------------------------------------------------------------------------
SD_WIDTH = 0.50          # diffusion between two gates, room for a contact column and two stripes
STRIPE = 0.26            # met1 stripe, via.4a on both sides of a 0.15 via
GATE_LICON = (0.30, 0.47)  # licon on poly, distance from the diffusion edge
POLY_END = 0.57          # poly reaches this far past the diffusion on the contact side
NPC_SPAN = (0.20, 0.57)
LI_PAD = (0.20, 0.57)
TRACK = 0.30             # met2 track width, via2.4 around a 0.20 via2
TRACK_PITCH = 0.50
TRACK_MIN = 1.00         # a track of one via is lengthened to hold a node of a router's 0.5 um grid
FIRST_TRACK = 1.00       # first track centre, from the diffusion edge
VIA = rule("via.1a")
VIA2 = rule("via2.1a")
JUMPER = 0.34            # met3, m3.4 around a via2
TAP_WIDTH = 0.45


def um(value):
    return int(round(value / tech.DBU))


# -----------------------------------------------------------------------------
# Canvas
# -----------------------------------------------------------------------------
class Canvas:
    """One klayout.db cell with the kit's layers, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {short: layout.layer(*pair) for short, pair in tech.layers().items()}

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((tech.snap(x1), tech.snap(x2)))
        y1, y2 = sorted((tech.snap(y1), tech.snap(y2)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise ValueError(f"empty {layer} rectangle at ({x1}, {y1})")
        self.cell.shapes(self.index[layer]).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, string, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(string, db.Trans(um(tech.snap(x)), um(tech.snap(y)))))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index[layer])).merged()

    def bbox(self):
        box = self.cell.dbbox()
        return box.left, box.bottom, box.right, box.top

    def place(self, child, x=0.0, y=0.0):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x), um(y))))


def cuts(start, stop, size, space):
    """Centres of as many cuts of size as fit between start and stop, centred."""
    count = int(math.floor((stop - start - size) / (size + space) + 1e-9)) + 1
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = tech.snap(start + (stop - start - span) / 2 + size / 2)
    return [tech.snap(first + i * (size + space)) for i in range(count)]


# -----------------------------------------------------------------------------
# Device record and size limits
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Mos:
    """One transistor of a schematic: total width, length and finger count."""

    name: str
    kind: str
    w: float
    l: float
    nf: int
    d: str
    g: str
    s: str
    b: str

    @property
    def finger_w(self):
        return self.w / self.nf


def check_size(kind, w_finger, l):
    if kind not in tech.MOS_MODELS:
        raise ValueError(f"device type {kind!r} is not one of {', '.join(tech.MOS_MODELS)}")
    if l < tech.L_MIN - 1e-9:
        raise ValueError(f"L = {l} um is below the minimum length of {tech.L_MIN} um")
    if l > tech.L_MAX + 1e-9:
        raise ValueError(f"L = {l} um is above the maximum length of {tech.L_MAX} um")
    if w_finger < tech.W_FINGER_MIN - 1e-9:
        raise ValueError(f"W per finger = {w_finger} um is below the minimum of {tech.W_FINGER_MIN} um")
    if abs(tech.snap(w_finger) - w_finger) > 1e-9 or abs(tech.snap(l) - l) > 1e-9:
        raise ValueError(f"W per finger {w_finger} um and L {l} um must lie on the {tech.GRID} um grid")


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
@dataclass
class Island:
    """Columns of one diffusion, left to right, and the gates between them."""

    columns: list
    gates: list  # (gate net, device name or None for a dummy)

    def __post_init__(self):
        if len(self.columns) != len(self.gates) + 1:
            raise ValueError("an island has one more diffusion column than gates")


@dataclass
class Row:
    kind: str
    w: float
    l: float
    islands: list
    edge: float = 0.0      # y of the diffusion edge that faces the channel
    side: int = 1          # +1: the row lies above its channel, -1: below
    x0: float = 0.0
    stripes: list = field(default_factory=list)  # (x, net) of every met1 stripe

    @property
    def pitch(self):
        return self.l + SD_WIDTH

    def y(self, local):
        return self.edge + self.side * local

    def width(self):
        gates = sum(len(island.gates) for island in self.islands)
        return gates * self.pitch + len(self.islands) * SD_WIDTH + (len(self.islands) - 1) * self.l

    def track_y(self, index):
        return self.y(-(FIRST_TRACK + index * TRACK_PITCH))

    def lefts(self):
        """(left x, island) of every island; a gap of one gate length keeps the column pitch even."""
        found, x = [], self.x0
        for island in self.islands:
            found.append((x, island))
            x += len(island.gates) * self.pitch + SD_WIDTH + self.l
        return found

    def columns(self):
        """(x centre, net) of every diffusion column."""
        return [(left + SD_WIDTH / 2 + k * self.pitch, net)
                for left, island in self.lefts() for k, net in enumerate(island.columns)]

    def gate_list(self):
        """(left x, net, device) of every gate."""
        return [(left + SD_WIDTH + k * self.pitch, net, device)
                for left, island in self.lefts() for k, (net, device) in enumerate(island.gates)]


def gate_centre(x, l):
    """x of the contacts of a gate from x to x + l.

    An odd number of grid steps of L puts the gate's centre between two grid
    points. The contacts then take the left one, so every cut keeps its full
    size on the grid.
    """
    return tech.snap(x + l / 2 - tech.GRID / 4)


def draw_row(canvas, row, track_of, sided=False):
    """Draw row on canvas; track_of(net) gives the index of the net's track in the row's channel.

    sided: track_of(net, x) gives the index of the track that the net's stripe at x reaches.
    """
    def index(net, x):
        return track_of(net, x) if sided else track_of(net)

    check_size(row.kind, row.w, row.l)
    w, l, y = row.w, row.l, row.y
    implant = "nsdm" if row.kind == "nfet" else "psdm"

    # diffusion
    for x, island in row.lefts():
        canvas.rect("diff", x, y(0), x + len(island.gates) * row.pitch + SD_WIDTH, y(w))
    left, right = row.x0, row.x0 + row.width()

    # implants over the whole row
    canvas.rect(implant, left - rule("nsd.5a"), y(-rule("nsd.5a")), right + rule("nsd.5a"), y(w + rule("nsd.5a")))
    canvas.rect("lvtn", left - rule("lvtn.4b"), y(-rule("lvtn.4b")), right + rule("lvtn.4b"), y(w + rule("lvtn.4b")))
    canvas.rect("npc", left, y(-NPC_SPAN[0]), right, y(-NPC_SPAN[1]))
    row.stripes = []

    # source and drain columns
    licon, mcon = rule("licon.1"), rule("ct.1")
    for xc, net in row.columns():
        rows_of_licon = cuts(rule("licon.5c"), w - rule("licon.5c"), licon, rule("licon.2"))
        for yc in rows_of_licon:
            canvas.square("licon", xc, y(yc), licon)
        li_low, li_high = rows_of_licon[0] - licon / 2 - rule("li.5"), rows_of_licon[-1] + licon / 2 + rule("li.5")
        canvas.rect("li1", xc - licon / 2, y(li_low), xc + licon / 2, y(li_high))
        mcons = cuts(li_low, li_high, mcon, rule("ct.2"))
        for yc in mcons:
            canvas.square("mcon", xc, y(yc), mcon)
        track = row.track_y(index(net, xc))
        far = mcons[-1] + mcon / 2 + rule("m1.5")
        near = -(FIRST_TRACK + index(net, xc) * TRACK_PITCH) - VIA / 2 - rule("via.5a")
        canvas.rect("met1", xc - STRIPE / 2, y(near), xc + STRIPE / 2, y(far))
        canvas.square("via", xc, track, VIA)
        row.stripes.append((xc, net))

    # gates with their contacts on the channel side
    for gx, net, _device in row.gate_list():
        xc = gate_centre(gx, l)
        canvas.rect("poly", gx, y(-POLY_END), gx + l, y(w + rule("poly.8")))
        contact = -(GATE_LICON[0] + GATE_LICON[1]) / 2
        canvas.square("licon", xc, y(contact), licon)
        canvas.rect("li1", xc - licon / 2, y(-LI_PAD[0]), xc + licon / 2, y(-LI_PAD[1]))
        canvas.square("mcon", xc, y(contact), mcon)
        near = -(FIRST_TRACK + index(net, xc) * TRACK_PITCH) - VIA / 2 - rule("via.5a")
        far = contact + mcon / 2 + rule("m1.5")
        canvas.rect("met1", xc - STRIPE / 2, y(near), xc + STRIPE / 2, y(far))
        canvas.square("via", xc, row.track_y(index(net, xc)), VIA)
        row.stripes.append((xc, net))

    # li1 strap over the gate contacts of neighbouring gates on one net
    for left, island in row.lefts():
        run = 0
        for k in range(1, len(island.gates) + 1):
            if k < len(island.gates) and island.gates[k][0] == island.gates[run][0]:
                continue
            if k - 1 > run:
                first = gate_centre(left + SD_WIDTH + run * row.pitch, l)
                last = gate_centre(left + SD_WIDTH + (k - 1) * row.pitch, l)
                canvas.rect("li1", first, y(-LI_PAD[0]), last, y(-LI_PAD[1]))
            run = k
    return row


def draw_tracks(canvas, row, nets, extra=None):
    """met2 tracks of the row's channel, one a net, each spanning its vias; extra adds x to a net's span."""
    spans = {}
    for x, net in row.stripes:
        spans.setdefault(net, []).append(x)
    for net, xs in (extra or {}).items():
        spans.setdefault(net, []).extend(xs)
    end = VIA2 / 2 + rule("via2.5")
    for index, net in enumerate(nets):
        if net not in spans:
            continue
        yc = row.track_y(index)
        low, high = min(spans[net]) - end, max(spans[net]) + end
        grow = max(0.0, (TRACK_MIN - (high - low)) / 2)
        canvas.rect("met2", low - grow, yc - TRACK / 2, high + grow, yc + TRACK / 2)


# -----------------------------------------------------------------------------
# Taps
# -----------------------------------------------------------------------------
def tap_strip(canvas, kind, x1, y1, x2, y2, contact_margin=0.0):
    """A contacted tap from (x1, y1) to (x2, y2): p+ in substrate for 'p', n+ in n-well for 'n'.

    Contacts keep contact_margin from both ends of the strip's long side, to clear
    the contacts of a strip that crosses it.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"tap type {kind!r} is not 'p' or 'n'")
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    horizontal = (x2 - x1) >= (y2 - y1)
    canvas.rect("tap", x1, y1, x2, y2)
    grow = rule("nsd.5a")
    canvas.rect("psdm" if kind == "p" else "nsdm", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    licon, mcon = rule("licon.1"), rule("ct.1")
    if horizontal:
        yc = (y1 + y2) / 2
        for xc in cuts(x1 + contact_margin + rule("licon.7"), x2 - contact_margin - rule("licon.7"), licon, rule("licon.2")):
            canvas.square("licon", xc, yc, licon)
        canvas.rect("li1", x1, yc - licon / 2 - rule("li.5"), x2, yc + licon / 2 + rule("li.5"))
        for xc in cuts(x1 + contact_margin + rule("m1.5"), x2 - contact_margin - rule("m1.5"), mcon, rule("ct.2")):
            canvas.square("mcon", xc, yc, mcon)
    else:
        xc = (x1 + x2) / 2
        for yc in cuts(y1 + contact_margin + rule("licon.7"), y2 - contact_margin - rule("licon.7"), licon, rule("licon.2")):
            canvas.square("licon", xc, yc, licon)
        canvas.rect("li1", xc - licon / 2 - rule("li.5"), y1, xc + licon / 2 + rule("li.5"), y2)
        for yc in cuts(y1 + contact_margin + rule("m1.5"), y2 - contact_margin - rule("m1.5"), mcon, rule("ct.2")):
            canvas.square("mcon", xc, yc, mcon)
    canvas.rect("met1", x1, y1, x2, y2)


# -----------------------------------------------------------------------------
# Single device
# -----------------------------------------------------------------------------
def mos(layout, kind, w, l, fingers, name=None, nets=("D", "G", "S")):
    """One device of fingers on shared diffusion with its own channel: (cell, {terminal: (x, y)})."""
    if fingers < 1:
        raise ValueError(f"fingers = {fingers}; a device has at least one finger")
    w_finger = w / fingers
    check_size(kind, w_finger, l)
    drain, gate, source = nets
    columns = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    row = Row(kind, w_finger, l, [Island(columns, [(gate, "M1")] * fingers)])
    canvas = Canvas(layout, name or f"{kind}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p"))
    order = [source, drain, gate]
    draw_row(canvas, row, order.index)
    draw_tracks(canvas, row, order)
    pins = {}
    for index, net in enumerate(order):
        x = min(x for x, stripe_net in row.stripes if stripe_net == net)
        pins[net] = (x, row.track_y(index))
        canvas.text("met2.label", net, *pins[net])
    if kind == "pfet":
        grow = rule("difftap.8")
        canvas.rect("nwell", row.x0 - grow, row.y(-grow), row.x0 + row.width() + grow, row.y(w_finger + grow))
    return canvas.cell, pins
