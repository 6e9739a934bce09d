# =============================================================================
# exempt_text.matching.toml  Exempt given as one string
# =============================================================================
exempt = "DA"

[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centroid"
