# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: MI1 drawn 0.505 um long for 0.5 um (0.995 % of the mean), just inside netgen's 1 % tolerance: LVS passes.
damage cells/tah_layout.tcl {lassign [tah_inverter_device n $wi $li $xb $xk $y1top]} {lassign [tah_inverter_device n $wi [expr {$li + 0.005}] $xb $xk $y1top]}
