#!/usr/bin/env python3
# =============================================================================
# cascode_mirror_n8.py  Gallery cell of a 1:8 NMOS cascode mirror
# =============================================================================
import sys

from cerloom import gallery, mirror

FINGERS = 1


def draw(layout, schematic):
    devices = schematic.mos()
    ratio = devices["MO"].nf // devices["MI"].nf
    return mirror.cascode_mirror(layout, "cascode_mirror_n8", "nfet", ratio,
                                 devices["MI"].finger_w, devices["MI"].l,
                                 devices["MCI"].finger_w, devices["MCI"].l, fingers=FINGERS)


if __name__ == "__main__":
    sys.exit(gallery.main("cascode_mirror_n8", draw))
