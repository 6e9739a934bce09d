#!/usr/bin/env python3
# =============================================================================
# unit_array_5n.py  Gallery cell of five NMOS units of one finger a half
# =============================================================================
import sys

from cerloom import array, gallery


def draw(layout, schematic):
    return array.from_schematic(layout, "unit_array_5n", schematic.mos(), group="sinks")


if __name__ == "__main__":
    sys.exit(gallery.main("unit_array_5n", draw))
