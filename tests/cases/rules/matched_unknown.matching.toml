# =============================================================================
# matched_unknown.matching.toml  A matched set naming a device of no group
# =============================================================================
exempt = ["DA", "DB"]

[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centroid"
matched = [["MA", "MC"]]
