#!/usr/bin/env tclsh
# The closing step of `make all` (`make gates`): prints the verdict of every gate of
# this run and exits 1 unless each one is PASS. The verdicts are the files
# DIR/<gate>.verdict written by checks/gate.tcl (magic-drc, klayout-drc, lvs,
# port-order, ring, primitives) and checks/figures.tcl (figures); `make all` deletes DIR before it runs
# anything. A missing file is a gate that did not run (NOT RUN), a file whose first
# line is not PASS, FAIL or ERROR is unreadable (ERROR); both fail.
# Usage: tclsh checks/verdicts.tcl ?-dir build/gates? ?GATE ...?
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set dir [file join $root build gates]
if {[lindex $argv 0] eq "-dir"} {
    if {[llength $argv] < 2} { puts stderr "usage: verdicts.tcl ?-dir DIR? ?GATE ...?"; exit 2 }
    set dir [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set gates [expr {[llength $argv] ? $argv : {magic-drc klayout-drc lvs port-order ring primitives mim figures}}]

set bad {}
puts "Gates of this run ($dir):"
foreach g $gates {
    set path [file join $dir $g.verdict]
    set detail ""
    if {![file exists $path]} {
        set v "NOT RUN"
        set detail "no verdict file: the gate did not run to its report"
    } elseif {[catch {
        set f [open $path r]; set lines [split [string trim [read $f]] \n]; close $f
    } err]} {
        set v ERROR
        set detail "cannot read $path: $err"
    } else {
        set v [string trim [lindex $lines 0]]
        if {$v ni {PASS FAIL ERROR}} {
            set detail "unreadable verdict file (first line '$v')"
            set v ERROR
        } elseif {[llength $lines] > 1} {
            set detail [string trim [lindex $lines 1]]
        }
    }
    puts [format "  %-12s %-8s %s" $g $v $detail]
    if {$v ne "PASS"} { lappend bad "$g $v" }
}
if {[llength $bad] > 0} {
    puts "gates: FAILED ([join $bad {, }])"
    exit 1
}
puts "gates: all [llength $gates] PASS"
exit 0
