#!/usr/bin/env python3
# =============================================================================
# unit_array_5n.py  Gallery cell of five NMOS units of one finger a half
# =============================================================================
import sys

from cerloom import array, gallery

COUNT = 5


def draw(layout, schematic):
    units = schematic.mos()
    sample = units["U1"]
    cell, pins, order = array.unit_array(layout, "unit_array_5n", COUNT, sample.w, sample.l, kind=sample.kind,
                                         fingers=sample.nf, group="sinks")
    for index, names in enumerate(order, start=1):
        print(f"row {index}: {' '.join(names)}")
    return cell, pins


if __name__ == "__main__":
    sys.exit(gallery.main("unit_array_5n", draw))
