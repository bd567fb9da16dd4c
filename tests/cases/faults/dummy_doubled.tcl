# DELIBERATE TEST BUG (planted fault "dummy doubled in the layout", Deskim
# requirements, Planted faults), applied by tests/50_faults.test to a copy of the
# layout sources, never to the project: the switch's strip is drawn with nu dummy
# fingers at each end of M1 instead of nu/2, so the drawn MD has twice the gate area
# of the schematic's (W = 7.58 um for 3.79 um) while M1 keeps its 2*nu fingers.
# Hand analysis in the test: the pedestal moves by one more dV_MD, about +8 mV at
# ff, 3.6 V, -40 degC, past the specification's 500 uV; LVS must fail on MD's width.
damage primitives/switch.tcl {        set nh  [expr {$nu / 2}]} {        set nh  $nu}
damage primitives/switch.tcl {        set nf  [expr {3 * $nu}]} {        set nf  [expr {4 * $nu}]}
