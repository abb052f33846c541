# Keep the hand-placed design as written (run on 1_synth.odb, before any optimisation):
# - the buffers, strong inverters and tie cells the designer instantiated (u_*) are never resized
#   or removed (the resizer may unbuffer or size down those; every other library cell is outside
#   its reach: dont-use, the smallest of its function, or the only one). Other u_* cells stay
#   touchable: a dont_touch load pin blocks buffering its net, and hold repair then fails
#   (RSZ-3009) instead of skipping it;
# - the nets of VDDL-domain ports (*_l) get no buffers: only level-converting inputs may load them.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  set leaf [lindex [split [$inst getName] "./"] end]
  set master [[$inst getMaster] getName]
  if { [string match {u_*} $leaf] && [regexp {^bs_(buf_|inv_4$|conb_)} $master] } {
    $inst setDoNotTouch 1
    incr kept
  }
}
set low 0
foreach bterm [[ord::get_db_block] getBTerms] {
  if { [$bterm getIoType] == "INPUT" && [string match {*_l} [regsub {\[[0-9]+\]$} [$bterm getName] ""]] } {
    [$bterm getNet] setDoNotTouch 1
    incr low
  }
}
puts "keep.tcl: $kept hand-placed buffers/inverters/ties and $low VDDL-domain input nets set dont_touch"
