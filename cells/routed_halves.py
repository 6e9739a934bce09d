#!/usr/bin/env python3
# =============================================================================
# routed_halves.py  Gallery cell of two mirrored halves joined by the router
# =============================================================================
import sys

import klayout.db as db

from cerloom import capacitor, gallery, pair, route, tech
from cerloom.device import SD_WIDTH, Canvas

# Each half holds an NMOS pair, a PMOS mirror and a MIM unit, left of the axis
# at x = 0; the primed half is its mirror image. The MIM stands between the
# mirror and the axis, so VDD reaches the axis through the met3 row beside its
# plates. IN's port is a met4 pad over the strap of P1's gates, and the ports
# of A and OUT sit side by side on met1 at the foot of the cell.
AXIS = 0.0
NMOS = ["MA", "MB", "MB", "MA"]
PMOS = ["P2", "P1", "P1", "P2"]
PLACES = {"pair": (-37.75, -9.0), "mirror": (-38.25, 0.5), "cap": (-13.5, -1.5)}
STRAP_COLUMN = 4         # diffusion column of P1's first unit, its drain, under the gate strap
STRAP_Y = -0.50          # inside the li1 strap of the gates, 0.20 to 0.57 um below the diffusion
PORT_ROW = -15.0
PORTS = {"A": -4.0, "OUT": -3.5}
PORT_PAD = (0.30, 0.60)  # met1 port pad
IN_PAD = 0.80            # met4 port pad of IN
ORDER = ["A", "AP", "IN", "INP", "OUT", "OUTP", "VSS", "VDD"]
TWINS = [("A", "AP"), ("IN", "INP"), ("OUT", "OUTP")]
SYMMETRIC = ["VSS", "VDD"]


def place(top, cell, where, mirrored):
    """Place cell at where, or at its mirror image about the axis turned over."""
    dx, dy = where
    if mirrored:
        trans = db.Trans(db.Trans.M90, route.dbu(2 * AXIS - dx), route.dbu(dy))
    else:
        trans = db.Trans(route.dbu(dx), route.dbu(dy))
    top.cell.insert(db.CellInstArray(cell.cell_index(), trans))
    return (2 * AXIS - dx if mirrored else dx), dy


def point(x, y, where, mirrored):
    dx, dy = where
    return (2 * AXIS - (x + dx) if mirrored else x + dx), y + dy


def half(layout, top, schematic, suffix):
    """Draw one half; return its pins for the router and its port labels."""
    mirrored = bool(suffix)
    devices = schematic.mos()
    net = {name: name + suffix for name in ("A", "OUT", "IN")}
    cross = "AP" if not mirrored else "A"
    pins, labels = [], []

    # NMOS pair: A of this half and the gate of the other half's copy
    rows = [[name + suffix for name in NMOS]]
    cell, found = pair.common_centroid(layout, f"routed_halves_pair{suffix.lower()}", pair.placed(devices, rows), rows,
                                       fingers=2, outer="s", group=f"pair{suffix.lower()}")
    dx, dy = place(top, cell, PLACES["pair"], mirrored)
    keep = {name: found[name] for name in (net["A"], cross, net["OUT"], "VSS")}
    pins += route.pins_from_map(keep, dx, dy, mirrored, prefix=f"pair{suffix.lower()}.")
    labels.append(("met1", "VSS", *point(*found["VSS"][:2], PLACES["pair"], mirrored)))

    # PMOS mirror, with IN's met4 port over the strap of P1's gates
    rows = [[name + suffix for name in PMOS]]
    cell, found = pair.interdigitated(layout, f"routed_halves_mirror{suffix.lower()}", pair.placed(devices, rows),
                                      rows[0], fingers=2, outer="s", group=f"mirror{suffix.lower()}")
    dx, dy = place(top, cell, PLACES["mirror"], mirrored)
    keep = {name: found[name] for name in (net["A"], "VDD")}
    pins += route.pins_from_map(keep, dx, dy, mirrored, prefix=f"mirror{suffix.lower()}.")
    labels.append(("met1", "VDD", *point(*found["VDD"][:2], PLACES["mirror"], mirrored)))
    pitch = devices["P1" + suffix].l + SD_WIDTH
    x, y = point(SD_WIDTH / 2 + STRAP_COLUMN * pitch, STRAP_Y, PLACES["mirror"], mirrored)
    top.rect("met4", x - IN_PAD / 2, y - IN_PAD / 2, x + IN_PAD / 2, y + IN_PAD / 2)
    pins.append(route.Pin(net["IN"], "li1", x, y, f"mirror{suffix.lower()}.{net['IN']} strap"))
    pins.append(route.Pin(net["IN"], "met4", x, y, f"{net['IN']} port"))
    labels.append(("met4", net["IN"], x, y))

    # MIM unit on A
    capacitor_instance = schematic.instances["C" + suffix]
    cell, found = capacitor.mim_stripes(layout, f"routed_halves_cap{suffix.lower()}", capacitor_instance.params["w"],
                                        capacitor_instance.params["l"], "A", {"A": (net["A"], "VSS")})
    place(top, cell, PLACES["cap"], mirrored)
    pins.append(route.Pin(net["A"], "met3", *point(*found[net["A"]], PLACES["cap"], mirrored),
                          f"cap{suffix.lower()}.{net['A']}"))
    pins.append(route.Pin("VSS", "met2", *point(*found["VSS"], PLACES["cap"], mirrored), f"cap{suffix.lower()}.VSS"))

    # ports of A and OUT
    for name, x in PORTS.items():
        x, y = point(x, PORT_ROW, (0.0, 0.0), mirrored)
        top.rect("met1", x - PORT_PAD[0] / 2, y - PORT_PAD[1] / 2, x + PORT_PAD[0] / 2, y + PORT_PAD[1] / 2)
        pins.append(route.Pin(net[name], "met1", x, y, f"{net[name]} port"))
        labels.append(("met1", net[name], x, y))
    return pins, labels


def unrouted(layout, schematic):
    """Both halves placed: (top canvas, pins for the router, port labels)."""
    top = Canvas(layout, "routed_halves")
    pins, labels = [], []
    for suffix in ("", "P"):
        found, named = half(layout, top, schematic, suffix)
        pins += found
        labels += named
    return top, pins, labels


def draw(layout, schematic):
    top, pins, labels = unrouted(layout, schematic)
    route.route(top.cell, pins, ORDER, TWINS, SYMMETRIC, AXIS)
    ports = {}
    for layer, name, x, y in labels:
        top.text(f"{layer}.label", name, x, y)
        ports.setdefault(name, (tech.snap(x), tech.snap(y), layer))
    return top.cell, ports


if __name__ == "__main__":
    sys.exit(gallery.main("routed_halves", draw))
