# =============================================================================
# sketch_common_centroid.matching.toml  Sketched pair MA and MB, common_centroid
# =============================================================================
[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centroid"
