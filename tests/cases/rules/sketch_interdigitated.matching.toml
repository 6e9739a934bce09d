# =============================================================================
# sketch_interdigitated.matching.toml  Sketched pair MA and MB, interdigitated
# =============================================================================
[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
form    = "interdigitated"
