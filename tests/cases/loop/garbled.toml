# ------------------------------------------------------------------------------
# garbled.toml   a sizes file that is no TOML
# ------------------------------------------------------------------------------
name = "pd_dlys_1"
[starved
kind = "degenerated"
