# =============================================================================
# pair.py  Interdigitated and common-centroid matched groups
# =============================================================================
"""Matched devices in one or two rows, with dummies, channels and a guard ring.

Each device is split into units of a few fingers, and the rows list the units
left to right by instance name. A unit shares diffusion with its neighbour
where the facing terminals are one net, and the diffusion breaks elsewhere.
Each unit is turned so that the row has the fewest breaks. A row that reads
the same in both directions is drawn as its left half and that half's mirror
image, and a second row that is the first reversed as the first row's point
mirror. Every device of such a group has its centroid on the group's centre
and as many source-left as drain-left fingers, wherever the breaks fall. Any
other arrangement is checked as drawn, and a matched set whose devices differ
in centroid or in finger direction raises ValueError.

Every island of diffusion, at the row ends and at each break, ends in one
dummy gate. The dummy shares diffusion with the unit beside it, so both its
diffusions are tied to the net that they abut and its gate to the off rail
(VSS for NMOS, VDD for PMOS). Sign-off LVS drops only a device whose drain,
gate and source are one net, so a dummy on any other net is a device of the
schematic and must be listed there.

A two-row group has one channel for each row, between the rows. Nets that
both rows use are joined across the channels by met3 jumpers.
"""

import math

from . import tech
from .device import (FIRST_TRACK, JUMPER, SD_WIDTH, TAP_WIDTH, TRACK, TRACK_MIN, TRACK_PITCH, VIA, VIA2, Canvas, Island,
                     Row, check_size, cuts, draw_row, draw_tracks, gate_centre)
from .guard import guard_ring
from .tech import rule

RING_CLEARANCE = 0.50    # guard ring to anything it encloses
JUMPER_PITCH = 0.70
JUMPER_CLEAR = 0.45      # via2 to a via of the same track
TAP_REACH = 12.0         # widest finger of a two-row group without a tap in its channel, under LU.2's 15 um
DUMMIES_MIN = 1
FORMS = ("common_centroid", "interdigitated")


# -----------------------------------------------------------------------------
# Units and islands
# -----------------------------------------------------------------------------
def unit_columns(device, fingers, outer):
    """Diffusion nets of one unit, left to right, starting from terminal outer."""
    first, second = (device.s, device.d) if outer == "s" else (device.d, device.s)
    return [first if i % 2 == 0 else second for i in range(fingers + 1)]


def orientations(device, fingers, outer):
    """Diffusion nets of one unit in each way it can face, the outer terminal on the left first."""
    columns = unit_columns(device, fingers, outer)
    return [columns] if columns == columns[::-1] else [columns, columns[::-1]]


def orient(devices, units, fingers, outer, closed=True, finish=None):
    """Diffusion nets of each unit, turned so that the units need the fewest diffusion breaks.

    Among turns with as few breaks, the one that ends more islands on the outer
    terminal wins. closed=False leaves the last unit's right end free, for a
    half row that meets its own mirror image, and finish(columns) then gives
    the (breaks, off-terminal ends) that the last unit's columns add there.
    """
    options = [orientations(devices[name], fingers, outer) for name in units]
    outers = [getattr(devices[name], outer) for name in units]
    costs = [(0, int(columns[0] != outers[0])) for columns in options[0]]
    steps = []
    for index in range(1, len(units)):
        best = []
        for columns in options[index]:
            found = None
            for previous, cost in enumerate(costs):
                before = options[index - 1][previous]
                if before[-1] == columns[0]:
                    total = cost
                else:
                    off = int(before[-1] != outers[index - 1]) + int(columns[0] != outers[index])
                    total = (cost[0] + 1, cost[1] + off)
                if found is None or total < found[0]:
                    found = (total, previous)
            best.append(found)
        costs = [total for total, _ in best]
        steps.append([previous for _, previous in best])
    if closed:
        costs = [(cost[0], cost[1] + int(options[-1][k][-1] != outers[-1])) for k, cost in enumerate(costs)]
    elif finish is not None:
        costs = [tuple(a + b for a, b in zip(cost, finish(options[-1][k]))) for k, cost in enumerate(costs)]
    choice = min(range(len(costs)), key=lambda k: (costs[k], k))
    chosen = [choice]
    for step in reversed(steps):
        chosen.append(step[chosen[-1]])
    return [options[index][k] for index, k in enumerate(reversed(chosen))]


def mirrored(columns):
    """The diffusion nets of a run of units, seen from the other side."""
    return [nets[::-1] for nets in reversed(columns)]


def row_columns(devices, units, fingers, outer):
    """Diffusion nets of every unit of one row, left to right.

    A row that reads the same in both directions is its left half and that
    half's mirror image, so its breaks are symmetric and every device's fingers
    face each way equally often. A unit at the centre of such a row must then be
    its own mirror image, which takes an even finger count.
    """
    if len(units) == 1 or list(units) != list(units)[::-1]:
        return orient(devices, units, fingers, outer)
    half = list(units[:len(units) // 2])
    centre = list(units[len(units) // 2:(len(units) + 1) // 2])
    if centre and len(orientations(devices[centre[0]], fingers, outer)) > 1:
        raise ValueError(f"the unit of {centre[0]} at the centre of the row has {fingers} finger"
                         f"{'s' if fingers > 1 else ''}, an odd count, so its sources and drains cannot face "
                         f"each way equally; give the units an even finger count or place {centre[0]} in two units")
    left = orient(devices, half + centre, fingers, outer, closed=False)
    return left + mirrored(left[:len(half)])


def build_islands(devices, units, fingers, outer, rail, dummies, columns=None):
    """Islands of one row from its unit names; every island ends in dummies gated by rail.

    columns gives the diffusion nets of each unit when the caller has chosen
    them; by default row_columns chooses.
    """
    columns = columns or row_columns(devices, units, fingers, outer)
    islands = []
    for name, nets in zip(units, columns):
        gates = [(devices[name].g, name)] * fingers
        if islands and islands[-1].columns[-1] == nets[0]:
            islands[-1].columns.extend(nets[1:])
            islands[-1].gates.extend(gates)
        else:
            islands.append(Island(list(nets), gates))

    # a break ends both islands in dummies, so the units beside it see what the row ends see
    for left, right in zip(islands, islands[1:]):
        for _ in range(dummies):
            left.columns.append(left.columns[-1])
            left.gates.append((rail, None))
            right.columns.insert(0, right.columns[0])
            right.gates.insert(0, (rail, None))
    head, tail = islands[0], islands[-1]
    for _ in range(dummies):
        head.columns.insert(0, head.columns[0])
        head.gates.insert(0, (rail, None))
        tail.columns.append(tail.columns[-1])
        tail.gates.append((rail, None))
    return islands


def partners(twins):
    """{device: twin device} in both directions."""
    found = {}
    for one, other in twins or ():
        found[one], found[other] = other, one
    return found


def twin_row(units, partner):
    """True when the row's right half is its left half reversed with every device replaced by its twin."""
    count = len(units)
    return count % 2 == 0 and all(partner.get(units[k]) == units[count - 1 - k] for k in range(count))


def twin_columns(devices, units, partner, fingers, outer):
    """Diffusion nets of a twin row: the left half turned for fewest breaks, the right half its mirror image
    with each net replaced by the twin device's net on the same terminal."""
    half = list(units[:len(units) // 2])

    def image(name, nets):
        device, twin = devices[name], devices[partner[name]]
        terminal = {device.s: twin.s, device.d: twin.d}
        return [terminal[net] for net in nets]

    # the centre breaks unless the last unit's inner terminal is a net that both halves share
    def finish(columns):
        return int(image(half[-1], columns[-1:])[0] != columns[-1]), 0

    left = orient(devices, half, fingers, outer, closed=False, finish=finish)
    return left + [image(name, nets) for name, nets in zip(reversed(half), mirrored(left))]


def row_islands(devices, rows, fingers, outer, rail, dummies, twins=None):
    """Islands of every row as arrange draws them; a second row that is the first reversed is its point mirror.

    With twins, a twin row is drawn as its left half and that half's mirror
    image on the twin devices, so the row is symmetric about its centre up to
    the twins' names.
    """
    partner = partners(twins)
    columns = [twin_columns(devices, units, partner, fingers, outer) if partner and twin_row(units, partner)
               else row_columns(devices, units, fingers, outer) for units in rows]
    if len(rows) == 2 and list(rows[1]) == list(rows[0])[::-1]:
        columns[1] = mirrored(columns[0])
    return [build_islands(devices, units, fingers, outer, rail, dummies, nets) for units, nets in zip(rows, columns)]


def check_group(devices, rows, fingers, outer, dummies, single=False):
    if not (single and len(devices) == 1) and not 2 <= len(devices) <= 8:
        raise ValueError(f"a matched group holds two to eight devices, not {len(devices)}")
    if not 1 <= len(rows) <= 2:
        raise ValueError(f"a matched group has one or two rows, not {len(rows)}")
    if dummies < DUMMIES_MIN:
        raise ValueError(f"each row end needs at least {DUMMIES_MIN} dummy, not {dummies}")
    if fingers < 1:
        raise ValueError(f"a unit has at least one finger, not {fingers}")
    if outer not in ("s", "d"):
        raise ValueError(f"outer terminal {outer!r} is not 's' or 'd'")
    if not all(rows):
        raise ValueError("every row holds at least one unit")
    kinds = {device.kind for device in devices.values()}
    if len(kinds) != 1:
        raise ValueError(f"a matched group is of one device type, not {', '.join(sorted(kinds))}")
    for row in rows:
        sizes = {(devices[name].l, round(devices[name].finger_w, 6)) for name in row if name in devices}
        if len(sizes) > 1:
            raise ValueError("the devices of a row share one L and one W per finger")
    for device in devices.values():
        check_size(device.kind, device.finger_w, device.l)
        placed = sum(row.count(device.name) for row in rows) * fingers
        if placed != device.nf:
            raise ValueError(f"{device.name} has {device.nf} fingers, and the rows place {placed}")
    for row in rows:
        unknown = [name for name in row if name not in devices]
        if unknown:
            raise ValueError(f"the rows name devices {', '.join(unknown)} that the group does not hold")


# -----------------------------------------------------------------------------
# Group
# -----------------------------------------------------------------------------
def arrange(layout, name, devices, rows, fingers=2, outer="s", dummies=1, rail=None, ring=True, group=None,
            twins=None, form="common_centroid", matched=None, mirror=False):
    """Draw a matched group: (cell, {net: (x, y, layer)}) with every net labelled.

    devices: {instance name: Mos}; rows: one or two lists of instance names,
    one entry per unit of fingers. The devices of one row share a size, and
    two rows of different sizes are centred on each other. The ring is p+ for
    NMOS and n+ for PMOS, and carries the off rail, which is also every
    device's body. twins lists pairs of instance names whose nets get wires of
    equal length.

    matched lists sets of instance names that must match (by default every
    device of the group is one set), and matched=[] allows a single device
    in its own ring, with dummies like any row. form ("common_centroid" or
    "interdigitated") sets how close their centroids must lie. A request whose
    sets would not match raises ValueError naming the two devices.

    mirror draws a group that straddles an axis: every twin row is symmetric
    up to the twins' names, a twin net's track is split at the group's centre
    line, and each piece lies at the mirror image of its twin's piece on the
    same track. The pin map then gives a list of points for a net of several
    pieces.
    """
    devices = {device.name: device for device in devices} if isinstance(devices, (list, tuple)) else dict(devices)
    check_group(devices, rows, fingers, outer, dummies, single=matched == [])
    if form not in FORMS:
        raise ValueError(f"form {form!r} is not one of {', '.join(FORMS)}")
    sets = matched_sets(devices, matched)
    kind = next(iter(devices.values())).kind
    rail = rail or ("VSS" if kind == "nfet" else "VDD")
    bodies = {device.b for device in devices.values()}
    if bodies != {rail}:
        raise ValueError(f"every body of the group must be the ring net {rail}, not {', '.join(sorted(bodies))}")

    canvas = Canvas(layout, name)
    row_list = []
    if mirror and not twins:
        raise ValueError("a mirrored group needs its twin devices")
    drawn = row_islands(devices, rows, fingers, outer, rail, dummies, twins if mirror else None)
    for units, islands in zip(rows, drawn):
        sample = devices[units[0]]
        row_list.append(Row(kind, sample.finger_w, sample.l, islands))

    # rows of unequal width share one centre line
    widest = max(row.width() for row in row_list)
    for row in row_list:
        row.x0 = tech.snap((widest - row.width()) / 2)
    if mirror:
        return mirrored_group(canvas, row_list, devices, sets, form, fingers, rail, ring, group,
                              twin_nets(devices, twins))
    orders = []
    for row in row_list:
        nets = [net for island in row.islands for net in island.columns]
        nets += [net for island in row.islands for net, _ in island.gates]
        orders.append(list(dict.fromkeys(nets)))
    pairs = twin_nets(devices, twins or [])
    orders = balance(orders, pairs)

    # rows face each other across their channels
    row_list[0].side = 1
    if len(row_list) == 2:
        row_list[1].side, row_list[1].edge = -1, 0.0
        row_list[0].edge = 2 * FIRST_TRACK + (len(orders[0]) + len(orders[1]) - 1) * TRACK_PITCH
    check_matching(row_list, devices, sets, form, fingers)
    for row, order in zip(row_list, orders):
        draw_row(canvas, row, order.index)

    tapped = len(row_list) == 2 and max(row.w for row in row_list) > TAP_REACH
    if tapped:
        channel_tap(canvas, row_list, kind)

    jumpers = plan_jumpers(row_list, orders, rail, pairs)
    for net, x in jumpers.items():
        draw_jumper(canvas, x, row_list[0].track_y(orders[0].index(net)), row_list[1].track_y(orders[1].index(net)))

    # guard ring, with the rail tracks tied to its left side
    left, bottom, right, top = canvas.bbox()
    inner = (left - RING_CLEARANCE, bottom - RING_CLEARANCE, right + RING_CLEARANCE, top + RING_CLEARANCE)
    tie = {rail: [inner[0] - TAP_WIDTH / 2]} if ring else {}
    for row, order in zip(row_list, orders):
        draw_tracks(canvas, row, order, {net: [x] for net, x in jumpers.items()} | tie)
        if ring and rail in order:
            canvas.square("via", tie[rail][0], row.track_y(order.index(rail)), VIA)
    outer = guard_ring(canvas, inner, "p" if kind == "nfet" else "n") if ring else None

    # labels
    pins = {}
    for row, order in zip(row_list, orders):
        for index, net in enumerate(order):
            if net in pins or (ring and net == rail):
                continue
            x = min(x for x, stripe_net in row.stripes if stripe_net == net)
            pins[net] = (x, row.track_y(index), "met2")
            canvas.text("met2.label", net, x, row.track_y(index))
    if ring:
        pins[rail] = ((outer[0] + outer[2]) / 2, outer[1] + (inner[1] - outer[1]) / 2, "met1")
        canvas.text("met1.label", rail, *pins[rail][:2])
    if group:
        cx = row_list[0].x0 + row_list[0].width() / 2
        cy = sum(row.edge for row in row_list) / len(row_list)
        canvas.text("text", group, cx, cy + (TRACK_PITCH if tapped else 0.0))
    return canvas.cell, pins


# -----------------------------------------------------------------------------
# Group across an axis
# -----------------------------------------------------------------------------
def stripe_places(row):
    """(x, net) of every met1 stripe that draw_row draws for row."""
    return [(x, net) for x, net in row.columns()] + [(gate_centre(x, row.l), net) for x, net, _ in row.gate_list()]


def side_of(net, x, centre, partner):
    """0 for a net that is no twin's, else -1 or 1 as x lies left or right of centre."""
    if net not in partner:
        return 0
    if abs(x - centre) < 1e-6:
        raise ValueError(f"net {net} has a stripe on the group's centre line, where no twin can mirror it")
    return -1 if x < centre else 1


def pieces(row, centre, partner):
    """{(net, side): [x]} of the row's stripes, in the order that draw_row draws them."""
    found = {}
    for x, net in stripe_places(row):
        found.setdefault((net, side_of(net, x, centre, partner)), []).append(x)
    return found


def sided_jumpers(found, centre, rail, partner):
    """{(net, side): x} of a met3 jumper for every piece that both rows hold; twin pieces at mirrored places."""
    if len(found) < 2:
        return {}
    shared = [key for key in found[0] if key in found[1] and key[0] != rail]
    candidates = sorted({x for held in found for xs in held.values() for x in xs},
                        key=lambda x: (abs(x - centre), x))
    own = {}
    for held in found:
        for (net, _), xs in held.items():
            own.setdefault(net, []).extend(xs)
    placed = {}

    def free(net, x, taken):
        return (all(abs(x - other) >= JUMPER_PITCH - 1e-9 for other in taken)
                and all(abs(x - via) >= JUMPER_CLEAR - 1e-9 for via in own[net]))

    for key in shared:
        net, side = key
        if side >= 0:
            continue
        other = (partner[net], 1)
        if other not in shared:
            raise ValueError(f"net {net} joins both rows left of the centre, and its twin {partner[net]} does not "
                             f"right of it")
        for x in (x for x in candidates if x < centre - JUMPER_PITCH / 2):
            image = tech.snap(2 * centre - x)
            if free(net, x, placed.values()) and free(partner[net], image, [*placed.values(), x]):
                placed[key], placed[other] = x, image
                break
        else:
            raise ValueError(f"no room for mirrored jumpers of nets {net} and {partner[net]}")
    for key in shared:
        if key in placed:
            continue
        if key[1]:
            raise ValueError(f"net {key[0]} joins both rows right of the centre, and its twin {partner[key[0]]} "
                             f"does not left of it")
        x = next((x for x in candidates if free(key[0], x, placed.values())), None)
        if x is None:
            raise ValueError(f"no room for a jumper of net {key[0]}")
        placed[key] = x
    return placed


def sided_tracks(held, jumpers, centre, partner):
    """([(index, (net, side), low, high)], track count) of one channel.

    Each piece's track spans its stripes and its jumper. A twin piece and its twin's piece on the other side take one track,
    which must then hold them as mirror images; every piece goes on the
    track nearest the row where it clears the pieces already there.
    """
    end = VIA2 / 2 + rule("via2.5")
    gap = rule("m2.2")
    spans = {}
    for key, xs in held.items():
        xs = xs + ([jumpers[key]] if key in jumpers else [])
        low, high = min(xs) - end, max(xs) + end
        grow = math.ceil(max(0.0, (TRACK_MIN - (high - low)) / 2) / tech.GRID - 1e-9) * tech.GRID
        spans[key] = (round(low - grow, 6), round(high + grow, 6))
    requests, seen = [], set()
    for key in held:
        if key in seen:
            continue
        net, side = key
        members = [key]
        if side:
            other = (partner[net], -side)
            if other not in spans:
                raise ValueError(f"net {net} has stripes {'left' if side < 0 else 'right'} of the centre, and its "
                                 f"twin {partner[net]} has none on the other side")
            low, high = spans[key]
            if abs(spans[other][0] - (2 * centre - high)) > 1e-6 or abs(spans[other][1] - (2 * centre - low)) > 1e-6:
                raise ValueError(f"the tracks of twin nets {net} and {partner[net]} are not mirror images about the "
                                 f"group's centre")
            if not spans[key][1] + gap <= spans[other][0] and not spans[other][1] + gap <= spans[key][0]:
                raise ValueError(f"the tracks of twin nets {net} and {partner[net]} meet at the group's centre")
            members.append(other)
        seen.update(members)
        requests.append(members)
    tracks, placed = [], []
    for members in requests:
        index = 0
        while index < len(tracks) and not all(spans[key][1] + gap <= low or high + gap <= spans[key][0]
                                              for key in members for low, high in tracks[index]):
            index += 1
        if index == len(tracks):
            tracks.append([])
        tracks[index] += [spans[key] for key in members]
        placed += [(index, key) + spans[key] for key in members]
    return placed, len(tracks)


def mirrored_group(canvas, rows, devices, sets, form, fingers, rail, ring, group, pairs):
    """The rest of arrange for a group across an axis: channels of mirrored pieces, jumpers, ring and pins."""
    kind = rows[0].kind
    widest = max(row.width() for row in rows)
    centre = widest / 2
    for row in rows:
        if abs(row.x0 + row.width() / 2 - centre) > 1e-9:
            raise ValueError(f"a row of {row.width():g} um does not centre on the widest row of {widest:g} um on "
                             f"the {tech.GRID:g} um grid")
    partner = {one: other for one, other in pairs} | {other: one for one, other in pairs}
    found = [pieces(row, centre, partner) for row in rows]
    jumpers = sided_jumpers(found, centre, rail, partner)

    plans = [sided_tracks(held, jumpers, centre, partner) for held in found]

    # rows face each other across their channels
    rows[0].side = 1
    if len(rows) == 2:
        rows[1].side, rows[1].edge = -1, 0.0
        rows[0].edge = 2 * FIRST_TRACK + (plans[0][1] + plans[1][1] - 1) * TRACK_PITCH
    check_matching(rows, devices, sets, form, fingers)
    indices = [{key: index for index, key, _, _ in plan} for plan, _ in plans]
    for row, index in zip(rows, indices):
        draw_row(canvas, row, lambda net, x, index=index: index[(net, side_of(net, x, centre, partner))],
                 sided=True)

    tapped = len(rows) == 2 and max(row.w for row in rows) > TAP_REACH
    if tapped:
        channel_tap(canvas, rows, kind)
    for key, x in jumpers.items():
        draw_jumper(canvas, x, rows[0].track_y(indices[0][key]), rows[1].track_y(indices[1][key]))

    # tracks, with the rail's tied to the ring's left side
    low, bottom, high, top = canvas.bbox()
    inner = (low - RING_CLEARANCE, bottom - RING_CLEARANCE, high + RING_CLEARANCE, top + RING_CLEARANCE)
    tie = inner[0] - TAP_WIDTH / 2
    for row, (plan, _), index in zip(rows, plans, indices):
        for number, (net, side), start, stop in plan:
            if ring and net == rail:
                start = min(start, tie - VIA2 / 2 - rule("via2.5"))
            canvas.rect("met2", start, row.track_y(number) - TRACK / 2, stop, row.track_y(number) + TRACK / 2)
        if ring and (rail, 0) in index:
            canvas.square("via", tie, row.track_y(index[(rail, 0)]), VIA)
    outer = guard_ring(canvas, inner, "p" if kind == "nfet" else "n") if ring else None

    # one pin for each piece, or for two pieces that a jumper joins
    pins = {}
    for number, (row, held, index) in enumerate(zip(rows, found, indices)):
        for key, xs in held.items():
            net = key[0]
            if (ring and net == rail) or (number and key in jumpers):
                continue
            point = (min(xs), row.track_y(index[key]), "met2")
            canvas.text("met2.label", net, point[0], point[1])
            pins.setdefault(net, []).append(point)
    pins = {net: points[0] if len(points) == 1 else points for net, points in pins.items()}
    if ring:
        pins[rail] = ((outer[0] + outer[2]) / 2, outer[1] + (inner[1] - outer[1]) / 2, "met1")
        canvas.text("met1.label", rail, *pins[rail][:2])
    if group:
        cy = sum(row.edge for row in rows) / len(rows)
        canvas.text("text", group, centre, cy + (TRACK_PITCH if tapped else 0.0))
    return canvas.cell, pins


def channel_tap(canvas, rows, kind):
    """A tap along the middle of the channel, so that the far edge of a wide row keeps LU.2's reach to a tap.

    It holds licon and li1 only, because the met1 stripes of both rows cross it.
    """
    left = min(row.x0 for row in rows)
    right = max(row.x0 + row.width() for row in rows)
    middle = rows[0].edge / 2
    low, high = middle - TAP_WIDTH / 2, middle + TAP_WIDTH / 2
    canvas.rect("tap", left, low, right, high)
    grow = rule("nsd.5a")
    canvas.rect("psdm" if kind == "nfet" else "nsdm", left - grow, low - grow, right + grow, high + grow)
    licon = rule("licon.1")
    for xc in cuts(left + rule("licon.7"), right - rule("licon.7"), licon, rule("licon.2")):
        canvas.square("licon", xc, middle, licon)
    canvas.rect("li1", left, middle - licon / 2 - rule("li.5"), right, middle + licon / 2 + rule("li.5"))


# -----------------------------------------------------------------------------
# Centroids and finger directions
# -----------------------------------------------------------------------------
def matched_sets(devices, matched):
    """The sets of instance names that must match; every device of the group by default."""
    sets = [list(devices)] if matched is None else [list(names) for names in matched]
    for names in sets:
        unknown = [name for name in names if name not in devices]
        if unknown:
            raise ValueError(f"matched names devices {', '.join(unknown)} that the group does not hold")
    return sets


def finger_table(rows, devices):
    """{device: (weighted x, weighted y, area, source-left less drain-left fingers)} from the rows as placed."""
    table = {}
    for row in rows:
        for left, island in row.lefts():
            for k, (_net, name) in enumerate(island.gates):
                if name is None:
                    continue
                device, area = devices[name], row.w * row.l
                x = left + SD_WIDTH + k * row.pitch + row.l / 2
                y = row.y(row.w / 2)
                facing = island.columns[k]
                way = 0 if device.s == device.d else (1 if facing == device.s else -1)
                sx, sy, total, ways = table.get(name, (0.0, 0.0, 0.0, 0))
                table[name] = (sx + x * area, sy + y * area, total + area, ways + way)
    return table


def matching_faults(table, devices, sets, limit):
    """Fault lines of matched sets whose centroids lie more than limit um apart or whose fingers face differently.

    table is {device: (area-weighted x, area-weighted y, area, source-left less drain-left fingers)}.
    A device whose source and drain are one net is not judged for direction.
    """
    faults = []
    for names in sets:
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                (x1, y1, a1, w1), (x2, y2, a2, w2) = table[first], table[second]
                distance = ((x1 / a1 - x2 / a2) ** 2 + (y1 / a1 - y2 / a2) ** 2) ** 0.5
                if distance > limit + 1e-9:
                    faults.append(f"{first} and {second} have centroids {distance:.3f} um apart, more than "
                                  f"{limit:g} um")
                one, other = devices[first], devices[second]
                if one.s != one.d and other.s != other.d and abs(w1 / one.nf - w2 / other.nf) > 1e-9:
                    faults.append(f"{first} and {second} face different ways: source-left less drain-left fingers "
                                  f"{w1} of {one.nf} and {w2} of {other.nf}")
    return faults


def check_matching(rows, devices, sets, form, fingers):
    """Raise ValueError where two devices of one matched set differ in centroid or finger direction.

    A common-centroid set allows one grid step between centroids, and an
    interdigitated set half a unit's pitch.
    """
    pitch = min(row.pitch for row in rows)
    limit = tech.GRID if form == "common_centroid" else pitch * fingers / 2
    faults = matching_faults(finger_table(rows, devices), devices, sets, limit)
    if faults:
        raise ValueError(f"the rows do not match: {faults[0]}")


def twin_nets(devices, twins):
    """(net, twin net) for each terminal of each twin pair of devices, where the two nets differ."""
    pairs = []
    for first, second in twins:
        if first not in devices or second not in devices:
            raise ValueError(f"twins {first} and {second} are not both in the group")
        for terminal in ("d", "g", "s"):
            one, other = getattr(devices[first], terminal), getattr(devices[second], terminal)
            if one != other and (one, other) not in pairs:
                pairs.append((one, other))
    return pairs


def balance(orders, pairs):
    """Track orders in which twin nets lie side by side, swapped in the second channel.

    A twin's stripes then reach index i in one channel and i + 1 in the other,
    so both twins get the same summed stripe and jumper length.
    """
    if not pairs:
        return orders
    partner = {one: other for one, other in pairs} | {other: one for one, other in pairs}
    balanced = []
    for channel, order in enumerate(orders):
        placed = []
        for net in order:
            if net in placed:
                continue
            if net in partner and partner[net] in order:
                first, second = sorted((net, partner[net]), key=lambda item: (item not in dict(pairs), item))
                placed += [first, second] if channel == 0 else [second, first]
            else:
                placed.append(net)
        balanced.append(placed)
    return balanced


def draw_jumper(canvas, x, top, bottom):
    """A met3 jumper at x from the track at bottom to the track at top, with a via2 onto each."""
    for yc in (top, bottom):
        canvas.square("via2", x, yc, VIA2)
    end = VIA2 / 2 + rule("via2.5")
    canvas.rect("met3", x - JUMPER / 2, bottom - end, x + JUMPER / 2, top + end)


def plan_jumpers(rows, orders, rail, pairs=()):
    """{net: x} of a met3 jumper for every net that both rows use, away from the net's own vias.

    Twin nets get jumpers at mirrored places about the rows' centre.
    """
    if len(rows) < 2:
        return {}
    shared = [net for net in orders[0] if net in orders[1] and net != rail]
    candidates = sorted({x for row in rows for x, _ in row.stripes})
    centre = (candidates[0] + candidates[-1]) / 2
    candidates.sort(key=lambda x: (abs(x - centre), x))
    own = {}
    for row in rows:
        for x, net in row.stripes:
            own.setdefault(net, []).append(x)
    placed = {}

    def free(net, x, taken):
        return (all(abs(x - other) >= JUMPER_PITCH - 1e-9 for other in taken)
                and all(abs(x - via) >= JUMPER_CLEAR - 1e-9 for via in own[net]))

    for one, other in pairs:
        if one not in shared or other not in shared:
            continue
        for x in (x for x in candidates if x < centre - JUMPER_PITCH / 2):
            mirror = tech.snap(2 * centre - x)
            options = [(one, x, other, mirror), (other, x, one, mirror)]
            chosen = next((option for option in options if free(option[0], option[1], placed.values())
                           and free(option[2], option[3], [*placed.values(), option[1]])), None)
            if chosen:
                placed[chosen[0]], placed[chosen[2]] = chosen[1], chosen[3]
                break
        else:
            raise ValueError(f"no room for mirrored jumpers of nets {one} and {other}")
    for net in shared:
        if net in placed:
            continue
        x = next((x for x in candidates if free(net, x, placed.values())), None)
        if x is None:
            raise ValueError(f"no room for a jumper of net {net}")
        placed[net] = x
    return placed


def placed(devices, rows):
    """The devices of a schematic that rows place; the schematic's dummies stay out."""
    names = {name for row in rows for name in row}
    return {name: device for name, device in devices.items() if name in names}


def interdigitated(layout, name, devices, pattern, fingers=1, **options):
    """One row, units in the order of pattern (a list of instance names)."""
    return arrange(layout, name, devices, [list(pattern)], fingers=fingers, form="interdigitated", **options)


def common_centroid(layout, name, devices, rows, fingers=1, **options):
    """One or two rows, such as A B B A over B A A B, each a list of instance names."""
    return arrange(layout, name, devices, [list(row) for row in rows], fingers=fingers, form="common_centroid",
                   **options)
