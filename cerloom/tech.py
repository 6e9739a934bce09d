# =============================================================================
# tech.py  sky130A layers and the drawing rules of the generators
# =============================================================================
"""Layers of the kit, read from its own KLayout layer file, and rule values.

Every rule value below is named after the kit rule that it satisfies. A few
are larger than the kit's minimum, and the reason is given beside them.
"""

import functools
import os
import re
from pathlib import Path

KIT = "sky130A"
GRID = 0.005
DBU = 0.001
WIDE = 3.0               # metal wider than this takes m1.3ab, m2.3ab, m3.3cd and m4.5ab

# -----------------------------------------------------------------------------
# Device limits
# -----------------------------------------------------------------------------
MOS_MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8_lvt",
}
L_MIN = 0.35
L_MAX = 20.0
W_FINGER_MIN = 0.42

# -----------------------------------------------------------------------------
# Rule values, um
# -----------------------------------------------------------------------------
RULES = {
    "difftap.1":  0.15,    # diff and tap width
    "difftap.3":  0.27,    # diff and tap spacing
    "difftap.8":  0.18,    # nwell enclosure of p+ diff
    "difftap.9":  0.34,    # nwell spacing to n+ diff
    "difftap.10": 0.18,    # nwell enclosure of n+ tap
    "difftap.11": 0.13,    # nwell spacing to p+ tap
    "nwell.1":    0.84,    # nwell width
    "nwell.2a":   1.27,    # nwell spacing
    "poly.1a":    0.15,    # poly width
    "poly.2":     0.21,    # poly spacing
    "poly.4":     0.075,   # poly spacing to diff
    "poly.7":     0.25,    # diff extension beyond gate
    "poly.8":     0.13,    # poly extension beyond diff
    "licon.1":    0.17,    # licon size
    "licon.2":    0.17,    # licon spacing
    "licon.5a":   0.04,    # diff enclosure of licon
    "licon.5c":   0.06,    # diff enclosure of licon, one direction
    "licon.7":    0.12,    # tap enclosure of licon, one direction
    "licon.8":    0.05,    # poly enclosure of licon
    "licon.8a":   0.08,    # poly enclosure of licon, one direction
    "licon.11":   0.055,   # licon on diff to gate spacing
    "licon.14":   0.19,    # licon on poly to diff spacing
    "licon.15":   0.10,    # npc enclosure of licon on poly
    "npc.1":      0.27,    # npc width
    "li.1":       0.17,    # li1 width
    "li.3":       0.17,    # li1 spacing
    "li.5":       0.08,    # li1 enclosure of licon, one direction
    "li.6":       0.0561,  # li1 area, um2
    "ct.1":       0.17,    # mcon size
    "ct.2":       0.19,    # mcon spacing
    "m1.1":       0.14,    # met1 width
    "m1.2":       0.14,    # met1 spacing
    "m1.4":       0.03,    # met1 enclosure of mcon
    "m1.5":       0.06,    # met1 enclosure of mcon, one direction
    "m1.3ab":     0.28,    # met1 spacing to met1 wider than 3 um (Magic met1.3b)
    "m1.6":       0.083,   # met1 area, um2
    "via.1a":     0.15,    # via size
    "via.2":      0.17,    # via spacing
    "via.4a":     0.055,   # met1 enclosure of via
    "via.5a":     0.085,   # met1 enclosure of via, one direction
    "m2.1":       0.14,    # met2 width
    "m2.2":       0.14,    # met2 spacing
    "m2.4":       0.055,   # met2 enclosure of via
    "m2.3ab":     0.28,    # met2 spacing to met2 wider than 3 um (Magic met2.3b)
    "m2.5":       0.085,   # met2 enclosure of via, one direction
    "m2.6":       0.0676,  # met2 area, um2
    "via2.1a":    0.20,    # via2 size
    "via2.2":     0.20,    # via2 spacing
    "via2.4":     0.04,    # met2 enclosure of via2
    "via2.5":     0.085,   # met2 enclosure of via2, one direction
    "m3.1":       0.30,    # met3 width
    "m3.2":       0.30,    # met3 spacing
    "m3.4":       0.065,   # met3 enclosure of via2
    "m3.3cd":     0.40,    # met3 spacing to met3 wider than 3 um
    "m3.6":       0.24,    # met3 area, um2
    "capm.1":     1.00,    # capm width
    "capm.2a":    0.84,    # capm spacing
    "capm.2b":    1.20,    # spacing of bottom plates, capm grown by capm.3
    "capm.3":     0.14,    # met3 enclosure of capm
    "capm.4":     0.14,    # capm enclosure of via3
    "capm.5":     0.14,    # capm spacing to via3 outside it
    "capm.8":     0.14,    # capm spacing to via2, Magic rules (0.10 from via2 grown by via2.4)
    "capm.11":    1.34,    # capm spacing to unrelated met3, Magic rules (KLayout deck 0.5)
    "via3.1":     0.20,    # via3 size
    "via3.2":     0.20,    # via3 spacing
    "via3.4":     0.06,    # met3 enclosure of via3
    "via3.5":     0.09,    # met3 enclosure of via3, two adjacent sides
    "m4.1":       0.30,    # met4 width
    "m4.2":       0.30,    # met4 spacing
    "m4.3":       0.065,   # met4 enclosure of via3
    "m4.4a":      0.24,    # met4 area, um2
    "m4.5ab":     0.40,    # met4 spacing to met4 wider than 3 um (Magic met4.5b)
    "nsd.5a":     0.125,   # nsdm and psdm enclosure of diff and tap
    "nsd.1":      0.38,    # nsdm and psdm width and spacing
    "lvtn.1a":    0.38,    # lvtn width
    "lvtn.4b":    0.18,    # lvtn enclosure of gate
}

# Layer names as the kit's layer file gives them
_NAMES = {
    "nwell": "nwell.drawing",
    "diff": "diff.drawing",
    "tap": "tap.drawing",
    "poly": "poly.drawing",
    "nsdm": "nsdm.drawing",
    "psdm": "psdm.drawing",
    "lvtn": "lvtn.drawing",
    "npc": "npc.drawing",
    "licon": "licon1.drawing",
    "li1": "li1.drawing",
    "li1.label": "li1.label",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "met1.label": "met1.label",
    "met1.pin": "met1.pin",
    "via": "via.drawing",
    "met2": "met2.drawing",
    "met2.label": "met2.label",
    "met2.pin": "met2.pin",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "met3.label": "met3.label",
    "met3.pin": "met3.pin",
    "met4.label": "met4.label",
    "capm": "capm.drawing",
    "via3": "via3.drawing",
    "met4": "met4.drawing",
    "text": "text.drawing",
    "boundary": "prBoundary.boundary",
}


def rule(name):
    return RULES[name]


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"kit {kit!r} is not supported; cerloom draws for {KIT} only")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root)


def layer_file(kit=KIT):
    check_kit(kit)
    path = pdk_root() / kit / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"
    if not path.is_file():
        raise FileNotFoundError(f"the kit's layer file {path} is missing")
    return path


@functools.lru_cache(maxsize=None)
def layers(kit=KIT):
    """{short name: (layer, datatype)} from the kit's layer properties file."""
    text = layer_file(kit).read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>\s*([\w.]+)\s*-\s*\d+/\d+\s*</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            found.setdefault(name.group(1), (int(source.group(1)), int(source.group(2))))
    missing = [full for full in _NAMES.values() if full not in found]
    if missing:
        raise ValueError(f"{layer_file(kit)} does not name the layers {', '.join(missing)}")
    return {short: found[full] for short, full in _NAMES.items()}


def snap(value):
    """Round to the 5 nm drawing grid."""
    return round(round(value / GRID) * GRID, 6)

