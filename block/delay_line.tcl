# ------------------------------------------------------------------------------
# delay_line.tcl   clock and data delay cells side by side
# ------------------------------------------------------------------------------

# Each row from the second holds one clock and one data delay cell, abutted,
# so that the routed LVS sees two bias nets meet at one cell edge. The
# cells are fixed before the taps, which then step round them.
set pairs {
  {clk_dly_0 data_dly_0}
  {clk_dly_1 data_dly_1}
  {clk_dly_2 data_dly_2}
  {clk_dly_3 data_dly_3}
}

set block [ord::get_db_block]
set rows  [lsort -command {apply {{a b} {
  expr { [[$a getBBox] yMin] - [[$b getBBox] yMin] }
}}} [$block getRows]]
set tap_w [[[ord::get_db] findMaster pd_tap_1] getWidth]

set row_index 1
foreach pair $pairs {
  set row [lindex $rows $row_index]
  set x [expr { [[$row getBBox] xMin] + $tap_w }]
  foreach name $pair {
    set inst [$block findInst $name]
    if { $inst == "NULL" } {
      utl::error FLW 911 "plumb: delay cell $name not in the netlist"
    }
    $inst setOrient [$row getOrient]
    $inst setLocation $x [[$row getBBox] yMin]
    $inst setPlacementStatus FIRM
    set x [expr { $x + [[$inst getMaster] getWidth] }]
  }
  incr row_index
}
