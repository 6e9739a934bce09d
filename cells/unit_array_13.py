#!/usr/bin/env python3
# =============================================================================
# unit_array_13.py  Gallery cell of the DAC's thirteen unit sources
# =============================================================================
import sys

from cerloom import array, gallery


def draw(layout, schematic):
    return array.from_schematic(layout, "unit_array_13", schematic.mos(), group="dac")


if __name__ == "__main__":
    sys.exit(gallery.main("unit_array_13", draw))
