# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: MI1 drawn 0.5 % narrower (0.995 um for 1.0 um), inside netgen's 1 % tolerance: LVS passes.
# The device is placed from the same damaged width, so the copy stays DRC-clean and
# only the device size is off.
damage cells/tah_layout.tcl {lassign [tah_inverter_device n $wi $li $xb $xk $y1top]} {lassign [tah_inverter_device n [expr {$wi * 0.995}] $li $xb $xk $y1top]}
