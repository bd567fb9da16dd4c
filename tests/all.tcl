#!/usr/bin/env tclsh
# Runs every tests/*.test file in order (00_ hygiene and checker self-tests first,
# then the layout gates, then the figures) and prints the closing line
# "N passed, N failed". Exit status 1 when a test failed or a file could not run.
# Usage: tclsh tests/all.tcl ?-file PATTERN? (tcltest options pass through)
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] {*}$argv
file mkdir [configure -tmpdir]

# Each test file runs in a child tclsh; runAllTests sums their counts, and calls
# this hook once, with the sums, before it clears them.
set ::deskim_total [dict create passed 0 failed 0 skipped 0]
proc ::tcltest::cleanupTestsHook {} {
    foreach k {Passed Failed Skipped} {
        dict set ::deskim_total [string tolower $k] $::tcltest::numTests($k)
    }
}
# runAllTests returns 1 when a test failed or a test file exited with an error.
if {[catch {runAllTests} bad]} {
    puts "all.tcl: runAllTests crashed: $bad"
    set bad 1
}
set p [dict get $::deskim_total passed]
set f [dict get $::deskim_total failed]
# A test file that died counts as one failure even when none of its tests had run.
if {$bad && $f == 0} { set f 1 }
set sk [dict get $::deskim_total skipped]
# A test that did not run is not a pass: a skipped test counts as failed.
if {$sk > 0} {
    puts "$sk tests skipped by tcltest constraints (listed above by constraint), counted as failed"
    incr f $sk
}
puts "$p passed, $f failed"
exit [expr {$f > 0 ? 1 : 0}]
