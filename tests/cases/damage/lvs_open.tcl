# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: the li and metal1 straps from MI2's source column to its
# n-tap are not drawn, so MI2's source is open from vdd in the layout. LVS must fail;
# the column and the tap keep their own contacts and metal, so DRC stays clean.
damage cells/tah_layout.tcl {rect locali [lindex $s2 0] [lindex [dict get $ntp li] 1]} {list [lindex $s2 0] [lindex [dict get $ntp li] 1]}
damage cells/tah_layout.tcl {rect metal1 [lindex $s2m 0] [lindex [dict get $ntp m1] 1]} {list [lindex $s2m 0] [lindex [dict get $ntp m1] 1]}
