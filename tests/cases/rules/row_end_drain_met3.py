# =============================================================================
# row_end_drain_met3.py  row_end_drain with met3 over the gates of MA only
# =============================================================================
import klayout.db as db

from drawing import edit, gallery_cell, gates, index
from geometry import Drawn


def write(folder):
    clean = gallery_cell("row_end_drain", folder / "clean")
    centres = [db.DPoint(device.x, device.y) for device in Drawn(clean, "row_end_drain").transistors
               if device.gate == "GA"]

    def cover(layout, top):
        for gate in gates(layout, top).each():
            if any(gate.bbox().contains(point.to_itype(layout.dbu)) for point in centres):
                top.shapes(index(layout, "met3")).insert(gate)

    return edit(clean, folder / "met3.gds", cover)
