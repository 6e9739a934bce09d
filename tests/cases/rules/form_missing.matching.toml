# =============================================================================
# form_missing.matching.toml  A group without its form
# =============================================================================
exempt = ["DA", "DB"]

[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
