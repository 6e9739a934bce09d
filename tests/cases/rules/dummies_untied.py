# =============================================================================
# dummies_untied.py  row_end_drain with the vias that tie its dummies removed
# =============================================================================
import klayout.db as db

from drawing import edit, gallery_cell, index, replace, shapes


def write(folder):
    def untie(layout, top):
        box = shapes(top, index(layout, "tap")).bbox()
        via = index(layout, "via")
        replace(top, via, shapes(top, via) - db.Region(db.Box(box.left, box.bottom, box.left + 450, box.top)))

    return edit(gallery_cell("row_end_drain", folder / "clean"), folder / "untied.gds", untie)
