#!/usr/bin/env tclsh
# Holds each figure of the track-and-hold against the specification table and
# prints one table: row, kind, corner, netlist, value, limit, margin, verdict.
# Usage: tclsh checks/figures.tcl ?-figdir DIR? ?-netlists {schematic extracted}?
#                                 ?-spec FILE? ?-corners FILE? ?-met FILE? ?-out DIR?
#                                 ?-mc FILE? ?-mc-samples N? ?-seq FILE?
#                                 ?-extracted NETLIST? ?-gates DIR?
# The Monte Carlo of the pedestal (spec/mc.tcl; DIR/mc/<netlist>/<corner>.mc from
# benches/mc.tcl) joins the table: its rows judged over every sample and level, at
# the typical corner and at the corner where this run's extracted pedestal is worst
# (deskim::fig::mc_results); -mc-samples is the sample count the files must hold
# (default spec/mc.tcl's; CI's short form passes its own). The sampled noise
# (DIR/noise/<netlist>/<corner>.noise from benches/noise.tcl) joins it too, with its
# check agree_noise (deskim::fig::noise_results). The clocked sampling sequence
# (spec/seq.tcl; DIR/seq/<netlist>/<corner>.seq from benches/seq.tcl) joins it: the
# pedestal rows on every hold at tt and at the two pedestal extremes, with its check
# agree_seq against the single-edge pedestal (deskim::fig::seq_results).
# The conditions of use (DIR/cond/extracted/<corner>.cond from benches/cond.tcl; the
# extracted netlist -extracted for its in-out wiring capacitance) are printed after the
# table, each figure at tt and at its worst corner with its independent check
# (deskim::cond::table). They carry no limit and judge no row; a check of theirs that
# fails or cannot run (a file missing or garbled) fails the gate as an agree_* check does.
# Deletes DIR/figures.txt and DIR/verdict.tcl of the last run first, then writes them
# anew (the table; the results, for checks/unmet.tcl and checks/summary.tcl) only when
# the specification, corner table and met list load and every row's limits are
# numbers. A garbled limit (e.g. max 15OO.0), a spec file that does not load or a Tcl
# error of the checker is printed as "figures: ERROR: ..." naming the file and row,
# with no traceback and no table. With -gates DIR the gate verdict goes to
# DIR/figures.verdict: PASS, FAIL (a figure a gate reason names) or ERROR (a figure
# missing, or the checker could not judge).
# Exit 1 when a figure is ERROR, a binding row recorded as met misses, or the checker
# could not judge; else 0.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here figlib.tcl]

set opt [dict create -figdir [file join $root build figures] \
    -netlists {schematic extracted} \
    -spec [file join $root spec tah_spec.tcl] \
    -corners [file join $root spec corners.tcl] \
    -met [file join $root spec met.tcl] \
    -mc [file join $root spec mc.tcl] -mc-samples "" \
    -seq [file join $root spec seq.tcl] \
    -extracted [file join $root build extract tah_rc.spice] \
    -out [file join $root build report] \
    -gates ""]
if {[llength $argv] % 2} {
    puts stderr "figures.tcl: odd argument list: $argv"
    exit 2
}
foreach {k v} $argv {
    if {![dict exists $opt $k]} {
        puts stderr "figures.tcl: unknown option $k"
        exit 2
    }
    dict set opt $k $v
}
set out [dict get $opt -out]
set gates [dict get $opt -gates]
# the last run's results go first: a verdict is only ever this run's
file delete -force [file join $out figures.txt] [file join $out verdict.tcl]
if {$gates ne ""} { file delete -force [file join $gates figures.verdict] }

# The gate verdict file (first line the verdict, then one reason a line).
proc write_gate {verdict msgs} {
    global gates
    if {$gates eq ""} return
    file mkdir $gates
    set path [file join $gates figures.verdict]
    set f [open $path.tmp w]
    puts $f $verdict
    foreach m $msgs { puts $f [string map {\n { }} $m] }
    close $f
    file rename -force $path.tmp $path
}
# Stop with ERROR: no table, no results, and the gate verdict ERROR.
proc fail_error {msgs} {
    foreach m $msgs { puts "figures: ERROR: $m" }
    puts "figures: GATE FAILED (no figure table: the checker could not judge)"
    write_gate ERROR $msgs
    exit 1
}

foreach k {-spec -corners -met -mc -seq} {
    if {![file readable [dict get $opt $k]]} {
        fail_error [list "cannot read [dict get $opt $k]"]
    }
}
foreach {k vars} {-spec {rows spec_source} -corners corners -met met -mc mc} {
    if {[catch {source [dict get $opt $k]} err]} {
        fail_error [list "[dict get $opt $k] does not load: $err"]
    }
    foreach v $vars {
        if {![info exists $v]} { fail_error [list "[dict get $opt $k] sets no '$v'"] }
    }
}

# Every row of the specification must be whole before any figure is judged.
proc spec_problems {rows path} {
    if {[catch {dict size $rows}]} { return [list "$path: the rows are not a dict"] }
    set bad {}
    dict for {rname row} $rows {
        if {[catch {dict size $row}]} { lappend bad "$path row $rname: not a dict"; continue }
        foreach key {kind text figure agg unit levels built} {
            if {![dict exists $row $key]} { lappend bad "$path row $rname: no '$key'" }
        }
        if {[dict exists $row kind] && [dict get $row kind] ni {binding stretch}} {
            lappend bad "$path row $rname: kind '[dict get $row kind]' is neither binding nor stretch"
        }
        if {[dict exists $row built] && [dict get $row built] ni {0 1}} {
            lappend bad "$path row $rname: built '[dict get $row built]' is neither 0 nor 1"
        }
        set nlim 0
        foreach side {max min} {
            if {![dict exists $row $side]} continue
            incr nlim
            set v [dict get $row $side]
            if {![deskim::fig::isnum $v]} {
                lappend bad "$path row $rname: $side limit '$v' is not a number"
            }
        }
        if {$nlim == 0} { lappend bad "$path row $rname: no limit (max or min)" }
    }
    return $bad
}
set bad [spec_problems $rows [dict get $opt -spec]]
if {[llength $bad] > 0} { fail_error $bad }
source [file join $here seqlib.tcl]
if {[catch {deskim::seq::load_spec [dict get $opt -seq]} seq]} { fail_error [list $seq] }
foreach rname [dict get $seq rows] {
    if {![dict exists $rows $rname]} { fail_error [list "[dict get $opt -seq]: row $rname is not a row of [dict get $opt -spec]"] }
}

proc load_fig {figdir netlist corner} {
    return [deskim::fig::read_file [file join $figdir $netlist $corner.fig]]
}
if {[catch {
    set results [deskim::fig::evaluate $rows $corners [dict get $opt -netlists] \
        [list load_fig [dict get $opt -figdir]]]
    set nmc [dict get $opt -mc-samples]
    if {$nmc eq ""} { set nmc [dict get $mc samples] }
    # the Monte Carlo and the sampled noise, when their netlist is among -netlists
    set mcstats ""
    if {[dict get $mc netlist] in [dict get $opt -netlists]} {
        lassign [deskim::fig::mc_results $rows $corners $mc $nmc $results [dict get $opt -figdir]] mcres mcstats
        lappend results {*}$mcres
    }
    lappend results {*}[deskim::fig::noise_results $rows $corners [dict get $opt -figdir] [dict get $opt -netlists]]
    if {[dict get $seq netlist] in [dict get $opt -netlists]} {
        lappend results {*}[deskim::fig::seq_results $rows $corners $seq [dict get $opt -figdir]]
    }
    set table [deskim::fig::table $rows $results]
    set reasons [deskim::fig::gate $rows $results $met]
    # the conditions of use, on the extracted netlist
    set condtext ""
    if {"extracted" in [dict get $opt -netlists]} {
        source [file join $here condlib.tcl]
        set cl [deskim::cond::table [file join [dict get $opt -figdir] cond extracted] \
            [file join [dict get $opt -figdir] extracted] [dict get $opt -extracted] $root]
        set condtext [join [concat [list "Conditions of use (extracted; characterisation: no limit of the specification, no row judged;\n  each figure at tt_3v3_27 and at its worst corner, with its independent check over the corners)"] \
            [lmap l $cl {string cat "  " $l}]] \n]
        foreach l $cl {
            if {[regexp {FAIL|ERROR} $l]} { lappend reasons "conditions of use: $l" }
        }
    }
} err]} {
    fail_error [list "the checker stopped: $err"]
}
puts "Figures against the specification ($spec_source)"
puts $table
if {$mcstats ne ""} { puts "\n$mcstats" }
if {$condtext ne ""} { puts "\n$condtext" }
file mkdir $out
set f [open [file join $out figures.txt] w]
puts $f $table
if {$mcstats ne ""} { puts $f "\n$mcstats" }
if {$condtext ne ""} { puts $f "\n$condtext" }
close $f
set f [open [file join $out verdict.tcl].tmp w]
puts $f [list set results $results]
puts $f [list set netlists [dict get $opt -netlists]]
puts $f [list set mcstats $mcstats]
puts $f [list set condtext $condtext]
close $f
file rename -force [file join $out verdict.tcl].tmp [file join $out verdict.tcl]

set n [llength $results]
set npass 0
set nerror 0
foreach r $results {
    switch -- [dict get $r verdict] { PASS { incr npass } ERROR { incr nerror } }
}
puts "figures: $npass of $n PASS"
if {[llength $reasons] > 0} {
    puts "figures: GATE FAILED"
    foreach r $reasons { puts "  $r" }
    write_gate [expr {$nerror > 0 || [string match *ERROR* $reasons] ? "ERROR" : "FAIL"}] $reasons
    exit 1
}
write_gate PASS {}
puts "figures: gate passed (ERROR-free; every row recorded as met still met)"
exit 0
