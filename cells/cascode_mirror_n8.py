#!/usr/bin/env python3
# =============================================================================
# cascode_mirror_n8.py  Gallery cell of a 1:8 NMOS cascode mirror
# =============================================================================
import sys

from cerloom import gallery, mirror


def draw(layout, schematic):
    return mirror.cascode_from_schematic(layout, "cascode_mirror_n8", schematic.mos(), fingers=1)


if __name__ == "__main__":
    sys.exit(gallery.main("cascode_mirror_n8", draw))
