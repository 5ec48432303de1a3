# ------------------------------------------------------------------------------
# stage.toml   pd_dlys_1's mirror-starved stage alone
# ------------------------------------------------------------------------------

# The stage's output is the cell's Y, so a capacitor on Y loads the starved node.
name = "stage"
pair_delay_tt_ps = 335
cell = "stage"

[starved]
kind         = "mirror"
switch_n     = { w = 0.8 }
switch_p     = { w = 1.6 }
starve_n     = { w = 2.56, l = 3.0 }
starve_p     = { w = 9.56, l = 2.0 }
diode_p      = { w = 3.19, l = 2.0 }
bias_n       = { w = 0.64, l = 3.0 }
degeneration = { w = 0.5,  l = 0.5 }
