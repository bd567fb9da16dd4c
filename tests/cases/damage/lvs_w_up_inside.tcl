# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: MI1 drawn 1.0 % wider (1.010 um for 1.0 um, 0.995 % of the mean), just inside netgen's 1 % tolerance: LVS passes.
# MI1's place below the switch is computed from the same damaged width, so the copy
# stays DRC-clean and only the device size is off.
damage cells/tah_layout.tcl {set mi1y [expr {0 - $gapv - $wi}]} {set mi1y [expr {0 - $gapv - $wi * 1.010}]}
damage cells/tah_layout.tcl {set mi1 [mos -type n -w $wi -l $li} {set mi1 [mos -type n -w [expr {$wi * 1.010}] -l $li}
