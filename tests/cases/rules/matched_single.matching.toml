# =============================================================================
# matched_single.matching.toml  A matched set of one device
# =============================================================================
exempt = ["DA", "DB"]

[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centroid"
matched = [["MA"]]
