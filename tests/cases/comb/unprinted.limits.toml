# ------------------------------------------------------------------------------
# unprinted.limits.toml   a row on a corner value that is not printed
# ------------------------------------------------------------------------------
[[spec]]
name   = "comb_corner_round"
figure = "comb_corner.round_sq"
min    = 1.0
