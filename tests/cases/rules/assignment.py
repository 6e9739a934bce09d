# =============================================================================
# assignment.py  Sketched gates that match no device, two devices, or no row
# =============================================================================
import klayout.db as db

from drawing import edit, index, shapes, sketch

GATES = {"MA": "GA", "MB": "GB"}
COMMON = "S - S MA DA MA S MB DB MB S MB DB MB S MA DA MA S - S"


def no_device(folder):
    """The first finger of MA gated by GX, a net of no device."""
    row = COMMON.replace("S MA DA", "S MX DA", 1)
    return sketch(folder / "no_device.gds", "sketch_pair", [row], GATES | {"MX": "GX"})


def two_devices(folder):
    """Two fingers whose nets are those of MA and of MC alike."""
    return sketch(folder / "two_devices.gds", "sketch_twins", ["S - S MA DA MA S - S"], GATES)


def one_side(folder):
    """The left dummy with its outer diffusion column cut away."""
    clean = sketch(folder / "one_side_clean.gds", "sketch_pair", [COMMON], GATES)

    def cut(layout, top):
        diff = index(layout, "diff")
        region = shapes(top, diff) - db.Region(db.Box(-10, -10, 500, 2010))
        top.shapes(diff).clear()
        top.shapes(diff).insert(region)

    return edit(clean, folder / "one_side.gds", cut)


def split_column(folder):
    """The column between the left dummy and MA's first finger cut across below its contact."""
    clean = sketch(folder / "split_clean.gds", "sketch_pair", [COMMON], GATES)

    def cut(layout, top):
        diff = index(layout, "diff")
        region = shapes(top, diff) - db.Region(db.Box(1500, 300, 2000, 350))
        top.shapes(diff).clear()
        top.shapes(diff).insert(region)

    return edit(clean, folder / "split.gds", cut)
