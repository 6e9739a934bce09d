# =============================================================================
# hcrc.py  High compliance regulated cascode NMOS mirror
# =============================================================================
"""The gates of M1, M2 and M3 are on IN, so the drain of M1 sits at
V_GS(M1) - V_GS(M3). On the kit's models the default sizes keep that at
4 U_T or more at tt, ss and ff with 1 to 100 nA at the input
(test_drain_of_m1_keeps_4_ut).
The OTA has a PMOS input pair because its inputs sit only a few U_T above VSS.

Each matched set (M1 and M2, M3 and M4, N1 and N2, P1 and P2, B and T) lies
in one row that is the mirror image of its left half, so the devices of a set
share one centroid and face each way equally often. B and T sit side by side
at the centre of the OTA's row.

Nets leave each group's ring on their met2 tracks, to the right, and drop on
met3 to met2 buses below the groups. The rails drop from the rings' bottom sides.
"""

from . import tech
from .device import VIA, VIA2, Canvas, Mos, check_size
from .pair import arrange
from .tech import rule

# -----------------------------------------------------------------------------
# Sizes, (W, L, nf) in um
# -----------------------------------------------------------------------------
SIZES = {
    "mirror":  (1.0, 8.0, 2),
    "cascode": (24.0, 1.0, 8),
    "pair":    (1.0, 4.0, 2),
    "load":    (1.0, 4.0, 2),
    "bias":    (1.0, 4.0, 2),
}

# -----------------------------------------------------------------------------
# Routing geometry, um
# -----------------------------------------------------------------------------
GROUP_GAP = 1.0          # last drop to the next group
DROP_OFFSET = 0.60       # ring to the first drop
DROP_PITCH = 0.70
DROP = 0.34              # met3 drop, m3.4 around a via2
BUS = 0.30               # met2 bus, via2.4 around a via2
BUS_PITCH = 0.60
BUS_OFFSET = 1.00        # lowest group to the first bus
PAD = VIA2 + 2 * rule("via2.5")  # met2 under a via and a via2

PORTS = ["IN", "OUT", "IBP", "VDD", "VSS"]
MATCHED = {"ota": [["P1", "P2"], ["B", "T"]]}
ROUTED = ["IN", "OUT", "IBP", "X", "Y", "GATE", "DIODE", "VDD", "VSS"]


# -----------------------------------------------------------------------------
# Devices and groups
# -----------------------------------------------------------------------------
def check_sizes(sizes):
    for role, (w, l, nf) in sizes.items():
        kind = "pfet" if role in ("pair", "bias") else "nfet"
        if nf < 1 or int(nf) != nf:
            raise ValueError(f"{role}: nf = {nf} is not a whole number of fingers")
        check_size(kind, tech.snap(w / nf), l)
    for role in ("mirror", "pair", "load", "bias"):
        if sizes[role][2] % 2:
            raise ValueError(f"{role}: nf = {sizes[role][2]} must be even")
    if sizes["cascode"][2] % 4:
        raise ValueError(f"cascode: nf = {sizes['cascode'][2]} must be a multiple of 4")
    pair_w, pair_l, pair_nf = sizes["pair"]
    bias_w, bias_l, bias_nf = sizes["bias"]
    if abs(pair_l - bias_l) > 1e-9 or abs(pair_w / pair_nf - bias_w / bias_nf) > 1e-9:
        raise ValueError("the OTA's input pair and bias mirror share one L and one W per finger")


def devices(sizes):
    """{instance name: Mos} of the cell, named as in its schematic."""
    table = [
        ("M1", "mirror", "X", "IN", "VSS"),
        ("M2", "mirror", "Y", "IN", "VSS"),
        ("M3", "cascode", "IN", "IN", "X"),
        ("M4", "cascode", "OUT", "GATE", "Y"),
        ("P1", "pair", "DIODE", "X", "TAIL"),
        ("P2", "pair", "GATE", "Y", "TAIL"),
        ("N1", "load", "DIODE", "DIODE", "VSS"),
        ("N2", "load", "GATE", "DIODE", "VSS"),
        ("B", "bias", "IBP", "IBP", "VDD"),
        ("T", "bias", "TAIL", "IBP", "VDD"),
    ]
    found = {}
    for name, role, drain, gate, source in table:
        w, l, nf = sizes[role]
        kind = "pfet" if role in ("pair", "bias") else "nfet"
        found[name] = Mos(name, kind, tech.snap(w), tech.snap(l), int(nf), drain, gate, source,
                          "VDD" if kind == "pfet" else "VSS")
    return found


def alternate(first, second, count):
    """count units in the order first, second, second, first, and so on."""
    return [(first, second, second, first)[index % 4] for index in range(count)]


def groups(sizes):
    """(suffix, instance names, row, fingers) of each matched group, left to right.

    The OTA's row is its input pair outside and its bias pair B and T inside,
    each half the mirror image of the other.
    """
    mirror, cascode, pair_nf, load, bias = (sizes[role][2] for role in ("mirror", "cascode", "pair", "load", "bias"))
    half = alternate("P1", "P2", pair_nf) + alternate("B", "T", bias)
    return [
        ("ota", ["P1", "P2", "B", "T"], half + half[::-1], 1),
        ("load", ["N1", "N2"], ["N1", "N2", "N2", "N1"], load // 2),
        ("mirror", ["M1", "M2"], ["M1", "M2", "M2", "M1"], mirror // 2),
        ("cascode", ["M3", "M4"], ["M3", "M4", "M4", "M3"] * (cascode // 4), 2),
    ]


# -----------------------------------------------------------------------------
# Via stacks
# -----------------------------------------------------------------------------
def via2_drop(canvas, x, y):
    canvas.square("via2", x, y, VIA2)


def rail_stack(canvas, x, y):
    """met1 to met3 on a ring side: via, met2 pad, via2."""
    canvas.square("via", x, y, VIA)
    canvas.square("met2", x, y, PAD)
    canvas.square("via2", x, y, VIA2)


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------
def hcrc_mirror(layout, name, mirror=SIZES["mirror"], cascode=SIZES["cascode"], pair=SIZES["pair"],
                load=SIZES["load"], bias=SIZES["bias"]):
    """Draw the mirror with its OTA: (cell, {port: (x, y, layer)})."""
    sizes = {"mirror": tuple(mirror), "cascode": tuple(cascode), "pair": tuple(pair), "load": tuple(load),
             "bias": tuple(bias)}
    check_sizes(sizes)
    every = devices(sizes)
    top = Canvas(layout, name)

    # groups side by side, bottoms aligned
    x, drops, rails = 0.0, {}, {}
    for suffix, names, row, fingers in groups(sizes):
        cell, pins = arrange(layout, f"{name}_{suffix}", {key: every[key] for key in names}, [row],
                             fingers=fingers, outer="s", group=suffix, matched=MATCHED.get(suffix))
        box = cell.dbbox()
        dx, dy = tech.snap(x - box.left), tech.snap(-box.bottom)
        top.place(cell, dx, dy)
        rail = "VDD" if every[names[0]].kind == "pfet" else "VSS"
        ring_x, ring_y, _ = pins[rail]
        rails.setdefault(rail, []).append((tech.snap(ring_x + dx), tech.snap(ring_y + dy)))

        # tracks run right past the ring to their drops
        drop_x = tech.snap(box.right + dx + DROP_OFFSET)
        nets = [net for net in pins if net in ROUTED and net != rail]
        for net in nets:
            px, py, _ = pins[net]
            px, py = tech.snap(px + dx), tech.snap(py + dy)
            end = VIA2 / 2 + rule("via2.5")
            top.rect("met2", px, py - BUS / 2, drop_x + end, py + BUS / 2)
            via2_drop(top, drop_x, py)
            drops.setdefault(net, []).append((drop_x, py))
            drop_x = tech.snap(drop_x + DROP_PITCH)
        x = drop_x - DROP_PITCH + GROUP_GAP

    for rail, points in rails.items():
        for ring_x, ring_y in points:
            rail_stack(top, ring_x, ring_y)
            drops.setdefault(rail, []).append((ring_x, ring_y))

    # buses below every group, one a net
    end = VIA2 / 2 + rule("via2.5")
    pins = {}
    for index, net in enumerate(net for net in ROUTED if net in drops):
        bus_y = tech.snap(-BUS_OFFSET - index * BUS_PITCH)
        xs = [point[0] for point in drops[net]]
        top.rect("met2", min(xs) - end, bus_y - BUS / 2, max(xs) + end, bus_y + BUS / 2)
        for drop_x, drop_y in drops[net]:
            top.rect("met3", drop_x - DROP / 2, bus_y - end, drop_x + DROP / 2, drop_y + end)
            via2_drop(top, drop_x, bus_y)
        if net in PORTS:
            pins[net] = (min(xs), bus_y, "met2")
            top.text("met2.label", net, min(xs), bus_y)
    return top.cell, pins
