# ------------------------------------------------------------------------------
# odd.toml   inverter, starved stage, inverter
# ------------------------------------------------------------------------------

name = "ODD"
pair_delay_tt_ps = 335
cell = "pd_dlys_2"

[starved]
kind     = "plain"
switch_n = { w = 1.0 }
switch_p = { w = 0.5 }
starve_n = { w = 1.0, l = 0.9 }

[[input]]
wn = 0.3
wp = 0.6

[[output]]
wn = 0.5
wp = 1.0
