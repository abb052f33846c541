# Place every level-converting cell (a master with a VDDL pin) so that its VDDL met2 bar lies on a
# VDDL met2 strap drawn by pdn.tcl. Runs after global placement (POST_GLOBAL_PLACE_TCL).
#
# Slots are (row, strap) pairs where the strap spans the whole row; a cell goes to the free slot
# nearest its global-placement location, in the row's orientation (R0/MX: never MY, which would
# move the bar), without overlapping a fixed cell (taps) or a cell snapped before it.
# Snapped cells are FIRM, so detailed placement legalises the rest around them.
set block [ord::get_db_block]
set vddl [$block findNet VDDL]
if { $vddl == "NULL" } {
  utl::error FLW 901 "vddl_snap: no VDDL net (pdn.tcl did not run?)"
}

# VDDL met2 straps: {x_centre y_lo y_hi} in DBU
set straps {}
foreach swire [$vddl getSWires] {
  foreach w [$swire getWires] {
    if { [$w isVia] || [[$w getTechLayer] getName] != "met2" } { continue }
    lappend straps [list [expr {([$w xMin] + [$w xMax]) / 2}] [$w yMin] [$w yMax]]
  }
}

proc vddl_pin_x { master } {
  foreach mterm [$master getMTerms] {
    if { [$mterm getName] != "VDDL" } { continue }
    set box [[lindex [$mterm getMPins] 0] getGeometry]
    set b [lindex $box 0]
    return [expr {([$b xMin] + [$b xMax]) / 2}]
  }
  return ""
}

# occupied intervals per row index: list of {x_lo x_hi}
set rows [$block getRows]
array set busy {}
proc row_index { rows y } {
  set i 0
  foreach r $rows {
    if { [lindex [$r getOrigin] 1] == $y } { return $i }
    incr i
  }
  return -1
}
foreach inst [$block getInsts] {
  if { [$inst getPlacementStatus] ni {FIRM LOCKED COVER} && ![$inst isFixed] } { continue }
  set bb [$inst getBBox]
  set ri [row_index $rows [$bb yMin]]
  if { $ri >= 0 } { lappend busy($ri) [list [$bb xMin] [$bb xMax]] }
}

set cells {}
foreach inst [$block getInsts] {
  set px [vddl_pin_x [$inst getMaster]]
  if { $px != "" } { lappend cells [list $inst $px] }
}
if { [llength $cells] > 0 && [llength $straps] == 0 } {
  utl::error FLW 902 "vddl_snap: [llength $cells] cells have a VDDL pin but pdn.tcl drew no VDDL met2 strap"
}

set moved 0
foreach item $cells {
  lassign $item inst px
  set w [[$inst getMaster] getWidth]
  lassign [$inst getLocation] x0 y0
  set best ""
  set best_cost ""
  set ri 0
  foreach r $rows {
    set bb [$r getBBox]
    set ry [$bb yMin]
    set ryh [$bb yMax]
    foreach s $straps {
      lassign $s sx sylo syhi
      if { $sylo > $ry || $syhi < $ryh } { continue }
      set x [expr {$sx - $px}]
      if { $x < [$bb xMin] || $x + $w > [$bb xMax] } { continue }
      set free 1
      if { [info exists busy($ri)] } {
        foreach iv $busy($ri) {
          if { $x < [lindex $iv 1] && $x + $w > [lindex $iv 0] } { set free 0; break }
        }
      }
      if { !$free } { continue }
      set cost [expr {abs($x - $x0) + abs($ry - $y0)}]
      if { $best_cost == "" || $cost < $best_cost } {
        set best_cost $cost
        set best [list $ri $x $ry [$r getOrient]]
      }
    }
    incr ri
  }
  if { $best == "" } {
    utl::error FLW 903 "vddl_snap: no free VDDL strap slot for [$inst getName]"
  }
  lassign $best ri x y orient
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  lappend busy($ri) [list $x [expr {$x + $w}]]
  incr moved
}
puts "vddl_snap: [llength $straps] VDDL straps, $moved level-converting cells placed on them"
