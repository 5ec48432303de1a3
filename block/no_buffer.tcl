# ------------------------------------------------------------------------------
# no_buffer.tcl   resizer and clock-tree steps as no-ops
# ------------------------------------------------------------------------------

# The library has no buffer cell yet, and every resizer call stops with
# RSZ-0022 without one. The block is combinational, so nothing is lost.
proc repair_design_helper { args } {
  puts "plumb: repair_design skipped, the library has no buffer cell"
}

proc repair_clock_inverters { args } {
  puts "plumb: repair_clock_inverters skipped, the block has no clock net"
}

proc clock_tree_synthesis { args } {
  puts "plumb: clock_tree_synthesis skipped, the block has no clock net"
}
