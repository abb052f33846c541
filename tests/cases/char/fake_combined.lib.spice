* hand-written stand-in for the kit's combined library: two sections
.lib tt
.param mc_mm_switch=0
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include "corners/tt.spice"
.endl tt

.lib ss
.param mc_mm_switch=0
.include continuous/parameters_fet_ss.spice
.endl ss
