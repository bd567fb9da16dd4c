# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: the metal1 strap from MI2's source column to its
# n-tap ring is not drawn, so MI2's source is open from vdd in the layout. LVS must fail;
# the column keeps its own contacts and metal1, so DRC stays clean.
damage cells/tah_layout.tcl {rect metal1 [lindex $s0 0] [lindex [dict get $r2 m1 b] 1] [lindex $s0 2] [lindex $s0 1]} {list [lindex $s0 0] [lindex [dict get $r2 m1 b] 1] [lindex $s0 2] [lindex $s0 1]}
