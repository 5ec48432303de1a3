# ------------------------------------------------------------------------------
# vdd_bool.toml   corner with a supply voltage written as a boolean
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = true
temp    = 25
