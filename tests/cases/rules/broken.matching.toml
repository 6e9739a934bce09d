# =============================================================================
# broken.matching.toml  A table header left unclosed
# =============================================================================
[[group]
