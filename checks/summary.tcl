#!/usr/bin/env tclsh
# Writes the post-layout summary of a figure run as a Markdown table: for each corner
# run, the value of every built row of the specification on the extracted netlist and
# on the schematic, with the row's limit and verdict. The values are those of
# build/report/verdict.tcl (checks/figures.tcl), copied, not recomputed; then the
# extracted wiring couplings of build/extract/summary.txt against the layout targets of
# spec/tah_targets.tcl (printed, gating nothing).
# The summary of the last run is deleted first; with no verdict file of this run
# (checks/figures.tcl deletes it before it judges, and writes it only when it could
# judge) there is no summary and the exit status is 1.
# Usage: tclsh checks/summary.tcl ?-verdict FILE? ?-out FILE? ?-run TEXT?
#                                 ?-spec FILE? ?-corners FILE? ?-couplings FILE?
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here figlib.tcl]
set opt [dict create -verdict [file join $root build report verdict.tcl] \
    -out [file join $root build report summary.md] -run "" \
    -couplings [file join $root build extract summary.txt] \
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
# the extracted wiring couplings against the layout targets (spec/tah_targets.tcl)
source [file join $root spec tah_targets.tcl]
lappend out "### extracted wiring couplings (layout targets, not specification rows)" ""
if {![file readable [dict get $opt -couplings]]} {
    lappend out "no [dict get $opt -couplings]: couplings not extracted in this run" ""
} else {
    set fc [open [dict get $opt -couplings]]; set ct [read $fc]; close $fc
    set cv [dict create]
    foreach {- a b v} [regexp -all -line -inline {^coupling (\S+)-(\S+) = ([0-9.]+) aF$} $ct] {
        dict set cv "$a-$b" $v
    }
    lappend out "| coupling | aF |" "| --- | --- |"
    foreach k {clk-out clkb-out in-out} {
        lappend out "| $k | [expr {[dict exists $cv $k] ? [dict get $cv $k] : {not found}}] |"
    }
    lappend out "" "| target | value | verdict |" "| --- | --- | --- |"
    foreach {tname t} $targets {
        set have [expr {[dict exists $cv clk-out] && [dict exists $cv clkb-out] && [dict exists $cv in-out]}]
        if {!$have} { lappend out "| [dict get $t text] [dict get $t max] aF | - | no value |"; continue }
        set v [expr {$tname eq "clock_balance" ? abs([dict get $cv clk-out] - [dict get $cv clkb-out]) : [dict get $cv in-out]}]
        set verdict [expr {$v < [dict get $t max] ? "met" : "[dict get $t why]"}]
        if {$verdict eq ""} { set verdict "missed" }
        lappend out "| [dict get $t text] [dict get $t max] aF | [format %.1f $v] aF | $verdict |"
    }
    lappend out ""
    # the hold node with the MiM counted once (flow/extract.tcl, checks/mimcheck.tcl)
    lappend out "### hold node: MiM counted once (gate mim)" ""
    foreach {re label} {
        {^mim device (\S+) top (\S+) bot (\S+) w (\S+) l (\S+) bare (\S+) fF$} device
        {^parasitic C out-vss raw = (\S+) fF$} raw
        {^parasitic C out-vss corrected = (\S+) fF$} corrected
        {^parasitic C on out, all raw = (\S+) fF$} allraw
        {^parasitic C on out, all corrected = (\S+) fF$} allcorr
    } {
        set m [regexp -line -inline $re $ct]
        set val($label) [expr {[llength $m] ? [lrange $m 1 end] : "not found"}]
    }
    lappend out "| figure | fF |" "| --- | --- |"
    # one row per MiM device (C_H is nc MiM units)
    set devs [regexp -all -line -inline {^mim device (\S+) top (\S+) bot (\S+) w (\S+) l (\S+) bare (\S+) fF$} $ct]
    if {[llength $devs] == 0} {
        lappend out "| bare-MiM top-to-bottom capacitance taken off (no MiM device line) | not found |"
    }
    foreach {- dn dt db dw dl dc} $devs {
        lappend out "| bare-MiM top-to-bottom capacitance taken off ($dn, $dw x $dl um) | $dc |"
    }
    lappend out "| out-vss parasitic, raw (Magic's netlist) | $val(raw) |" \
        "| out-vss parasitic, corrected | $val(corrected) |" \
        "| all parasitic C on out, raw | $val(allraw) |" \
        "| all parasitic C on out, corrected | $val(allcorr) |"
    set mc [file join [file dirname [dict get $opt -couplings]] mimcheck.txt]
    if {[file readable $mc]} {
        set fm [open $mc]; set mt [read $fm]; close $fm
        if {[regexp -line {^(\S+)\s+hold\s+out\s+(.*)$} $mt -> v text]} {
            lappend out "" "Hold node ($v): $text"
        }
    } else {
        lappend out "" "no $mc: the MiM check did not run"
    }
    lappend out ""
}
# the Monte Carlo of the pedestal (mean, sigma, worst per level), as checks/figures.tcl made it
if {[info exists mcstats] && $mcstats ne ""} {
    lappend out "### Monte Carlo of the pedestal (spec/mc.tcl)" "" "```" {*}[split $mcstats \n] "```" ""
} else {
    lappend out "### Monte Carlo of the pedestal (spec/mc.tcl)" "" "not in this run's figure table" ""
}
# the conditions of use (characterisation; checks/condlib.tcl), as checks/figures.tcl made them
if {[info exists condtext] && $condtext ne ""} {
    lappend out "### Conditions of use (docs/conditions.md)" "" "```" {*}[split $condtext \n] "```" ""
} else {
    lappend out "### Conditions of use (docs/conditions.md)" "" "not in this run's figure table" ""
}
file mkdir [file dirname [dict get $opt -out]]
set f [open [dict get $opt -out] w]
fconfigure $f -encoding utf-8
if {[dict get $opt -run] ne ""} { puts $f "Run: [dict get $opt -run]\n" }
puts $f [join $out \n]
close $f
# the couplings section, printed with the figures
set k [lsearch -exact $out "### extracted wiring couplings (layout targets, not specification rows)"]
if {$k >= 0} { puts [join [lrange $out $k end] \n] }
puts "summary: wrote [dict get $opt -out]"
