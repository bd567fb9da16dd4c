# The conditions-of-use bench (benches/cond.tcl) and its library (checks/condlib.tcl):
# the reader on good, garbled and missing input (copies of tests/cases/cond/good.cond,
# taken from the run of "Deskim conditions of use", Figures, at tt_3v3_27 on the extracted netlist, with
# tests/cases/cond/good.fig of the same netlist and corner), the worst-corner choice
# on unequal inputs in both orders, each independent check against a factor of 2 and a
# swapped sign (or edge), the largest-resistance / slowest-fall search just past each
# side of the pedestal limits, and one real run of the bench at tt_3v3_27.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks condlib.tcl]
set ::cc [file join $::cases cond]
set ::good [slurp [file join $::cc good.cond]]
set ::gfig [deskim::fig::read_file [file join $::cc good.fig]]
set ::sw [deskim::cond::sweep $::root]
set ::lim [deskim::cond::ped_limits $::root]
set ::cio [deskim::cond::coupling [file join $::cc coupling.spice] in out]

# The text with the value of record FIG KEY changed by SCRIPT (a lambda of the old
# value) or deleted (SCRIPT {}); error unless exactly one such line.
proc with_rec {text fig key script} {
    set n 0
    set out {}
    foreach line [split $text \n] {
        if {[string index $line 0] ne "#" && [llength $line] == 4 && [lindex $line 0] eq "COND" && [lindex $line 1] eq $fig && [lindex $line 2] eq $key} {
            incr n
            if {$script eq ""} continue
            set line "COND $fig $key [apply [list v $script] [lindex $line 3]]"
        }
        lappend out $line
    }
    if {$n != 1} { error "with_rec: $fig $key on $n lines" }
    return [join $out \n]
}
proc times {k} { return "expr {$k * \$v}" }
proc parsed {text} { deskim::cond::parse $text }
# verdict of check NAME on TEXT
proc check_of {text name} {
    foreach r [deskim::cond::checks [parsed $text] $::gfig $::lim $::sw $::cio] {
        if {[lindex $r 0] eq $name} { return [lindex $r 1] }
    }
    error "no check $name"
}

# ---- reader ----
test cond-1.1 {reader: the case file parses, has every record, and passes every check} -body {
    set p [deskim::cond::read_file [file join $::cc good.cond]]
    set v {}
    foreach r [deskim::cond::checks $p $::gfig $::lim $::sw $::cio] { lappend v [lindex $r 1] }
    list [dict get $p errors] [deskim::cond::require $p $::sw] \
        [deskim::cond::check_conditions $p [dict create vdd 3.3 temp 27]] [lsort -unique $v] [llength $v]
} -result {{} {} {} PASS 10}
test cond-1.2 {reader: a missing file and an empty file are errors, and no value is read} -body {
    set d [case_dir cond-empty]
    spit [file join $d empty.cond] "\n"
    set a [deskim::cond::read_file [file join $d nothere.cond]]
    set b [deskim::cond::read_file [file join $d empty.cond]]
    list [regexp {^missing file} [lindex [dict get $a errors] 0]] [regexp {^empty file} [lindex [dict get $b errors] 0]] \
        [catch {deskim::cond::value $a acq rise}] [llength [deskim::cond::require $a $::sw]]
} -result {1 1 1 178}
test cond-1.3 {reader: a field missing, an unknown record, a stray word, a broken brace are each one error} -body {
    set r {}
    foreach extra {{COND acq rise} {COND acq_time rise 1e-8} {hello} "COND acq rise \{1e-8"} {
        lappend r [llength [dict get [parsed "$::good\n$extra"] errors]]
    }
    set r
} -result {1 1 1 1}
test cond-1.4 {reader: NaN and inf where a number is due are errors; r_max may be the word none or beyond, not nan} -body {
    set r {}
    foreach {fig key v} {acq rise nan droop i0o0.4 -nan ped_r r30/0.2 NaN cclk_ac 3/40 inf r_max - nan tf_max - nAn} {
        set p [parsed [with_rec $::good $fig $key [list return $v]]]
        lappend r [regexp {is not a number} [lindex [dict get $p errors] 0]]
    }
    foreach w {none beyond} {
        lappend r [llength [dict get [parsed [with_rec $::good r_max - [list return $w]]] errors]]
    }
    set r
} -result {1 1 1 1 1 1 0 0}
test cond-1.5 {reader: each missing record is named (a pedestal level of a search point, an AC point, a droop key, META)} -body {
    set r {}
    foreach {fig key} {ped_r r48/0.2 ft_ac 0.1667 cclk_ac 40/40 droop i0.4o0.0667 acq_end fall rb_temp droop} {
        lappend r [deskim::cond::require [parsed [with_rec $::good $fig $key {}]] $::sw]
    }
    lappend r [deskim::cond::require [parsed [regsub -line {^META temp .*$} $::good ""]] $::sw]
} -result {{{missing: COND ped_r r48/0.2}} {{missing: COND ft_ac 0.1667}} {{missing: COND cclk_ac 40/40}} {{missing: COND droop i0.4o0.0667}} {{missing: COND acq_end fall}} {{missing: COND rb_temp droop}} {{missing: META temp}}}
test cond-1.6 {reader: a record given twice is an error; a deck at another temperature or supply than its corner is named} -body {
    set p [parsed "$::good\nCOND acq rise 1e-8"]
    set row [dict create vdd 3.3 temp 27]
    list [llength [dict get $p errors]] \
        [deskim::cond::check_conditions [parsed [with_rec $::good rb_temp clk {return 27.6}]] $row] \
        [deskim::cond::check_conditions [parsed [with_rec $::good rb_vdd acq {return 3.302}]] $row] \
        [deskim::cond::check_conditions [parsed [with_rec $::good rb_temp clk {return 27.4}]] $row]
} -result {1 {clk: temperature 27.6 degC is not the corner's 27 degC} {acq: supply 3.302 V is not the corner's 3.3 V} {}}
test cond-1.7 {the pedestal limits are the specification's rows ped_worst and ped_mid} -body {
    set l [deskim::cond::ped_limits $::root]
    list [dict get $l worst_max] [dict get $l mid_level] [dict get $l mid_min] [dict get $l mid_max]
} -result {500e-6 0.2 -500e-6 500e-6}
test cond-1.8 {the in-out wiring capacitance: C lines of subckt tah between the nets in and out (sub-nodes, either order)} -body {
    format %.5g $::cio
} -result 8.5319e-16

# ---- worst corner: unequal inputs, both orders ----
test cond-2.1 {worst: maxabs, max and min each pick their own corner in both orders} -body {
    set r {}
    foreach cv {{a -3e-4 b 2e-4} {b 2e-4 a -3e-4}} { lappend r [deskim::cond::worst maxabs $cv] }
    foreach cv {{a 1.2e-8 b 2.0e-8} {b 2.0e-8 a 1.2e-8}} { lappend r [deskim::cond::worst max $cv] }
    foreach cv {{a 47 b 34} {b 34 a 47}} { lappend r [deskim::cond::worst min $cv] }
    set r
} -result {{a -3e-4} {a -3e-4} {b 2.0e-8} {b 2.0e-8} {b 34} {b 34}}
test cond-2.2 {worst: for the searches none is worse than any number, beyond better; a word elsewhere is an error} -body {
    list [deskim::cond::worst min {a beyond b 300 c none}] [deskim::cond::worst min {a beyond b 300}] \
        [catch {deskim::cond::worst max {a none b 3}}] [catch {deskim::cond::worst maxabs {a 1 b nan}}]
} -result {{c none} {b 300} 1 1}
test cond-2.3 {worst: the sense of each figure (largest R and slowest fall: least; acquisition, clk C, energy: greatest; pedestal, droop, couplings: magnitude)} -body {
    lmap n {r_max tf_max acq cclk e_cycle ped_r30 ped_tf300 droop feedthrough psr} { deskim::cond::sense_of $n }
} -result {min min max max max maxabs maxabs maxabs maxabs maxabs}

# ---- each check: a factor of 2 and a swapped sign or edge ----
test cond-3.1 {ped_fig: the 0-ohm pedestal at one level doubled, or of the other sign, fails} -body {
    set r {}
    foreach s [list [times 2] [times -1]] {
        set t [with_rec [with_rec $::good ped_r r0/0 $s] ped_tf tf100/0 $s]
        lappend r [check_of $t ped_fig]
    }
    lappend r [check_of [with_rec $::good ped_r r0/0.0667 [times 1.02]] ped_fig]
} -result {FAIL FAIL FAIL}
test cond-3.2 {feedthrough: doubled, halved or of the other sign fails (AC check; halved also under the wiring floor)} -body {
    set r {}
    foreach k {2 0.5 -1} {
        set t [with_rec $::good ft_dout - [times $k]]
        lappend r [check_of $t ft_ac] [check_of $t ft_wire]
    }
    set r
} -result {FAIL PASS FAIL FAIL FAIL FAIL}
test cond-3.3 {supply coupling: doubled or of the other sign fails} -body {
    list [check_of [with_rec $::good psr_dout 0.2 [times 2]] psr_ac] [check_of [with_rec $::good psr_dout 0.2 [times -1]] psr_ac] \
         [check_of [with_rec $::good psr_dvdd 0.2 [times 2]] psr_ac]
} -result {FAIL FAIL FAIL}
test cond-3.4 {acquisition: doubled or halved fails; the faster edge taken for the slower (min for max) fails; out of the band at the end fails} -body {
    set rise [deskim::cond::value [parsed $::good] acq rise]
    set fall [deskim::cond::value [parsed $::good] acq fall]
    list [check_of [with_rec $::good acq rise [times 2]] acq_bw] [check_of [with_rec $::good acq rise [times 0.5]] acq_bw] \
        [check_of [with_rec $::good acq rise [list return $fall]] acq_bw] \
        [check_of [with_rec $::good acq_end fall {return 2e-4}] acq_bw]
} -result {FAIL FAIL FAIL FAIL}
test cond-3.5 {clk capacitance: the rising edge's charge doubled fails; the two edges swapped (negative C) fails} -body {
    set q [parsed $::good]
    set t [with_rec [with_rec $::good clk_charge rise [list return [deskim::cond::value $q clk_charge fall]]] \
        clk_charge fall [list return [deskim::cond::value $q clk_charge rise]]]
    list [check_of [with_rec $::good clk_charge rise [times 2]] cclk_ac] [check_of $t cclk_ac]
} -result {FAIL FAIL}
test cond-3.6 {energy: the vdd charge or the clk source energy doubled, or of the other sign, fails against its counter} -body {
    list [check_of [with_rec $::good vdd_charge cycle [times 2]] count] [check_of [with_rec $::good vdd_charge cycle [times -1]] count] \
         [check_of [with_rec $::good clk_energy src [times 2]] count] [check_of [with_rec $::good clk_energy src [times -1]] count]
} -result {FAIL FAIL FAIL FAIL}
test cond-3.7 {droop: one key doubled or of the other sign fails against leak/chold} -body {
    list [check_of [with_rec $::good droop i0o0.4 [times 2]] droop] [check_of [with_rec $::good droop i0.4o0 [times -1]] droop]
} -result {FAIL FAIL}
test cond-3.8 {a check whose input is missing is ERROR, never PASS: no .fig ped, no chold, no wiring capacitance} -body {
    set nofig [dict create figs {} meta {} errors {}]
    set r {}
    foreach x [deskim::cond::checks [parsed $::good] $nofig $::lim $::sw ""] {
        if {[lindex $x 0] in {ped_fig ft_wire acq_bw droop}} { lappend r [lindex $x 1] }
    }
    set r
} -result {ERROR ERROR ERROR ERROR}

# ---- the largest-resistance / slowest-fall search ----
# seven pedestals, all small, with level 0 (ped_worst) or level 0.2 (ped_mid) set to v
proc seven {v {at 0}} {
    set p [lrepeat 7 1e-5]
    lset p [lsearch -exact $deskim::cond::levels $at] $v
    return $p
}
test cond-4.1 {passes: just under the limit passes, just over fails, on each side, for both rows} -body {
    lmap v {4.999e-4 5.001e-4 -4.999e-4 -5.001e-4 5e-4} { deskim::cond::passes [seven $v] $::lim }
} -result {1 0 1 0 1}
test cond-4.2 {edge: the largest passing point with the next simulated point failing, 1 ohm apart; on either limit side} -body {
    set r {}
    foreach {a b} {4.99e-4 5.01e-4 -4.99e-4 -5.01e-4} {
        set pts [dict create 0 [seven 1e-4] 30 [seven 3e-4] 47 [seven $a] 48 [seven $b] 100 [seven 1e-3]]
        lappend r [deskim::cond::edge $pts 1 $::lim]
    }
    set pts [dict create 0 [seven 1e-4] 47 [seven 1e-4 0.2] 48 [seven -5.01e-4 0.2]]
    lappend r [deskim::cond::edge $pts 1 $::lim]
} -result {{value 47 next 48} {value 47 next 48} {value 47 next 48}}
test cond-4.3 {edge: no passing point is none; a passing top point is beyond; a gap over the resolution is an error} -body {
    list [deskim::cond::edge [dict create 0 [seven 6e-4] 30 [seven 7e-4]] 1 $::lim] \
         [deskim::cond::edge [dict create 0 [seven 1e-4] 1000 [seven 2e-4]] 1 $::lim] \
         [catch {deskim::cond::edge [dict create 0 [seven 1e-4] 47 [seven 1e-4] 49 [seven 6e-4]] 1 $::lim} m] $m
} -result {{value none} {value beyond top 1000} 1 {search unfinished: 47 passes, 49 fails, 2 apart (resolution 1)}}
test cond-4.4 {edge: with a failing point below a passing run, the highest pass-to-fail pair is taken} -body {
    deskim::cond::edge [dict create 0 [seven 6e-4] 30 [seven 1e-4] 31 [seven 6e-4] 60 [seven 1e-4] 61 [seven 6e-4]] 1 $::lim
} -result {value 60 next 61}
test cond-4.5 {r_search and tf_search: the deck's claim differing from its points fails; a missing failing point is ERROR} -body {
    set t1 [with_rec $::good r_max - [times 1]]
    set p [parsed $::good]
    set rm [deskim::cond::value $p r_max -]
    set tm [deskim::cond::value $p tf_max -]
    set t2 [with_rec $::good r_max - [list return [expr {$rm - 1}]]]
    set t3 [with_rec $::good tf_next - [list return [expr {[deskim::cond::value $p tf_next -] + 1}]]]
    set nx [deskim::cond::value $p r_next -]
    set t4 $::good
    foreach l $deskim::cond::levels { set t4 [with_rec $t4 ped_r r$nx/$l {}] }
    list [check_of $t1 r_search] [check_of $t2 r_search] [check_of $t3 tf_search] [check_of $t4 r_search]
} -result {PASS FAIL FAIL ERROR}

# ---- the bench: one real run, and runs that must fail without a file ----
proc cond_run {case netlist args} {
    set d [file join $::build cases cond $case]
    set rc [catch {exec tclsh [file join $::root benches cond.tcl] -netlist $netlist -name $case \
        -corner tt_3v3_27 -build $d {*}$args 2>@1} out]
    return [list $rc [file join $d figures cond $case tt_3v3_27.cond] $out]
}
test cond-5.1 {extracted cell at tt: a clean run writes every record, and each check that needs no other file passes} -body {
    file delete -force [file join $::build cases cond extracted]
    lassign [cond_run extracted [file join $::build extract tah_rc.spice]] rc f out
    set p [deskim::cond::read_file $f]
    set v {}
    foreach r [deskim::cond::checks $p $::gfig $::lim $::sw $::cio] {
        if {[lindex $r 0] in {r_search tf_search ft_ac psr_ac cclk_ac count}} { lappend v [lindex $r 1] }
    }
    set figs [deskim::cond::figures $p $::sw $::lim]
    set num 0
    dict for {k x} $figs { if {[deskim::cond::isnum $x]} { incr num } }
    list $rc [dict get $p errors] [deskim::cond::require $p $::sw] \
        [deskim::cond::check_conditions $p [dict create vdd 3.3 temp 27]] $v $num [dict size $figs]
} -result {0 {} {} {} {PASS PASS PASS PASS PASS PASS} 23 23}
test cond-5.2 {runner: a missing netlist and a run stopped by its time-out fail and leave no file (a stale one is deleted)} -body {
    set r {}
    foreach {case net args} [list nonet [file join $::build cases nothere.spice] {} \
                                  tmo [file join $::build extract tah_rc.spice] {-timeout 1}] {
        set d [file join $::build cases cond $case]
        file delete -force $d
        spit [file join $d figures cond $case tt_3v3_27.cond] "stale\n"
        lassign [cond_run $case $net {*}$args] rc f out
        lappend r $rc [file exists $f]
    }
    lappend r [regexp {time-out after 1 s} $out]
} -result {1 0 1 0 1}

cleanupTests
