# ------------------------------------------------------------------------------
# garbled.limits.toml   corner rows cut short
# ------------------------------------------------------------------------------
[[spec]]
name   = "comb_corner_square"
figure = "comb_corner.square_sq
