# ------------------------------------------------------------------------------
# unequal.toml   loop keys that move together but start unequal
# ------------------------------------------------------------------------------
name = "pd_dlys_1"

[starved]
kind         = "degenerated"
degeneration = { w = 0.5, l = 0.5, bars = 1 }

[[starved.stage]]
n = { w = 0.5, l = 0.35, fingers = 1 }
p = { w = 1.0, fingers = 1 }

[[starved.stage]]
n = { w = 0.6, l = 0.35, fingers = 1 }
p = { w = 1.0, fingers = 1 }

[loop]
band_ps = [500, 600]
weights = { vdd_sens = 1, vbn_sens = 1, mismatch = 1, energy = 1, area = 1 }

[[loop.size]]
name  = "slow_n_w"
keys  = ["starved.stage.0.n.w", "starved.stage.1.n.w"]
least = 0.30
most  = 1.00
step  = 0.05
