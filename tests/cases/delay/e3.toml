# ------------------------------------------------------------------------------
# e3.toml   frozen mirror-starved E3 for exact sizes
# ------------------------------------------------------------------------------

# The sizing loop rewrites study/topology/e3.toml, so the tests that check
# exact widths and sums read this copy instead.

name  = "E3"
about = "mirror-starved stage, then two inverters, the last about four times X1"
pair_delay_tt_ps = 335

[starved]
kind         = "mirror"
switch_n     = { w = 1.3 }
switch_p     = { w = 2.6 }
starve_n     = { w = 1.0,  l = 0.9 }
starve_p     = { w = 2.95, l = 0.3 }
diode_p      = { w = 1.0,  l = 0.3 }
bias_n       = { w = 0.25, l = 0.9 }
degeneration = { w = 0.5,  l = 0.5 }

[[output]]
wn = 0.5
wp = 1.0

[[output]]
wn = 1.6
wp = 3.2
