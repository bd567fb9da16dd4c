#!/usr/bin/env tclsh
# The corners where the clocked sampling sequence runs (spec/seq.tcl), one per line, each
# once: the named ones, and for
#   ped_greatest  the corner whose pedestal is the greatest (most positive) at any of the
#                 seven levels on the sequence's netlist in this run's corner benches
#   ped_least     the corner whose pedestal is the least (most negative)
# (deskim::seq::ped_extremes on build/figures/<netlist>/<corner>.fig). Every corner that
# runs (spec/corners.tcl) must have a figure file with the seven pedestals: when one is
# missing or garbled the named corners are still printed, the reason goes to stderr and
# the exit status is 1 (the figure checker then says ERROR for the extremes).
#   tclsh checks/seq_corners.tcl ?-figdir DIR? ?-seq FILE? ?-corners FILE?
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here seqlib.tcl]
set opt [dict create -figdir [file join $root build figures] -seq [file join $root spec seq.tcl] \
    -corners [file join $root spec corners.tcl]]
if {[llength $argv] % 2} { puts stderr "seq_corners.tcl: odd argument list"; exit 2 }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "seq_corners.tcl: unknown option $k"; exit 2 }
    dict set opt $k $v
}
if {[catch {deskim::seq::load_spec [dict get $opt -seq]} seq]} { puts stderr "seq_corners.tcl: $seq"; exit 1 }
if {[catch {source [dict get $opt -corners]} err] || ![info exists corners]} {
    puts stderr "seq_corners.tcl: [dict get $opt -corners] does not load"; exit 1
}
set ex [deskim::seq::ped_extremes $corners [file join [dict get $opt -figdir] [dict get $seq netlist]]]
set rc 0
set out {}
foreach c [dict get $seq corners] {
    if {$c in {ped_greatest ped_least}} {
        if {[dict get $ex error] ne ""} {
            puts stderr "seq_corners.tcl: no $c corner: [dict get $ex error]"
            set rc 1
            continue
        }
        set c [dict get $ex $c]
    }
    if {$c ni $out} { lappend out $c }
}
puts [join $out \n]
exit $rc
