# ------------------------------------------------------------------------------
# garbled.toml   delay-cell sizes cut short
# ------------------------------------------------------------------------------

name = "G"

[starved]
kind     = "plain
switch_n = { w = 1.0 }
