# The fixed-seed Monte Carlo of the pedestal (Deskim requirements, Milestone 2):
#  mc-1.x  the reader and statistics of checks/mclib.tcl on files written for the tests
#          (tests/cases/mc/), no ngspice: errors on a garbled line, a missing sample or
#          level, NaN, a duplicate, a missing file; stats and extremes on unequal inputs
#          in both orders (a min/max swap fails them).
#  mc-2.x  the main job's 40-sample files, read, not re-run: build/figures/mc/extracted/
#          tt_3v3_27.mc and ff_3v6_m40.mc (benches/mc.tcl -samples 40 -seed 1); a
#          missing file fails. Their sigma is held within 2x of the hand estimate
#          (hand/mc_sigma.tcl), their samples must differ, their mean must agree with the
#          nominal pedestal of build/figures/extracted/<corner>.fig.
#  mc-3.x  the runner itself, in a short form (4 samples, seed 1 or 2, into
#          build/cases/mc-*): the same seed twice gives identical figures, another seed
#          other figures, the short form gives the first samples of the 40-sample run;
#          a run that cannot give every figure fails and leaves no .mc file.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks mclib.tcl]
source [file join $::root hand mc_sigma.tcl]
set ::mcc [file join $::cases mc]
set ::good [slurp [file join $::mcc good.mc]]

proc errs {text} { dict get [deskim::mc::parse $text] errors }
proc uv {x} { format %.3f [expr {$x * 1e6}] }

# ---- mc-1: reader ----
test mc-1.1 {reader: the good case parses, 3 samples at 7 levels, no error} -body {
    set d [deskim::mc::read_file [file join $::mcc good.mc]]
    list [dict get $d errors] [dict size [dict get $d samples]] [dict size [dict get $d samples 2]] \
        [dict get $d meta seed] [dict get $d meta section]
} -result {{} 3 7 1 tt_mm}
test mc-1.2 {reader: a garbled line is an error naming it} -body {
    errs [replace_once $::good "MC ped 2 0.2 20e-6" "MC ped 2 0.2 20e-6 junk"]
} -result {{line 19: unparsed: MC ped 2 0.2 20e-6 junk} {missing sample 2 level 0.2}}
test mc-1.3 {reader: a line that is not MC or META is an error} -body {
    errs [replace_once $::good "META temp 27" "META temp 27\nFIG ped 0 1e-6"]
} -result {{line 8: unparsed: FIG ped 0 1e-6}}
test mc-1.4 {reader: a missing sample (all its lines removed) is an error, never a skip} -body {
    set t {}
    foreach line [split $::good \n] { if {![string match "MC ped 3 *" $line]} { lappend t $line } }
    errs [join $t \n]
} -result {{missing sample 3}}
test mc-1.5 {reader: a missing level of one sample is an error} -body {
    errs [replace_once $::good "MC ped 1 0.2667 -10e-6\n" ""]
} -result {{missing sample 1 level 0.2667}}
test mc-1.6 {reader: NaN is an error, never a zero} -body {
    errs [replace_once $::good "MC ped 2 0.4 -15e-6" "MC ped 2 0.4 nan"]
} -result {{line 22: value 'nan' of sample 2 level 0.4 is not a number} {missing sample 2 level 0.4}}
test mc-1.7 {reader: a duplicate sample-level line is an error} -body {
    errs [replace_once $::good "MC ped 2 0.4 -15e-6" "MC ped 2 0.4 -15e-6\nMC ped 2 0.4 -16e-6"]
} -result {{line 23: duplicate sample 2 level 0.4}}
test mc-1.8 {reader: a missing file is an error} -body {
    dict get [deskim::mc::read_file [file join $::mcc nothere.mc]] errors
} -result [list "missing file [file join $::mcc nothere.mc]"]
test mc-1.9 {reader: a level that is not one of the seven, a sample beyond META samples, a missing META line} -body {
    list [errs [replace_once $::good "MC ped 1 0.2 5e-6" "MC ped 1 0.25 5e-6"]] \
         [errs [replace_once $::good "META samples 3" "META samples 2"]] \
         [errs [replace_once $::good "META seed 1\n" ""]]
} -result {{{line 12: level '0.25' is not one of the seven (0 0.0667 0.1333 0.2 0.2667 0.3333 0.4)} {missing sample 1 level 0.2}} {{sample 3 is beyond META samples 2}} {{missing META seed}}}
test mc-1.10 {reader: an empty file is an error} -body {
    set d [case_dir mc-empty]
    spit [file join $d empty.mc] "\n"
    dict get [deskim::mc::read_file [file join $d empty.mc]] errors
} -result [list "empty file [file join $::build cases mc-empty empty.mc]"]

# ---- mc-1: statistics, unequal inputs in both orders ----
proc stat_row {file lev} {
    set r [dict get [deskim::mc::stats [deskim::mc::read_file [file join $::mcc $file]]] levels $lev]
    list [dict get $r n] [uv [dict get $r mean]] [uv [dict get $r sigma]] [uv [dict get $r min]] \
        [uv [dict get $r max]] [uv [dict get $r worst]] [dict get $r worst_sample]
}
test mc-1.11 {stats at level 0 (100 130 90 uV): mean, sigma (n-1), min 90, max 130, worst +130 of sample 2} -body {
    stat_row good.mc 0
} -result {3 106.667 20.817 90.000 130.000 130.000 2}
test mc-1.12 {stats at level 0, samples in the other order (90 130 100): min and max unchanged, worst still sample 2} -body {
    stat_row reversed.mc 0
} -result {3 106.667 20.817 90.000 130.000 130.000 2}
test mc-1.13 {stats at level 0.4 (-30 -15 -150 uV): min -150, max -15, worst the signed -150 of sample 3} -body {
    stat_row good.mc 0.4
} -result {3 -65.000 73.993 -150.000 -15.000 -150.000 3}
test mc-1.14 {stats at level 0.4, samples in the other order: worst -150 now of sample 1} -body {
    stat_row reversed.mc 0.4
} -result {3 -65.000 73.993 -150.000 -15.000 -150.000 1}
test mc-1.15 {stats: overall worst is the signed value of largest magnitude (-150 uV at 0.4), not the greatest (+130 at 0), in both orders} -body {
    set a [dict get [deskim::mc::stats [deskim::mc::read_file [file join $::mcc good.mc]]] worst]
    set b [dict get [deskim::mc::stats [deskim::mc::read_file [file join $::mcc reversed.mc]]] worst]
    list [uv [lindex $a 0]] [lrange $a 1 2] [uv [lindex $b 0]] [lrange $b 1 2]
} -result {-150.000 {3 0.4} -150.000 {1 0.4}}
proc ext {file} {
    set e [deskim::mc::extremes [deskim::mc::read_file [file join $::mcc $file]]]
    set out {}
    foreach k {least greatest} {
        set row {}
        dict for {lev v} [dict get $e $k] { lappend row $lev [uv $v] }
        lappend out $k $row
    }
    return $out
}
test mc-1.16 {extremes: least and greatest at each level, never swapped} -body {
    ext good.mc
} -result {least {0 90.000 0.0667 50.000 0.1333 20.000 0.2 -10.000 0.2667 -25.000 0.3333 -40.000 0.4 -150.000} greatest {0 130.000 0.0667 80.000 0.1333 45.000 0.2 20.000 0.2667 2.000 0.3333 -8.000 0.4 -15.000}}
test mc-1.17 {extremes: the same with the samples in the other order and the lines reversed} -body {
    ext reversed.mc
} -result {least {0 90.000 0.0667 50.000 0.1333 20.000 0.2 -10.000 0.2667 -25.000 0.3333 -40.000 0.4 -150.000} greatest {0 130.000 0.0667 80.000 0.1333 45.000 0.2 20.000 0.2667 2.000 0.3333 -8.000 0.4 -15.000}}
test mc-1.18 {stats and extremes refuse a file with errors or with one sample (no figure from a partial file)} -body {
    set bad [deskim::mc::parse [replace_once $::good "MC ped 2 0.4 -15e-6" "MC ped 2 0.4 nan"]]
    set one {}
    foreach line [split $::good \n] { if {![string match "MC ped \[23\] *" $line]} { lappend one $line } }
    set one [deskim::mc::parse [replace_once [join $one \n] "META samples 3" "META samples 1"]]
    list [catch {deskim::mc::stats $bad}] [catch {deskim::mc::extremes $bad}] \
        [dict get $one errors] [catch {deskim::mc::stats $one} m] $m
} -result {1 1 {} 1 {deskim::mc: fewer than two samples}}
test mc-1.19 {check_meta: a run at another supply or temperature is named, each side of the tolerance} -body {
    set d [deskim::mc::read_file [file join $::mcc good.mc]]
    list [deskim::mc::check_meta $d 3.3 27] [deskim::mc::check_meta $d 3.3011 27] \
        [deskim::mc::check_meta $d 3.2989 27] [deskim::mc::check_meta $d 3.3 27.6] \
        [deskim::mc::check_meta $d 3.3 26.4] [deskim::mc::check_meta $d 3.3009 27.4]
} -result {{} {{META vdd 3.3 is not the corner's 3.3011}} {{META vdd 3.3 is not the corner's 3.2989}} {{META temp 27 is not the corner's 27.6}} {{META temp 27 is not the corner's 26.4}} {}}

# ---- mc-2: the main job's 40-sample files ----
set ::mccorners {tt_3v3_27 {process tt vdd 3.3 temp 27} ff_3v6_m40 {process ff vdd 3.6 temp -40}}
proc main_mc {corner} { deskim::mc::read_file [file join $::build figures mc extracted $corner.mc] }
test mc-2.1 {the main job's files: 40 samples, seed 1, the corner's _mm section, at the corner's supply and temperature, no error} -body {
    set out {}
    foreach {c row} $::mccorners {
        set d [main_mc $c]
        set m [dict get $d meta]
        lappend out $c [dict get $d errors] [expr {[dict exists $m samples] ? [dict get $m samples] : "-"}] \
            [expr {[dict exists $m seed] ? [dict get $m seed] : "-"}] \
            [expr {[dict exists $m section] ? [dict get $m section] : "-"}] \
            [deskim::mc::check_meta $d [dict get $row vdd] [dict get $row temp]]
    }
    set out
} -result {tt_3v3_27 {} 40 1 tt_mm {} ff_3v6_m40 {} 40 1 ff_mm {}}
test mc-2.2 {the samples differ: at every level at least 35 of the 40 values are distinct and sigma > 1 uV} -body {
    set bad {}
    foreach {c row} $::mccorners {
        set d [main_mc $c]
        set st [deskim::mc::stats $d]
        foreach lev $deskim::mc::levels {
            set vals {}
            dict for {s byl} [dict get $d samples] { lappend vals [dict get $byl $lev] }
            set n [llength [lsort -unique -real $vals]]
            set sg [dict get $st levels $lev sigma]
            if {$n < 35 || $sg <= 1e-6} { lappend bad "$c $lev: $n distinct, sigma [uv $sg] uV" }
        }
    }
    set bad
} -result {}
test mc-2.3 {sigma at every level within 2x of the hand estimate (hand/mc_sigma.tcl, the corner's process)} -body {
    set bad {}
    foreach {c row} $::mccorners {
        set h [dict get [deskim::mcsigma::estimate [dict get $row process]] sigma]
        set st [deskim::mc::stats [main_mc $c]]
        foreach lev $deskim::mc::levels {
            set r [expr {[dict get $st levels $lev sigma] / $h}]
            if {!($r >= 0.5 && $r <= 2.0)} { lappend bad "$c $lev: sim/hand = [format %.3f $r]" }
        }
    }
    set bad
} -result {}
test mc-2.4 {the mean over the samples agrees with the nominal pedestal of the main job's figure file (within 4 standard errors + 2 uV)} -body {
    set bad {}
    foreach {c row} $::mccorners {
        set st [deskim::mc::stats [main_mc $c]]
        set fig [deskim::fig::read_file [file join $::build figures extracted $c.fig]]
        if {[llength [dict get $fig errors]]} { lappend bad "$c: [lindex [dict get $fig errors] 0]"; continue }
        foreach {lev v} [dict get $fig figs ped] {
            set r [dict get $st levels $lev]
            set tol [expr {4 * [dict get $r sigma] / sqrt([dict get $r n]) + 2e-6}]
            if {abs([dict get $r mean] - $v) > $tol} {
                lappend bad "$c $lev: mean [uv [dict get $r mean]] uV, nominal [uv $v] uV"
            }
        }
    }
    set bad
} -result {}

# ---- mc-3: the runner, short form ----
proc mc_run {case args} {
    set d [case_dir mc-$case]
    set rc [catch {exec tclsh [file join $::root benches mc.tcl] -name $case -build $d {*}$args} out]
    set f [file join $d figures mc $case [lindex $args [expr {[lsearch $args -corner] + 1}]].mc]
    list $rc [file exists $f] $f $out
}
proc mc_lines {f} {
    set out {}
    foreach line [split [slurp $f] \n] { if {[regexp {^(MC|META) } $line]} { lappend out $line } }
    return $out
}
set ::short [list -netlist [file join $::build extract tah_rc.spice] -corner tt_3v3_27 -samples 4]
test mc-3.1 {runner: the same seed twice gives identical figures (every MC and META line)} -body {
    lassign [mc_run seed1a {*}$::short -seed 1] rc1 e1 f1
    lassign [mc_run seed1b {*}$::short -seed 1] rc2 e2 f2
    list $rc1 $e1 $rc2 $e2 [expr {$e1 && $e2 && [mc_lines $f1] eq [mc_lines $f2]}] [llength [mc_lines $f1]]
} -result {0 1 0 1 1 33}
test mc-3.2 {runner: another seed gives other samples (every sample-level value differs)} -body {
    lassign [mc_run seed2 {*}$::short -seed 2] rc e f2
    set a [deskim::mc::read_file [file join $::build cases mc-seed1a figures mc seed1a tt_3v3_27.mc]]
    set b [deskim::mc::read_file $f2]
    set same 0
    foreach s {1 2 3 4} {
        foreach lev $deskim::mc::levels {
            if {[dict get $a samples $s $lev] == [dict get $b samples $s $lev]} { incr same }
        }
    }
    list $rc $e $same
} -result {0 1 0}
test mc-3.3 {runner: the 4-sample short form gives the first 4 samples of the main job's 40-sample run (within 0.5 uV; 0.04 uV measured)} -body {
    set a [deskim::mc::read_file [file join $::build cases mc-seed1a figures mc seed1a tt_3v3_27.mc]]
    set b [main_mc tt_3v3_27]
    set bad {}
    foreach s {1 2 3 4} {
        foreach lev $deskim::mc::levels {
            set x [dict get $a samples $s $lev]
            set y [dict get $b samples $s $lev]
            if {abs($x - $y) > 0.5e-6} { lappend bad "$s $lev: [uv $x] [uv $y]" }
        }
    }
    set bad
} -result {}
test mc-3.4 {runner: a missing netlist fails, no .mc file} -body {
    lrange [mc_run nonetlist -netlist [file join $::build cases nothere.spice] -corner tt_3v3_27 -samples 4 -seed 1] 0 1
} -result {1 0}
test mc-3.5 {runner: a netlist ngspice cannot read fails, no .mc file} -body {
    lrange [mc_run garbled -netlist [file join $::mcc garbled.spice] -corner tt_3v3_27 -samples 4 -seed 1] 0 1
} -result {1 0}
test mc-3.6 {runner: a run stopped by its time-out fails, no .mc file} -body {
    lrange [mc_run timeout {*}$::short -seed 1 -timeout 0.2] 0 1
} -result {1 0}
test mc-3.7 {runner: a transient stopped by "Timestep too small" fails and names it, no .mc file} -body {
    lassign [mc_run timestep -netlist [file join $::cases runner timestep.spice] -corner tt_3v3_27 -samples 2 -seed 1] rc e f out
    list $rc $e [regexp -line {^  ngspice: timestep too small \(} $out]
} -result {1 0 1}
test mc-3.8 {runner: bad arguments fail before running: one sample, seed 0, another process's section, a supply against the table} -body {
    set out {}
    foreach {case extra} {one {-samples 1 -seed 1} seed0 {-samples 4 -seed 0}
                          section {-samples 4 -seed 1 -section ff_mm} vdd {-samples 4 -seed 1 -vdd 3.0}} {
        lappend out [lrange [mc_run arg$case -netlist [file join $::root cells tah.spice] -corner tt_3v3_27 {*}$extra] 0 1]
    }
    set out
} -result {{1 0} {1 0} {1 0} {1 0}}
test mc-3.9 {runner: an old .mc file is deleted before the run, so a failed run leaves none} -body {
    set d [case_dir mc-stale]
    spit [file join $d figures mc stale tt_3v3_27.mc] $::good
    set rc [catch {exec tclsh [file join $::root benches mc.tcl] -name stale -build $d \
        -netlist [file join $::mcc garbled.spice] -corner tt_3v3_27 -samples 4 -seed 1} out]
    list $rc [file exists [file join $d figures mc stale tt_3v3_27.mc]]
} -result {1 0}

# ---- mc-4: the hand estimate ----
test mc-4.1 {hand estimate: the kit's constants and the devices as read (sw_mm_vth0 8.2 mV um, sigma_Vth of M1 and MD, C_H)} -body {
    set r [deskim::mcsigma::estimate tt]
    list [dict get $r a_vth] [format %.3f [expr {[dict get $r svth_m1] * 1e3}]] \
        [format %.3f [expr {[dict get $r svth_md] * 1e3}]] [format %.4g [dict get $r ch]]
} -result {0.0082 4.212 5.957 2.125e-12}
test mc-4.2 {hand estimate: a kit that cannot be read fails (PDK_ROOT at an empty folder), never a zero} -body {
    set d [case_dir mc-nokit]
    set rc [catch {exec env PDK_ROOT=$d [info nameofexecutable] [file join $::root hand mc_sigma.tcl]} out]
    list $rc [regexp {^ERROR: mc_sigma: file not readable} $out]
} -result {1 1}

cleanupTests
