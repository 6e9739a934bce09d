# =============================================================================
# nested_groups.matching.toml  Two groups of row_end_drain in one ring
# =============================================================================
exempt = ["DA", "DB"]

[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centroid"

[[group]]
name    = "pairb"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centroid"
