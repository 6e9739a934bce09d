# =============================================================================
# capacitor.py  Matched rows of MIM capacitor units
# =============================================================================
"""A row of equal sky130_fd_pr__cap_mim_m3_1 units in a given order.

Every unit is the same capm on its own met3 plate, with a met4 top plate
over the capm and one met4 strap up and one met3 strap down. The straps of
every unit have the same shape and run across all the buses of their side,
so only the via that lands on the unit's own bus differs. The top plates
join on met3 buses above the row and the bottom plates on met2 buses below
it, one bus for each net, so capacitors that share a bottom plate share its
bus. A dummy slot at each end repeats the plates and straps without a capm,
so the end units see the same metal as the inner ones.
"""

from .device import Canvas, cuts
from .tech import rule

# -----------------------------------------------------------------------------
# Row geometry, um
# -----------------------------------------------------------------------------
CAP_SPACE = 2.00         # capm to capm, above capm.2b plus capm.3 on both plates
STRAP = 1.00             # met4 strap up and met3 strap down, one a unit
BUS = 1.00
BUS_SPACE = 1.00
BUS_CLEAR = 2.00         # capm edge to the first bus, above capm.11
DUMMIES = 1              # dummy slots at each end


def parse_order(order, nets):
    """Capacitor letter of every unit position, left to right; spaces are ignored."""
    letters = [letter for letter in order if not letter.isspace()]
    unknown = sorted(set(letters) - set(nets))
    if unknown:
        raise ValueError(f"order {order!r} names {', '.join(unknown)}, which is not one of the capacitors "
                         f"{', '.join(nets)}")
    if not letters:
        raise ValueError("order places no unit")
    return letters


def check_unit(unit_w, unit_l):
    for label, value in (("W", unit_w), ("L", unit_l)):
        if value < rule("capm.1") - 1e-9:
            raise ValueError(f"MIM unit {label} = {value} um is below the minimum capm width of "
                             f"{rule('capm.1')} um (capm.1)")


def unit_lefts(count, unit_w, dummies=DUMMIES):
    """Left capm edge of every slot, dummies included, as (x, position or None)."""
    pitch = unit_w + CAP_SPACE
    return [(index * pitch, index if 0 <= index < count else None)
            for index in range(-dummies, count + dummies)]


# -----------------------------------------------------------------------------
# Row
# -----------------------------------------------------------------------------
def mim_stripes(layout, name, unit_w, unit_l, order, nets, units=None, dummies=DUMMIES):
    """Draw the row; nets maps each letter to (top net, bottom net), units to its unit count.

    dummies=0 leaves out the dummy slots, for a row whose end units see the
    same edges by the block's symmetry. Returns (cell, {net: (x, y)}) with a
    label on every bus.
    """
    check_unit(unit_w, unit_l)
    letters = parse_order(order, nets)
    for letter, count in (units or {}).items():
        if letters.count(letter) != count:
            raise ValueError(f"order {order!r} places {letters.count(letter)} units of {letter}, "
                             f"and it has {count}")
    canvas = Canvas(layout, name)
    plate = rule("capm.3")
    if dummies < 0:
        raise ValueError(f"dummies = {dummies}; a row has no fewer than none")
    slots = unit_lefts(len(letters), unit_w, dummies)
    uppers = list(dict.fromkeys(top_net for top_net, _ in nets.values()))
    lowers = list(dict.fromkeys(bottom_net for _, bottom_net in nets.values()))

    # bus rows above and below
    top = [(unit_l + BUS_CLEAR + k * (BUS + BUS_SPACE), unit_l + BUS_CLEAR + k * (BUS + BUS_SPACE) + BUS)
           for k in range(len(uppers))]
    bottom = [(-BUS_CLEAR - k * (BUS + BUS_SPACE) - BUS, -BUS_CLEAR - k * (BUS + BUS_SPACE))
              for k in range(len(lowers))]
    left = slots[0][0] + unit_w / 2 - STRAP / 2 - BUS
    right = slots[-1][0] + unit_w / 2 + STRAP / 2 + BUS
    for low, high in top:
        canvas.rect("met3", left, low, right, high)
    for low, high in bottom:
        canvas.rect("met2", left, low, right, high)

    for x, position in slots:
        centre = x + unit_w / 2

        # plates and straps, the same in every slot
        canvas.rect("met3", x - plate, -plate, x + unit_w + plate, unit_l + plate)
        canvas.rect("met4", x, 0, x + unit_w, unit_l)
        canvas.rect("met4", centre - STRAP / 2, unit_l - STRAP, centre + STRAP / 2, top[-1][1])
        canvas.rect("met3", centre - STRAP / 2, bottom[-1][0], centre + STRAP / 2, 0)
        if position is None:
            continue

        # capm and its via3 field
        canvas.rect("capm", x, 0, x + unit_w, unit_l)
        inset = rule("capm.4")
        for xc in cuts(x + inset, x + unit_w - inset, rule("via3.1"), rule("via3.2")):
            for yc in cuts(inset, unit_l - inset, rule("via3.1"), rule("via3.2")):
                canvas.square("via3", xc, yc, rule("via3.1"))

        # landing on the unit's own buses
        top_net, bottom_net = nets[letters[position]]
        k = uppers.index(top_net)
        margin = max(rule("via3.5"), rule("m4.3"))
        for xc in cuts(centre - STRAP / 2 + margin, centre + STRAP / 2 - margin, rule("via3.1"), rule("via3.2")):
            for yc in cuts(top[k][0] + margin, top[k][1] - margin, rule("via3.1"), rule("via3.2")):
                canvas.square("via3", xc, yc, rule("via3.1"))
        k = lowers.index(bottom_net)
        margin = max(rule("via2.5"), rule("m3.4"))
        for xc in cuts(centre - STRAP / 2 + margin, centre + STRAP / 2 - margin, rule("via2.1a"), rule("via2.2")):
            for yc in cuts(bottom[k][0] + margin, bottom[k][1] - margin, rule("via2.1a"), rule("via2.2")):
                canvas.square("via2", xc, yc, rule("via2.1a"))

    # labels at the left end of every bus, clear of the straps
    pins = {}
    for net, (low, high) in zip(uppers, top):
        pins[net] = (left + BUS / 2, (low + high) / 2)
        canvas.text("met3.label", net, *pins[net])
    for net, (low, high) in zip(lowers, bottom):
        pins[net] = (left + BUS / 2, (low + high) / 2)
        canvas.text("met2.label", net, *pins[net])
    return canvas.cell, pins
