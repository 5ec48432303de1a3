# ------------------------------------------------------------------------------
# bias_nets.tcl   keep the back-gate bias nets untouched
# ------------------------------------------------------------------------------

# A buffer on a bias net would still pass LVS against the database netlist,
# so neither net may be buffered, resized or split by any later step.
foreach net {VBN_CLK VBN_DATA} {
  set_dont_touch [get_nets $net]
}
