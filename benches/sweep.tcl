# Sizing sweep of the track-and-hold: writes a copy of the schematic at the given sizes
# (the same device lines and diffusion estimates as cells/tah.spice), runs benches/run.tcl
# on it at the corners, and prints the worst figures per corner.
#
#   tclsh benches/sweep.tcl -tag <name> [-wu 3.79] [-nu 2] [-l 0.5] [-wi 1.0] [-li 0.5]
#                           [-nc 2] [-chw 22.9] [-chl 22.9] [-corners {...}] [-j 8]
#                           [-build /tmp/deskim_sweep]
#   tclsh benches/sweep.tcl -table <figure folder>     (only print the table)
#
# Nothing is written under build/ unless -build says so: the sweep's netlists, runs and
# figure files go to <build>/sweep/<tag>.spice, <build>/sim/<tag>/, <build>/figures/<tag>/.
# Columns: ron_max (ohm), ped_wabs (V, signed, largest magnitude over the levels),
# ped_0.2 (V), leak_wabs (A), droop = |leak|max / chold (V/s), bw_min (Hz), chold (F), and
# the ratio of each figure to its independent check, the one furthest from 1 over the
# levels (leak pairs below 1e-13 A are left out: numerical floor).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set L {0 0.0667 0.1333 0.2 0.2667 0.3333 0.4}

# Diffusion estimates (um): source/drain region length along the strip. The switch's
# strip (primitives/switch.tcl, nu units of two fingers of wu/2, dummy halves at both
# ends): interior regions Li long, the two end regions Le; the inverter: Lv each side.
set Li 0.28
set Le 0.285
set Lv 0.6

proc cell_text {wu nu l wi li chw chl {nc 1}} {
    global Li Le Lv
    set f {x {format %.4g $x}}
    set wf [expr {$wu / 2.0}]
    set W1 [expr {$nu * $wu}]
    set WD [expr {$nu * $wu / 2.0}]
    set nh [expr {$nu / 2}]
    set w2 [expr {2*$wi}]
    # M1: nu in regions (drain), nu + 1 out regions (source, the two outer ones shared with MD)
    # MD: 2 (nh - 1) interior and 2 end regions, split evenly between its two terminals
    set mdA [expr {((2 * ($nh - 1)) * $Li + 2 * $Le) * $wf / 2.0}]
    set mdP [expr {((2 * ($nh - 1)) * 2 * ($Li + $wf) + 2 * 2 * ($Le + $wf)) / 2.0}]
    set s "* Deskim track-and-hold, sweep copy (benches/sweep.tcl)\n.subckt tah in out clk vdd vss\n"
    append s "XM1  in  clk  out vss sky130_fd_pr__nfet_g5v0d10v5 W=[apply $f $W1] L=$l nf=[expr {2 * $nu}]\
 ad=[apply $f [expr {$nu*$Li*$wf}]] pd=[apply $f [expr {$nu*2*($Li+$wf)}]]\
 as=[apply $f [expr {($nu+1)*$Li*$wf}]] ps=[apply $f [expr {($nu+1)*2*($Li+$wf)}]]\n"
    append s "XMD  out clkb out vss sky130_fd_pr__nfet_g5v0d10v5 W=[apply $f $WD] L=$l nf=$nu\
 ad=[apply $f $mdA] pd=[apply $f $mdP] as=[apply $f $mdA] ps=[apply $f $mdP]\n"
    append s "XMI1 clkb clk vss vss sky130_fd_pr__nfet_g5v0d10v5 W=[apply $f $wi] L=$li nf=1\
 ad=[apply $f [expr {$Lv*$wi}]] pd=[apply $f [expr {2*$Lv+2*$wi}]]\
 as=[apply $f [expr {$Lv*$wi}]] ps=[apply $f [expr {2*$Lv+2*$wi}]]\n"
    append s "XMI2 clkb clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=[apply $f $w2] L=$li nf=1\
 ad=[apply $f [expr {$Lv*$w2}]] pd=[apply $f [expr {2*$Lv+2*$w2}]]\
 as=[apply $f [expr {$Lv*$w2}]] ps=[apply $f [expr {2*$Lv+2*$w2}]]\n"
    # C_H: nc MiM units of chw x chl in parallel
    for {set i 0} {$i < $nc} {incr i} {
        append s "XCH$i out vss sky130_fd_pr__cap_mim_m3_1 W=$chw L=$chl\n"
    }
    append s ".ends tah\n"
    return $s
}

proc read_fig {fn} {
    set F [dict create]
    set f [open $fn r]
    foreach line [split [read $f] \n] {
        if {[lindex $line 0] eq "FIG"} { dict set F [lindex $line 1],[lindex $line 2] [lindex $line 3] }
    }
    close $f
    return $F
}

proc worse {q d} {
    if {$q <= 0 || $d <= 0} { return [expr {$q <= 0 ? $q : $d}] }
    return [expr {abs(log($q)) > abs(log($d)) ? $q : $d}]
}

proc table {dir corners} {
    global L
    puts [format "%-11s %8s %10s %10s %10s %9s %9s %9s | %6s %6s %6s %6s" corner ron_max \
        ped_wabs ped_0.2 leak_wabs droop bw_min chold r/rac p/pt l/ls b/bs]
    set W [dict create ron 0 ped 0 pedm 0 leak 0 droop 0 bw 1e99]
    foreach c $corners {
        set fn [file join $dir $c.fig]
        if {![file exists $fn]} { puts [format "%-11s missing" $c]; continue }
        set F [read_fig $fn]
        set ronm 0; set pw 0; set lw 0; set bwm 1e99
        foreach k {r p l b} { set d($k) 1.0 }
        foreach l $L {
            set r [dict get $F ron,$l]; if {$r > $ronm} { set ronm $r }
            set p [dict get $F ped,$l]; if {abs($p) > abs($pw)} { set pw $p }
            set b [dict get $F bw,$l]
            if {$b eq "nocross"} { set b 1e99 }
            if {$b < $bwm} { set bwm $b }
            set d(r) [worse [expr {$r / [dict get $F ron_ac,$l]}] $d(r)]
            if {abs($p) > 1e-6} { set d(p) [worse [expr {$p / [dict get $F ped_twin,$l]}] $d(p)] }
            if {$b < 1e99} { set d(b) [worse [expr {$b / [dict get $F bw_step,$l]}] $d(b)] }
        }
        foreach i {0 0.4} {
            foreach l $L {
                set v [dict get $F leak,i${i}o$l]
                if {abs($v) > abs($lw)} { set lw $v }
                set s [dict get $F leak_slope,i${i}o$l]
                if {abs($v) > 1e-13 && $s != 0} { set d(l) [worse [expr {$v / $s}] $d(l)] }
            }
        }
        set ch [dict get $F chold,-]
        set dr [expr {abs($lw) / $ch}]
        puts [format "%-11s %8.1f %10.3g %10.3g %10.3g %9.3g %9.4g %9.4g | %6.3f %6.3f %6.3f %6.3f" \
            $c $ronm $pw [dict get $F ped,0.2] $lw $dr $bwm $ch $d(r) $d(p) $d(l) $d(b)]
        if {$ronm > [dict get $W ron]} { dict set W ron $ronm }
        if {abs($pw) > abs([dict get $W ped])} { dict set W ped $pw }
        if {abs([dict get $F ped,0.2]) > abs([dict get $W pedm])} { dict set W pedm [dict get $F ped,0.2] }
        if {abs($lw) > abs([dict get $W leak])} { dict set W leak $lw }
        if {$dr > [dict get $W droop]} { dict set W droop $dr }
        if {$bwm < [dict get $W bw]} { dict set W bw $bwm }
    }
    puts [format "%-11s %8.1f %10.3g %10.3g %10.3g %9.3g %9.4g" WORST [dict get $W ron] \
        [dict get $W ped] [dict get $W pedm] [dict get $W leak] [dict get $W droop] [dict get $W bw]]
}

array set opt {-tag {} -wu 3.79 -nu 2 -l 0.5 -wi 1.0 -li 0.5 -nc 2 -chw 22.9 -chl 22.9 -corners {} -j 8
               -build /tmp/deskim_sweep -table {}}
if {[llength $argv] % 2} { puts stderr "sweep.tcl: odd argument list"; exit 2 }
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "sweep.tcl: unknown option $k"; exit 2 }
    set opt($k) $v
}
set corners $opt(-corners)
if {$corners eq ""} {
    set ci [interp create -safe]
    set f [open [file join $root spec corners.tcl] r]; set txt [read $f]; close $f
    $ci eval $txt
    foreach {name row} [$ci eval {set corners}] { lappend corners $name }
    interp delete $ci
}
if {$opt(-table) ne ""} {
    table $opt(-table) $corners
    exit 0
}
if {$opt(-tag) eq ""} { puts stderr "sweep.tcl: -tag is required"; exit 2 }

set build [file normalize $opt(-build)]
file mkdir [file join $build sweep]
set net [file join $build sweep $opt(-tag).spice]
set f [open $net w]
puts -nonewline $f [cell_text $opt(-wu) $opt(-nu) $opt(-l) $opt(-wi) $opt(-li) $opt(-chw) $opt(-chl) $opt(-nc)]
close $f

# run the corners, -j at a time
set queue $corners
set running 0
set failed 0
proc start_next {} {
    global queue running opt net build here
    while {$running < $opt(-j) && [llength $queue]} {
        set c [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set ch [open "|[list tclsh [file join $here run.tcl] -netlist $net -name $opt(-tag) \
            -corner $c -build $build] 2>@1" r]
        fconfigure $ch -blocking 0
        set ::buf($ch) ""
        fileevent $ch readable [list reap $ch]
        incr running
    }
    if {$running == 0} { set ::alldone 1 }
}
proc reap {ch} {
    global running failed
    append ::buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    if {[catch {close $ch}]} { incr failed; puts [string trimright $::buf($ch)] }
    incr running -1
    start_next
}
set alldone 0
start_next
if {!$alldone} { vwait alldone }
puts "sweep $opt(-tag): wu $opt(-wu) nu $opt(-nu) l $opt(-l) wi $opt(-wi) li $opt(-li) nc $opt(-nc) chw $opt(-chw) chl $opt(-chl)"
table [file join $build figures $opt(-tag)] $corners
exit [expr {$failed ? 1 : 0}]
