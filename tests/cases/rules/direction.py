# =============================================================================
# direction.py  Sketched 1:2 pairs with balanced and unbalanced directions
# =============================================================================
from drawing import sketch

GATES = {"MA": "GA", "MB": "GB"}

# MA one source-left and one drain-left finger, MB two of each
BALANCED = "S - S MB DB MB S MA DA MA S MB DB MB S - S"

# MB's last finger starts a new diffusion on its source, so MB has three source-left fingers
UNBALANCED = "S - S MB DB MB S MA DA MA S MB DB | S MB DB - DB"


def balanced(folder, rotate=False):
    return sketch(folder / f"balanced{'_turned' if rotate else ''}.gds", "sketch_ratio", [BALANCED], GATES,
                  rotate=rotate)


def unbalanced(folder, rotate=False):
    return sketch(folder / f"unbalanced{'_turned' if rotate else ''}.gds", "sketch_ratio", [UNBALANCED], GATES,
                  rotate=rotate)
