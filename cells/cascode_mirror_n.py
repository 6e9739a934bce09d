#!/usr/bin/env python3
# =============================================================================
# cascode_mirror_n.py  Gallery cell of a 1:4 NMOS cascode mirror
# =============================================================================
import sys

from cerloom import gallery, mirror


def draw(layout, schematic):
    return mirror.cascode_from_schematic(layout, "cascode_mirror_n", schematic.mos(), fingers=2)


if __name__ == "__main__":
    sys.exit(gallery.main("cascode_mirror_n", draw))
