#!/usr/bin/env tclsh
# Deskim hand relations of the NMOS track-and-hold with a half-size dummy switch.
#
# Deskim requirements, Anchor: "Re-derive the document's relations as Tcl code before
# sizing: R_on against input, the injected charge of M1 and MD, and sqrt(kT/C_H),
# recomputed at 27 °C for the chosen C_H." The relations are those of the reference
# "NMOS track-and-hold, dummy switch", section "Key relations":
#   R_on  ~ 1/(un Cox (W/L)_M1 (VDD - v_in - Vth(v_in)))
#   dV_M1 ~ -(W L Cox)_M1 (VDD - v_in - Vth)/(2 C_H) - C_ov,M1 VDD/C_H
#   dV_MD ~ +(W L Cox)_MD (VDD - v_out - Vth)/C_H + 2 C_ov,MD VDD/C_H
#   v_n^2 = kT/C_H
# and the track bandwidth 1/(2 pi R_on C_H) of the closed switch driving C_H.
#
# Model parameters (Vth against source-to-body voltage, k' = un Cox, Cox, overlap
# capacitance per width) are not typed in: they come from the ngspice bench
# hand/model.spice run on the kit's nfet_g5v0d10v5 at the sizing of cells/tah_params.tcl.
# C_H comes from the drawn size of one MiM unit (chw x chl), the number of units in
# parallel (nc) and the kit's cap_mim_m3_1 area and perimeter capacitance, read from
# the parameter files the kit's combined library includes.
#
# One refinement beside the relation as written: un Cox falls with overdrive (mobility
# degradation and series resistance), so R_on is also given with
# k'(Vov) = k0/(1 + theta Vov), k0 and theta fitted by the same bench (ron_theta, bw_theta).
#
# Usage: tclsh hand/relations.tcl ?-corners {tt_3v3_27 ss_3v0_125 ...}? ?-out build/hand?
# Writes <out>/hand_<corner>.fig for each corner and <out>/hand.fig (= tt_3v3_27, or the
# first corner when tt_3v3_27 is not run); prints a table. Exits non-zero when a bench
# fails or a parameter is missing or not a finite number.

namespace eval deskim::hand {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Boltzmann constant, J/K (SI exact value)
    variable kB 1.380649e-23
    # Bench settings (not model parameters): small drain voltage of the linear-region
    # sweeps, source-to-body voltages of the threshold sweep, least overdrive of the
    # mobility-degradation fit, frequency of the capacitance measurement.
    variable vds 0.05
    variable vsb_list {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5}
    variable vovmin 0.5
    variable freq 1e6
    # The seven input levels, fractions of VDD, 0 to 40 % in equal steps (four decimals,
    # as the benches' levels).
    variable levels {}
    for {set i 0} {$i <= 6} {incr i} {
        set f [format %.4f [expr {0.4 * $i / 6.0}]]
        set f [string trimright [string trimright $f 0] .]
        if {$f eq ""} {set f 0}
        lappend levels $f
    }
}

proc deskim::hand::isnum {s} {
    return [expr {[string is double -strict $s] && ![string match -nocase *nan* $s]
                  && ![string match -nocase *inf* $s]}]
}

# A value that must be a finite number (and, when positive is set, greater than zero).
proc deskim::hand::need {d key {positive 1}} {
    if {![dict exists $d $key]} {
        error "hand relations: parameter '$key' is missing"
    }
    set v [dict get $d $key]
    if {![isnum $v]} {
        error "hand relations: parameter '$key' is not a finite number: '$v'"
    }
    if {$positive && $v <= 0} {
        error "hand relations: parameter '$key' is not positive: $v"
    }
    return [expr {double($v)}]
}

proc deskim::hand::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "hand relations: PDK_ROOT is not set"
    }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        error "hand relations: the kit's combined library is not readable: $lib"
    }
    return $::env(PDK_ROOT)
}

# The sizing dict of cells/tah_params.tcl.
proc deskim::hand::sizing {} {
    variable root
    set f [file join $root cells tah_params.tcl]
    set i [interp create -safe]
    try {
        set fh [open $f]
        set text [read $fh]
        close $fh
        $i eval $text
        set p [$i eval {set tah_params}]
    } finally {
        interp delete $i
    }
    foreach k {wu nu l nc chw chl} { need $p $k }
    if {![string is integer -strict [dict get $p nc]]} {
        error "hand relations: parameter 'nc' is not a whole number: '[dict get $p nc]'"
    }
    return $p
}

# Corner name <process>_<vdd>_<temp> (docs/conventions.md) -> {process vdd temp}.
proc deskim::hand::parse_corner {name} {
    if {![regexp {^([a-z]+)_([0-9]+)v([0-9]+)_(m?)([0-9]+)$} $name - proc vi vf neg t]} {
        error "hand relations: corner name '$name' is not <process>_<vdd>_<temp>"
    }
    set vdd [expr {double("$vi.$vf")}]
    set temp [expr {$neg eq "m" ? -$t : $t}]
    return [list $proc $vdd $temp]
}

proc deskim::hand::slurp {f} {
    set fh [open $f]
    set t [read $fh]
    close $fh
    return $t
}

proc deskim::hand::subst_tokens {text map} {
    set out [string map $map $text]
    if {[regexp {@[A-Z0-9_]+@} $out tok]} {
        error "hand relations: token $tok left in the rendered deck"
    }
    return $out
}

# Render hand/model.spice for one corner; returns the deck path.
proc deskim::hand::render_bench {corner outdir} {
    variable root
    variable vds
    variable vsb_list
    variable vovmin
    variable freq
    lassign [parse_corner $corner] proc vdd temp
    set p [sizing]
    set wu [dict get $p wu]
    set nu [dict get $p nu]
    # M1: nu units of two fingers of wu/2; MD: nu/2 units (nu fingers, split in halves)
    set map [list \
        @PDK_ROOT@ [pdk_root] @CORNER@ $proc @TEMP@ $temp @VDD@ $vdd \
        @W1@ [expr {$nu * $wu}] @NF1@ [expr {2 * $nu}] @W2@ [expr {$nu * $wu / 2.0}] @NF2@ $nu @L@ [dict get $p l] \
        @CHW@ [dict get $p chw] @CHL@ [dict get $p chl] \
        @VDS@ $vds @VSB_LIST@ $vsb_list @VOVMIN@ $vovmin @FREQ@ $freq]
    set deck [subst_tokens [slurp [file join $root hand model.spice]] $map]
    file mkdir $outdir
    set f [file join $outdir model_$corner.spice]
    set fh [open $f w]
    puts -nonewline $fh $deck
    close $fh
    return $f
}

# Run ngspice on a deck (one thread), return its output; error on a failed run.
proc deskim::hand::ngspice {deck log} {
    set ::env(OMP_NUM_THREADS) 1
    if {[auto_execok ngspice] eq ""} {
        error "hand relations: ngspice is not on PATH"
    }
    if {[catch {exec ngspice -D ngbehavior=hsa -D ng_nomodcheck -b $deck 2>@1} out opts]} {
        set fh [open $log w]; puts $fh $out; close $fh
        error "hand relations: ngspice failed on $deck (log $log): [lindex [split $out \n] end]"
    }
    set fh [open $log w]; puts $fh $out; close $fh
    return $out
}

# The key=value line that starts with marker (ngspice prints it in lower case).
proc deskim::hand::result_line {out marker log} {
    set found {}
    foreach line [split $out \n] {
        if {[string match -nocase "$marker *" [string trim $line]]} {
            set found [string trim $line]
        }
    }
    if {$found eq ""} {
        error "hand relations: no $marker line in the ngspice output (log $log)"
    }
    if {[regexp -nocase {error} $out]} {
        error "hand relations: ngspice reported an error (log $log)"
    }
    set d [dict create]
    foreach tok [lrange $found 1 end] {
        if {![regexp {^([^=]+)=(.*)$} $tok - k v]} {
            error "hand relations: unparsed item '$tok' in the $marker line"
        }
        dict set d [string tolower $k] $v
    }
    return $d
}

# Run the model bench at one corner; returns the checked parameter dict:
#   corner vdd temp w1 w2 nf1 nf2 l, vth1/vth2 {vsb vth ...}, kp1 kpk1 k01 theta1 cox1 cov1
#   cgg1 csd1 (and the same with 2), chsim (nc units of the bench's one MiM)
proc deskim::hand::run_bench {corner outdir} {
    variable vsb_list
    set deck [render_bench $corner $outdir]
    set log [file rootname $deck].log
    set d [result_line [ngspice $deck $log] DESKIM_HAND_MODEL $log]
    lassign [parse_corner $corner] proc vdd temp
    set p [dict create corner $corner process $proc vdd $vdd temp $temp]
    foreach k {w1 w2 nf1 nf2 l vds} { dict set p $k [need $d $k] }
    foreach dev {1 2} {
        set tab {}
        foreach vsb $vsb_list {
            lappend tab $vsb [need $d vth${dev}_$vsb]
        }
        dict set p vth$dev $tab
        foreach k {kp kpk k0 theta cox cov cgg csd} {
            dict set p $k$dev [need $d $k$dev]
        }
    }
    # the bench measures one MiM unit; C_H is nc of them in parallel
    dict set p chsim [expr {[dict get [sizing] nc] * [need $d chsim]}]
    return $p
}

# Vth of device dev (1 = M1, 2 = MD) at source-to-body voltage vsb, linear
# interpolation in the bench's table; error outside the table.
proc deskim::hand::vth {p dev vsb} {
    set tab [dict get $p vth$dev]
    set x0 {}
    foreach {x y} $tab {
        if {$x0 ne "" && $vsb >= $x0 - 1e-12 && $vsb <= $x + 1e-12} {
            return [expr {$y0 + ($y - $y0) * ($vsb - $x0) / ($x - $x0)}]
        }
        set x0 $x
        set y0 $y
    }
    error "hand relations: vsb = $vsb V is outside the bench's threshold table"
}

# The kit's cap_mim_m3_1 capacitance parameters for a model section, read from the files
# that section of combined/sky130.lib.spice includes:
#   camimc (F/um^2), cpmimc (F/um) from rescap/*__lin.spice;
#   sw_cap_mim_ca (F/um^2), sw_cap_mim_dw (m) from continuous/parameters_cap_*.spice,
#   the ones the cap_mim_m3_1 subcircuit of continuous/models_capacitors.spice uses.
proc deskim::hand::mim_params {section} {
    set comb [file join [pdk_root] sky130A libs.tech combined]
    set lib [slurp [file join $comb sky130.lib.spice]]
    set body {}
    set in 0
    foreach line [split $lib \n] {
        if {[regexp {^\.lib\s+(\S+)\s*$} $line - name]} { set in [expr {$name eq $section}] ; continue }
        if {[regexp {^\.endl} $line]} { set in 0 ; continue }
        if {$in} { append body $line \n }
    }
    if {$body eq ""} {
        error "hand relations: no section '$section' in sky130.lib.spice"
    }
    set r [dict create]
    foreach line [split $body \n] {
        if {![regexp {^\.include\s+(\S+)} $line - inc]} continue
        set inc [string trim $inc \"]
        if {[regexp {rescap/.*__lin\.spice$} $inc] || [regexp {parameters_cap_[a-z]+\.spice$} $inc]} {
            set text [slurp [file join $comb $inc]]
            dict lappend r files $inc
            if {[regexp {camimc\s*=\s*([-+0-9.eE]+)} $text - v]} { dict set r camimc $v }
            if {[regexp {cpmimc\s*=\s*([-+0-9.eE]+)} $text - v]} { dict set r cpmimc $v }
            # .param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + (Monte Carlo term)
            foreach k {sw_cap_mim_ca sw_cap_mim_dw} {
                if {[regexp "$k\\s*=\\s*\\{(\[-+0-9.eE\]+)\\+corner_factor\\*(\[-+0-9.eE\]+)\\}" \
                        $text - base step]} {
                    # the section's corner_factor is 0 or the file's step is 0 at nominal
                    # capacitance; a non-zero step needs the corner_factor, not read here
                    if {$step != 0} {
                        error "hand relations: $k in $inc depends on corner_factor (step $step)"
                    }
                    dict set r $k $base
                }
            }
        }
    }
    foreach k {camimc cpmimc sw_cap_mim_ca sw_cap_mim_dw} { need $r $k }
    return $r
}

# C_H of n drawn W x L (um) MiM units in parallel: area and perimeter capacitance,
# and the model's formula.
proc deskim::hand::chold {mim w l {n 1}} {
    set ca [dict get $mim camimc]
    set cp [dict get $mim cpmimc]
    set c_ap [expr {$n * ($ca * $w * $l + $cp * 2.0 * ($w + $l))}]
    set dw [expr {[dict get $mim sw_cap_mim_dw] * 1e6}]
    set c_mod [expr {$n * [dict get $mim sw_cap_mim_ca] * ($w + $dw) * ($l + $dw)}]
    return [list $c_ap $c_mod]
}

# ---- the relations ----

# Overdrive of M1 (dev 1) or MD (dev 2) with its source (and for MD both ends) at v:
# VDD - v - Vth(v), the body at 0.
proc deskim::hand::vov {p dev vdd v} {
    set o [expr {$vdd - $v - [vth $p $dev $v]}]
    if {$o <= 0} {
        error "hand relations: no overdrive at v = $v V (VDD $vdd V)"
    }
    return $o
}

# R_on as written, un Cox = kp1 (linear-region slope); w1, l in m.
proc deskim::hand::ron {p vdd vin {w1 {}}} {
    if {$w1 eq ""} { set w1 [expr {[dict get $p w1] * 1e-6}] }
    set l [expr {[dict get $p l] * 1e-6}]
    return [expr {1.0 / ([dict get $p kp1] * $w1 / $l * [vov $p 1 $vdd $vin])}]
}

# R_on with un Cox = k0/(1 + theta Vov).
proc deskim::hand::ron_theta {p vdd vin {w1 {}}} {
    if {$w1 eq ""} { set w1 [expr {[dict get $p w1] * 1e-6}] }
    set l [expr {[dict get $p l] * 1e-6}]
    set o [vov $p 1 $vdd $vin]
    set k [expr {[dict get $p k01] / (1.0 + [dict get $p theta1] * $o)}]
    return [expr {1.0 / ($k * $w1 / $l * $o)}]
}

# Channel charge (W L Cox)(VDD - v - Vth), C, of M1 (dev 1) or MD (dev 2).
proc deskim::hand::qch {p dev vdd v} {
    set w [expr {[dict get $p w$dev] * 1e-6}]
    set l [expr {[dict get $p l] * 1e-6}]
    return [expr {$w * $l * [dict get $p cox$dev] * [vov $p $dev $vdd $v]}]
}

# Overlap capacitance of one side, F.
proc deskim::hand::cov {p dev} {
    return [expr {[dict get $p cov$dev] * [dict get $p w$dev] * 1e-6}]
}

proc deskim::hand::dv_m1 {p vdd vin ch} {
    return [expr {-[qch $p 1 $vdd $vin] / (2.0 * $ch) - [cov $p 1] * $vdd / $ch}]
}

proc deskim::hand::dv_md {p vdd vout ch} {
    return [expr {[qch $p 2 $vdd $vout] / $ch + 2.0 * [cov $p 2] * $vdd / $ch}]
}

proc deskim::hand::ktc {ch {tempc 27.0}} {
    variable kB
    return [expr {sqrt($kB * ($tempc + 273.15) / $ch)}]
}

proc deskim::hand::bw {r ch} {
    return [expr {1.0 / (2.0 * acos(-1) * $r * $ch)}]
}

# All hand figures at one corner: a list of {name level value} and the parameter dict.
proc deskim::hand::figures {corner outdir} {
    variable levels
    set p [run_bench $corner $outdir]
    set sz [sizing]
    set vdd [dict get $p vdd]
    set mim [mim_params [dict get $p process]]
    lassign [chold $mim [dict get $sz chw] [dict get $sz chl] [dict get $sz nc]] ch ch_model
    dict set p chold $ch
    dict set p chold_model $ch_model
    dict set p mim $mim
    set rows {}
    foreach {k} {kp1 kpk1 k01 theta1 cox1 cov1 kp2 kpk2 k02 theta2 cox2 cov2 chsim} {
        lappend rows [list $k - [dict get $p $k]]
    }
    lappend rows [list chold - $ch] [list chold_model - $ch_model]
    lappend rows [list ktc_noise - [ktc $ch 27.0]]
    lappend rows [list cov_m1 - [cov $p 1]] [list cov_md - [cov $p 2]]
    foreach lev $levels {
        set vin [expr {$lev * $vdd}]
        set r [ron $p $vdd $vin]
        set rt [ron_theta $p $vdd $vin]
        set dm1 [dv_m1 $p $vdd $vin $ch]
        set dmd [dv_md $p $vdd $vin $ch]
        foreach {name v} [list \
                vth_m1 [vth $p 1 $vin] vth_md [vth $p 2 $vin] \
                ron $r ron_theta $rt bw [bw $r $ch] bw_theta [bw $rt $ch] \
                q_m1 [qch $p 1 $vdd $vin] q_md [qch $p 2 $vdd $vin] \
                dv_m1 $dm1 dv_md $dmd ped_net [expr {$dm1 + $dmd}]] {
            lappend rows [list $name $lev $v]
        }
    }
    foreach row $rows {
        if {![isnum [lindex $row 2]]} {
            error "hand relations: figure [lrange $row 0 1] is not a finite number"
        }
    }
    return [list $rows $p]
}

# ---- sizing from the relations ----

# Drawn side s (um) of a square cap_mim_m3_1 of capacitance c (area and perimeter):
# camimc s^2 + 4 cpmimc s = c.
proc deskim::hand::mim_side {mim c} {
    set a [dict get $mim camimc]
    set b [expr {4.0 * [dict get $mim cpmimc]}]
    return [expr {(-$b + sqrt($b * $b + 4.0 * $a * $c)) / (2.0 * $a)}]
}

# Least C_H for sqrt(kT/C_H) <= vn at tempc.
proc deskim::hand::c_noise {vn {tempc 27.0}} {
    variable kB
    return [expr {$kB * ($tempc + 273.15) / ($vn * $vn)}]
}

# Worst (greatest) R_on over the seven levels at the bench's own W (proc = ron or
# ron_theta); returns {value level}.
proc deskim::hand::ron_worst {p which} {
    variable levels
    set vdd [dict get $p vdd]
    set worst {}
    foreach lev $levels {
        set r [$which $p $vdd [expr {$lev * $vdd}]]
        if {$worst eq "" || $r > [lindex $worst 0]} { set worst [list $r $lev] }
    }
    return $worst
}

# Least switch unit W_u (um, at the bench's L) for R_on <= rmax over the range, from
# R_on scaling as 1/W at fixed L (per-width parameters of the bench's W).
proc deskim::hand::wu_min {p which rmax} {
    lassign [ron_worst $p $which] r lev
    set wu [expr {[dict get $p w2]}]
    return [expr {$wu * $r / $rmax}]
}

proc deskim::hand::get {rows name {level -}} {
    foreach r $rows {
        if {[lindex $r 0] eq $name && [lindex $r 1] eq $level} { return [lindex $r 2] }
    }
    error "hand relations: no figure $name at $level"
}

proc deskim::hand::write_fig {f corner rows p cmd} {
    set fh [open $f w]
    puts $fh "# Deskim hand relations (hand/relations.tcl), corner $corner:\
        VDD [dict get $p vdd] V, [dict get $p temp] degC, model section [dict get $p process]"
    puts $fh "# made by: $cmd"
    puts $fh "# date: [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S %Z}]"
    puts $fh "# units: ohm, Hz, C, V, F, F/m (cov*), F/m^2 (cox*), A/V^2 (kp*, k0*), 1/V (theta*)"
    puts $fh "# ped_net = dv_m1 + dv_md, the first-order net pedestal: it is exactly 0 when the bench\
        gives M1 and MD the same per-width parameters (MD = M1/2), a computed value, not a missing one"
    foreach r $rows {
        lassign $r name level v
        puts $fh [format "HAND %s %s %.6g" $name $level $v]
    }
    close $fh
}

proc deskim::hand::print_table {corner rows p} {
    variable levels
    set vdd [dict get $p vdd]
    puts "== hand relations, $corner (VDD $vdd V, [dict get $p temp] degC) =="
    puts [format "bench: kp=%.4g A/V^2 (peak %.4g)  k0=%.4g A/V^2 theta=%.4g 1/V  Cox=%.4g F/m^2  Cov=%.4g F/m  (M1, W %s um nf %s, L %s um)" \
        [dict get $p kp1] [dict get $p kpk1] [dict get $p k01] [dict get $p theta1] \
        [dict get $p cox1] [dict get $p cov1] [dict get $p w1] [expr {int([dict get $p nf1])}] [dict get $p l]]
    puts [format "       MD (W %s um nf %s): kp=%.4g k0=%.4g theta=%.4g Cox=%.4g Cov=%.4g" \
        [dict get $p w2] [expr {int([dict get $p nf2])}] [dict get $p kp2] [dict get $p k02] [dict get $p theta2] \
        [dict get $p cox2] [dict get $p cov2]]
    set vt {}
    foreach {x y} [dict get $p vth1] { lappend vt "$x:[format %.4f $y]" }
    puts "       Vth(M1) against Vsb, V: [join $vt { }]"
    puts [format "C_H = %.5g F (area+perimeter), %.5g F (model formula), %.5g F (bench AC)   sqrt(kT/C_H) at 27 degC = %.4g uV" \
        [dict get $p chold] [dict get $p chold_model] [dict get $p chsim] \
        [expr {[get $rows ktc_noise] * 1e6}]]
    puts [format "%-7s %-7s %-7s %-9s %-9s %-10s %-10s %-10s %-10s %-9s %-9s %-11s" \
        level v_in Vth R_on R_on,th bw bw,th Q_M1 Q_MD dV_M1 dV_MD ped_net]
    puts [format "%-7s %-7s %-7s %-9s %-9s %-10s %-10s %-10s %-10s %-9s %-9s %-11s" \
        "" V V ohm ohm MHz MHz fC fC mV mV uV]
    foreach lev $levels {
        puts [format "%-7s %-7.4f %-7.4f %-9.1f %-9.1f %-10.1f %-10.1f %-10.3f %-10.3f %-9.3f %-9.3f %-11.4g" \
            $lev [expr {$lev * $vdd}] [get $rows vth_m1 $lev] [get $rows ron $lev] \
            [get $rows ron_theta $lev] [expr {[get $rows bw $lev] / 1e6}] \
            [expr {[get $rows bw_theta $lev] / 1e6}] [expr {[get $rows q_m1 $lev] * 1e15}] \
            [expr {[get $rows q_md $lev] * 1e15}] [expr {[get $rows dv_m1 $lev] * 1e3}] \
            [expr {[get $rows dv_md $lev] * 1e3}] [expr {[get $rows ped_net $lev] * 1e6}]]
    }
}

proc deskim::hand::main {argv} {
    variable root
    set corners {tt_3v3_27 ss_3v0_125}
    set out [file join $root build hand]
    foreach {opt val} $argv {
        switch -- $opt {
            -corners { set corners $val }
            -out { set out $val }
            default { error "usage: tclsh hand/relations.tcl ?-corners {c ...}? ?-out dir?" }
        }
    }
    if {[llength $argv] % 2} { error "usage: tclsh hand/relations.tcl ?-corners {c ...}? ?-out dir?" }
    file mkdir $out
    set cmd "tclsh hand/relations.tcl[expr {[llength $argv] ? " $argv" : ""}]"
    set main [expr {"tt_3v3_27" in $corners ? "tt_3v3_27" : [lindex $corners 0]}]
    foreach c $corners {
        lassign [figures $c $out] rows p
        write_fig [file join $out hand_$c.fig] $c $rows $p $cmd
        if {$c eq $main} {
            write_fig [file join $out hand.fig] $c $rows $p $cmd
        }
        print_table $c $rows $p
        puts ""
    }
    puts "wrote [file join $out hand.fig] ($main) and hand_<corner>.fig for: $corners"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {deskim::hand::main $::argv} msg]} {
        puts stderr "ERROR: $msg"
        exit 1
    }
}
