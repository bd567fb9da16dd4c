#!/usr/bin/env tclsh
# The corners where the Monte Carlo of the pedestal runs (spec/mc.tcl), one per line:
# the named ones, and for `worst` the corner where this run's pedestal is worst on
# the Monte Carlo's netlist (checks/worst_corner.tcl on build/figures). When `worst`
# cannot be found (a corner's figures missing or garbled) the named corners are still
# printed, the reason goes to stderr and the exit status is 1: the figure checker
# then finds no Monte Carlo file for the worst corner and says ERROR.
#   tclsh checks/mc_corners.tcl ?-figdir DIR? ?-mc FILE?
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set opt [dict create -figdir [file join $root build figures] -mc [file join $root spec mc.tcl]]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "mc_corners.tcl: unknown option $k"; exit 2 }
    dict set opt $k $v
}
if {[catch {source [dict get $opt -mc]} err] || ![info exists mc]} {
    puts stderr "mc_corners.tcl: [dict get $opt -mc] does not load"
    exit 1
}
set rc 0
set out {}
foreach c [dict get $mc corners] {
    if {$c eq "worst"} {
        if {[catch {exec tclsh [file join $here worst_corner.tcl] -row ped_worst \
                -netlist [dict get $mc netlist] -figdir [dict get $opt -figdir]} c]} {
            puts stderr "mc_corners.tcl: no worst-pedestal corner: $c"
            set rc 1
            continue
        }
    }
    if {$c ni $out} { lappend out $c }
}
puts [join $out \n]
exit $rc
