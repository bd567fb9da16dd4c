# Run the benches at every corner of spec/corners.tcl (run = 1) on both netlists,
# -j runs at a time (default 2), each through benches/run.tcl.
#
#   tclsh benches/run_all.tcl [-j 2] [-netlists {schematic extracted}] [-corners {...}]
#                             [-build <dir>]
#
# schematic = cells/tah.spice, extracted = build/extract/tah_rc.spice. A netlist whose
# file is missing is reported and counts as failed. Exit status 0 only when every run
# wrote its figure file. Prints one line a run, then "N runs, N failed".

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

array set opt {-j 2 -netlists {schematic extracted} -corners {} -build {}}
if {[llength $argv] % 2} { puts stderr "run_all.tcl: odd argument list"; exit 2 }
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "run_all.tcl: unknown option $k"; exit 2 }
    set opt($k) $v
}
set build [expr {$opt(-build) eq "" ? [file join $root build] : [file normalize $opt(-build)]}]
set path(schematic) [file join $root cells tah.spice]
set path(extracted) [file join $build extract tah_rc.spice]

set corners $opt(-corners)
if {$corners eq ""} {
    set ci [interp create -safe]
    set f [open [file join $root spec corners.tcl] r]; set txt [read $f]; close $f
    $ci eval $txt
    foreach {name row} [$ci eval {set corners}] {
        if {![dict exists $row run] || [dict get $row run]} { lappend corners $name }
    }
    interp delete $ci
}

set queue {}
set failed 0
set total 0
foreach n $opt(-netlists) {
    if {![info exists path($n)]} { puts "run_all.tcl: unknown netlist $n"; incr failed; incr total; continue }
    if {![file readable $path($n)]} {
        puts "run_all.tcl: $n: $path($n) missing, [llength $corners] corners not run"
        incr failed [llength $corners]; incr total [llength $corners]
        continue
    }
    foreach c $corners { lappend queue [list $n $c] }
}

set running 0
proc start_next {} {
    global queue running here path opt build
    while {$running < $opt(-j) && [llength $queue]} {
        lassign [lindex $queue 0] n c
        set queue [lrange $queue 1 end]
        set cmd [list tclsh [file join $here run.tcl] -netlist $path($n) -name $n -corner $c]
        if {$opt(-build) ne ""} { lappend cmd -build $build }
        set ch [open "|$cmd 2>@1" r]
        fconfigure $ch -blocking 0
        set ::buf($ch) ""
        set ::what($ch) "$n $c"
        set ::t0($ch) [clock milliseconds]
        fileevent $ch readable [list done_or_read $ch]
        incr running
    }
    if {$running == 0} { set ::alldone 1 }
}
proc done_or_read {ch} {
    global running failed total
    append ::buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} err]
    set secs [format %.1f [expr {([clock milliseconds] - $::t0($ch)) / 1000.0}]]
    incr total
    if {$rc} {
        incr failed
        puts "FAILED $::what($ch) ($secs s)"
        puts [string trimright $::buf($ch)]
    } else {
        puts "ok     $::what($ch) ($secs s)"
    }
    flush stdout
    incr running -1
    start_next
}
set alldone 0
start_next
if {!$alldone} { vwait alldone }
puts "[expr {$total}] runs, $failed failed"
exit [expr {$failed ? 1 : 0}]
