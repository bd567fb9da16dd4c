#!/usr/bin/env tclsh
# One sign-off gate from its report. Prints "<gate>: PASS|FAIL|ERROR" and the
# messages; exit 0 on PASS, 1 otherwise (FAIL and ERROR both fail).
# Usage:
#   tclsh checks/gate.tcl ?-gates DIR? magic-drc   build/drc/magic.rpt
#   tclsh checks/gate.tcl ?-gates DIR? klayout-drc build/drc/klayout.lyrdb
#   tclsh checks/gate.tcl ?-gates DIR? lvs         build/lvs/tah.json TOPCELL
#   tclsh checks/gate.tcl ?-gates DIR? port-order  LAYOUT.spice SCHEMATIC.spice CELL
#   tclsh checks/gate.tcl ?-gates DIR? ring        REPORT RC   (checks/ringcheck.py's
#                                                  report and its exit status)
#   tclsh checks/gate.tcl ?-gates DIR? primitives  build/primitives/signoff.txt
# With -gates DIR the verdict is also written to DIR/<gate>.verdict (first line the
# verdict, then one message a line), for the closing step of `make all`
# (checks/verdicts.tcl). The file is written only after the report has been read.
set here [file dirname [file normalize [info script]]]
source [file join $here signoff.tcl]
source [file join $here ringread.tcl]
source [file join $here primtable.tcl]
set usage "usage: gate.tcl ?-gates DIR? magic-drc RPT | klayout-drc LYRDB | lvs JSON TOP | port-order LAYOUT SCHEM CELL | ring REPORT RC | primitives TABLE"
set gates ""
if {[lindex $argv 0] eq "-gates"} {
    if {[llength $argv] < 2} { puts $usage; exit 2 }
    set gates [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
lassign $argv gate a b c
switch -- $gate {
    magic-drc   { if {[llength $argv] != 2} { puts $usage; exit 2 }; set r [deskim::signoff::magic_drc $a] }
    klayout-drc { if {[llength $argv] != 2} { puts $usage; exit 2 }; set r [deskim::signoff::klayout_drc $a] }
    lvs         { if {[llength $argv] != 3} { puts $usage; exit 2 }; set r [deskim::signoff::lvs_json $a $b] }
    port-order  { if {[llength $argv] != 4} { puts $usage; exit 2 }; set r [deskim::signoff::port_order $a $b $c] }
    ring        { if {[llength $argv] != 3} { puts $usage; exit 2 }; set r [deskim::ringcheck::judge $a $b] }
    primitives  {
        if {[llength $argv] != 2} { puts $usage; exit 2 }
        source [file join [file dirname $here] spec primitives.tcl]
        set r [deskim::primtable::judge $a $deskim::sweep::points]
    }
    default     { puts $usage; exit 2 }
}
set verdict [dict get $r verdict]
puts "$gate: $verdict"
foreach m [dict get $r messages] { puts "  $m" }
if {$gates ne ""} {
    file mkdir $gates
    set path [file join $gates $gate.verdict]
    set f [open $path.tmp w]
    puts $f $verdict
    foreach m [dict get $r messages] { puts $f [string map {\n { }} $m] }
    close $f
    file rename -force $path.tmp $path
}
exit [expr {$verdict eq "PASS" ? 0 : 1}]
