# ------------------------------------------------------------------------------
# other_rows.limits.toml   no row on a comb_corner figure
# ------------------------------------------------------------------------------
[[spec]]
name   = "comb_model_error"
figure = "comb_sweep.max_error_pct"
max    = 5
