# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: MI1 drawn 0.51 um long for the schematic's 0.5 um (2 % of the mean; the 5 nm grid allows no step between 0.995 % and 1.98 %), past netgen's 1 % tolerance: LVS must fail, DRC stays clean.
damage cells/tah_layout.tcl {lassign [tah_inverter_device n $wi $li $xb $xk $y1top]} {lassign [tah_inverter_device n $wi [expr {$li + 0.01}] $xb $xk $y1top]}
