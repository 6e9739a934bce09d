# =============================================================================
# exempt_in_group.matching.toml  A group device also exempt
# =============================================================================
exempt = ["DA", "DB", "MB"]

[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centroid"
