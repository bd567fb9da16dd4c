# Planted faults of the Deskim requirements that are built (tests/cases/faults/*.tcl,
# each a deliberate test bug applied to a copy, never to the project). Each is first
# checked by hand analysis to cross its limit, then the benches and the figure checker
# must catch it. The faults not built yet stand in the list of unmet figures.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root spec tah_spec.tcl]
source [file join $::root spec corners.tcl]

proc damage {rel old new} {
    set path [file join $::copy $rel]
    spit $path [replace_once [slurp $path] $old $new]
}

test faults-1.1 {main switch cut to one unit: hand analysis crosses the on-resistance limit, and the bench and checker catch it} -body {
    set corner ss_3v0_125
    set d [case_dir faults/m1_one_unit]
    file copy [file join $::root cells] [file join $d cells]
    set ::copy $d
    source [file join $::cases faults m1_one_unit.tcl]
    # hand analysis: R_on ~ 1/W at the same L and overdrive, on the main job's figure
    set base [deskim::fig::read_file [file join $::build figures schematic $corner.fig]]
    set row [dict get $::rows ron_worst]
    set r0 [dict get [deskim::fig::row_value $row $base] value]
    set hand [expr {2.0 * $r0}]
    # the bench on the damaged copy, at the corner where R_on is worst
    exec tclsh [file join $::root benches run.tcl] -netlist [file join $d cells tah.spice] \
        -name fault -corner $corner -build $d
    set crow [dict get $::corners $corner]
    set res [deskim::fig::evaluate $::rows [list $corner $crow] {fault} \
        [list apply {{d netlist corner} {deskim::fig::read_file [file join $d figures $netlist $corner.fig]}} $d]]
    set v {}
    foreach r $res { if {[dict get $r row] eq "ron_worst"} { set v [list [dict get $r verdict] [dict get $r value]] } }
    lassign $v verdict sim
    list [expr {$hand > [dict get $row max]}] $verdict [expr {abs($sim / $hand - 1) < 0.15}]
} -result {1 FAIL 1}

cleanupTests
