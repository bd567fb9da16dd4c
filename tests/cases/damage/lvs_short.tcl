# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: a second metal1 strap drawn from MI2's drain column
# (clkb) to its n-tap ring (vdd), beside the source strap: clkb shorted to vdd in the
# layout. LVS must fail, DRC stays clean.
damage cells/tah_layout.tcl {        set s0 [lindex [dict get $mi2 m1] $sc2]} {        set s9 [lindex [dict get $mi2 m1] $dc2]
        rect metal1 [lindex $s9 0] [lindex [dict get $r2 m1 b] 1] [lindex $s9 2] [lindex $s9 1]
        set s0 [lindex [dict get $mi2 m1] $sc2]}
