#!/usr/bin/env tclsh
# Writes the post-layout summary of a figure run as a Markdown table: for each corner
# run, the value of every built row of the specification on the extracted netlist and
# on the schematic, with the row's limit and verdict. The values are those of
# build/report/verdict.tcl (checks/figures.tcl), copied, not recomputed.
# The summary of the last run is deleted first; with no verdict file of this run
# (checks/figures.tcl deletes it before it judges, and writes it only when it could
# judge) there is no summary and the exit status is 1.
# Usage: tclsh checks/summary.tcl ?-verdict FILE? ?-out FILE? ?-run TEXT?
#                                 ?-spec FILE? ?-corners FILE?
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here figlib.tcl]
set opt [dict create -verdict [file join $root build report verdict.tcl] \
    -out [file join $root build report summary.md] -run "" \
    -spec [file join $root spec tah_spec.tcl] -corners [file join $root spec corners.tcl]]
if {[llength $argv] % 2} { puts stderr "summary.tcl: odd argument list: $argv"; exit 2 }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "summary.tcl: unknown option $k"; exit 2 }
    dict set opt $k $v
}
file delete -force [dict get $opt -out]
if {![file readable [dict get $opt -verdict]]} {
    puts stderr "summary.tcl: ERROR: no [dict get $opt -verdict] (checks/figures.tcl did not judge this run): no summary"
    exit 1
}
if {[catch {
    source [dict get $opt -spec]
    source [dict get $opt -corners]
    source [dict get $opt -verdict]
} err]} {
    puts stderr "summary.tcl: ERROR: $err: no summary"
    exit 1
}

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
file mkdir [file dirname [dict get $opt -out]]
set f [open [dict get $opt -out] w]
fconfigure $f -encoding utf-8
if {[dict get $opt -run] ne ""} { puts $f "Run: [dict get $opt -run]\n" }
puts $f [join $out \n]
close $f
puts "summary: wrote [dict get $opt -out]"
