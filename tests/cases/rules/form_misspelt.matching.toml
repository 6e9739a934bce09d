# =============================================================================
# form_misspelt.matching.toml  A form that is not one of the two
# =============================================================================
exempt = ["DA", "DB"]

[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centriod"
