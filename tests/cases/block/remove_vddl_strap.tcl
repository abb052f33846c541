# Damaged copy for the power-grid check: the routed block with one VDDL met2 strap removed
# (the strap under the most level-converting cells). env: BS_ODB (in), BS_OUT (odb to write).
read_db $::env(BS_ODB)
set best ""
set best_n -1
foreach swire [[[ord::get_db_block] findNet VDDL] getSWires] {
  foreach w [$swire getWires] {
    if { [$w isVia] || [[$w getTechLayer] getName] != "met2" } { continue }
    set n 0
    foreach it [[[ord::get_db_block] findNet VDDL] getITerms] {
      set bb [[$it getInst] getBBox]
      if { [$bb xMin] < [$w xMin] && [$bb xMax] > [$w xMax] && [$bb yMin] >= [$w yMin] && [$bb yMax] <= [$w yMax] } { incr n }
    }
    if { $n > $best_n } { set best $w; set best_n $n }
  }
}
puts "BS_DAMAGE removed VDDL strap at x [expr {([$best xMin] + [$best xMax]) / 2000.0}] um over $best_n cells"
odb::dbSBox_destroy $best
write_db $::env(BS_OUT)
