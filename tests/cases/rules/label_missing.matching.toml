# =============================================================================
# label_missing.matching.toml  A group name that no label carries
# =============================================================================
exempt = ["DA", "DB"]

[[group]]
name    = "pairs"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centroid"
