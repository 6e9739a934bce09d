# =============================================================================
# matched_flat.matching.toml  Matched names not held in sets
# =============================================================================
exempt = ["DA", "DB"]

[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centroid"
matched = ["MA", "MB"]
