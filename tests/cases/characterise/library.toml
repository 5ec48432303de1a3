# ------------------------------------------------------------------------------
# library.toml   small characterisation grid for the tests
# ------------------------------------------------------------------------------

name = "tc"

transitions = [0.02, 0.1, 0.4]
loads       = [0.001, 0.01]

reference = { transition = 0.1, load = 0.01 }

[[cell]]
name     = "tc_inv"
input    = "A"
output   = "Y"
function = "!A"
settle   = 2.0

[[cell]]
name     = "tc_buf"
input    = "A"
output   = "X"
function = "A"
bias     = { VB = 0.2 }
settle   = 2.0

[[cell]]
name = "tc_tap"
kind = "tap"

[[cell]]
name = "tc_fill"
kind = "fill"
