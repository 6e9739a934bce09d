# =============================================================================
# array.py  Common-centroid array of matched unit current sources
# =============================================================================
"""N unit current sources with one gate G, one source rail and own drains.

Each unit is split into two halves of equal fingers, one half in each of two
rows of N columns. The bottom row is the top row turned by 180 degrees about
the array centre, diffusion columns included, so the two halves of a unit
are point-symmetric. Every unit's centroid is then the array centre, and
every unit has as many fingers with the source on the left as with the drain
on the left. The top row is filled centre-out, left before right, so unit 1
takes the middle column and the highest units the row ends.

A half of an even number of fingers begins and ends on the source rail, and
the halves of a row share one diffusion. A half of an odd number of fingers
ends on its drain, so each such half has a diffusion of its own, one gate
length from the next. Either way every half sees the same edges. Each row
ends in a dummy gate on the end half's source diffusion when the halves
share one, and on a diffusion of its own otherwise. A row of dummies lies
above and below the active rows. Every dummy has its drain, gate and source
on the rail, so LVS drops them.

The two active rows face each other across their met2 channels, and met3
jumpers join the channels. A guard ring (p+ for NMOS, n+ for PMOS) carries
the rail.
"""

import numbers
import re

from .device import (FIRST_TRACK, JUMPER, TAP_WIDTH, TRACK_PITCH, VIA, VIA2, Canvas, Island, Mos, Row, check_size,
                     draw_row, draw_tracks)
from .guard import guard_ring
from .pair import RING_CLEARANCE, plan_jumpers
from .tech import rule

DUMMY_GAP = 0.60         # diffusion of an active row to its dummy row, poly.2 between the poly ends


# -----------------------------------------------------------------------------
# Order and centroid check
# -----------------------------------------------------------------------------
def unit_names(n):
    return [f"U{k}" for k in range(1, n + 1)]


def centre_out(n):
    """Two rows of unit names: the top centre-out, the bottom its point mirror."""
    columns = sorted(range(n), key=lambda column: (abs(2 * column - (n - 1)), column))
    top = [None] * n
    for name, column in zip(unit_names(n), columns):
        top[column] = name
    return [top, top[::-1]]


def grid_positions(order):
    """{unit: [(column, row), ...]} of every half in order, row 0 on top."""
    positions = {}
    for row, names in enumerate(order):
        for column, name in enumerate(names):
            positions.setdefault(name, []).append((column, -row))
    return positions


def centroid_errors(positions, pitch=1.0):
    """{unit: distance of its centroid from the array centre, in pitches}."""
    points = [point for halves in positions.values() for point in halves]
    cx = sum(x for x, _ in points) / len(points)
    cy = sum(y for _, y in points) / len(points)
    errors = {}
    for name, halves in positions.items():
        x = sum(point[0] for point in halves) / len(halves)
        y = sum(point[1] for point in halves) / len(halves)
        errors[name] = ((x - cx) ** 2 + (y - cy) ** 2) ** 0.5 / pitch
    return errors


def check_centroid(positions, pitch=1.0, tolerance=1e-9):
    """Raise ValueError unless every unit's centroid lies within tolerance pitches of the array centre."""
    errors = centroid_errors(positions, pitch)
    far = [f"{name} ({error:.2f} pitches)" for name, error in errors.items() if error > tolerance]
    if far:
        raise ValueError(f"units off the array centre: {', '.join(far)}")


def check_order(order, n):
    """Two rows that hold every unit once each, the bottom row the top row reversed.

    With one half in each row, a unit's centroid is the array centre exactly
    when its bottom half takes the mirrored column, so the centroid check
    tests the reversal.
    """
    if len(order) != 2:
        raise ValueError(f"a unit array has two rows, not {len(order)}")
    expected = sorted(unit_names(n))
    for names in order:
        if sorted(names) != expected:
            raise ValueError(f"each row must hold every unit U1 to U{n} once, not {' '.join(names)}")
    check_centroid(grid_positions(order))


# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------
def unit_array(layout, name, n, unit_w, unit_l, kind="pfet", fingers=4, order=None, group=None):
    """Draw n unit sources of unit_w by unit_l in fingers: (cell, {net: (x, y, layer)}, order).

    Unit k is named Uk and has drain Dk. order is two rows of unit names, one
    entry per half, the bottom row the top row reversed; by default
    centre_out(n).
    """
    if not isinstance(n, numbers.Integral) or isinstance(n, bool) or n < 1:
        raise ValueError(f"a unit array holds at least one unit, not {n!r}")
    if not isinstance(fingers, numbers.Integral) or fingers < 2 or fingers % 2:
        raise ValueError(f"each unit is split into two equal halves, so fingers must be even, not {fingers!r}")
    w = unit_w / fingers
    check_size(kind, w, unit_l)
    order = [list(names) for names in (order or centre_out(n))]
    check_order(order, n)

    rail = "VSS" if kind == "nfet" else "VDD"
    units = {unit: Mos(unit, kind, unit_w, unit_l, fingers, f"D{unit[1:]}", "G", rail, rail)
             for unit in unit_names(n)}
    canvas = Canvas(layout, name)

    # active rows across their channels, the bottom one the top one turned about the centre
    top_islands = half_islands(units, order[0], fingers // 2, rail)
    active = [Row(kind, w, unit_l, top_islands), Row(kind, w, unit_l, turned(top_islands))]
    orders = []
    for row in active:
        nets = [net for island in row.islands for net in island.columns]
        nets += [net for island in row.islands for net, _ in island.gates]
        orders.append(list(dict.fromkeys(nets)))
    active[1].side, active[1].edge = -1, 0.0
    active[0].edge = 2 * FIRST_TRACK + (len(orders[0]) + len(orders[1]) - 1) * TRACK_PITCH

    # dummy rows outside, each with its own rail channel
    top = Row(kind, w, unit_l, dummy_islands(active[0], rail), side=-1, edge=active[0].y(w) + DUMMY_GAP + w)
    bottom = Row(kind, w, unit_l, dummy_islands(active[1], rail), side=1, edge=active[1].y(w) - DUMMY_GAP - w)
    rows = [top, *active, bottom]
    channels = [[rail], *orders, [rail]]
    for row, channel in zip(rows, channels):
        draw_row(canvas, row, channel.index)
    right = active[0].x0 + active[0].width()
    for low, high in ((active[0].y(w), top.y(w)), (bottom.y(w), active[1].y(w))):
        bridge(canvas, kind, active[0].x0, low, right, high)

    # jumpers between the active channels
    jumpers = plan_jumpers(active, orders, rail)
    end = VIA2 / 2 + rule("via2.5")
    for net, x in jumpers.items():
        upper, lower = active[0].track_y(orders[0].index(net)), active[1].track_y(orders[1].index(net))
        for yc in (upper, lower):
            canvas.square("via2", x, yc, VIA2)
        canvas.rect("met3", x - JUMPER / 2, lower - end, x + JUMPER / 2, upper + end)

    # guard ring, with every rail track tied to its left side
    left, low, right, high = canvas.bbox()
    inner = (left - RING_CLEARANCE, low - RING_CLEARANCE, right + RING_CLEARANCE, high + RING_CLEARANCE)
    tie = inner[0] - TAP_WIDTH / 2
    for row, channel in zip(rows, channels):
        draw_tracks(canvas, row, channel, {net: [x] for net, x in jumpers.items()} | {rail: [tie]})
        canvas.square("via", tie, row.track_y(channel.index(rail)), VIA)
    outer = guard_ring(canvas, inner, "p" if kind == "nfet" else "n")

    # labels
    pins = {}
    for row, channel in zip(active, orders):
        for index, net in enumerate(channel):
            if net in pins or net == rail:
                continue
            x = min(x for x, stripe_net in row.stripes if stripe_net == net)
            pins[net] = (x, row.track_y(index), "met2")
            canvas.text("met2.label", net, x, row.track_y(index))
    pins[rail] = ((outer[0] + outer[2]) / 2, outer[1] + (inner[1] - outer[1]) / 2, "met1")
    canvas.text("met1.label", rail, *pins[rail][:2])
    if group:
        canvas.text("text", group, (active[0].x0 + right) / 2, active[0].edge / 2)
    return canvas.cell, pins, order


def half_columns(device, fingers):
    """Diffusion nets of one half, left to right, from the source."""
    return [device.s if k % 2 == 0 else device.d for k in range(fingers + 1)]


def half_islands(units, names, fingers, rail):
    """Islands of the top row, halves left to right, with a dummy gated by rail at each end.

    Halves of even fingers share one diffusion through their sources. A half
    of odd fingers ends on its drain, so it takes a diffusion of its own, and
    so does each end dummy.
    """
    dummy = (rail, None)
    halves = [(half_columns(units[name], fingers), [(units[name].g, name)] * fingers) for name in names]
    if fingers % 2 == 0:
        columns, gates = [rail, rail], [dummy]
        for half_nets, half_gates in halves:
            columns += half_nets[1:]
            gates += half_gates
        return [Island(columns + [rail], gates + [dummy])]
    return [Island([rail, rail], [dummy]), *(Island(list(nets), list(gates)) for nets, gates in halves),
            Island([rail, rail], [dummy])]


def turned(islands):
    """islands turned by 180 degrees: the last island first, each read right to left."""
    return [Island(island.columns[::-1], island.gates[::-1]) for island in reversed(islands)]


def dummy_islands(row, rail):
    """Islands of the same columns as row, every terminal on rail."""
    return [Island([rail] * (len(island.gates) + 1), [(rail, None)] * len(island.gates)) for island in row.islands]


def bridge(canvas, kind, left, low, right, high):
    """Implant and LVT marker across the gap between two rows, which alone would be narrower than nsd.1."""
    implant = "nsdm" if kind == "nfet" else "psdm"
    canvas.rect(implant, left - rule("nsd.5a"), low, right + rule("nsd.5a"), high)
    canvas.rect("lvtn", left - rule("lvtn.4b"), low, right + rule("lvtn.4b"), high)


def from_schematic(layout, name, units, group):
    """An array of the schematic's units U1 to Un, all of U1's size; prints its rows."""
    count = sum(1 for unit in units if re.fullmatch(r"U\d+", unit))
    sample = units["U1"]
    cell, pins, order = unit_array(layout, name, count, sample.w, sample.l, kind=sample.kind, fingers=sample.nf,
                                   group=group)
    for index, names in enumerate(order, start=1):
        print(f"row {index}: {' '.join(names)}")
    return cell, pins
