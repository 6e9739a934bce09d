# =============================================================================
# ring_unknown.matching.toml  A ring type that is neither p nor n
# =============================================================================
[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "x"
form    = "common_centroid"
