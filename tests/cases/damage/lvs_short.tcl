# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: the metal1 strap from MI2 to its n-tap drawn from MI2's drain column (clkb) instead of its source column (vdd): clkb shorted to vdd in the layout. LVS must fail, DRC stays clean.
damage cells/tah_layout.tcl {set s2m [lindex [dict get $mi2 m1] 1]} {set s2m [lindex [dict get $mi2 m1] 0]}
