# The sampled-noise benches (benches/noise.tcl) and their reader and checks
# (checks/noiselib.tcl): reader errors on copies of tests/cases/noise/good.noise (a
# file written for these tests), each agreement check with one level just past its
# tolerance on each side while the rest pass, and real short runs of the bench: a
# rerun with the same seed gives the same figures, another seed other samples, the
# sampled figure of the extracted cell agrees with sqrt(kT/C_H), and a run that cannot
# give its figures fails and leaves no file.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks noiselib.tcl]
set ::nc [file join $::cases noise]
set ::good [slurp [file join $::nc good.noise]]
set ::row27 [dict create vdd 3.3 temp 27]

# The text with the one line of record NAME at LEVEL given VALUE (error unless exactly
# one such line); VALUE {} deletes the line.
proc with_record {text name level value} {
    set n 0
    set out {}
    foreach line [split $text \n] {
        if {[regexp "^NOISE $name [string map {. \\.} $level] " $line] || ($name eq "META" && [regexp "^META $level " $line])} {
            incr n
            if {$value eq ""} continue
            set line [expr {$name eq "META" ? "META $level $value" : "NOISE $name $level $value"}]
        }
        lappend out $line
    }
    if {$n != 1} { error "with_record: $name $level on $n lines" }
    return [join $out \n]
}
proc parsed {text} { deskim::noise::parse $text }
proc verdict_of {text} { lindex [deskim::noise::verdict [parsed $text] $::row27] 0 }
proc msgs_of {text} { lindex [deskim::noise::verdict [parsed $text] $::row27] 1 }
set ::ktc [deskim::noise::ktc_rms 1.8e-12 27]

# ---- reader ----
test noise-1.1 {reader: the complete case file parses without error and passes every check} -body {
    set p [deskim::noise::read_file [file join $::nc good.noise]]
    list [dict get $p errors] [deskim::noise::verdict $p $::row27]
} -result {{} {PASS {}}}
test noise-1.2 {reader: a missing file and an empty file are errors (verdict ERROR), never zero} -body {
    set d [case_dir noise-empty]
    spit [file join $d empty.noise] "\n"
    set a [deskim::noise::read_file [file join $d nothere.noise]]
    set b [deskim::noise::read_file [file join $d empty.noise]]
    list [regexp {^missing file} [lindex [dict get $a errors] 0]] [regexp {^empty file} [lindex [dict get $b errors] 0]] \
        [lindex [deskim::noise::verdict $a] 0] [lindex [deskim::noise::verdict $b] 0] \
        [catch {deskim::noise::value $a sampled 0.2}]
} -result {1 1 ERROR ERROR 1}
test noise-1.3 {reader: a line with a field missing, an unknown record, a stray word and a broken brace are unparsed (ERROR)} -body {
    set r {}
    foreach extra {{NOISE sampled 0.2} {NOISE sampeld 0.2 4e-05} {hello} "NOISE ktc 0.2 \{4e-05"} {
        set p [parsed "$::good\n$extra"]
        lappend r [llength [dict get $p errors]] [lindex [deskim::noise::verdict $p] 0]
    }
    set r
} -result {1 ERROR 1 ERROR 1 ERROR 1 ERROR}
test noise-1.4 {reader: NaN where a number is due (thermal integral, sampled, chold, density) is an error, never read} -body {
    set r {}
    foreach {name level v} {thermal_integral 0.2 nan sampled 0.2 -nan chold - NaN density 0.4 inf tnoimod0_integral 0 -NAN} {
        set p [parsed [with_record $::good $name $level $v]]
        lappend r [regexp {is not a number} [lindex [dict get $p errors] 0]]
    }
    set r
} -result {1 1 1 1 1}
test noise-1.5 {reader: the kit's integral may be the word nan (a defect of the model, kept as nan); another spelling is an error} -body {
    set a [parsed [with_record $::good kit_integral 0.4 nan]]
    set b [parsed [with_record $::good kit_integral 0.4 NaN]]
    list [dict get $a errors] [deskim::noise::value $a kit_integral 0.4] [llength [dict get $b errors]]
} -result {{} nan 1}
test noise-1.6 {reader: each missing record is named and makes the verdict ERROR} -body {
    set r {}
    foreach {name level} {density 0.4 sampled 0.2 nsamples 0.2 chold - thermal_integral 0 META temp} {
        lassign [deskim::noise::verdict [parsed [with_record $::good $name $level {}]] $::row27] v m
        lappend r $v [lindex $m 0]
    }
    set r
} -result {ERROR {missing: NOISE density 0.4} ERROR {missing: NOISE sampled 0.2} ERROR {missing: NOISE nsamples 0.2} ERROR {missing: NOISE chold -} ERROR {missing: NOISE thermal_integral 0} ERROR {missing: META temp}}
test noise-1.7 {reader: a record given twice, a count that is not a positive integer, a non-positive capacitance are errors} -body {
    set r {}
    lappend r [llength [dict get [parsed "$::good\nNOISE sampled 0.2000 4e-05"] errors]]
    foreach {name level v} {nsamples 0.2 250.5 nsamples 0.2 0 chold - -1.8e-12 sampled 0.2 0} {
        lappend r [llength [dict get [parsed [with_record $::good $name $level $v]] errors]]
    }
    set r
} -result {1 1 1 1 1}
test noise-1.8 {reader: a bench that ran at another temperature or supply than its corner is ERROR} -body {
    list [verdict_of [with_record $::good META temp 27.6]] [verdict_of [with_record $::good META temp 26.4]] \
        [verdict_of [with_record $::good META temp 27.4]] [verdict_of [with_record $::good META vdd 3.302]]
} -result {ERROR ERROR PASS ERROR}
test noise-1.9 {stats: rms about zero and mean of unequal samples, the same in both orders; a sample that is not a number is an error} -body {
    set r {}
    foreach v {{3e-06 -4e-06} {-4e-06 3e-06}} {
        lassign [deskim::noise::stats $v] n rms mean
        lappend r $n [format %.6g $rms] [format %.6g $mean]
    }
    lappend r [catch {deskim::noise::stats {3e-06 nan}}] [catch {deskim::noise::stats {3e-06}}]
} -result {2 3.53553e-06 -5e-07 2 3.53553e-06 -5e-07 1 1}

# ---- agreement checks: one level just past each side of each tolerance ----
test noise-2.1 {thermal integral against kT/C_H: one level just over 1.10 (on V^2) fails alone, just under passes} -body {
    set hi [with_record $::good thermal_integral 0.2667 [format %.9g [expr {sqrt(1.10 + 1e-4) * $::ktc}]]]
    set ok [with_record $::good thermal_integral 0.2667 [format %.9g [expr {sqrt(1.10 - 1e-4) * $::ktc}]]]
    list [verdict_of $hi] [llength [msgs_of $hi]] [regexp {^level 0.2667: thermal integral} [lindex [msgs_of $hi] 0]] [verdict_of $ok]
} -result {FAIL 1 1 PASS}
test noise-2.2 {thermal integral against kT/C_H: one level just under 0.90 fails alone, just over passes} -body {
    set lo [with_record $::good thermal_integral 0 [format %.9g [expr {sqrt(0.90 - 1e-4) * $::ktc}]]]
    set ok [with_record $::good thermal_integral 0 [format %.9g [expr {sqrt(0.90 + 1e-4) * $::ktc}]]]
    list [verdict_of $lo] [llength [msgs_of $lo]] [regexp {^level 0: thermal integral} [lindex [msgs_of $lo] 0]] [verdict_of $ok]
} -result {FAIL 1 1 PASS}
test noise-2.3 {tolerance of the sampled figure: 3/sqrt(2n) + 0.05; under 2 samples is an error} -body {
    list [format %.4f [deskim::noise::tolerance 250]] [format %.4f [deskim::noise::tolerance 50]] \
        [catch {deskim::noise::tolerance 1}] [catch {deskim::noise::tolerance 2.5}]
} -result {0.1842 0.3500 1 1}
test noise-2.4 {sampled against sqrt(kT/C_H), 250 samples: just over 1 + tol fails, just under passes} -body {
    set tol [deskim::noise::tolerance 250]
    set hi [with_record $::good sampled 0.2 [format %.9g [expr {(1 + $tol + 1e-4) * $::ktc}]]]
    set ok [with_record $::good sampled 0.2 [format %.9g [expr {(1 + $tol - 1e-4) * $::ktc}]]]
    list [verdict_of $hi] [regexp {^level 0.2: sampled} [lindex [msgs_of $hi] 0]] [verdict_of $ok]
} -result {FAIL 1 PASS}
test noise-2.5 {sampled against sqrt(kT/C_H), 250 samples: just under 1 - tol fails, just over passes} -body {
    set tol [deskim::noise::tolerance 250]
    set lo [with_record $::good sampled 0.2 [format %.9g [expr {(1 - $tol - 1e-4) * $::ktc}]]]
    set ok [with_record $::good sampled 0.2 [format %.9g [expr {(1 - $tol + 1e-4) * $::ktc}]]]
    list [verdict_of $lo] [regexp {^level 0.2: sampled} [lindex [msgs_of $lo] 0]] [verdict_of $ok]
} -result {FAIL 1 PASS}
test noise-2.6 {sampled: the tolerance follows the file's own count (the same figure passes at 250 samples, fails at 2500)} -body {
    set s [with_record $::good sampled 0.2 [format %.9g [expr {1.12 * $::ktc}]]]
    list [verdict_of $s] [verdict_of [with_record $s nsamples 0.2 2500]]
} -result {PASS FAIL}
test noise-2.7 {sampled: a factor of 2 either way, and a factor of 2 on the variance either way, fail} -body {
    set r {}
    foreach k [list 2.0 0.5 [expr {sqrt(2)}] [expr {sqrt(0.5)}]] {
        lappend r [verdict_of [with_record $::good sampled 0.2 [format %.9g [expr {$k * $::ktc}]]]]
    }
    set r
} -result {FAIL FAIL FAIL FAIL}
test noise-2.8 {mean of the sampled differences: just past 4 standard errors fails on each sign, just inside passes} -body {
    set s [expr {0.97 * $::ktc}]
    set lim [expr {4.0 * $s / sqrt(250)}]
    set r {}
    foreach k {1.001 0.999 -1.001 -0.999} {
        set t [with_record $::good sampled_mean 0.2 [format %.9g [expr {$k * $lim}]]]
        lappend r [verdict_of $t]
    }
    set r
} -result {FAIL PASS FAIL PASS}
test noise-2.9 {a ktc record that is not sqrt(kT/C_H) of the file's own chold and temperature fails (one level, either side)} -body {
    list [verdict_of [with_record $::good ktc 0.1333 [format %.6g [expr {1.01 * $::ktc}]]]] \
         [verdict_of [with_record $::good ktc 0.1333 [format %.6g [expr {0.99 * $::ktc}]]]]
} -result {FAIL FAIL}
test noise-2.10 {the command line: PASS on the case file (named as a corner), ERROR and exit 1 on a missing one} -body {
    set d [case_dir noise-cli]
    spit [file join $d tt_3v3_27.noise] $::good
    set a [catch {exec tclsh [file join $::root checks noiselib.tcl] [file join $d tt_3v3_27.noise]} out]
    set b [catch {exec tclsh [file join $::root checks noiselib.tcl] [file join $d ss_3v0_125.noise]} out2]
    list $a [lindex $out 2] $b [lindex $out2 2]
} -result {0 PASS 1 ERROR}

# ---- the bench on real (short) runs ----
proc noise_run {case netlist args} {
    set d [file join $::build cases noise $case]
    set rc [catch {exec tclsh [file join $::root benches noise.tcl] -netlist $netlist -name $case \
        -corner tt_3v3_27 -build $d {*}$args 2>@1} out]
    set f [file join $d figures noise $case tt_3v3_27.noise]
    return [list $rc $f $out]
}
proc records {path} {
    set out {}
    foreach line [split [slurp $path] \n] { if {[regexp {^(NOISE|META) } $line]} { lappend out $line } }
    return $out
}
set ::schem [file join $::root cells tah.spice]
test noise-3.1 {a rerun with the same seed gives the same figures, line for line} -body {
    file delete -force [file join $::build cases noise seed17a] [file join $::build cases noise seed17b]
    lassign [noise_run seed17a $::schem -samples 40 -ninst 20 -seed 17] rca fa
    lassign [noise_run seed17b $::schem -samples 40 -ninst 20 -seed 17] rcb fb
    set a [records $fa]
    set b [string map {seed17b seed17a} [records $fb]]
    list $rca $rcb [llength $a] [expr {$a eq $b}]
} -result {0 0 72 1}
test noise-3.2 {another seed draws other samples: the sampled figure differs, the .noise records do not} -body {
    lassign [noise_run seed23 $::schem -samples 40 -ninst 20 -seed 23] rc f
    set a [records [file join $::build cases noise seed17a figures noise seed17a tt_3v3_27.noise]]
    set b [records $f]
    set pa [parsed [join $a \n]]
    set pb [parsed [join $b \n]]
    list $rc [expr {[deskim::noise::value $pa sampled 0.2] != [deskim::noise::value $pb sampled 0.2]}] \
        [expr {[deskim::noise::value $pa thermal_integral 0.2] == [deskim::noise::value $pb thermal_integral 0.2]}]
} -result {0 1 1}
test noise-3.3 {extracted cell at tt, short run (50 samples): every check passes, the sampled figure within its tolerance of sqrt(kT/C_H)} -body {
    lassign [noise_run extracted [file join $::build extract tah_rc.spice] -samples 50 -ninst 25] rc f out
    set p [deskim::noise::read_file $f]
    lassign [deskim::noise::verdict $p [dict create vdd 3.3 temp 27]] v m
    set ktc [deskim::noise::ktc_rms [deskim::noise::value $p chold -] 27]
    set ratio [expr {[deskim::noise::value $p sampled 0.2] / $ktc}]
    list $rc $v $m [expr {abs($ratio - 1) <= [deskim::noise::tolerance 50]}]
} -result {0 PASS {} 1}
test noise-3.4 {extracted cell at tt: the kit's model gives NaN at level 0 (written as nan, not 0); the thermal twin is finite at every level} -body {
    set p [deskim::noise::read_file [file join $::build cases noise extracted figures noise extracted tt_3v3_27.noise]]
    set fin 0
    foreach l $deskim::noise::levels {
        if {[deskim::noise::isnum [deskim::noise::value $p thermal_integral $l]]} { incr fin }
    }
    list [deskim::noise::value $p kit_integral 0] $fin
} -result {nan 7}

# The runner's failures: no figure file is left (an old one is deleted first).
proc fail_run {case netlist args} {
    set d [file join $::build cases noise $case]
    file delete -force $d
    set f [file join $d figures noise $case tt_3v3_27.noise]
    spit $f "stale\n"
    lassign [noise_run $case $netlist {*}$args] rc f out
    list $rc [file exists $f] $out
}
test noise-4.1 {runner: a missing netlist fails, no file} -body {
    lrange [fail_run nonetlist [file join $::build cases nothere.spice]] 0 1
} -result {1 0}
test noise-4.2 {runner: a cell without its MiM hold capacitor, and one with its ports swapped, fail with the reason, no file} -body {
    lassign [fail_run nomim [file join $::nc nomim.spice]] rc1 f1 o1
    lassign [fail_run swapped [file join $::nc swapped.spice]] rc2 f2 o2
    list $rc1 $f1 [regexp {no MiM capacitor} $o1] $rc2 $f2 [regexp {ports 'out in clk vdd vss'} $o2]
} -result {1 0 1 1 0 1}
test noise-4.3 {runner: a seed under 2 (not a process id in a fresh namespace) is refused, no file} -body {
    lassign [fail_run seed1 $::schem -seed 1] rc f o
    list $rc $f [regexp {2 or more} $o]
} -result {1 0 1}
test noise-4.4 {runner: a run stopped by its time-out fails, no file} -body {
    lassign [fail_run timeout $::schem -timeout 2 -samples 1000 -ninst 100] rc f o
    list $rc $f [regexp {time-out after 2 s} $o]
} -result {1 0 1}
test noise-4.5 {runner: unshare missing from PATH (the seed cannot be pinned) fails before running, no file} -body {
    set bin [file join $::build cases noise nounshare-bin]
    file delete -force $bin
    file mkdir $bin
    foreach t {timeout ngspice} { file link -symbolic [file join $bin $t] [lindex [auto_execok $t] 0] }
    set d [file join $::build cases noise nounshare]
    file delete -force $d
    set rc [catch {exec env PATH=$bin [info nameofexecutable] [file join $::root benches noise.tcl] -netlist $::schem \
        -name nounshare -corner tt_3v3_27 -build $d 2>@1} out]
    list $rc [regexp {unshare is not on PATH} $out] [file exists [file join $d figures noise nounshare tt_3v3_27.noise]]
} -result {1 1 0}

cleanupTests
