#!/usr/bin/env tclsh
# Deskim flow: build and sign off every point of the primitive sweep (make primitives).
# Run from the repository root:   tclsh flow/primitives.tcl
# 1. Magic (flow/primitives_magic.tcl, one run) draws every point of
#    spec/primitives.tcl into its own cell and writes, in build/primitives/<cell>/,
#    the GDS, the schematic from the same arguments, the LVS netlist
#    (extract all; ext2spice lvs; ext2spice) and the Magic DRC report (drc(full)).
# 2. Per point, at most DESKIM_PRIM_JOBS (default 3) at a time:
#    - the kit's KLayout deck (sky130A_mr.drc) with feol, beol, offgrid, seal and
#      floating_met on, one thread: klayout.lyrdb
#    - netgen LVS of the extracted netlist against the schematic with the kit's
#      setup file: lvs.out and lvs.json
#    - the ring check (checks/ringcheck.sh): ring.txt
#    Each gate's old report is deleted before it runs; every run has a time-out.
# 3. Verdicts, each from the project's reader:
#    magic_drc    tclsh checks/gate.tcl magic-drc magic.rpt
#    klayout_drc  tclsh checks/gate.tcl klayout-drc klayout.lyrdb (and klayout's exit status 0)
#    lvs          tclsh checks/gate.tcl lvs lvs.json <cell>, and port-order of the two netlists
#    ring         checks/ringcheck.sh (checks/ringread.tcl on ring.txt)
#    A reader whose output does not start "<gate>: PASS|FAIL|ERROR" gives ERROR.
# 4. The table build/primitives/signoff.txt, one line per point (format in
#    checks/primtable.tcl), then the table judged by checks/primtable.tcl.
# Exit status 0 only when every verdict of every point is PASS; the whole table is
# written first. The gates' messages are in build/primitives/<cell>/gates.txt.
# DESKIM_POINTS (cell names) limits the run to those points, for tests on copies;
# the table then lacks the other points, so the run never passes.

set root [pwd]
if {![file exists [file join $root spec primitives.tcl]]} {
    puts stderr "flow/primitives.tcl: run from the repository root"
    exit 2
}
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "flow/primitives.tcl: PDK_ROOT is not set"
    exit 2
}
source [file join $root spec primitives.tcl]
source [file join $root checks primtable.tcl]

set pdk   [file join $::env(PDK_ROOT) sky130A libs.tech]
set deck  [file join $pdk klayout drc sky130A_mr.drc]
set setup [file join $pdk netgen sky130A_setup.tcl]
set rc    [file join $pdk magic sky130A.magicrc]
set out   [file join $root build primitives]
set table [file join $out signoff.txt]
set jobs  3
if {[info exists ::env(DESKIM_PRIM_JOBS)] && [string is integer -strict $::env(DESKIM_PRIM_JOBS)]
    && $::env(DESKIM_PRIM_JOBS) >= 1 && $::env(DESKIM_PRIM_JOBS) <= 3} {
    set jobs $::env(DESKIM_PRIM_JOBS)
}
set t0 [clock seconds]
file mkdir $out
file delete -force $table

# ---- 1. Magic: layout, schematic, LVS netlist, Magic DRC of every point ----
set want {}
if {[info exists ::env(DESKIM_POINTS)]} { set want $::env(DESKIM_POINTS) }
set points {}
set cells {}
foreach row $deskim::sweep::points {
    set cell [deskim::sweep::cell $row]
    if {[llength $want] > 0 && $cell ni $want} continue
    lappend points $row
    lappend cells $cell
    set d [file join $out $cell]
    file mkdir $d
    foreach f [list $cell.gds $cell.mag $cell.spice ${cell}_lvs.spice $cell.ext magic.rpt \
                   klayout.lyrdb klayout.log lvs.out lvs.json netgen.log ring.txt ring.log gates.txt] {
        file delete -force [file join $d $f]
    }
}
puts "primitives: Magic builds [llength $cells] points (log build/primitives/magic.log)"
set mrc [catch {exec timeout 900 magic -dnull -noconsole -rcfile $rc \
    [file join $root flow primitives_magic.tcl] > [file join $out magic.log] 2>@1} msg]
foreach line [split [exec cat [file join $out magic.log]] \n] {
    if {[string match "primitives_magic: *ERROR*" $line]} { puts $line }
}
if {$mrc} { puts "primitives: the Magic run ended with an error ($msg); points without reports read ERROR" }

# ---- 2. KLayout DRC, LVS, ring check: a pool of at most $jobs processes ----
proc job_cmds {cell} {
    global out deck setup root
    set d [file join $out $cell]
    set gds [file join $d $cell.gds]
    set q {}
    lappend q klayout [list timeout 900 klayout -b -r $deck -rd input=$gds -rd top_cell=$cell \
        -rd report=[file join $d klayout.lyrdb] -rd feol=1 -rd beol=1 -rd offgrid=1 \
        -rd seal=1 -rd floating_met=1 -rd thr=1] [file join $d klayout.log]
    lappend q lvs [list timeout 300 netgen -batch lvs "[file join $d ${cell}_lvs.spice] $cell" \
        "[file join $d $cell.spice] $cell" $setup [file join $d lvs.out] -json] [file join $d netgen.log]
    lappend q ring [list sh [file join $root checks ringcheck.sh] $gds $cell [file join $d ring.txt]] \
        [file join $d ring.log]
    return $q
}
set queue {}
foreach cell $cells {
    foreach {kind cmd log} [job_cmds $cell] { lappend queue [list $cell $kind $cmd $log] }
}
set running 0
set status [dict create]
proc job_done {chan key logf} {
    global running status
    puts -nonewline $logf [read $chan]
    if {![eof $chan]} return
    close $logf
    fconfigure $chan -blocking 1
    set rc 0
    if {[catch {close $chan} msg opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    dict set status $key $rc
    incr running -1
}
proc job_start {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue j]
        lassign $j cell kind cmd log
        set logf [open $log w]
        set chan [open |[concat $cmd [list 2>@1]] r]
        fconfigure $chan -blocking 0
        fileevent $chan readable [list job_done $chan [list $cell $kind] $logf]
        incr running
    }
}
puts "primitives: KLayout DRC, netgen LVS and ring check of every point, $jobs at a time"
set ::tick 0
while {[llength $queue] > 0 || $running > 0} {
    job_start
    after 200 {set ::tick 1}
    vwait ::tick
}

# ---- 3. verdicts from the readers ----
# gate_verdict GATE ARGS -> {verdict text} from "tclsh checks/gate.tcl GATE ARGS"
proc reader {script gate args} {
    global root
    catch {exec tclsh [file join $root checks $script] {*}$args 2>@1} text
    set first [lindex [split $text \n] 0]
    if {[regexp "^$gate: (PASS|FAIL|ERROR)\$" $first -> v]} { return [list $v $text] }
    return [list ERROR "unreadable reader output: $text"]
}
proc worst {args} {
    foreach w {ERROR FAIL} { if {$w in $args} { return $w } }
    return PASS
}
set lines {}
set gates {magic_drc klayout_drc lvs ring}
foreach row $points cell $cells {
    lassign $row prim point args
    set d [file join $out $cell]
    set notes {}
    lassign [reader gate.tcl magic-drc magic-drc [file join $d magic.rpt]] vm t; lappend notes $t
    lassign [reader gate.tcl klayout-drc klayout-drc [file join $d klayout.lyrdb]] vk t; lappend notes $t
    set krc [dict get $status [list $cell klayout]]
    if {$krc != 0} {
        set vk ERROR
        lappend notes "klayout exit status $krc (see klayout.log)"
    }
    lassign [reader gate.tcl lvs lvs [file join $d lvs.json] $cell] vl t; lappend notes $t
    lassign [reader gate.tcl port-order port-order [file join $d ${cell}_lvs.spice] [file join $d $cell.spice] $cell] vo t
    lappend notes $t
    set vl [worst $vl $vo]
    lassign [reader ringread.tcl ringcheck [file join $d ring.txt] [dict get $status [list $cell ring]]] vr t
    lappend notes $t
    set f [open [file join $d gates.txt] w]
    puts $f [join $notes \n]
    close $f
    lappend lines [list $prim $point $vm $vk $vl $vr [list {*}$args]]
}

# ---- 4. the table ----
set notpass 0
set f [open $table w]
puts $f "# Deskim primitive sweep sign-off (tclsh flow/primitives.tcl, make primitives): one line per"
puts $f "# point of spec/primitives.tcl; gate messages in build/primitives/<cell>/gates.txt"
puts $f "primitive point magic_drc klayout_drc lvs ring args"
foreach l $lines {
    lassign $l prim point vm vk vl vr args
    if {[worst $vm $vk $vl $vr] ne "PASS"} { incr notpass }
    puts $f [format "%-10s %-8s %-9s %-11s %-5s %-5s %s" $prim $point $vm $vk $vl $vr $args]
}
puts $f "total [llength $lines] notpass $notpass"
close $f
puts [exec cat $table]
set r [deskim::primtable::judge $table $deskim::sweep::points]
puts "primitives: [dict get $r verdict] ([expr {[clock seconds] - $t0}] s)"
foreach m [dict get $r messages] { puts "  $m" }
exit [expr {[dict get $r verdict] eq "PASS" ? 0 : 1}]
