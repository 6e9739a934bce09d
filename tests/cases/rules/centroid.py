# =============================================================================
# centroid.py  Sketched pairs at and past the centroid limits
# =============================================================================
from drawing import sketch

GATES = {"MA": "GA", "MB": "GB"}

# units of two fingers, A B B A: both centroids on the row's centre
COMMON = "S - S MA DA MA S MB DB MB S MB DB MB S MA DA MA S - S"

# A B B A A B A B: centroids one gate pitch apart, half a unit pitch of two fingers
INTERDIGITATED = ("S - S MA DA MA S MB DB MB S MB DB MB S MA DA MA S MA DA MA S MB DB MB S MA DA MA S MB DB MB "
                  "S - S")


def common(folder, shift):
    """The first finger of MA moved right by shift um, so its centroid moves by a quarter of it."""
    path = folder / f"common_{round(shift * 1000)}nm.gds"
    return sketch(path, "sketch_pair", [COMMON], GATES, shifts={(0, 1): shift})


def interdigitated(folder, shift=0.0):
    """The first finger of MB moved right by shift um, so its centroid moves by an eighth of it."""
    path = folder / f"interdigitated_{round(shift * 1000)}nm.gds"
    return sketch(path, "sketch_wide", [INTERDIGITATED], GATES, shifts={(0, 3): shift})
