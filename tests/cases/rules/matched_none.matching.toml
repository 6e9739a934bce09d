# =============================================================================
# matched_none.matching.toml  row_end_drain declaring no matched set
# =============================================================================
exempt = ["DA", "DB"]

[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centroid"
matched = []
