# =============================================================================
# mirror.py  Matched current mirrors and their cascodes
# =============================================================================
"""Current mirrors drawn as matched groups of cerloom.pair."""

from . import pair, tech
from .device import Mos, check_size
from .hcrc import hcrc_mirror  # noqa: F401, the regulated cascode lives in its own module

RATIO_MAX = 8
MATCHED = [["MI", "MO"], ["MCI", "MCO"]]


# -----------------------------------------------------------------------------
# Low-voltage cascode mirror
# -----------------------------------------------------------------------------
def input_units(ratio, fingers=2):
    """Units of the input device in each row: one for an even ratio of units with even fingers, else two.

    A lone input unit sits at the row's centre, and only a unit of even fingers
    faces each way equally often. Two units are each other's mirror image.
    """
    return 1 if ratio % 2 == 0 and fingers % 2 == 0 else 2


def centred_pattern(ratio, single, many, units=None):
    """Units of a 1:ratio pair in a symmetric row, with one input unit at the centre or two mirrored ones."""
    if (units or input_units(ratio)) == 1:
        side = [many] * (ratio // 2)
        return side + [single] + side
    half = [many] * ratio
    half.insert((ratio + 1) // 2, single)
    return half + half[::-1]


def cascode_devices(kind, ratio, w, l, w_cas, l_cas, fingers=2):
    """({name: Mos}, rows) of a low-voltage cascode mirror, mirror row first.

    MI and MO are the mirror devices, with their gates on IN. MCI and MCO are
    the cascodes, with their gates on VCAS. MID_IN and MID_OUT join each
    mirror device to its cascode. w and w_cas are widths of one finger.
    """
    if isinstance(ratio, bool) or not isinstance(ratio, int) or not 1 <= ratio <= RATIO_MAX:
        raise ValueError(f"mirror ratio {ratio!r} must be an integer from 1 to {RATIO_MAX}")
    if fingers < 1:
        raise ValueError(f"a unit has at least one finger, not {fingers}")
    check_size(kind, w, l)
    check_size(kind, w_cas, l_cas)
    rail = "VSS" if kind == "nfet" else "VDD"

    units = input_units(ratio, fingers)
    mirror_row = centred_pattern(ratio, "MI", "MO", units)
    cascode_row = centred_pattern(ratio, "MCI", "MCO", units)
    input_fingers = mirror_row.count("MI") * fingers
    output_fingers = input_fingers * ratio
    specs = [
        ("MI", w, l, input_fingers, "MID_IN", "IN", rail),
        ("MO", w, l, output_fingers, "MID_OUT", "IN", rail),
        ("MCI", w_cas, l_cas, input_fingers, "IN", "VCAS", "MID_IN"),
        ("MCO", w_cas, l_cas, output_fingers, "OUT", "VCAS", "MID_OUT"),
    ]
    devices = {name: Mos(name, kind, tech.snap(width * count), length, count, drain, gate, source, rail)
               for name, width, length, count, drain, gate, source in specs}
    return devices, [mirror_row, cascode_row]


def cascode_mirror(layout, name, kind, ratio, w, l, w_cas, l_cas, fingers=2, group="mirror"):
    """Draw a 1:ratio low-voltage cascode mirror: (cell, {net: (x, y, layer)}) like pair.arrange.

    The mirror row and the cascode row are each the mirror image of their
    left halves, and one guard ring of the rail's tap holds both. MI matches
    MO, and MCI matches MCO. With units of even fingers the mirror row is one
    diffusion on the rail. With units of one finger, MI takes two units, and
    the diffusion breaks beside them end in dummies on MID_IN and on the
    cascode row's nets.
    """
    devices, rows = cascode_devices(kind, ratio, w, l, w_cas, l_cas, fingers)
    return pair.common_centroid(layout, name, devices, rows, fingers=fingers, outer="s", group=group,
                                matched=MATCHED)


def cascode_from_schematic(layout, name, devices, fingers):
    """A cascode mirror drawn from a schematic's MI, MO and MCI, with units of fingers."""
    ratio = devices["MO"].nf // devices["MI"].nf
    return cascode_mirror(layout, name, devices["MI"].kind, ratio, devices["MI"].finger_w, devices["MI"].l,
                          devices["MCI"].finger_w, devices["MCI"].l, fingers=fingers)
