# =============================================================================
# row_end_drain_turned.py  row_end_drain with one finger of MA turned by 90°
# =============================================================================
"""The first finger of MA in the lowest row is redrawn with its gate across a
narrower diffusion of its own, so that the diffusion beside the gate lies
below it (tied by li1 to the left column's net) and above it (tied to the
right column's net). A poly riser beside that diffusion joins the gate to the
finger's old poly ends, so the gate keeps its net GA.
"""
import klayout.db as db

from drawing import edit, gallery_cell, index, shapes
from geometry import Drawn


def write(folder):
    clean = gallery_cell("row_end_drain", folder / "clean")
    fingers = [device for device in Drawn(clean, "row_end_drain").transistors if device.gate == "GA"]
    finger = min(fingers, key=lambda device: (device.y, device.x))

    def turn(layout, top):
        dbu = layout.dbu
        found = shapes(top, index(layout, "poly")) & shapes(top, index(layout, "diff"))
        gate = next(gate.bbox() for gate in found.each()
                    if gate.bbox().contains(db.DPoint(finger.x, finger.y).to_itype(dbu)))
        left, bottom, right, top_y = (value * dbu for value in (gate.left, gate.bottom, gate.right, gate.top))
        middle = (bottom + top_y) / 2

        def region(x1, y1, x2, y2):
            return db.Region(db.DBox(x1, y1, x2, y2).to_itype(dbu))

        # old finger out, its poly ends kept
        for layer in ("diff", "poly"):
            replace = shapes(top, index(layout, layer)) - region(left, bottom, right, top_y)
            top.shapes(index(layout, layer)).clear()
            top.shapes(index(layout, layer)).insert(replace)

        # turned finger: diffusion, gate across it, riser to the poly ends
        inner = (left + 0.10, right - 0.35)
        top.shapes(index(layout, "diff")).insert(region(inner[0], bottom, inner[1], top_y))
        top.shapes(index(layout, "poly")).insert(region(left + 0.05, middle - 0.25, right - 0.10, middle + 0.25))
        top.shapes(index(layout, "poly")).insert(region(right - 0.25, bottom, right - 0.10, top_y))

        # lower diffusion to the left column, upper to the right column
        x = (inner[0] + inner[1]) / 2
        for y, column in ((bottom + 0.30, left - 0.25), (top_y - 0.30, right + 0.25)):
            top.shapes(index(layout, "licon")).insert(region(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
            top.shapes(index(layout, "li1")).insert(region(min(x, column) - 0.085, y - 0.085,
                                                           max(x, column) + 0.085, y + 0.085))

    return edit(clean, folder / "turned.gds", turn)
