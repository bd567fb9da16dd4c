# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: MI1 drawn 1.5 % wider (1.015 um for 1.0 um), past netgen's 1 % tolerance: LVS must fail, DRC stays clean.
# MI1's place below the switch is computed from the same damaged width, so the copy
# stays DRC-clean and only the device size is off.
damage cells/tah_layout.tcl {set mi1y [expr {0 - $gapv - $wi}]} {set mi1y [expr {0 - $gapv - $wi * 1.015}]}
damage cells/tah_layout.tcl {set mi1 [mos -type n -w $wi -l $li} {set mi1 [mos -type n -w [expr {$wi * 1.015}] -l $li}
