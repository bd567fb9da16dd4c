# DELIBERATE TEST BUG, applied by tests/30_layout.test to a copy of the sources, never
# to the project itself: MI1 drawn 0.51 um long for the schematic's 0.5 um (2 % of the mean; the 5 nm grid allows no step between 0.995 % and 1.98 %), past netgen's 1 % tolerance: LVS must fail, DRC stays clean.
damage cells/tah_layout.tcl {set mi1 [mos -type n -w $wi -l $li} {set mi1 [mos -type n -w $wi -l [expr {$li + 0.01}]}
