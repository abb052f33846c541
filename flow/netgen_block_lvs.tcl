# netgen: LVS of a block, Magic extraction (BS_LAYOUT) against the routed netlist with power pins
# (BS_VERILOG) whose cells are defined by our hand-written CDL (BS_CELLS: the committed files' text,
# concatenated; a tap's LEF-only VPB/VNB ports appended to its .subckt line).
# netgen exits 0 whatever the result: the caller reads BS_OUT and its -json file.
set layout [readnet spice $::env(BS_LAYOUT)]
set source [readnet spice $::env(BS_CELLS)]
readnet verilog $::env(BS_VERILOG) $source
lvs "$layout $::env(BS_TOP)" "$source $::env(BS_TOP)" $::env(BS_SETUP) $::env(BS_OUT) -json
