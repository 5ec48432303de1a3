# ------------------------------------------------------------------------------
# garbled.toml   corner table cut short
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt
