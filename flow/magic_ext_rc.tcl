# Magic R+C parasitic extraction (extresist) of one cell from GDS (run in a fresh work folder).
# env: GDS (abs path), CELL, OUT (spice file to write). w/l/ad/pd are in um (no unit suffix).
drc off
gds read $::env(GDS)
if {[lsearch -exact [cellname list allcells] $::env(CELL)] < 0} {
    puts "SIGNOFF_NOCELL $::env(CELL)"
    quit -noprompt
}
load $::env(CELL)
select top cell
port makeall
extract do local
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $::env(OUT)
puts "SIGNOFF_DONE"
quit -noprompt
