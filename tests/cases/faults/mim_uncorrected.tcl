# DELIBERATE TEST BUG (the MiM counted twice), applied by tests/35_mim.test to a copy
# of flow/extract.tcl, never to the project: the netlist for simulation is Magic's
# netlist as written, with no capacitance taken off between the MiM's plate nets, so
# the metal4-over-metal3 area and rim fringe across each capm (45.02 fF for each of the
# two 22.9 um units, 90.03 fF in all)
# stand beside the model's own plate capacitance. checks/mimcheck.tcl must fail it.
damage flow/extract.tcl {    lassign [deskim_mim_correct $raw [file join $out mimbare]] net mims corr} {    lassign [deskim_mim_correct $raw [file join $out mimbare]] net mims corr
    set net $raw}
