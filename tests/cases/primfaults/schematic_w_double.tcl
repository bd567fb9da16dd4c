# DELIBERATE TEST BUG, applied by tests/15_primitives.test to a copy of the sources,
# never to the project: the guard-ring point's schematic gives the device twice the
# drawn width, so LVS with sizes must fail (point guardring n_min).
damage primitives/ringmos.tcl {W=[format %.3f $dw]} {W=[format %.3f [expr {2 * $dw}]]}
