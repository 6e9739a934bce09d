# =============================================================================
# sketch_twins.matching.toml  Sketched devices MA and MC on the same nets
# =============================================================================
[[group]]
name    = "pair"
devices = ["MA", "MC"]
ring    = "p"
form    = "common_centroid"
