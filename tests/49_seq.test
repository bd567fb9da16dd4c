# The clocked sampling sequence (spec/seq.tcl, benches/seq.tcl, checks/seqlib.tcl,
# checks/seq_corners.tcl, deskim::fig::seq_results): its clock against the acquisition
# time, the reader, the extremes, the agreement with the single-edge pedestal, the
# pedestal rows judged on every hold, and the main job's own files. Inputs written
# here: sequence files of eight holds, every hold well inside the limits but one, placed
# just past (or just inside) a limit, on each side; files missing, garbled, run with
# another clock or at another supply.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks seqlib.tcl]
source [file join $::root spec tah_spec.tcl]
source [file join $::root spec corners.tcl]

set ::seq [deskim::seq::load_spec [file join $::root spec seq.tcl]]
set ::order [dict get $::seq order]

# A sequence file: hold n at 10 + n uV, clkb 1 at every hold; changes: a dict
# {hold value}; meta: META values to replace
proc seqtext {corner {changes {}} {meta {}}} {
    set crow [dict get $::corners $corner]
    set m [dict merge [dict create vdd [dict get $crow vdd] temp [dict get $crow temp] \
        track [dict get $::seq track] hold [dict get $::seq hold] edge [dict get $::seq edge] \
        order [list $::order]] $meta]
    set t ""
    dict for {k x} $m { append t "META $k $x\n" }
    set n 0
    foreach lev $::order {
        incr n
        set v [format %.4g [expr {($n + 10) * 1e-6}]]
        if {[dict exists $changes $n]} { set v [dict get $changes $n] }
        append t "SEQ $n $lev $v\nCLKB $n 1\n"
    }
    append t "CLKB t50 1.5e-10\n"
    return $t
}
proc seqfile {dir corner args} {
    spit [file join $dir seq extracted $corner.seq] [seqtext $corner {*}$args]
}
# single-edge figure files: ped at level k = 11 + k uV (hold values are 10 + n uV, so
# the holds differ from them by at most a few uV); greatest at `hi`, least at `lo`
proc figfiles {dir hi lo} {
    set lv {0 0.0667 0.1333 0.2 0.2667 0.3333 0.4}
    foreach {c crow} $::corners {
        set t "META vdd [dict get $crow vdd]\nMETA temp [dict get $crow temp]\n"
        set k 0
        foreach l $lv {
            set v [expr {(11 + $k) * 1e-6}]
            if {$c eq $hi && $l eq "0"} { set v 300e-6 }
            if {$c eq $lo && $l eq "0.4"} { set v -40e-6 }
            append t "FIG ped $l $v\n"
            incr k
        }
        spit [file join $dir extracted $c.fig] $t
    }
}
proc judge_seq {dir} {
    set out {}
    foreach r [deskim::fig::seq_results $::rows $::corners $::seq $dir] {
        lappend out [list [dict get $r row] [dict get $r corner] [dict get $r verdict]]
    }
    return $out
}
# the hold number of the first hold at a level
proc hold_of {lev} { return [expr {[lsearch -exact $::order $lev] + 1}] }

# ---- the clock and the settings ----
test seq-1.1 {the track phase is at least the acquisition time to 12 bits, 13 ln2 / (2 pi bw), at this run's least extracted bandwidth; hold longer than the edge} -body {
    set least ""
    foreach {c crow} $::corners {
        set p [deskim::fig::read_file [file join $::build figures extracted $c.fig]]
        set got [deskim::fig::values_at [dict get $p figs] bw {0 0.0667 0.1333 0.2 0.2667 0.3333 0.4}]
        foreach v [lindex $got 1] { if {$least eq "" || $v < $least} { set least $v } }
    }
    set tacq [expr {13 * log(2) / (2 * acos(-1) * $least)}]
    list [expr {$least > 0}] [expr {[dict get $::seq track] >= $tacq}] [expr {[dict get $::seq hold] > [dict get $::seq edge]}]
} -result {1 1 1}

test seq-1.2 {the settings refuse: a key missing, a level not of the seven, an order that leaves a level out or only steps up, an edge as long as the hold, a negative track} -body {
    set d [case_dir seq/spec]
    set base [slurp [file join $::root spec seq.tcl]]
    set out {}
    foreach {name old new} {
        nokey   {    agree   5e-6} {}
        badlev  {0.2667 0.2\}} {0.2667 0.25\}}
        nolev   {0.2667 0.2\}} {0.2\}}
        uponly  {order   \{0.2 0 0.4 0.0667 0.3333 0.1333 0.2667 0.2\}} {order   \{0 0.0667 0.1333 0.2 0.2667 0.3333 0.4\}}
        edge    {edge    100e-12} {edge    4e-9}
        neg     {track   32e-9} {track   -32e-9}
    } {
        set p [file join $d $name.tcl]
        spit $p [replace_once $base [subst -nocommands -novariables $old] [subst -nocommands -novariables $new]]
        lappend out $name [catch {deskim::seq::load_spec $p}]
    }
    lappend out missing [catch {deskim::seq::load_spec [file join $d none.tcl]}]
    set out
} -result {nokey 1 badlev 1 nolev 1 uponly 1 edge 1 neg 1 missing 1}

test seq-1.3 {the order steps both up and down and holds every one of the seven levels; the rows are pedestal rows of the specification} -body {
    set ks [lmap l $::order {deskim::seq::level_k $l}]
    list [lsort -unique $ks] [expr {[llength $ks] >= 7}] \
        [lmap r [dict get $::seq rows] {dict get $::rows $r figure}]
} -result {{0 1 2 3 4 5 6} 1 {ped ped}}

# ---- the reader ----
test seq-2.1 {reader: the good case parses, eight holds, no error} -body {
    set d [deskim::seq::parse [seqtext tt_3v3_27]]
    list [dict get $d errors] [dict size [dict get $d holds]] [dict get $d holds 2] [dict get $d t50]
} -result {{} 8 {0 1.2e-05} 1.5e-10}

test seq-2.2 {reader: a garbled line, NaN, a duplicate hold, a removed hold, a hold at the wrong level, a missing META, a missing CLKB: each an error, never a skip} -body {
    set good [seqtext tt_3v3_27]
    set out {}
    foreach {name old new} {
        garbled {SEQ 3 0.4 1.3e-05} {SEQ 3 0.4 1.3e-05 junk}
        nan     {SEQ 3 0.4 1.3e-05} {SEQ 3 0.4 nan}
        dup     {SEQ 3 0.4 1.3e-05} "SEQ 3 0.4 1.3e-05\nSEQ 3 0.4 1.3e-05"
        gone    "SEQ 3 0.4 1.3e-05\n" {}
        wronglv {SEQ 3 0.4 1.3e-05} {SEQ 3 0.3333 1.3e-05}
        nometa  "META hold 4e-9\n" {}
        noclkb  "CLKB 5 1\n" {}
        not7    {SEQ 3 0.4 1.3e-05} {SEQ 3 0.5 1.3e-05}
    } {
        set d [deskim::seq::parse [replace_once $good $old $new]]
        lappend out $name [expr {[llength [dict get $d errors]] > 0}]
    }
    set out
} -result {garbled 1 nan 1 dup 1 gone 1 wronglv 1 nometa 1 noclkb 1 not7 1}

test seq-2.3 {reader: a missing file and an empty file are errors} -body {
    set d [case_dir seq/reader]
    spit [file join $d empty.seq] ""
    list [llength [dict get [deskim::seq::read_file [file join $d none.seq]] errors]] \
         [llength [dict get [deskim::seq::read_file [file join $d empty.seq]] errors]]
} -result {1 1}

test seq-2.4 {check_meta: supply and temperature each side of the tolerance; another hold time or order is named} -body {
    set out {}
    foreach {k v} {vdd 3.3011 vdd 3.3009 temp 27.6 temp 27.4 hold 5e-9 track 33e-9} {
        set d [deskim::seq::parse [seqtext tt_3v3_27 {} [list $k $v]]]
        lappend out $k [llength [deskim::seq::check_meta $d 3.3 27 $::seq]]
    }
    set d [deskim::seq::parse [seqtext tt_3v3_27 {} [list order [list [lreplace $::order 0 0 0.4]]]]]
    lappend out order [expr {[llength [deskim::seq::check_meta $d 3.3 27 $::seq]] > 0}]
} -result {vdd 1 vdd 0 temp 1 temp 0 hold 1 track 1 order 1}

# ---- extremes ----
test seq-3.1 {extremes: least and greatest over the two holds at 0.2, in both orders (never swapped)} -body {
    set a [deskim::seq::parse [seqtext tt_3v3_27 {1 10e-6 8 30e-6}]]
    set b [deskim::seq::parse [seqtext tt_3v3_27 {1 30e-6 8 10e-6}]]
    set ea [deskim::seq::extremes $a]; set eb [deskim::seq::extremes $b]
    lmap x [list [dict get $ea least 0.2] [dict get $ea greatest 0.2] [dict get $eb least 0.2] [dict get $eb greatest 0.2]] {format %.3g $x}
} -result {1e-05 3e-05 1e-05 3e-05}

test seq-3.2 {the pedestal extremes: a corner's single-edge file missing is an error of ped_extremes, and checks/seq_corners.tcl exits 1 naming the extreme it cannot find} -body {
    set d [case_dir seq/ext_missing]
    figfiles $d ff_3v6_m40 ss_3v6_125
    file delete [file join $d extracted tt_3v3_27.fig]
    set err [expr {[dict get [deskim::seq::ped_extremes $::corners [file join $d extracted]] error] ne ""}]
    set rc [catch {exec tclsh [file join $::root checks seq_corners.tcl] -figdir $d} msg]
    list $err $rc [string match "*no ped_greatest corner*" $msg]
} -result {1 1 1}

test seq-3.3 {the pedestal extremes: greatest and least corner, with the two corners swapped; checks/seq_corners.tcl prints tt and the two} -body {
    set out {}
    foreach {hi lo} {ff_3v6_m40 ss_3v6_125 ss_3v6_125 ff_3v6_m40} {
        set d [case_dir seq/ext2_$hi]
        figfiles $d $hi $lo
        set ex [deskim::seq::ped_extremes $::corners [file join $d extracted]]
        lappend out [dict get $ex ped_greatest] [dict get $ex ped_least]
    }
    lappend out [exec tclsh [file join $::root checks seq_corners.tcl] -figdir $d]
} -result {ff_3v6_m40 ss_3v6_125 ss_3v6_125 ff_3v6_m40 {tt_3v3_27
ss_3v6_125
ff_3v6_m40}}

# ---- agreement with the single-edge pedestal ----
test seq-4.1 {agree: one hold 4.9 uV off passes, 5.1 uV off fails, on each side; a level the single-edge file lacks and a garbled file are ERROR} -body {
    set figs [dict create ped {0 100e-6 0.0667 100e-6 0.1333 100e-6 0.2 100e-6 0.2667 100e-6 0.3333 100e-6 0.4 100e-6}]
    set out {}
    foreach dv {4.9e-6 5.1e-6 -4.9e-6 -5.1e-6} {
        set ch {}
        for {set n 1} {$n <= 8} {incr n} { dict set ch $n 100e-6 }
        dict set ch 4 [expr {100e-6 + $dv}]
        lappend out [dict get [deskim::seq::agree [deskim::seq::parse [seqtext tt_3v3_27 $ch]] $figs 5e-6] verdict]
    }
    set nofig [dict create ped {0 1e-6 0.0667 1e-6}]
    lappend out [dict get [deskim::seq::agree [deskim::seq::parse [seqtext tt_3v3_27]] $nofig 5e-6] verdict]
    lappend out [dict get [deskim::seq::agree [deskim::seq::parse "SEQ x"] $figs 5e-6] verdict]
} -result {PASS FAIL PASS FAIL ERROR ERROR}

# ---- the rows on every hold (the figure gate's seq_results) ----
# the extremes' sequence files hold the single-edge extremes at their levels
proc seq_case {name hi lo changes_tt} {
    set d [case_dir seq/$name]
    figfiles $d $hi $lo
    seqfile $d tt_3v3_27 $changes_tt
    seqfile $d $hi [list [hold_of 0] 300e-6]
    seqfile $d $lo [list [hold_of 0.4] -40e-6]
    return $d
}
test seq-5.1 {every hold inside: PASS at tt and at both extremes, both rows and agree_seq; netlist extracted-seq} -body {
    set d [seq_case pass ff_3v6_m40 ss_3v6_125 {}]
    set res [deskim::fig::seq_results $::rows $::corners $::seq $d]
    list [judge_seq $d] [lsort -unique [lmap r $res {dict get $r netlist}]]
} -result {{{ped_worst tt_3v3_27 PASS} {ped_mid tt_3v3_27 PASS} {agree_seq tt_3v3_27 PASS} {ped_worst ff_3v6_m40 PASS} {ped_mid ff_3v6_m40 PASS} {agree_seq ff_3v6_m40 PASS} {ped_worst ss_3v6_125 PASS} {ped_mid ss_3v6_125 PASS} {agree_seq ss_3v6_125 PASS}} extracted-seq}

test seq-5.2 {one hold just past +500 uV at level 0 FAILs ped_worst at that corner only; just inside passes; the same just past -500 uV at 0.4} -body {
    set out {}
    foreach {lev v} {0 500.1e-6 0 499.9e-6 0.4 -500.1e-6 0.4 -499.9e-6} {
        set d [seq_case w$lev$v ff_3v6_m40 ss_3v6_125 [list [hold_of $lev] $v]]
        set r {}
        foreach x [judge_seq $d] { if {[lindex $x 0] in {ped_worst ped_mid}} { lappend r [lindex $x 2] } }
        lappend out $r
    }
    set out
} -result {{FAIL PASS PASS PASS PASS PASS} {PASS PASS PASS PASS PASS PASS} {FAIL PASS PASS PASS PASS PASS} {PASS PASS PASS PASS PASS PASS}}

test seq-5.3 {mid-range: one of the two holds at 0.2 just past -500 uV FAILs both rows at that corner, just past +500 uV FAILs both; the first hold and the last, each alone} -body {
    set out {}
    foreach {h v} {1 -500.1e-6 8 -500.1e-6 1 500.1e-6 8 499.9e-6} {
        set d [seq_case m$h$v ff_3v6_m40 ss_3v6_125 [list $h $v]]
        set r {}
        foreach x [judge_seq $d] { if {[lindex $x 1] eq "tt_3v3_27" && [lindex $x 0] in {ped_worst ped_mid}} { lappend r [lindex $x 2] } }
        lappend out $r
    }
    set out
} -result {{FAIL FAIL} {FAIL FAIL} {FAIL FAIL} {PASS PASS}}

test seq-5.4 {ERROR, never a pass: an extreme's file missing, run with another hold, at another supply, garbled; a corner's single-edge file missing (the extremes not known: their rows ERROR, tt still judged)} -body {
    set out {}
    set d [seq_case e1 ff_3v6_m40 ss_3v6_125 {}]
    file delete [file join $d seq extracted ss_3v6_125.seq]
    lappend out [lsort -unique [lmap x [judge_seq $d] {expr {[lindex $x 1] eq "ss_3v6_125" ? [lindex $x 2] : "-"}}]]
    set d [seq_case e2 ff_3v6_m40 ss_3v6_125 {}]
    seqfile $d ff_3v6_m40 [list [hold_of 0] 300e-6] {hold 5e-9}
    lappend out [lsort -unique [lmap x [judge_seq $d] {expr {[lindex $x 1] eq "ff_3v6_m40" ? [lindex $x 2] : "-"}}]]
    set d [seq_case e3 ff_3v6_m40 ss_3v6_125 {}]
    seqfile $d tt_3v3_27 {} {vdd 3.0}
    lappend out [lsort -unique [lmap x [judge_seq $d] {expr {[lindex $x 1] eq "tt_3v3_27" ? [lindex $x 2] : "-"}}]]
    set d [seq_case e4 ff_3v6_m40 ss_3v6_125 {}]
    spit [file join $d seq extracted tt_3v3_27.seq] "[seqtext tt_3v3_27]SEQ garbled\n"
    lappend out [lsort -unique [lmap x [judge_seq $d] {expr {[lindex $x 1] eq "tt_3v3_27" ? [lindex $x 2] : "-"}}]]
    set d [seq_case e5 ff_3v6_m40 ss_3v6_125 {}]
    file delete [file join $d extracted ss_3v0_m40.fig]
    lappend out [judge_seq $d]
} -result {{- ERROR} {- ERROR} {- ERROR} {- ERROR} {{ped_worst tt_3v3_27 PASS} {ped_mid tt_3v3_27 PASS} {agree_seq tt_3v3_27 PASS} {ped_worst ped_greatest ERROR} {ped_mid ped_greatest ERROR} {agree_seq ped_greatest ERROR} {ped_worst ped_least ERROR} {ped_mid ped_least ERROR} {agree_seq ped_least ERROR}}}

# ---- the main job's sequence ----
test seq-6.1 {the main job ran the sequence at tt and at this run's two pedestal extremes; each file reads without error, at the corner's supply and temperature and with spec/seq.tcl's clock} -body {
    set cs [exec tclsh [file join $::root checks seq_corners.tcl]]
    set ex [deskim::seq::ped_extremes $::corners [file join $::build figures extracted]]
    set want {}
    foreach c [list tt_3v3_27 [dict get $ex ped_greatest] [dict get $ex ped_least]] { if {$c ni $want} { lappend want $c } }
    set out [list [expr {[split $cs \n] eq $want}]]
    foreach c $cs {
        set d [deskim::seq::read_file [file join $::build figures seq extracted $c.seq]]
        set crow [dict get $::corners $c]
        lappend out [concat [dict get $d errors] [deskim::seq::check_meta $d [dict get $crow vdd] [dict get $crow temp] $::seq]]
    }
    set out
} -result {1 {} {} {}}

test seq-6.2 {the sequence's pedestal at the end of every hold agrees with the single-edge pedestal at its level within spec/seq.tcl's few uV, at each of the three corners} -body {
    set out {}
    foreach c [exec tclsh [file join $::root checks seq_corners.tcl]] {
        set d [deskim::seq::read_file [file join $::build figures seq extracted $c.seq]]
        set f [deskim::fig::read_file [file join $::build figures extracted $c.fig]]
        lappend out [dict get [deskim::seq::agree $d [dict get $f figs] [dict get $::seq agree]] verdict]
    }
    set out
} -result {PASS PASS PASS}

test seq-6.3 {when each hold is read the dummy's gate is at VDD (clkb within 0.1 % of it): the bench reads a cancelled pedestal} -body {
    set out {}
    foreach c [exec tclsh [file join $::root checks seq_corners.tcl]] {
        set d [deskim::seq::read_file [file join $::build figures seq extracted $c.seq]]
        set ok 1
        dict for {n v} [dict get $d clkb] { if {abs($v - 1) > 1e-3} { set ok 0 } }
        lappend out $ok
    }
    set out
} -result {1 1 1}

test seq-6.4 {the figure table of the main job holds the sequence's rows at the three corners, all PASS} -body {
    source [file join $::build report verdict.tcl]
    set out {}
    foreach r $results {
        if {[dict get $r netlist] eq "extracted-seq"} { lappend out [list [dict get $r row] [dict get $r verdict]] }
    }
    lsort -unique $out
} -result {{agree_seq PASS} {ped_mid PASS} {ped_worst PASS}}

# ---- the runner ----
test seq-7.1 {runner: a rerun at tt gives the main job's records exactly} -body {
    set d [case_dir seq/rerun]
    exec tclsh [file join $::root benches seq.tcl] -netlist [file join $::build extract tah_rc.spice] \
        -name extracted -corner tt_3v3_27 -build $d
    set a [lsearch -all -inline -regexp [split [slurp [file join $d figures seq extracted tt_3v3_27.seq]] \n] {^(SEQ|CLKB|META)}]
    set b [lsearch -all -inline -regexp [split [slurp [file join $::build figures seq extracted tt_3v3_27.seq]] \n] {^(SEQ|CLKB|META)}]
    list [expr {$a eq $b}] [llength $a]
} -result {1 23}

test seq-7.2 {runner: a missing netlist, a netlist ngspice cannot read, a settings file with a level not of the seven, a corner not in the table without its conditions: each fails and leaves no file} -body {
    set d [case_dir seq/fail]
    spit [file join $d bad.spice] ".subckt tah in out clk vdd vss\nXbogus\n.ends tah\n"
    spit [file join $d seq.tcl] [replace_once [slurp [file join $::root spec seq.tcl]] "0.2667 0.2\}" "0.2667 0.25\}"]
    set out {}
    foreach {name args} [list \
        nonet [list -netlist [file join $d none.spice] -corner tt_3v3_27] \
        badnet [list -netlist [file join $d bad.spice] -corner tt_3v3_27] \
        badspec [list -netlist [file join $::build extract tah_rc.spice] -corner tt_3v3_27 -spec [file join $d seq.tcl]] \
        nocorner [list -netlist [file join $::build extract tah_rc.spice] -corner nokit_1v0_0]] {
        set rc [catch {exec tclsh [file join $::root benches seq.tcl] -name $name -build $d {*}$args 2>@1} msg]
        lappend out $name $rc [llength [glob -nocomplain [file join $d figures seq $name *.seq]]]
    }
    set out
} -result {nonet 1 0 badnet 1 0 badspec 1 0 nocorner 1 0}

test seq-7.3 {runner: the old file is deleted before the run, so a failed run leaves none} -body {
    set d [case_dir seq/old]
    spit [file join $d figures seq x tt_3v3_27.seq] [seqtext tt_3v3_27]
    catch {exec tclsh [file join $::root benches seq.tcl] -name x -build $d -corner tt_3v3_27 \
        -netlist [file join $d none.spice] 2>@1}
    file exists [file join $d figures seq x tt_3v3_27.seq]
} -result 0

cleanupTests
