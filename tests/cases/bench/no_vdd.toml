# ------------------------------------------------------------------------------
# no_vdd.toml   corner without a supply voltage
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
temp    = 25
