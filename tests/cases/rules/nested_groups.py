# =============================================================================
# nested_groups.py  Two row_end_drain groups in one ring, one ring missing
# =============================================================================
from cerloom import netlist, pair, tech
from cerloom.guard import guard_ring
from conftest import ROOT, new_layout

ROWS = [["MA", "MB", "MB", "MA"], ["MB", "MA", "MA", "MB"]]


def write(folder):
    devices = pair.placed(netlist.read(ROOT / "cells" / "row_end_drain.spice").mos(), ROWS)
    layout = new_layout()
    canvas = pair.Canvas(layout, "row_end_drain")
    ringed, _ = pair.common_centroid(layout, "ringed", devices, ROWS, fingers=1, outer="d", group="pair")
    bare, _ = pair.common_centroid(layout, "bare", devices, ROWS, fingers=1, outer="d", group="pairb", ring=False)
    canvas.place(ringed)
    canvas.place(bare, tech.snap(ringed.dbbox().right + 3.0 - bare.dbbox().left), 0.0)
    left, bottom, right, top = canvas.bbox()
    guard_ring(canvas, (left - 1.0, bottom - 1.0, right + 1.0, top + 1.0), "p")
    path = folder / "nested.gds"
    layout.write(str(path))
    return path
