#!/usr/bin/env tclsh
# Deskim hand estimate of sigma(pedestal) from device mismatch, beside the Monte Carlo
# of benches/mc.tcl (Deskim requirements, Milestone 2, the 40-sample fixed-seed Monte
# Carlo on the pedestal).
#
# Usage: tclsh hand/mc_sigma.tcl ?-process tt|ss|ff|sf|fs? (default tt)
# Prints the terms and the estimate, and the line "HAND mc_sigma <process> <V>".
# Exit 1 when a kit file or parameter is missing or not in the form read here.
#
# What is read, and where (the kit's combined ngspice library,
# $PDK_ROOT/sky130A/libs.tech/combined/):
#   sky130.lib.spice, section <process>_mm: MC_MM_SWITCH, mismatch_factor, corner_factor
#   continuous/models_global.spice: sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 (V um, the
#     per-device Vth0 mismatch constant) and sw_mm_cmim (relative MiM mismatch, um)
#   continuous/models_fet.spice, subckt sky130_fd_pr__nfet_g5v0d10v5: the mismatch term
#     of delvto must read sw_mm_vth0_...*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)
#     /sqrt(l*w*mult), i.e. sigma(Vth0) = sw_mm_vth0 / sqrt(W L) per device, W and L
#     drawn in um, W the device's total width; its models nhv_model.*: epsrox, toxe
#     (Cox = epsrox eps0 / toxe), wint = {a+sw_activecd}, lint = {b-sw_polycd}
#   continuous/parameters_fet_<process>.spice: sw_polycd, sw_activecd ({0.0+corner_factor*x})
#   continuous/models_capacitors.spice, subckt sky130_fd_pr__cap_mim_m3_1: carea =
#     sw_cap_mim_ca*wc*lc*(1+...*sw_mm_cmim/sqrt(wc*lc*mult)), wc = w+sw_cap_mim_dw*1e6
#   continuous/parameters_cap_nom.spice: sw_cap_mim_ca (F/um^2), sw_cap_mim_dw (m)
# and from the project: cells/tah.spice (XM1, XMD: W, L, nf; the MiM units XCH*: W, L, C_H their sum), held against
# cells/tah_params.tcl (M1 = nu*wu, MD = nu*wu/2, L = l, C_H = chw x chl).
#
# The estimate (independent devices added in quadrature):
#   M1 (main switch): a Vth shift dV changes its channel charge by Cox Weff Leff dV; half
#     of it goes to the hold node:  sigma_M1 = Cox Weff1 Leff sigma_Vth1 / (2 C_H)
#   MD (dummy, both ends on out): all of its channel charge comes from out:
#                                   sigma_MD = Cox WeffD Leff sigma_VthD / C_H
#   C_H (MiM area mismatch):        sigma_C/C = sw_mm_cmim/sqrt(wc lc), times the nominal
#     pedestal; printed as a bound with |pedestal| at the specification's 500 uV.
# Assumptions (not checked by this script):
#   - The channel charge is Cox Weff Leff (VGS - Vth) (strong inversion, gate charge
#     derivative equal to Cox; inversion-layer and depletion capacitance neglected).
#   - M1's charge splits half and half between in and out whatever its Vth; the nominal
#     pedestal (positive at low input) shows less than half reaches out at the benches'
#     100 ps clock edge, so the M1 term is an upper bound.
#   - MD turns on after M1 is off, so the inverter's devices (MI1, MI2), whose mismatch
#     moves only the time at which clkb rises, add nothing.
#   - C_H is the MiM area capacitance alone; the junction and overlap capacitance on out
#     (a few % of C_H) is left out, which makes the estimate slightly high.
#   - Overlap capacitance (feedthrough) has no mismatch term in the kit's model, and the
#     kit's other mismatch (oxide thickness) is commented out in its subcircuit.

namespace eval deskim::mcsigma {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable eps0 8.8541878128e-12
    variable dev sky130_fd_pr__nfet_g5v0d10v5
}

proc deskim::mcsigma::slurp {f} {
    if {![file readable $f]} { error "mc_sigma: file not readable: $f" }
    set fh [open $f]
    set t [read $fh]
    close $fh
    return $t
}

proc deskim::mcsigma::kitdir {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "mc_sigma: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# The text from the line that starts with `head` to the next line that starts with
# `tail` (string search: the kit's model files are megabytes long).
proc deskim::mcsigma::block {text head tail file} {
    set i [string first "\n$head" $text]
    if {$i < 0} { error "mc_sigma: '[string trim $head]' not found in $file" }
    set j [string first "\n$tail" $text [expr {$i + 1}]]
    if {$j < 0} { error "mc_sigma: no '$tail' after '[string trim $head]' in $file" }
    return [string range $text [expr {$i + 1}] $j]
}

proc deskim::mcsigma::number {s what} {
    if {![string is double -strict $s]} { error "mc_sigma: $what is not a number: '$s'" }
    return [expr {double($s)}]
}

# `.param name = value` (or `+ name = value` in a .param block) in text: the value.
proc deskim::mcsigma::param {text name file} {
    foreach line [split $text \n] {
        if {[regexp {^[.+]\s*(?:param\s+)?(\S+)\s*=\s*(\S+)} $line - n v] && $n eq $name} {
            return $v
        }
    }
    error "mc_sigma: $name not found in $file"
}

# A corner-dependent parameter {base+corner_factor*step}: base + cf*step.
proc deskim::mcsigma::cornered {text name file cf} {
    set re "\\.param\\s+$name\\s*=\\s*\\{(\[-+0-9.eE\]+)\\+corner_factor\\*(\[-+0-9.eE\]+)\\}"
    if {![regexp $re $text - base step]} {
        error "mc_sigma: $name in $file is not of the form {base+corner_factor*step}"
    }
    return [expr {$base + $cf * $step}]
}

# The estimate for one process; a dict of every input and term (SI units).
proc deskim::mcsigma::estimate {{process tt}} {
    variable root
    variable eps0
    variable dev
    set k [kitdir]
    set r [dict create process $process]
    # -- the section --
    set lib [slurp [file join $k sky130.lib.spice]]
    set body [block $lib ".lib ${process}_mm\n" ".endl" sky130.lib.spice]
    foreach p {MC_MM_SWITCH mismatch_factor corner_factor} {
        if {![regexp -line "^\\.param\\s+$p\\s*=\\s*(\\S+)\\s*$" $body - v]} {
            error "mc_sigma: $p not set in section ${process}_mm"
        }
        dict set r $p [number $v "$p of ${process}_mm"]
    }
    if {[dict get $r MC_MM_SWITCH] != 1} { error "mc_sigma: MC_MM_SWITCH is not 1 in ${process}_mm" }
    set mf [dict get $r mismatch_factor]
    set cf [dict get $r corner_factor]
    # -- mismatch constants --
    set gf continuous/models_global.spice
    set g [slurp [file join $k $gf]]
    dict set r a_vth [number [param $g sw_mm_vth0_$dev $gf] sw_mm_vth0_$dev]
    dict set r a_cmim [number [param $g sw_mm_cmim $gf] sw_mm_cmim]
    # -- the device subcircuit and its models --
    set ff continuous/models_fet.spice
    set m [slurp [file join $k $ff]]
    set sub [block $m ".subckt  $dev  d g s b" ".ends" $ff]
    set want "sw_mm_vth0_$dev*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    set del {}
    foreach line [split $sub \n] {
        if {[regexp {^\+\s*delvto\s*=} $line]} { set del $line }
    }
    if {$del eq "" || [string first $want $del] < 0} {
        error "mc_sigma: the delvto of $dev in $ff has no term '$want'"
    }
    set vals [dict create]
    foreach p {epsrox toxe wint lint} {
        set all [regexp -all -inline "\\m$p = (\\S+)" $sub]
        set vs {}
        foreach {- v} $all { lappend vs $v }
        set vs [lsort -unique $vs]
        if {[llength $vs] != 1} { error "mc_sigma: $p of the models of $dev: [llength $vs] distinct values ($vs)" }
        dict set vals $p [lindex $vs 0]
    }
    dict set r epsrox [number [dict get $vals epsrox] epsrox]
    dict set r toxe [number [dict get $vals toxe] toxe]
    if {![regexp {^\{([-+0-9.eE]+)\+sw_activecd\}$} [dict get $vals wint] - wint0]} {
        error "mc_sigma: wint of $dev is not {a+sw_activecd}: [dict get $vals wint]"
    }
    if {![regexp {^\{([-+0-9.eE]+)-sw_polycd\}$} [dict get $vals lint] - lint0]} {
        error "mc_sigma: lint of $dev is not {b-sw_polycd}: [dict get $vals lint]"
    }
    set pf continuous/parameters_fet_$process.spice
    set pt [slurp [file join $k $pf]]
    set polycd [cornered $pt sw_polycd $pf $cf]
    set activecd [cornered $pt sw_activecd $pf $cf]
    dict set r wint [expr {$wint0 + $activecd}]
    dict set r lint [expr {$lint0 - $polycd}]
    dict set r cox [expr {[dict get $r epsrox] * $eps0 / [dict get $r toxe]}]
    # -- the MiM --
    set cfile continuous/models_capacitors.spice
    set c [slurp [file join $k $cfile]]
    set csub [block $c ".subckt  sky130_fd_pr__cap_mim_m3_1 " ".ends" $cfile]
    if {[string first {wc = {w+sw_cap_mim_dw*1e6}} $csub] < 0
        || [string first {carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}} $csub] < 0} {
        error "mc_sigma: cap_mim_m3_1 in $cfile is not in the form read here"
    }
    set capf continuous/parameters_cap_nom.spice
    set cp [slurp [file join $k $capf]]
    dict set r cmim_ca [cornered $cp sw_cap_mim_ca $capf $cf]
    dict set r cmim_dw [cornered $cp sw_cap_mim_dw $capf $cf]
    # -- the devices of the schematic, held against the sizing dict --
    set net [slurp [file join $root cells tah.spice]]
    foreach {x key} {XM1 m1 XMD md} {
        if {![regexp -line "^$x\\s.*$dev\\s+W=(\\S+)\\s+L=(\\S+)\\s+nf=(\\S+)" $net - w l nf]} {
            error "mc_sigma: $x ($dev W= L= nf=) not in cells/tah.spice"
        }
        dict set r w_$key [number $w "$x W"]
        dict set r l_$key [number $l "$x L"]
        dict set r nf_$key [number $nf "$x nf"]
    }
    # every MiM unit of C_H (XCH0, XCH1, ...): all of the same drawn size
    set units [regexp -all -line -inline {^XCH\S*\s.*cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)} $net]
    if {[llength $units] == 0} {
        error "mc_sigma: no XCH* (cap_mim_m3_1 W= L=) in cells/tah.spice"
    }
    set nch [expr {[llength $units] / 3}]
    lassign $units - chw chl
    foreach {- w l} $units {
        if {$w != $chw || $l != $chl} { error "mc_sigma: the MiM units of cells/tah.spice differ in size" }
    }
    set ip [interp create -safe]
    $ip eval [slurp [file join $root cells tah_params.tcl]]
    set tp [$ip eval {set tah_params}]
    interp delete $ip
    set wu [dict get $tp wu]; set nu [dict get $tp nu]
    set ncp [expr {[dict exists $tp nc] ? [dict get $tp nc] : 1}]
    if {$nch != $ncp} { error "mc_sigma: $nch MiM units in cells/tah.spice, nc $ncp in cells/tah_params.tcl" }
    foreach {what a b} [list "M1 width" [dict get $r w_m1] [expr {$nu * $wu}] \
            "MD width" [dict get $r w_md] [expr {$nu * $wu / 2.0}] \
            "M1 length" [dict get $r l_m1] [dict get $tp l] "MD length" [dict get $r l_md] [dict get $tp l] \
            "C_H width" $chw [dict get $tp chw] "C_H length" $chl [dict get $tp chl]] {
        if {abs($a - $b) > 1e-9} { error "mc_sigma: $what $a in cells/tah.spice is not $b of cells/tah_params.tcl" }
    }
    # -- the terms --
    set wc [expr {$chw + [dict get $r cmim_dw] * 1e6}]
    set lc [expr {$chl + [dict get $r cmim_dw] * 1e6}]
    set ch [expr {$nch * [dict get $r cmim_ca] * $wc * $lc}]
    dict set r ch $ch
    set cox [dict get $r cox]
    foreach key {m1 md} share {0.5 1.0} {
        set w [dict get $r w_$key]; set l [dict get $r l_$key]; set nf [dict get $r nf_$key]
        set svth [expr {$mf * [dict get $r a_vth] / sqrt($w * $l)}]
        set weff [expr {($w / $nf - 2e6 * [dict get $r wint]) * $nf}]
        set leff [expr {$l - 2e6 * [dict get $r lint]}]
        set cg [expr {$cox * $weff * $leff * 1e-12}]
        dict set r svth_$key $svth
        dict set r weff_$key $weff
        dict set r leff_$key $leff
        dict set r cgate_$key $cg
        dict set r sigma_$key [expr {$share * $cg * $svth / $ch}]
    }
    set rel [expr {$mf * [dict get $r a_cmim] / sqrt($wc * $lc)}]
    dict set r sigma_c_rel $rel
    dict set r sigma_c_bound [expr {$rel * 500e-6}]
    dict set r sigma [expr {sqrt(pow([dict get $r sigma_m1], 2) + pow([dict get $r sigma_md], 2)
                                 + pow([dict get $r sigma_c_bound], 2))}]
    return $r
}

proc deskim::mcsigma::report {r} {
    set p [dict get $r process]
    puts "== hand estimate of sigma(pedestal), section ${p}_mm (mismatch_factor [dict get $r mismatch_factor]) =="
    puts [format "kit: sw_mm_vth0 = %.4g V um, Cox = %.4g F/m^2 (epsrox %s, toxe %s m), wint %.4g m, lint %.4g m, sw_mm_cmim %.4g" \
        [dict get $r a_vth] [dict get $r cox] [dict get $r epsrox] [dict get $r toxe] \
        [dict get $r wint] [dict get $r lint] [dict get $r a_cmim]]
    puts [format "C_H = %.4g F (sw_cap_mim_ca %.3g F/um^2 on the drawn size + sw_cap_mim_dw %.3g m)" \
        [dict get $r ch] [dict get $r cmim_ca] [dict get $r cmim_dw]]
    foreach key {m1 md} name {M1 MD} f {{/(2 C_H)} {/C_H}} {
        puts [format "%-2s W %.3g um L %.3g um nf %d: sigma_Vth %.3f mV, Weff %.4g um Leff %.4g um, Cox Weff Leff %.4g F; term %s = %.2f uV" \
            $name [dict get $r w_$key] [dict get $r l_$key] [expr {int([dict get $r nf_$key])}] \
            [expr {[dict get $r svth_$key] * 1e3}] [dict get $r weff_$key] [dict get $r leff_$key] \
            [dict get $r cgate_$key] $f [expr {[dict get $r sigma_$key] * 1e6}]]
    }
    puts [format "C_H: sigma_C/C = %.3g; times a 500 uV pedestal: %.3f uV" \
        [dict get $r sigma_c_rel] [expr {[dict get $r sigma_c_bound] * 1e6}]]
    puts [format "sigma(pedestal) = sqrt(sum of squares) = %.2f uV (the same at every input level)" \
        [expr {[dict get $r sigma] * 1e6}]]
    puts [format "HAND mc_sigma %s %.6g" $p [dict get $r sigma]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set process tt
    if {[llength $::argv] == 2 && [lindex $::argv 0] eq "-process"} {
        set process [lindex $::argv 1]
    } elseif {[llength $::argv] != 0} {
        puts stderr "usage: tclsh hand/mc_sigma.tcl ?-process tt|ss|ff|sf|fs?"
        exit 2
    }
    if {[catch {deskim::mcsigma::report [deskim::mcsigma::estimate $process]} msg]} {
        puts stderr "ERROR: $msg"
        exit 1
    }
}
