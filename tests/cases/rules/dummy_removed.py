# =============================================================================
# dummy_removed.py  row_end_drain without the right dummy of its lowest row
# =============================================================================
from drawing import edit, gallery_cell, lowest_row, remove_gates


def write(folder):
    return edit(gallery_cell("row_end_drain", folder / "clean"), folder / "one_dummy.gds",
                lambda layout, top: remove_gates(layout, top, lowest_row(layout, top)[-1:]))
