# floorplan.tcl repairs timing (unbuffer, size up, swap) without applying DONT_USE_CELLS, which
# the later stages do; unchecked it swapped the hand-placed CPN flip-flops for PHL/SLLS ones
# (same function). Apply the list before that repair too (PRE_FLOORPLAN_TCL).
set_dont_use $::env(DONT_USE_CELLS)
