# Magic full-style DRC of one cell from GDS.
# env: GDS (abs path), CELL (top cell). Prints SIGNOFF_NOCELL if CELL is absent,
# one "DRCERR: <count>\t<rule>" line per rule and "DRC_TOTAL <n>" at the end.
# Counting uses `drc listall why` (boxes), never the "Total DRC errors" line.
drc off
gds read $::env(GDS)
if {[lsearch -exact [cellname list allcells] $::env(CELL)] < 0} {
    puts "SIGNOFF_NOCELL $::env(CELL)"
    quit -noprompt
}
load $::env(CELL)
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n 0
foreach {rule boxes} [drc listall why] {
    puts "DRCERR: [llength $boxes]\t$rule"
    incr n [llength $boxes]
}
puts "DRC_TOTAL $n"
quit -noprompt
