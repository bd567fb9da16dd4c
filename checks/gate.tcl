#!/usr/bin/env tclsh
# One sign-off gate from its report. Prints "<gate>: PASS|FAIL|ERROR" and the
# messages; exit 0 on PASS, 1 otherwise (FAIL and ERROR both fail).
# Usage:
#   tclsh checks/gate.tcl magic-drc   build/drc/magic.rpt
#   tclsh checks/gate.tcl klayout-drc build/drc/klayout.lyrdb
#   tclsh checks/gate.tcl lvs         build/lvs/tah.json TOPCELL
#   tclsh checks/gate.tcl port-order  LAYOUT.spice SCHEMATIC.spice CELL
source [file join [file dirname [file normalize [info script]]] signoff.tcl]
set usage "usage: gate.tcl magic-drc RPT | klayout-drc LYRDB | lvs JSON TOP | port-order LAYOUT SCHEM CELL"
lassign $argv gate a b c
switch -- $gate {
    magic-drc   { if {[llength $argv] != 2} { puts $usage; exit 2 }; set r [deskim::signoff::magic_drc $a] }
    klayout-drc { if {[llength $argv] != 2} { puts $usage; exit 2 }; set r [deskim::signoff::klayout_drc $a] }
    lvs         { if {[llength $argv] != 3} { puts $usage; exit 2 }; set r [deskim::signoff::lvs_json $a $b] }
    port-order  { if {[llength $argv] != 4} { puts $usage; exit 2 }; set r [deskim::signoff::port_order $a $b $c] }
    default     { puts $usage; exit 2 }
}
puts "$gate: [dict get $r verdict]"
foreach m [dict get $r messages] { puts "  $m" }
exit [expr {[dict get $r verdict] eq "PASS" ? 0 : 1}]
