# =============================================================================
# row_end_drain_aabb.py  row_end_drain drawn in AABB order in both rows
# =============================================================================
from cerloom import pair
from drawing import gallery_cell

ROWS = [["MA", "MA", "MB", "MB"], ["MA", "MA", "MB", "MB"]]


# The generator refuses rows whose matched sets differ, so this copy declares
# no matched set to draw the fault that the check must find.
def draw(layout, schematic):
    return pair.common_centroid(layout, "row_end_drain", pair.placed(schematic.mos(), ROWS), ROWS,
                                fingers=1, outer="d", group="pair", matched=[])


def write(folder):
    return gallery_cell("row_end_drain", folder / "aabb", draw)
