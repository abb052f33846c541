# Magic LVS extraction of one cell from GDS (run in a fresh work folder).
# env: GDS (abs path), CELL, OUT (spice file to write). Labels become ports (port makeall).
drc off
gds read $::env(GDS)
if {[lsearch -exact [cellname list allcells] $::env(CELL)] < 0} {
    puts "SIGNOFF_NOCELL $::env(CELL)"
    quit -noprompt
}
load $::env(CELL)
select top cell
port makeall
# connectivity only: no parasitics (coupling extraction took minutes on a routed block, same netlist)
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract do local
extract all
ext2spice lvs
ext2spice -o $::env(OUT)
puts "SIGNOFF_DONE"
quit -noprompt
