# ------------------------------------------------------------------------------
# tapcell.tcl   pd_tap_1 columns around fixed cells
# ------------------------------------------------------------------------------

# Each row gets a tap every PLUMB_TAP_PITCH um and one at its right end.
# A tap that would land on a cell already fixed in the row moves to the
# cell's right edge, because pd_dlys_1 is wider than the pitch and ties its
# own wells. The kit's latch-up rules LU.a and LU.b allow 20 um to a tie.
set tap_pitch_um 14.4
if { [env_var_exists_and_non_empty PLUMB_TAP_PITCH] } {
  set tap_pitch_um $::env(PLUMB_TAP_PITCH)
}

set block  [ord::get_db_block]
set tap    [[ord::get_db] findMaster pd_tap_1]
if { $tap == "NULL" } {
  utl::error FLW 901 "plumb: tap master pd_tap_1 not found"
}
set tap_w  [$tap getWidth]
set pitch  [expr { round($tap_pitch_um * [$block getDbUnitsPerMicron]) }]

# Fixed spans
proc row_spans { block row } {
  set row_box [$row getBBox]
  set spans {}
  foreach inst [$block getInsts] {
    if { ![$inst isFixed] } {
      continue
    }
    set box [$inst getBBox]
    if { [$box yMin] < [$row_box yMax] && [$box yMax] > [$row_box yMin] } {
      lappend spans [list [$box xMin] [$box xMax]]
    }
  }
  return [lsort -integer -index 0 $spans]
}

proc blocked_until { spans lo hi } {
  foreach span $spans {
    if { $lo < [lindex $span 1] && $hi > [lindex $span 0] } {
      return [lindex $span 1]
    }
  }
  return -1
}

proc place_tap { block tap row x index } {
  set inst [odb::dbInst_create $block $tap "TAP_[$row getName]_$index"]
  $inst setOrient [$row getOrient]
  $inst setLocation $x [[$row getBBox] yMin]
  $inst setPlacementStatus FIRM
  return $inst
}

# Tap columns
set placed 0
foreach row [$block getRows] {
  set spans [row_spans $block $row]
  set row_box [$row getBBox]
  set x [$row_box xMin]
  set end [$row_box xMax]
  set last -1
  set index 0

  while { $x + $tap_w <= $end } {
    set until [blocked_until $spans $x [expr { $x + $tap_w }]]
    if { $until >= 0 } {
      set x $until
      continue
    }
    place_tap $block $tap $row $x $index
    set last $x
    incr index
    set x [expr { $x + $pitch }]
  }

  set x [expr { $end - $tap_w }]
  if { ($last < 0 || $x >= $last + $tap_w) && [blocked_until $spans $x $end] < 0 } {
    place_tap $block $tap $row $x $index
    incr index
  }
  if { $index == 0 } {
    utl::error FLW 902 "plumb: row [$row getName] has no room for a tap"
  }
  incr placed $index
}
utl::info FLW 903 "plumb: $placed pd_tap_1 placed"
