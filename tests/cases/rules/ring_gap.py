# =============================================================================
# ring_gap.py  A gallery cell with a one-grid-step slot in its ring
# =============================================================================
import klayout.db as db

from drawing import edit, gallery_cell, index, replace, shapes


def write(folder, name):
    def cut(layout, top):
        box = shapes(top, index(layout, "tap")).bbox()
        middle = round((box.bottom + box.top) / 2 / 5) * 5
        slot = db.Region(db.Box(box.left - 100, middle, box.left + 600, middle + 5))
        for layer in ("tap", "li1", "met1"):
            replace(top, index(layout, layer), shapes(top, index(layout, layer)) - slot)

    return edit(gallery_cell(name, folder / "clean"), folder / f"{name}_gap.gds", cut)
