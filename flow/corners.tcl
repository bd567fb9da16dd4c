#!/usr/bin/env tclsh
# Prints the names of the corners that spec/corners.tcl marks run = 1 (for the Makefile).
source [file join [file dirname [file dirname [file normalize [info script]]]] spec corners.tcl]
set out {}
foreach {name row} $corners { if {[dict get $row run]} { lappend out $name } }
puts [join $out " "]
