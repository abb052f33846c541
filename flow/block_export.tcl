# OpenROAD: from a routed block, write the netlist with power pins for LVS (BS_ODB -> BS_VERILOG).
# Cells inserted after the PDN step (CTS, hold and tie buffers) and dont-touch cells carry no
# supply connections in the db until the global connections are applied again.
read_db $::env(BS_ODB)
foreach inst [[ord::get_db_block] getInsts] { $inst setDoNotTouch 0 }
global_connect
write_verilog -include_pwr_gnd $::env(BS_VERILOG)
puts "BS_EXPORT_DONE"
