#!/usr/bin/env python3
# =============================================================================
# quad_cc_p.py  Gallery cell of four common-centroid PMOS sources
# =============================================================================
import sys

from cerloom import gallery, pair

# Each row is its left half and that half's mirror image, and the second row
# takes the first half in the reverse order, so every device has one outer and
# one inner pair of columns.
TOP = ["MB", "MD", "MA", "MC", "MC", "MA", "MD", "MB"]
BOTTOM = ["MC", "MA", "MD", "MB", "MB", "MD", "MA", "MC"]
ROWS = [TOP, BOTTOM]


def draw(layout, schematic):
    return pair.common_centroid(layout, "quad_cc_p", pair.placed(schematic.mos(), ROWS), ROWS,
                                fingers=1, outer="s", group="quad")


if __name__ == "__main__":
    sys.exit(gallery.main("quad_cc_p", draw))
