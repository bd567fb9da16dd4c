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


# ---- planted fault "inverter delay lengthened so the dummy overlaps tracking" (a patch
# on a copy of the schematic and the layout sizes): hand analysis first
# (hand/overlap.tcl, for the sampling-sequence clock of spec/seq.tcl), then LVS of the
# copy (it must pass: schematic and layout are damaged alike), its extraction, and the
# sampling sequence (benches/seq.tcl) on the copy's extracted netlist at the sequence's
# corners of the main job (tt and its two pedestal extremes), judged on the pedestal
# rows by deskim::fig::seq_results. Three patches: the fault, and one just inside and
# one just past the row's edge ----
source [file join $::root checks seqlib.tcl]
proc inverter_case {name patch {hand 1}} {
    set d [case_dir faults/$name]
    foreach sub {tech primitives cells flow checks spec hand benches} {
        file copy [file join $::root $sub] [file join $d $sub]
    }
    set ::copy $d
    source [file join $::cases faults $patch.tcl]
    set out [dict create]
    set old [pwd]; cd $d
    run_in $d layout.out {*}$::magic flow/layout.tcl
    run_in $d lvs.out sh flow/lvs.sh
    source [file join $::root checks signoff.tcl]
    dict set out lvs [dict get [deskim::signoff::lvs_json build/lvs/tah.json tah_pos] verdict]
    run_in $d extract.out {*}$::magic flow/extract.tcl
    if {$hand} {
        set rc [run_in $d hand.out tclsh hand/overlap.tcl -corner tt_3v3_27 -out build/hand]
        set h [dict create]
        foreach line [split [slurp build/hand/overlap_tt_3v3_27.txt] \n] {
            if {[llength $line] == 3 && [lindex $line 0] eq "OVERLAP"} { dict set h [lindex $line 1] [lindex $line 2] }
            if {[llength $line] == 4 && [lindex $line 0] eq "OVERLAP"} { dict set h [lindex $line 1] [lindex $line 2] [lindex $line 3] }
        }
        dict set out hand $h
    }
    cd $old
    # the main job's corner figures choose the corners; the copy's sequences run there
    file mkdir [file join $d build figures extracted]
    foreach f [glob [file join $::build figures extracted *.fig]] {
        file copy -force $f [file join $d build figures extracted]
    }
    set cs [exec tclsh [file join $::root checks seq_corners.tcl] -figdir [file join $::build figures]]
    foreach c $cs {
        exec tclsh [file join $::root benches seq.tcl] -netlist [file join $d build extract tah_rc.spice] \
            -name extracted -corner $c -build [file join $d build]
    }
    set seq [deskim::seq::load_spec [file join $::root spec seq.tcl]]
    set v {}
    foreach r [deskim::fig::seq_results $::rows $::corners $seq [file join $d build figures]] {
        if {[dict get $r row] in {ped_worst ped_mid}} {
            lappend v [list [dict get $r row] [dict get $r corner] [dict get $r verdict]]
        }
    }
    dict set out rows $v
    dict set out corners $cs
    dict set out tt [deskim::seq::read_file [file join $d build figures seq extracted tt_3v3_27.seq]]
    return $out
}
proc verdicts {rows} { return [lsort -unique [lmap r $rows {lindex $r 2}]] }

test faults-3.1 {inverter delay lengthened (20 um channel): by hand the dummy's channel forms only after the hold at every level, so the held value keeps M1's step alone, past the limit; LVS passes; the sequence fails both pedestal rows at all three corners; the bench within 35 % of M1's step at every level at tt} -body {
    set o [inverter_case inverter_slow inverter_slow]
    set h [dict get $o hand]
    set lim [dict get $::rows ped_worst max]
    set cross 1
    set close 1
    dict for {h_n lv} [dict get $o tt holds] {
        lassign $lv lev sim
        set hp [dict get $h dv_m1 $lev]
        if {abs($hp) <= $lim || abs([dict get $h ped $lev]) <= $lim} { set cross 0 }
        if {abs($sim / $hp - 1) > 0.35} { set close 0 }
    }
    set nfail 0
    foreach r [dict get $o rows] { if {[lindex $r 2] eq "FAIL"} { incr nfail } }
    list [dict get $o lvs] [dict get $h overlap] [expr {[dict get $h t_full] > [dict get $h t_hold]}] $cross \
        [expr {$nfail == 2 * [llength [dict get $o corners]]}] $close
} -result {PASS full 1 1 1 1}

test faults-3.2 {just inside (4 um channel): by hand clkb's rise ends inside the hold; LVS passes; clkb stands short of VDD at the end of every hold at tt, and both pedestal rows hold at all three corners} -body {
    set o [inverter_case inverter_just_inside inverter_just_inside]
    set h [dict get $o hand]
    set near 1
    dict for {n c} [dict get $o tt clkb] { if {!($c > 0.95 && $c < 0.9999)} { set near 0 } }
    list [dict get $o lvs] [dict get $h overlap] [expr {[dict get $h t_full] < [dict get $h t_hold]}] $near \
        [verdicts [dict get $o rows]] [llength [dict get $o rows]]
} -result {PASS none 1 1 PASS 6}

test faults-3.3 {just past (6 um channel): clkb is still under 95 % of VDD at the end of every hold at tt, and the sequence fails the pedestal row there (judged on the bench alone: the hand model leaves out what makes this rise slow)} -body {
    set o [inverter_case inverter_just_past inverter_just_past 0]
    set low 1
    dict for {n c} [dict get $o tt clkb] { if {$c >= 0.95} { set low 0 } }
    set tt {}
    foreach r [dict get $o rows] { if {[lindex $r 1] eq "tt_3v3_27"} { lappend tt [lindex $r 0] [lindex $r 2] } }
    list [dict get $o lvs] $low $tt
} -result {PASS 1 {ped_worst FAIL ped_mid FAIL}}

cleanupTests
