# =============================================================================
# devices_misspelt.matching.toml  The devices key misspelt as device
# =============================================================================
[[group]]
name   = "pair"
device = ["MA", "MB"]
ring   = "p"
form   = "common_centroid"
