#!/usr/bin/env tclsh
# Writes the post-layout summary of a figure run as a Markdown table: for each corner
# run, the value of every built row of the specification on the extracted netlist and
# on the schematic, with the row's limit and verdict. The values are those of
# build/report/verdict.tcl (checks/figures.tcl), copied, not recomputed.
# Usage: tclsh checks/summary.tcl ?-verdict FILE? ?-out FILE? ?-run TEXT?
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here figlib.tcl]
set opt [dict create -verdict [file join $root build report verdict.tcl] \
    -out [file join $root build report summary.md] -run ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "summary.tcl: unknown option $k"; exit 2 }
    dict set opt $k $v
}
if {![file readable [dict get $opt -verdict]]} {
    puts stderr "summary.tcl: ERROR: no [dict get $opt -verdict] (run checks/figures.tcl)"
    exit 1
}
source [file join $root spec tah_spec.tcl]
source [file join $root spec corners.tcl]
source [dict get $opt -verdict]

set built {}
foreach {rname row} $rows { if {[dict get $row built]} { lappend built $rname } }
set out {}
foreach netlist {extracted schematic} {
    if {$netlist ni $netlists} continue
    lappend out "### $netlist netlist" ""
    set head "| corner |"
    set sep "| --- |"
    foreach rname $built {
        append head " $rname ([deskim::fig::limit_text [dict get $rows $rname]]) |"
        append sep " --- |"
    }
    lappend out $head $sep
    foreach {cname crow} $corners {
        if {![dict get $crow run]} continue
        set line "| $cname |"
        foreach rname $built {
            set cell "no result"
            foreach r $results {
                if {[dict get $r row] eq $rname && [dict get $r corner] eq $cname
                    && [dict get $r netlist] eq $netlist} {
                    set v [dict get $r value]
                    set vt [expr {$v eq "" ? "-" : [deskim::fig::eng $v [dict get $rows $rname unit]]}]
                    set cell "$vt [dict get $r verdict]"
                }
            }
            append line " $cell |"
        }
        lappend out $line
    }
    lappend out ""
}
set f [open [dict get $opt -out] w]
fconfigure $f -encoding utf-8
if {[dict get $opt -run] ne ""} { puts $f "Run: [dict get $opt -run]\n" }
puts $f [join $out \n]
close $f
puts "summary: wrote [dict get $opt -out]"
