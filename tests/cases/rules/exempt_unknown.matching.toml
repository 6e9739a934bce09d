# =============================================================================
# exempt_unknown.matching.toml  Exempt naming a device of no schematic
# =============================================================================
exempt = ["DA", "DB", "DC"]

[[group]]
name    = "pair"
devices = ["MA", "MB"]
ring    = "p"
form    = "common_centroid"
