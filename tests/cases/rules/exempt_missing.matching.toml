# =============================================================================
# exempt_missing.matching.toml  row_end_drain without its exempt dummies
# =============================================================================
[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centroid"
