# Well taps (bs_tap_1) in every row, placed so that the widest cell fits between two taps of a row
# right under a VDDL strap (see vddl_snap.tcl):
# - a tap just left of every BS_TAP_EVERY-th VDDL strap slot (slot x = strap - VDDL pin x),
#   rows alternately shifted by BS_TAP_SHIFT straps (checkerboard: the rows that share a well
#   have their taps in between);
# - one more tap at each row end;
# - the first and last rows take both phases: their outer well (the pwell below the first row,
#   the nwell above the last one if it is flipped) has no neighbour row to share taps with.
# BS_TAP_EVERY / BS_TAP_SHIFT are set by `border-shift block` from the widest cell and the
# latch-up distance (border_shift/block/platform.py checks the plan).
source [file join [file dirname [info script]] grid.tcl]
foreach var {BS_TAP_EVERY BS_TAP_SHIFT} {
  if { ![info exists ::env($var)] } {
    utl::error FLW 900 "$var is not set (run the flow through `border-shift block`)"
  }
}
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if { $master == "NULL" } {
  utl::error FLW 904 "tap cell $::env(TAP_CELL_NAME) not in the library"
}
set dbu [$block getDbUnitsPerMicron]
set tap_w [$master getWidth]
set core_x [[$block getCoreArea] xMin]
set first [expr {round(($bs_vddl_offset - $bs_vddl_pin_x) * $dbu) - $tap_w}]
set pitch [expr {round($::env(BS_TAP_EVERY) * $bs_vddl_pitch * $dbu)}]
set shift [expr {round($::env(BS_TAP_SHIFT) * $bs_vddl_pitch * $dbu)}]
set n 0
set r 0
set rows [$block getRows]
foreach row $rows {
  set bb [$row getBBox]
  set xs [list [$bb xMin] [expr {[$bb xMax] - $tap_w}]]
  set phases [list [expr {$r % 2}]]
  if { $r == 0 || $r == [llength $rows] - 1 } { set phases {0 1} }
  foreach phase $phases {
    set x [expr {$core_x + $first + $phase * $shift}]
    while { $x - $pitch >= [$bb xMin] + $tap_w } { set x [expr {$x - $pitch}] }
    for {} { $x + $tap_w <= [$bb xMax] } { set x [expr {$x + $pitch}] } {
      if { $x >= [$bb xMin] + $tap_w && $x + 2 * $tap_w <= [$bb xMax] } { lappend xs $x }
    }
  }
  foreach x [lsort -integer -unique $xs] {
    set inst [odb::dbInst_create $block $master "TAP_$n"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$bb yMin]
    $inst setPlacementStatus LOCKED
    incr n
  }
  incr r
}
puts "tapcell.tcl: $n taps, every $::env(BS_TAP_EVERY) VDDL straps, rows shifted by $::env(BS_TAP_SHIFT)"
