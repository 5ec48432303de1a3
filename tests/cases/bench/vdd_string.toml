# ------------------------------------------------------------------------------
# vdd_string.toml   corner with a supply voltage written as a string
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = "1.20"
temp    = 25
