# =============================================================================
# form_key_misspelt.matching.toml  The form key misspelt as from
# =============================================================================
exempt = ["DA", "DB"]

[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
from    = "common_centroid"
