# ------------------------------------------------------------------------------
# even.toml   starved stage and one inverter, non-inverting
# ------------------------------------------------------------------------------

name = "EVEN"

[starved]
kind     = "plain"
switch_n = { w = 1.0 }
switch_p = { w = 0.5 }
starve_n = { w = 1.0, l = 0.9 }

[[output]]
wn = 0.5
wp = 1.0
