# OpenROAD: check_power_grid on each supply of a routed block (BS_ODB, BS_NETS).
# Prints one "BS_PG <net> <pins> <rc>" line per net (pins = instance pins on that net);
# check_power_grid itself reports PSM-0039 per unconnected instance pin.
read_db $::env(BS_ODB)
foreach inst [[ord::get_db_block] getInsts] { $inst setDoNotTouch 0 }
global_connect
foreach name $::env(BS_NETS) {
  set net [[ord::get_db_block] findNet $name]
  if { $net == "NULL" } {
    puts "BS_PG $name 0 missing"
    continue
  }
  set pins [llength [$net getITerms]]
  set rc [catch { check_power_grid -net $name } msg]
  puts "BS_PG $name $pins $rc"
}
