#!/usr/bin/env tclsh
# The corner of the corner run where one specification row is worst on one netlist.
#   tclsh checks/worst_corner.tcl ?-row ped_worst? ?-netlist extracted? ?-figdir DIR?
#                                 ?-spec FILE? ?-corners FILE?
# Prints the corner's name. Every corner that runs (spec/corners.tcl, run 1) must have
# a figure file that gives the row a value: a missing or garbled file, or a row with
# no value at some corner, is an error (exit 1, nothing printed on stdout), never a
# choice among the corners that happen to be there. The worst value is the greatest
# for a row with a max limit (value <= max: the least margin), the least for a row
# with only a min limit.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here figlib.tcl]
set opt [dict create -row ped_worst -netlist extracted -figdir [file join $root build figures] \
    -spec [file join $root spec tah_spec.tcl] -corners [file join $root spec corners.tcl]]
if {[llength $argv] % 2} { puts stderr "worst_corner.tcl: odd argument list"; exit 2 }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "worst_corner.tcl: unknown option $k"; exit 2 }
    dict set opt $k $v
}
if {[catch {
    source [dict get $opt -spec]
    source [dict get $opt -corners]
} err]} { puts stderr "worst_corner.tcl: $err"; exit 1 }
set rname [dict get $opt -row]
if {![dict exists $rows $rname]} { puts stderr "worst_corner.tcl: no row $rname"; exit 1 }
set row [dict get $rows $rname]
set best ""
set bv ""
foreach {cname crow} $corners {
    if {![dict get $crow run]} continue
    set p [deskim::fig::read_file [file join [dict get $opt -figdir] [dict get $opt -netlist] $cname.fig]]
    set rv [deskim::fig::row_value $row $p]
    if {[dict get $rv status] ne "ok"} {
        puts stderr "worst_corner.tcl: $rname at $cname: [dict get $rv status] [dict get $rv detail]"
        exit 1
    }
    set v [dict get $rv value]
    set worse [expr {[dict exists $row max] ? ($bv eq "" || $v > $bv) : ($bv eq "" || $v < $bv)}]
    if {$worse} { set best $cname; set bv $v }
}
if {$best eq ""} { puts stderr "worst_corner.tcl: no corner runs"; exit 1 }
puts $best
