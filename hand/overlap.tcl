#!/usr/bin/env tclsh
# Deskim hand analysis of the planted fault "inverter delay lengthened so the dummy
# overlaps tracking" (Deskim requirements, Planted faults), for the clock of the
# sampling-sequence bench (spec/seq.tcl).
#
#   tclsh hand/overlap.tcl ?-corner tt_3v3_27? ?-out build/hand?
#
# The clock falls (100 ps) and holds for t_hold; the inverter then lifts clkb, the
# dummy MD's gate. MD draws its channel charge while clkb rises from v_out + Vth(MD) to
# VDD. The part of that rise still to come when the hold ends falls in the next track
# phase, where M1 conducts: that charge comes from the input (reference "NMOS
# track-and-hold, dummy switch", Trade-offs, Wi), and the held value at the end of the
# hold lacks it. So the dummy's on-time overlaps tracking once clkb's rise ends after the
# hold does, and all of its channel charge once clkb reaches v_out + Vth(MD) only after
# the hold has ended.
#
# First-order model (the relations of hand/relations.tcl; the inverter by hand):
#   clkb rises from 0 when the clock has fallen, MI2 charging the charge-average load
#   C_L at clkb (MD's gate, the inverter's drains) with the square-law current of
#   source-to-drain voltage x = VDD - V_c:
#       I(x) = I_p                          x >= Vov    (saturation)
#       I(x) = k (Vov x - x^2 / 2)          x <  Vov    (linear region)
#   k Vov from MI2's current at x = 50 mV (iplin / 0.05 V), Vov = 2 I_p / (k Vov);
#   dV_c/dt = I(VDD - V_c) / C_L, integrated by hand (explicit steps of t_hold/20000).
#   t_full: the time at which V_c is within 1 % of VDD (the linear region's tail makes
#   it several times C_L VDD / I_p). Left out: the clock's 100 ps fall, the resistance
#   of the gate wiring, and the step that the falling clock couples onto clkb through
#   the inverter's gate capacitance, which starts the real rise below 0 V (on the
#   extracted copy of the 20 um inverter clkb still stands at about -0.2 V when the
#   4 ns hold ends). Each makes the real rise later, so the hand's V_c is an upper
#   bound and its t_full a lower bound: the hand puts the overlap at a longer delay
#   than the bench finds it (docs/sequence.md).
#   At the end of the hold (V_c = V_c(t_hold)), per level v (v_out = v_in = v):
#       f     = clamp((V_c - v - Vth_MD) / (VDD - v - Vth_MD), 0, 1)   MD's channel charge drawn
#       ped   = dV_M1 + f Q_MD / C_H + 2 C_ov,MD V_c / C_H
#   With V_c = VDD this is ped_net of hand/relations.tcl (0 to first order: the dummy
#   cancels); with V_c below v + Vth_MD it is dV_M1 plus MD's overlap step only.
#   The delays at which the dummy's on-time overlaps tracking, for this clock:
#       t_full = t_hold     (the rise ends after the hold: part of MD's charge overlaps)
#       t_on   = t_hold     (MD's channel forms only after the hold: all of it does)
#
# The model numbers (I_p, k Vov, C_L) come from hand/inverter.spice (the kit's devices at the
# sizing of cells/tah_params.tcl); Vth, k', Cox, C_ov and C_H from hand/model.spice
# through hand/relations.tcl. Writes <out>/overlap_<corner>.txt with lines
#   OVERLAP <name> <value>             t_hold ip iplin vov in cl t_full vc c_h
#   OVERLAP t_on <level> <s>           the time clkb takes to reach v + Vth_MD (inf: not
#                                      within the hold)
#   OVERLAP ped <level> <V>            the pedestal expected at the end of the hold
#   OVERLAP dv_m1 <level> <V>          M1's step alone (the dummy's charge all from the input)
#   OVERLAP overlap <none|part|full>   full: V_c below v + Vth_MD at every level
# and prints them. Exit 1, with the reason, when a bench fails or a number is missing.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here relations.tcl]
source [file join $root checks seqlib.tcl]

proc deskim::hand::inverter {corner outdir} {
    variable root
    lassign [parse_corner $corner] proc vdd temp
    set p [sizing]
    foreach k {wi li} { need $p $k }
    set map [list @PDK_ROOT@ [pdk_root] @CORNER@ $proc @TEMP@ $temp @VDD@ $vdd \
        @WN@ [dict get $p wi] @WP@ [expr {2.0 * [dict get $p wi]}] @LI@ [dict get $p li] \
        @W2@ [expr {[dict get $p nu] * [dict get $p wu] / 2.0}] @NF2@ [dict get $p nu] @L@ [dict get $p l]]
    set deck [subst_tokens [slurp [file join $root hand inverter.spice]] $map]
    file mkdir $outdir
    set f [file join $outdir inverter_$corner.spice]
    set fh [open $f w]; puts -nonewline $fh $deck; close $fh
    set log [file rootname $f].log
    set out [ngspice $f $log]
    set d [result_line $out DESKIM_HAND_INV $log]
    set cs {}
    foreach line [split $out \n] {
        if {[regexp {^DESKIM_HAND_CL\s+(\S+)\s+(\S+)\s*$} [string trim $line] - k c]} {
            if {![isnum $c] || $c <= 0} { error "hand overlap: capacitance '$c' at $k VDD is not a positive number (log $log)" }
            lappend cs $c
        }
    }
    if {[llength $cs] != 10} { error "hand overlap: [llength $cs] capacitance lines, not 10 (log $log)" }
    set cl [expr {[tcl::mathop::+ {*}$cs] / 10.0}]
    return [dict create ip [need $d ip] iplin [need $d iplin] in [need $d in] cl $cl]
}

proc deskim::hand::overlap {corner outdir} {
    variable root
    variable levels
    set seq [deskim::seq::load_spec [file join $root spec seq.tcl]]
    set th [dict get $seq hold]
    set p [run_bench $corner $outdir]
    set inv [inverter $corner $outdir]
    set vdd [dict get $p vdd]
    set ch [lindex [chold [mim_params [dict get $p process]] [dict get [sizing] chw] [dict get [sizing] chl] [dict get [sizing] nc]] 0]
    set ip [dict get $inv ip]
    set cl [dict get $inv cl]
    set kv [expr {[dict get $inv iplin] / 0.05}]
    set vov [expr {2.0 * $ip / $kv}]
    set k [expr {$kv / $vov}]
    # V_c(t) by explicit steps; t_full when V_c first comes within 1 % of VDD
    set n 20000
    set dt [expr {$th / $n}]
    set v 0.0
    set tfull ""
    set trise [list]
    for {set i 1} {$i <= $n} {incr i} {
        set x [expr {$vdd - $v}]
        set cur [expr {$x >= $vov ? $ip : $k * ($vov * $x - $x * $x / 2.0)}]
        set v [expr {min($vdd, $v + $cur * $dt / $cl)}]
        lappend trise $v
        if {$tfull eq "" && $v >= 0.99 * $vdd} { set tfull [expr {$i * $dt}] }
    }
    set vc $v
    # past the hold: the time the rise would take to within 1 % (by the same steps)
    set t [expr {$n * $dt}]
    while {$tfull eq "" && $t < 1000 * $th} {
        set x [expr {$vdd - $v}]
        set cur [expr {$x >= $vov ? $ip : $k * ($vov * $x - $x * $x / 2.0)}]
        set v [expr {min($vdd, $v + $cur * $dt / $cl)}]
        set t [expr {$t + $dt}]
        if {$v >= 0.99 * $vdd} { set tfull $t }
    }
    if {$tfull eq ""} { set tfull inf }
    set rows [list [list t_hold $th] [list ip $ip] [list iplin [dict get $inv iplin]] [list vov $vov] \
        [list in [dict get $inv in]] [list cl $cl] [list t_full $tfull] [list vc $vc] [list c_h $ch]]
    set nfull 0
    foreach lev $levels {
        set v [expr {$vdd * $lev}]
        set vt [vth $p 2 $v]
        set f [expr {max(0.0, min(1.0, ($vc - $v - $vt) / ($vdd - $v - $vt)))}]
        if {$vc < $v + $vt} { incr nfull }
        set dm1 [dv_m1 $p $vdd $v $ch]
        set ped [expr {$dm1 + $f * [qch $p 2 $vdd $v] / $ch + 2.0 * [cov $p 2] * $vc / $ch}]
        # the time V_c takes to reach v + Vth_MD (MD's channel starts to form)
        set ton inf
        for {set i 0} {$i < $n} {incr i} {
            if {[lindex $trise $i] >= $v + $vt} { set ton [expr {($i + 1) * $dt}]; break }
        }
        lappend rows [list t_on $lev $ton] [list dv_m1 $lev $dm1] [list ped $lev $ped]
    }
    set ov [expr {$nfull == [llength $levels] ? "full" : ($tfull eq "inf" || $tfull > $th ? "part" : "none")}]
    lappend rows [list overlap $ov]
    return $rows
}

proc deskim::hand::overlap_main {argv} {
    variable root
    set corner tt_3v3_27
    set out [file join $root build hand]
    if {[llength $argv] % 2} { error "usage: tclsh hand/overlap.tcl ?-corner c? ?-out dir?" }
    foreach {o v} $argv {
        switch -- $o {
            -corner { set corner $v }
            -out { set out $v }
            default { error "usage: tclsh hand/overlap.tcl ?-corner c? ?-out dir?" }
        }
    }
    set rows [overlap $corner $out]
    set f [open [file join $out overlap_$corner.txt] w]
    puts $f "# hand analysis of the inverter-delay fault (hand/overlap.tcl) at $corner, sizing of [file join $root cells tah_params.tcl]"
    foreach r $rows {
        puts $f "OVERLAP [join $r { }]"
        puts "OVERLAP [join $r { }]"
    }
    close $f
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {deskim::hand::overlap_main $::argv} msg]} {
        puts stderr "ERROR: $msg"
        exit 1
    }
}
