# =============================================================================
# two_dummies.py  row_end_drain with two dummies at each row end
# =============================================================================
from cerloom import pair
from drawing import edit, gallery_cell, lowest_row, remove_gates

ROWS = [["MA", "MB", "MB", "MA"], ["MB", "MA", "MA", "MB"]]


def draw(layout, schematic):
    return pair.common_centroid(layout, "row_end_drain", pair.placed(schematic.mos(), ROWS), ROWS,
                                fingers=1, outer="d", group="pair", dummies=2)


def write(folder):
    return gallery_cell("row_end_drain", folder / "two", draw)


def lopsided(folder):
    """Both right dummies of the lowest row removed, so its left end holds two and its right end none."""
    return edit(write(folder), folder / "lopsided.gds",
                lambda layout, top: remove_gates(layout, top, lowest_row(layout, top)[-2:]))
