# Damaged copy for the router-DRC check: the routed block with one more met1 segment on a signal
# net (rst_n), drawn across the middle of the core over other nets' wires; then the router's own
# DRC engine (drt::check_drc) writes its report. env: BS_ODB (in), BS_RPT (report to write).
read_db $::env(BS_ODB)
set block [ord::get_db_block]
set core [$block getCoreArea]
set y [expr {([$core yMin] + [$core yMax]) / 2 / 370 * 370 + 185}]
set net [$block findNet rst_n]
set wire [$net getWire]
set enc [odb::dbWireEncoder]
$enc append $wire
$enc newPath [[ord::get_db_tech] findLayer met1] ROUTED
$enc addPoint [$core xMin] $y
$enc addPoint [$core xMax] $y
$enc end
drt::check_drc -output_file $::env(BS_RPT)
puts "BS_DAMAGE_DONE"
