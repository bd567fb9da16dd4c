# DELIBERATE TEST BUG (a correction that is not the bare-MiM figure), applied by
# tests/35_mim.test to a copy of flow/mimbare.tcl, never to the project: the bare
# figure is replaced by the tech file's area term alone, 84.03 aF/um^2 times W x L,
# so the rim fringe (about 0.95 fF for each 22.9 um unit) stays in the netlist twice. The
# figure still lies inside checks/mimcheck.tcl's tech-file bounds (it is the lower
# one), so the test catches it against a bare MiM extracted apart.
damage flow/mimbare.tcl {    return $c} {    return [expr {84.03e-18 * $w * $l}]}
