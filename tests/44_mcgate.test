# The Monte Carlo rows in the figure gate (deskim::fig::mc_results, checks/figures.tcl):
# the pedestal rows judged over every sample and level, at the typical corner and at
# the corner where the corner run's extracted pedestal is worst. Inputs written here:
# Monte Carlo files of 5 samples, every sample well inside the limits but one, placed
# just past (or just inside) a limit, on each side; files missing, of another seed or
# sample count, at another supply; the worst corner unknown.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks mclib.tcl]
source [file join $::root spec tah_spec.tcl]
source [file join $::root spec corners.tcl]

set ::lv {0 0.0667 0.1333 0.2 0.2667 0.3333 0.4}
set ::mcspec {samples 5 seed 1 netlist extracted corners {tt_3v3_27 worst} rows {ped_worst ped_mid}}
# results of the corner run as evaluate gives them: ped_worst on extracted, worst at `wc`
proc corner_results {wc} {
    set out {}
    foreach c {tt_3v3_27 ss_3v0_125 ff_3v6_m40} {
        lappend out [dict create row ped_worst corner $c netlist extracted verdict PASS \
            value [expr {$c eq $wc ? 300e-6 : 100e-6}] margin 0.5 detail ""]
    }
    return $out
}
# one Monte Carlo file: 5 samples at 10..50 uV, with sample 3 at level `lev` set to `v`
proc mcfile {dir corner {lev ""} {v ""} {meta {}}} {
    set crow [dict get $::corners $corner]
    set m [dict merge [dict create seed 1 samples 5 vdd [dict get $crow vdd] temp [dict get $crow temp] \
        section [dict get $crow process]_mm] $meta]
    set t ""
    dict for {k x} $m { append t "META $k $x\n" }
    foreach s {1 2 3 4 5} {
        foreach l $::lv {
            set x [expr {$s * 10e-6}]
            if {$s == 3 && $l eq $lev} { set x $v }
            append t "MC ped $s $l $x\n"
        }
    }
    spit [file join $dir mc extracted $corner.mc] $t
}
proc judge_mc {dir wc} {
    lassign [deskim::fig::mc_results $::rows $::corners $::mcspec 5 [corner_results $wc] $dir] res st
    set out {}
    foreach r $res { lappend out [list [dict get $r row] [dict get $r corner] [dict get $r verdict]] }
    return $out
}

test mcgate-1.1 {every sample inside: PASS at tt and at the worst corner (ff_3v6_m40), both rows, netlist extracted-mc5} -body {
    set d [case_dir mcgate/pass]
    mcfile $d tt_3v3_27; mcfile $d ff_3v6_m40
    lassign [deskim::fig::mc_results $::rows $::corners $::mcspec 5 [corner_results ff_3v6_m40] $d] res st
    list [judge_mc $d ff_3v6_m40] [lsort -unique [lmap r $res {dict get $r netlist}]] [regexp {worst   50.00 uV \(sample 5, level} $st]
} -result {{{ped_worst tt_3v3_27 PASS} {ped_mid tt_3v3_27 PASS} {ped_worst ff_3v6_m40 PASS} {ped_mid ff_3v6_m40 PASS}} extracted-mc5 1}

test mcgate-1.2 {one sample just past +500 uV (at level 0) among passing ones FAILs ped_worst at that corner only; just inside PASSes} -body {
    set out {}
    foreach v {500.1e-6 499.9e-6} {
        set d [case_dir mcgate/hi$v]
        mcfile $d tt_3v3_27; mcfile $d ff_3v6_m40 0 $v
        lappend out [judge_mc $d ff_3v6_m40]
    }
    set out
} -result {{{ped_worst tt_3v3_27 PASS} {ped_mid tt_3v3_27 PASS} {ped_worst ff_3v6_m40 FAIL} {ped_mid ff_3v6_m40 PASS}} {{ped_worst tt_3v3_27 PASS} {ped_mid tt_3v3_27 PASS} {ped_worst ff_3v6_m40 PASS} {ped_mid ff_3v6_m40 PASS}}}

test mcgate-1.3 {one sample just past -500 uV at mid-range (level 0.2) FAILs both rows at that corner; just inside PASSes} -body {
    set out {}
    foreach v {-500.1e-6 -499.9e-6} {
        set d [case_dir mcgate/lo$v]
        mcfile $d tt_3v3_27 0.2 $v; mcfile $d ff_3v6_m40
        lappend out [judge_mc $d ff_3v6_m40]
    }
    set out
} -result {{{ped_worst tt_3v3_27 FAIL} {ped_mid tt_3v3_27 FAIL} {ped_worst ff_3v6_m40 PASS} {ped_mid ff_3v6_m40 PASS}} {{ped_worst tt_3v3_27 PASS} {ped_mid tt_3v3_27 PASS} {ped_worst ff_3v6_m40 PASS} {ped_mid ff_3v6_m40 PASS}}}

test mcgate-1.4 {one sample just past +500 uV at mid-range FAILs ped_mid on its max side} -body {
    set d [case_dir mcgate/midhi]
    mcfile $d tt_3v3_27 0.2 500.1e-6; mcfile $d ff_3v6_m40
    judge_mc $d ff_3v6_m40
} -result {{ped_worst tt_3v3_27 FAIL} {ped_mid tt_3v3_27 FAIL} {ped_worst ff_3v6_m40 PASS} {ped_mid ff_3v6_m40 PASS}}

test mcgate-1.5 {the worst corner follows the corner run: with ss_3v0_125 worst, its file is the one read (ff_3v6_m40's is not asked for)} -body {
    set d [case_dir mcgate/ss]
    mcfile $d tt_3v3_27; mcfile $d ss_3v0_125
    judge_mc $d ss_3v0_125
} -result {{ped_worst tt_3v3_27 PASS} {ped_mid tt_3v3_27 PASS} {ped_worst ss_3v0_125 PASS} {ped_mid ss_3v0_125 PASS}}

test mcgate-2.1 {ERROR, never a pass: the worst corner's file missing; another seed; fewer samples than asked; run at another supply; a garbled line} -body {
    set out {}
    set d [case_dir mcgate/missing]
    mcfile $d tt_3v3_27
    lappend out [lindex [judge_mc $d ff_3v6_m40] 2 2]
    foreach {name meta} {seed {seed 2} samples {samples 4} vdd {vdd 3.0}} {
        set d [case_dir mcgate/$name]
        mcfile $d tt_3v3_27; mcfile $d ff_3v6_m40 "" "" $meta
        lappend out [lindex [judge_mc $d ff_3v6_m40] 2 2]
    }
    set d [case_dir mcgate/garbled]
    mcfile $d tt_3v3_27; mcfile $d ff_3v6_m40
    set f [file join $d mc extracted ff_3v6_m40.mc]
    spit $f [string map {"MC ped 2 0.2 " "MC ped 2 0.2 x"} [slurp $f]]
    lappend out [lindex [judge_mc $d ff_3v6_m40] 2 2]
} -result {ERROR ERROR ERROR ERROR ERROR}

test mcgate-2.2 {the corner run's ped_worst ERROR at one corner: the worst corner is not known, its Monte Carlo rows ERROR; tt is still judged} -body {
    set d [case_dir mcgate/noworst]
    mcfile $d tt_3v3_27; mcfile $d ff_3v6_m40
    set cr [corner_results ff_3v6_m40]
    lset cr 1 [dict replace [lindex $cr 1] verdict ERROR value {}]
    lassign [deskim::fig::mc_results $::rows $::corners $::mcspec 5 $cr $d] res st
    lmap r $res {list [dict get $r corner] [dict get $r verdict]}
} -result {{tt_3v3_27 PASS} {tt_3v3_27 PASS} {worst ERROR} {worst ERROR}}

cleanupTests
