#!/usr/bin/env tclsh
# Prints the one list of unmet figures: every specification row not met (with the
# worst value over the corners run, which is the best figure reached so far), every
# corner of the table not run, and every row, block, view and fault of the Deskim
# requirements not built yet (spec/todo.tcl).
# Usage: tclsh checks/unmet.tcl ?-verdict build/report/verdict.tcl?
# Exit 1 when the figures have not been evaluated (no verdict file): the list
# cannot be made, and that is never an empty list.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here figlib.tcl]
set opt [dict create -verdict [file join $root build report verdict.tcl] \
    -spec [file join $root spec tah_spec.tcl] -corners [file join $root spec corners.tcl] \
    -todo [file join $root spec todo.tcl]]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "unmet.tcl: unknown option $k"; exit 2 }
    dict set opt $k $v
}
foreach k {-verdict -spec -corners -todo} {
    if {![file readable [dict get $opt $k]]} {
        puts "unmet: ERROR: cannot read [dict get $opt $k]: the list of unmet figures cannot be made"
        exit 1
    }
}
source [dict get $opt -spec]
source [dict get $opt -corners]
source [dict get $opt -todo]
source [dict get $opt -verdict]

set lines {}
foreach {rname row} $rows {
    set label "[dict get $row kind] row $rname \"[dict get $row text]\" ([deskim::fig::limit_text $row])"
    if {![dict get $row built]} {
        lappend lines "NOT BUILT  $label: [dict get $row why]"
        continue
    }
    set w [deskim::fig::worst_of_row $rname $results]
    if {$w eq ""} {
        lappend lines "NOT RUN    $label: no result"
        continue
    }
    if {[dict get $w verdict] eq "PASS"} continue
    set v [dict get $w value]
    set vt [expr {$v eq "" ? "no figure" : [deskim::fig::eng $v [dict get $row unit]]}]
    lappend lines "UNMET      $label: [dict get $w verdict], worst $vt at [dict get $w corner] [dict get $w netlist] [dict get $w detail]"
}
foreach {cname crow} $corners {
    if {![dict get $crow run]} {
        lappend lines "NOT RUN    corner $cname ([dict get $crow process], [dict get $crow vdd] V, [dict get $crow temp] degC): not in this run"
    }
}
foreach n {schematic extracted} {
    if {$n ni $netlists} {
        lappend lines "NOT RUN    netlist $n: not in this run"
    }
}
foreach item $todo {
    lassign $item kind what why
    lappend lines "NOT BUILT  $kind: $what: $why"
}
puts "List of unmet figures ([llength $lines] entries; Deskim requirements, Milestones 1 to 4, Planted faults, hand-over views)"
foreach l $lines { puts "  $l" }
exit 0
