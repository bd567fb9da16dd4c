#!/usr/bin/env tclsh
# Prints the one list of unmet figures: every specification row not met (with the
# worst value over the corners run, which is the best figure reached so far), every
# corner of the table not run, and every row, block, view and fault of the Deskim
# requirements not built yet (spec/todo.tcl). A row with recorded attempts
# (spec/attempts.tcl: Deskim requirements, CI paragraph, "a row that analysis and three
# recorded attempts show out of reach stays printed as unmet, with the best figure
# reached") carries the best figure an attempt reached and, when no attempt meets the
# row's limit with every binding row kept, the words "out of reach after analysis and three recorded attempts".
# The record must hold three attempts, each with its figure and its binding verdict:
# otherwise the list says ERROR for it.
# Usage: tclsh checks/unmet.tcl ?-verdict build/report/verdict.tcl? ?-attempts FILE?
# Exit 1 when the figures have not been evaluated (no verdict file): the list
# cannot be made, and that is never an empty list.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here figlib.tcl]
set opt [dict create -verdict [file join $root build report verdict.tcl] \
    -spec [file join $root spec tah_spec.tcl] -corners [file join $root spec corners.tcl] \
    -todo [file join $root spec todo.tcl] -attempts [file join $root spec attempts.tcl]]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "unmet.tcl: unknown option $k"; exit 2 }
    dict set opt $k $v
}
foreach k {-verdict -spec -corners -todo -attempts} {
    if {![file readable [dict get $opt $k]]} {
        puts "unmet: ERROR: cannot read [dict get $opt $k]: the list of unmet figures cannot be made"
        exit 1
    }
}
source [dict get $opt -spec]
source [dict get $opt -corners]
source [dict get $opt -todo]
source [dict get $opt -verdict]
if {[catch {source [dict get $opt -attempts]} err] || ![info exists attempts]} {
    puts "unmet: ERROR: [dict get $opt -attempts] does not load: the list of unmet figures cannot be made"
    exit 1
}

# The words for a row's recorded attempts, or "" when it has none. The best figure is
# the greatest of the attempts that kept every binding row (binding pass), at that
# attempt's corner; the row is out of reach when that figure does not meet the row's
# limit, or when no attempt kept every binding row.
proc attempts_text {rname row attempts} {
    if {![dict exists $attempts $rname]} { return "" }
    set a [dict get $attempts $rname]
    set u [dict get $row unit]
    if {[catch {
        set list [dict get $a attempts]
        if {[dict size $list] != 3} { error "[dict size $list] attempts recorded, not three" }
        set best ""
        set bestn ""
        dict for {n at} $list {
            set v [dict get $at bw_worst]
            if {![deskim::fig::isnum $v]} { error "attempt $n: figure '$v' is not a number" }
            if {[dict get $at binding] ni {pass fail}} { error "attempt $n: binding '[dict get $at binding]' is neither pass nor fail" }
            if {[dict get $at binding] eq "pass" && ($best eq "" || $v > $best)} { set best $v; set bestn $n }
        }
        if {$best eq ""} {
            set txt "out of reach after analysis and three recorded attempts; no attempt kept every binding row ([dict get $a analysis])"
        } else {
            set met [lindex [deskim::fig::judge $row $best] 0]
            set bt "best figure reached [deskim::fig::eng $best $u] at [dict get $list $bestn corner] by attempt $bestn of 3 ([dict get $a analysis]; every binding row kept"
            if {$met eq "PASS"} {
                set txt "$bt; not adopted: [dict get $a not_adopted])"
            } else {
                set txt "out of reach after analysis and three recorded attempts; $bt)"
            }
        }
    } err]} {
        return "ERROR in [file tail [dict get $::opt -attempts]]: $err"
    }
    return $txt
}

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
    set line [string trimright "UNMET      $label: [dict get $w verdict], worst $vt at [dict get $w corner] [dict get $w netlist] [dict get $w detail]"]
    set at [attempts_text $rname $row $attempts]
    if {$at ne ""} { append line "; $at" }
    lappend lines $line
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
