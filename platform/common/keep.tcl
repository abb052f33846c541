# Keep the hand-placed design as written (run on 1_synth.odb, before any optimisation):
# - the buffers, inverters and tie cells the designer instantiated (u_*) are never resized or removed
#   (the resizer may size or unbuffer those; every other library cell is outside its reach:
#   dont-use, or the only cell of its function). Other u_* cells stay touchable so that the
#   resizer can still buffer the nets that load them (a dont_touch load pin blocks buffering);
# - the nets of VDDL-domain ports (*_l) get no buffers: only level-converting inputs may load them.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  set leaf [lindex [split [$inst getName] "./"] end]
  set master [[$inst getMaster] getName]
  if { [string match {u_*} $leaf] && [regexp {^bs_(buf|inv|conb)_} $master] } {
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
puts "keep.tcl: $kept hand-placed buffers/inverters and $low VDDL-domain input nets set dont_touch"
