# ------------------------------------------------------------------------------
# temp_bool.toml   corner with a temperature written as a boolean
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = false
