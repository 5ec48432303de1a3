# ------------------------------------------------------------------------------
# text_limit.limits.toml   a corner limit written as text
# ------------------------------------------------------------------------------
[[spec]]
name   = "comb_corner_square"
figure = "comb_corner.square_sq"
min    = "1.772"
max    = 1.808
