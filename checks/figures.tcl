#!/usr/bin/env tclsh
# Holds each figure of the track-and-hold against the specification table and
# prints one table: row, kind, corner, netlist, value, limit, margin, verdict.
# Usage: tclsh checks/figures.tcl ?-figdir DIR? ?-netlists {schematic extracted}?
#                                 ?-spec FILE? ?-corners FILE? ?-met FILE? ?-out DIR?
# Exit 1 when a figure is ERROR or a binding row recorded as met misses; else 0.
# Writes DIR/figures.txt (the table) and DIR/verdict.tcl (results, for checks/unmet.tcl).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here figlib.tcl]

set opt [dict create -figdir [file join $root build figures] \
    -netlists {schematic extracted} \
    -spec [file join $root spec tah_spec.tcl] \
    -corners [file join $root spec corners.tcl] \
    -met [file join $root spec met.tcl] \
    -out [file join $root build report]]
foreach {k v} $argv {
    if {![dict exists $opt $k]} {
        puts stderr "figures.tcl: unknown option $k"
        exit 2
    }
    dict set opt $k $v
}
foreach k {-spec -corners -met} {
    if {![file readable [dict get $opt $k]]} {
        puts stderr "figures.tcl: ERROR: cannot read [dict get $opt $k]"
        exit 1
    }
}
source [dict get $opt -spec]
source [dict get $opt -corners]
source [dict get $opt -met]

proc load_fig {figdir netlist corner} {
    return [deskim::fig::read_file [file join $figdir $netlist $corner.fig]]
}
set results [deskim::fig::evaluate $rows $corners [dict get $opt -netlists] \
    [list load_fig [dict get $opt -figdir]]]
set table [deskim::fig::table $rows $results]
puts "Figures against the specification ($spec_source)"
puts $table
file mkdir [dict get $opt -out]
set f [open [file join [dict get $opt -out] figures.txt] w]
puts $f $table
close $f
set f [open [file join [dict get $opt -out] verdict.tcl] w]
puts $f [list set results $results]
puts $f [list set netlists [dict get $opt -netlists]]
close $f

set reasons [deskim::fig::gate $rows $results $met]
set n [llength $results]
set npass 0
foreach r $results { if {[dict get $r verdict] eq "PASS"} { incr npass } }
puts "figures: $npass of $n PASS"
if {[llength $reasons] > 0} {
    puts "figures: GATE FAILED"
    foreach r $reasons { puts "  $r" }
    exit 1
}
puts "figures: gate passed (ERROR-free; every row recorded as met still met)"
exit 0
