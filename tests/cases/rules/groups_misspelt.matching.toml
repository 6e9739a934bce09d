# =============================================================================
# groups_misspelt.matching.toml  The group table misspelt as groups
# =============================================================================
[[groups]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centroid"
