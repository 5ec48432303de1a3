# ------------------------------------------------------------------------------
# temp_string.toml   corner with a temperature written as a string
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = "25"
