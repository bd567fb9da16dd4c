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


# ---- planted fault "dummy doubled in the layout" (a patch on a copy of the layout
# sources): hand analysis first, then LVS of the copy, then the pedestal rows on the
# copy's extracted netlist at the corner where the pedestal is most positive ----
set ::magic [list magic -dnull -noconsole -rcfile \
    [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
proc run_in {dir log args} {
    set rc [catch {exec {*}$args > [file join $dir $log] 2>@1} msg opts]
    if {$rc == 0} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    return -1
}
test faults-2.1 {dummy doubled in the layout: hand analysis crosses the pedestal limit; LVS fails; the extracted copy fails both pedestal rows} -body {
    set corner ff_3v6_m40
    set d [case_dir faults/dummy_doubled]
    foreach sub {tech primitives cells flow checks spec hand} {
        file copy [file join $::root $sub] [file join $d $sub]
    }
    set ::copy $d
    source [file join $::cases faults dummy_doubled.tcl]
    # hand analysis: one more dV_MD (hand/relations.tcl at this corner, level 0) on
    # top of the main job's extracted pedestal at level 0
    run_in $d hand.out tclsh [file join $d hand relations.tcl] -corners $corner -out [file join $d build hand]
    set hf [slurp [file join $d build hand hand_$corner.fig]]
    regexp -line {^HAND dv_md 0 (\S+)$} $hf -> dvmd
    set base [deskim::fig::read_file [file join $::build figures extracted $corner.fig]]
    set p0 [lindex [deskim::fig::values_at [dict get $base figs] ped {0}] 1 0]
    set hand [expr {$p0 + $dvmd}]
    set lim [dict get $::rows ped_worst max]
    # the damaged copy: layout, LVS, extraction, bench
    set old [pwd]; cd $d
    run_in $d layout.out {*}$::magic flow/layout.tcl
    set lvsrc [run_in $d lvs.out sh flow/lvs.sh]
    source [file join $::root checks signoff.tcl]
    set lv [deskim::signoff::lvs_json build/lvs/tah.json tah_pos]
    run_in $d extract.out {*}$::magic flow/extract.tcl
    cd $old
    exec tclsh [file join $::root benches run.tcl] -netlist [file join $d build extract tah_rc.spice] \
        -name fault -corner $corner -build [file join $d build]
    set crow [dict get $::corners $corner]
    set res [deskim::fig::evaluate $::rows [list $corner $crow] {fault} \
        [list apply {{d netlist corner} {deskim::fig::read_file [file join $d figures $netlist $corner.fig]}} [file join $d build]]]
    set v {}
    foreach r $res {
        if {[dict get $r row] in {ped_worst ped_mid}} { lappend v [dict get $r row] [dict get $r verdict] }
    }
    set f [deskim::fig::read_file [file join $d build figures fault $corner.fig]]
    set sim [lindex [deskim::fig::values_at [dict get $f figs] ped {0}] 1 0]
    list [expr {$hand > $lim}] [expr {$lvsrc != 0}] [dict get $lv verdict] \
         [expr {[string match "*property*" [dict get $lv messages]] || [string match "*devices differ*" [dict get $lv messages]]}] \
         $v [expr {abs($sim / $hand - 1) < 0.3}]
} -result {1 1 FAIL 1 {ped_worst FAIL ped_mid FAIL} 1}

cleanupTests
