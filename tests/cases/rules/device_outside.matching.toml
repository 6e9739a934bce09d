# =============================================================================
# device_outside.matching.toml  row_end_drain with MB in no group
# =============================================================================
exempt = ["DA", "DB"]

[[group]]
name    = "pair"
devices = ["MA"]
ring    = "p"
form    = "common_centroid"
