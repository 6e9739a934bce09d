# =============================================================================
# metal.py  Sketched pair with met3 over part of one finger of MA
# =============================================================================
from drawing import sketch

GATES = {"MA": "GA", "MB": "GB"}
COMMON = "S - S MA DA MA S MB DB MB S MB DB MB S MA DA MA S - S"

# the first finger of MA spans x 2.0 to 3.0 um and y 0 to 2.0 um; MA holds 8 um2 of gate


def cover(folder, height):
    """met3 of 0.2 um by height over the first finger of MA."""
    path = folder / f"met3_{round(height * 1000)}nm.gds"
    return sketch(path, "sketch_pair", [COMMON], GATES, metal=[("met3", 2.2, 0.5, 2.4, 0.5 + height)])
