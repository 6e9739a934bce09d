# =============================================================================
# drawing.py  Layouts drawn and edited for the matching check cases
# =============================================================================
"""Helpers of the recipes in tests/cases/rules, which write faulted GDS files.

sketch() draws a small NMOS group straight in klayout.db, so that a case keeps
its exact coordinates whatever the generators draw. A row is a string of
islands split by "|", each alternating diffusion nets and gates, such as
"S - S MA DA MA S". A "-" is a dummy gated by the ring net VSS, and any other
gate takes its gate net from gate_nets. Every diffusion column and every
active gate carries a met1 label of its net, and a met1 rail below each row
ties its dummies to the ring.
"""

import klayout.db as db

from cerloom import gallery, tech
from conftest import ROOT, gallery_module

CASES = ROOT / "tests" / "cases" / "rules"

# -----------------------------------------------------------------------------
# Sketch geometry, um
# -----------------------------------------------------------------------------
COLUMN = 0.50            # diffusion between two gates
CUT = 0.17               # licon and mcon
PAD = 0.26               # met1 over a contact
POLY_OVER = 0.13         # poly past the diffusion on the far side
STUB = 0.60              # poly past the diffusion on the contact side
ROW_GAP = 3.0
CLEARANCE = 1.0
TAP = 0.45


def index(layout, name):
    return layout.layer(*tech.layers()[name])


def shapes(top, layer):
    return db.Region(top.shapes(layer)).merged()


def replace(top, layer, region):
    top.shapes(layer).clear()
    top.shapes(layer).insert(region)


def edit(source, target, change):
    """Read source, flatten it, apply change(layout, top) and write target."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    change(layout, top)
    layout.write(str(target))
    return target


def gates(layout, top):
    return shapes(top, index(layout, "poly")) & shapes(top, index(layout, "diff"))


def lowest_row(layout, top):
    found = gates(layout, top)
    bottom = min(gate.bbox().bottom for gate in found.each())
    return sorted((gate for gate in found.each() if gate.bbox().bottom == bottom), key=lambda gate: gate.bbox().left)


def remove_gates(layout, top, chosen):
    poly = index(layout, "poly")
    region = shapes(top, poly)
    for gate in chosen:
        region -= region.interacting(db.Region(gate))
    replace(top, poly, region)


def gallery_cell(name, folder, draw=None, schematic=None):
    """The gallery cell name drawn into folder (by draw, if given, in place of its script)."""
    folder.mkdir(parents=True, exist_ok=True)
    return gallery.build(name, draw or gallery_module(name).draw, folder, schematic)


# -----------------------------------------------------------------------------
# Sketch
# -----------------------------------------------------------------------------
def sketch(path, name, rows, gate_nets, length=1.0, width=2.0, shifts=None, metal=(), rotate=False, group="pair"):
    """Write a p+ ringed NMOS group to path; shifts moves gate k of row r by dx um: {(r, k): dx}."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(name)
    shifts = shifts or {}

    def rect(layer, x1, y1, x2, y2):
        top.shapes(index(layout, layer)).insert(db.DBox(x1, y1, x2, y2))

    def contact(x, y, net=None):
        for layer in ("licon", "mcon"):
            rect(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        rect("li1", x - CUT / 2, y - CUT / 2 - 0.08, x + CUT / 2, y + CUT / 2 + 0.08)
        rect("met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        if net:
            top.shapes(index(layout, "met1.label")).insert(db.DText(net, db.DTrans(x, y)))

    pitch = length + COLUMN
    rails = []
    for number, row in enumerate(rows):
        bottom = number * (width + ROW_GAP)
        x, gate = 0.0, 0
        dummies = []
        for island in row.split("|"):
            tokens = island.split()
            nets, devices = tokens[0::2], tokens[1::2]
            if len(nets) != len(devices) + 1:
                raise ValueError(f"island {island!r} must alternate nets and gates, starting and ending on a net")
            for k, net in enumerate(nets):
                contact(x + COLUMN / 2 + k * pitch, bottom + width / 2, net)
            for k, device in enumerate(devices):
                left = x + COLUMN + k * pitch + shifts.get((number, gate), 0.0)
                middle = left + length / 2
                gate += 1
                if device == "-":
                    rect("poly", left, bottom - STUB, left + length, bottom + width + POLY_OVER)
                    contact(middle, bottom - STUB + CUT / 2 + 0.08)
                    dummies.append(middle)
                else:
                    rect("poly", left, bottom - POLY_OVER, left + length, bottom + width + STUB)
                    contact(middle, bottom + width + STUB - CUT / 2 - 0.08, gate_nets[device])
            end = x + len(devices) * pitch + COLUMN
            rect("diff", x, bottom, end, bottom + width)
            x = end + length
        rails.append((bottom - STUB + CUT / 2 + 0.08, max(dummies)))

    # ring, with every row's dummy rail run into its left side
    box = top.dbbox()
    x1, y1, x2, y2 = box.left - CLEARANCE, box.bottom - CLEARANCE, box.right + CLEARANCE, box.top + CLEARANCE
    for y, right in rails:
        rect("met1", x1 - TAP / 2, y - PAD / 2, right, y + PAD / 2)
    for side in ((x1 - TAP, y1 - TAP, x1, y2 + TAP), (x2, y1 - TAP, x2 + TAP, y2 + TAP),
                 (x1 - TAP, y1 - TAP, x2 + TAP, y1), (x1 - TAP, y2, x2 + TAP, y2 + TAP)):
        for layer in ("tap", "li1", "met1"):
            rect(layer, *side)
        rect("psdm", side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
        contact((side[0] + side[2]) / 2, (side[1] + side[3]) / 2)
    top.shapes(index(layout, "met1.label")).insert(db.DText("VSS", db.DTrans(x1 - TAP / 2, (y1 + y2) / 2)))
    top.shapes(index(layout, "text")).insert(db.DText(group, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    for layer, *corners in metal:
        rect(layer, *corners)
    if rotate:
        top.transform(db.Trans(db.Trans.R90))
    layout.write(str(path))
    return path
