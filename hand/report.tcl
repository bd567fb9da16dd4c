#!/usr/bin/env tclsh
# Deskim: writes docs/hand-vs-sim.md, the hand figures of hand/relations.tcl beside
# simulated ones.
#
# Hand figures: build/hand/hand_<corner>.fig (lines HAND <name> <level> <value>), made by
#   tclsh hand/relations.tcl   (run first; this script does not run it).
# Simulated figures, two sources, each used when present or asked for:
#   - the benches' figure file build/figures/schematic/tt_3v3_27.fig (format of
#     docs/conventions.md, written by benches/run.tcl); when it is absent the report
#     says so and has no column from it;
#   - -direct {corner ...}: this script runs hand/direct.spice, a small ngspice
#     simulation of cells/tah.spice (on-resistance, track bandwidth, pedestal) at each
#     corner named, and uses its figures in their own column.
#
# Usage: tclsh hand/report.tcl ?-direct {tt_3v3_27 ss_3v0_125}? ?-fig FILE? ?-hand DIR?
#                              ?-out FILE?
# Exits non-zero when an input it needs is missing or has an unparsed line.

source [file join [file dirname [file normalize [info script]]] relations.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] checks figlib.tcl]

namespace eval deskim::hand::report {
    variable ttrack 5e-9
    variable thold 10e-9
    # limits of the specification (Deskim requirements, Milestone 2), for the sizing note
    variable ron_max 1500.0
    variable bw_min 60e6
    variable bw_stretch 120e6
    variable vn_max 51.7e-6
    # margin on R_on in the sizing note (see the note's text)
    variable margin 0.20
}

proc deskim::hand::report::isnum {s} { return [deskim::hand::isnum $s] }

proc deskim::hand::report::now {} {
    return [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S %Z}]
}

# Hand figure file -> dict: rows {name level value ...}, date, cmd, corner.
proc deskim::hand::report::read_hand {f} {
    if {![file readable $f]} {
        error "report: hand figure file $f is missing (run: tclsh hand/relations.tcl)"
    }
    set rows [dict create]
    set date ""
    set cmd ""
    set n 0
    foreach line [split [deskim::hand::slurp $f] \n] {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^# date: (.*)$} $line - date]} continue
        if {[regexp {^# made by: (.*)$} $line - cmd]} continue
        if {[string index $line 0] eq "#"} continue
        if {[llength $line] != 4 || [lindex $line 0] ne "HAND" || ![isnum [lindex $line 3]]} {
            error "report: $f line $n: unparsed: $line"
        }
        dict set rows [lindex $line 1] [lindex $line 2] [lindex $line 3]
    }
    if {$date eq "" || $cmd eq ""} {
        error "report: $f has no '# made by:' or '# date:' line"
    }
    return [dict create rows $rows date $date cmd $cmd file $f]
}

proc deskim::hand::report::hv {h name {level -}} {
    set rows [dict get $h rows]
    if {![dict exists $rows $name $level]} {
        error "report: hand figure $name at $level is missing in [dict get $h file]"
    }
    return [dict get $rows $name $level]
}

# Figure file (docs/conventions.md) -> dict: figs {name {level value ...}}, meta, errors:
# the figure checker's own parser (checks/figlib.tcl).
proc deskim::hand::report::parse_fig {text} {
    return [deskim::fig::parse $text]
}

# Simulated figure at a level; the fig file's levels may be written with other digits.
proc deskim::hand::report::fv {figs name level} {
    if {![dict exists $figs $name]} { return "" }
    dict for {l v} [dict get $figs $name] {
        if {[isnum $l] && abs($l - $level) < 5e-4} { return $v }
    }
    return ""
}

# Run hand/direct.spice at one corner; returns dict: figs {ron {lev v} bw {..} ped {..}},
# date, cmd.
proc deskim::hand::report::run_direct {corner outdir} {
    variable ttrack
    variable thold
    set root $deskim::hand::root
    lassign [deskim::hand::parse_corner $corner] proc vdd temp
    set map [list @PDK_ROOT@ [deskim::hand::pdk_root] @CORNER@ $proc @TEMP@ $temp \
        @VDD@ $vdd @TAH@ [file join $root cells tah.spice] \
        @LEVELS@ $deskim::hand::levels @TTRACK@ $ttrack @THOLD@ $thold \
        @TSTOP@ [expr {$ttrack + $thold}]]
    set deck [deskim::hand::subst_tokens \
        [deskim::hand::slurp [file join $root hand direct.spice]] $map]
    file mkdir $outdir
    set f [file join $outdir direct_$corner.spice]
    set fh [open $f w]; puts -nonewline $fh $deck; close $fh
    set log [file rootname $f].log
    set d [deskim::hand::result_line [deskim::hand::ngspice $f $log] DESKIM_HAND_DIRECT $log]
    set figs [dict create]
    foreach lev $deskim::hand::levels {
        foreach name {ron bw ped} {
            if {![dict exists $d ${name}_$lev]} {
                error "report: direct simulation gave no $name at $lev ($log)"
            }
            set v [dict get $d ${name}_$lev]
            if {![isnum $v] && !($name eq "bw" && $v eq "nocross")} {
                error "report: direct simulation $name at $lev is not a number: '$v' ($log)"
            }
            dict set figs $name $lev $v
        }
    }
    return [dict create figs $figs date [now] corner $corner vdd $vdd \
        cmd "tclsh hand/report.tcl -direct {...} (deck build/hand/direct_$corner.spice, ngspice -b)"]
}

proc deskim::hand::report::fmt {v scale fmt} {
    if {$v eq ""} { return "—" }
    if {![isnum $v]} { return $v }
    return [format $fmt [expr {$v * $scale}]]
}

proc deskim::hand::report::pct {a b} {
    if {$a eq "" || $b eq "" || ![isnum $a] || ![isnum $b] || $b == 0} { return "—" }
    return [format %+.1f%% [expr {100.0 * ($a - $b) / $b}]]
}

proc deskim::hand::report::main {argv} {
    variable ron_max
    variable bw_min
    variable bw_stretch
    variable vn_max
    variable margin
    set root $deskim::hand::root
    set figfile [file join $root build figures schematic tt_3v3_27.fig]
    set handdir [file join $root build hand]
    set out [file join $root docs hand-vs-sim.md]
    set direct {}
    if {[llength $argv] % 2} { error "usage: tclsh hand/report.tcl ?-direct {c ...}? ?-fig F? ?-hand D? ?-out F?" }
    foreach {opt val} $argv {
        switch -- $opt {
            -direct { set direct $val }
            -fig { set figfile $val }
            -hand { set handdir $val }
            -out { set out $val }
            default { error "usage: tclsh hand/report.tcl ?-direct {c ...}? ?-fig F? ?-hand D? ?-out F?" }
        }
    }
    set cmdline "tclsh hand/report.tcl[expr {[llength $argv] ? " $argv" : ""}]"
    set levels $deskim::hand::levels

    # ---- inputs ----
    set ht [read_hand [file join $handdir hand_tt_3v3_27.fig]]
    set hs ""
    set ssf [file join $handdir hand_ss_3v0_125.fig]
    if {[file exists $ssf]} { set hs [read_hand $ssf] }
    set fig ""
    set figrel [string map [list $root/ ""] $figfile]
    if {[file exists $figfile]} {
        set pf [parse_fig [deskim::hand::slurp $figfile]]
        if {[llength [dict get $pf errors]]} {
            error "report: $figfile: [join [dict get $pf errors] {; }]"
        }
        set fig [dict get $pf figs]
        set figdate "[clock format [file mtime $figfile] -format {%Y-%m-%d %H:%M:%S %Z}] (file time)"
        # the command as the file's own comments record it, when they do
        set figcmd "benches/run.tcl (docs/conventions.md); the file records no command"
        foreach line [split [deskim::hand::slurp $figfile] \n] {
            if {[regexp -nocase {^#\s*(made by|command|run by|cmd)\s*:?\s*(.+)$} $line - - c]} {
                set figcmd "\`[string trim $c]\` (as recorded in the file)"
                break
            }
        }
    }
    set dres [dict create]
    foreach c $direct {
        dict set dres $c [run_direct $c $handdir]
    }
    set dt ""
    if {[dict exists $dres tt_3v3_27]} { set dt [dict get [dict get $dres tt_3v3_27] figs] }

    # ---- sources ----
    set L {}
    lappend L "# Hand relations beside simulation (track-and-hold, schematic)" ""
    lappend L "Written by \`$cmdline\` on [now]. The relations are those of the reference" \
        "\"NMOS track-and-hold, dummy switch\", section \"Key relations\", re-derived as Tcl code in" \
        "\`hand/relations.tcl\` as \"Deskim requirements\", section \"Anchor\" asks. Limits named" \
        "here are the specification's (\"Deskim requirements\", Milestone 2)." ""
    lappend L "## Sources of the figures" ""
    lappend L "| tag | what | command | date |" "| --- | --- | --- | --- |"
    lappend L "| H | hand relations, tt_3v3_27, model parameters from the bench \`hand/model.spice\` | \`[dict get $ht cmd]\` | [dict get $ht date] |"
    if {$hs ne ""} {
        lappend L "| Hs | hand relations, ss_3v0_125 (same bench at ss, 3.0 V, 125 °C) | \`[dict get $hs cmd]\` | [dict get $hs date] |"
    }
    if {$fig ne ""} {
        lappend L "| F | benches' figure file \`$figrel\`, read as found by this report | $figcmd | $figdate |"
    }
    dict for {c d} $dres {
        set tag [expr {$c eq "tt_3v3_27" ? "D" : "D:$c"}]
        lappend L "| $tag | direct ngspice simulation of \`cells/tah.spice\` at $c by this report (\`hand/direct.spice\`) | \`$cmdline\` | [dict get $d date] |"
    }
    lappend L ""
    if {$fig eq ""} {
        lappend L "The benches' figure file \`$figrel\` did not exist when this report was written," \
            "so there is no column F: the simulated figures below are only this report's own direct" \
            "simulation (D), which is not the project's bench." ""
    }
    if {![dict size $dres]} {
        lappend L "No direct simulation was asked for (option -direct), so there is no column D." ""
    }

    # ---- model parameters ----
    lappend L "## Model parameters from the bench (H, tt_3v3_27)" ""
    lappend L "nfet_g5v0d10v5 at the sizing of \`cells/tah_params.tcl\` (M1: W 2·wu, two fingers; MD: W wu;" \
        "L as given), from \`hand/model.spice\` (ngspice, kit's combined library, section tt, 27 °C):" ""
    lappend L "| parameter | M1 | MD | how |" "| --- | --- | --- | --- |"
    lappend L "| k' = µn Cox, linear-region slope (A/V²) | [fmt [hv $ht kp1] 1 %.4g] | [fmt [hv $ht kp2] 1 %.4g] | least-squares slope of Id(Vgs) from the gm maximum to VDD, Vds 50 mV, × L/(W Vds) |"
    lappend L "| k' at the gm maximum (A/V²) | [fmt [hv $ht kpk1] 1 %.4g] | [fmt [hv $ht kpk2] 1 %.4g] | peak slope |"
    lappend L "| k0 (A/V²), θ (1/V) | [fmt [hv $ht k01] 1 %.4g], [fmt [hv $ht theta1] 1 %.4g] | [fmt [hv $ht k02] 1 %.4g], [fmt [hv $ht theta2] 1 %.4g] | fit of k'(Vov) = Id L/(W Vds Vov) to k0/(1+θ Vov), Vov ≥ 0.5 V |"
    lappend L "| Cox (fF/µm², per drawn area) | [fmt [hv $ht cox1] 1e3 %.4g] | [fmt [hv $ht cox2] 1e3 %.4g] | (Cgg at Vgs = VDD − Cgs−Cgd at Vgs = 0)/(W L) |"
    lappend L "| C_ov per width, one side (fF/µm) | [fmt [hv $ht cov1] 1e9 %.4g] | [fmt [hv $ht cov2] 1e9 %.4g] | (Cgs+Cgd at Vgs = 0, S = D = B = 0)/(2 W) |"
    set vts {}
    foreach lev $levels { lappend vts "[fmt [hv $ht vth_m1 $lev] 1 %.3f] V at $lev·VDD" }
    lappend L "| Vth(Vsb = v_in), gm-max extrapolation | [join $vts {, }] | same | Vgs(gm max) − Id/gm − Vds/2 |"
    lappend L "" "Source: H (table of sources)." "" "C_H of [dict get [deskim::hand::sizing] nc] drawn [dict get [deskim::hand::sizing] chw] × [dict get [deskim::hand::sizing] chl] µm cap_mim_m3_1 units in parallel (sizes from \`cells/tah_params.tcl\`):" \
        "[fmt [hv $ht chold] 1e12 %.4f] pF from the kit's area and perimeter capacitance (camimc, cpmimc)," \
        "[fmt [hv $ht chold_model] 1e12 %.4f] pF from the cap_mim_m3_1 subcircuit's own formula" \
        "(sw_cap_mim_ca, sw_cap_mim_dw), [fmt [hv $ht chsim] 1e12 %.4f] pF measured by the bench (AC)." \
        "The hand figures use the first. Source: H." ""

    # ---- R_on ----
    lappend L "## On-resistance, tt_3v3_27" ""
    lappend L "Hand: R_on = 1/(k' (W/L)_M1 (VDD − v_in − Vth(v_in))) with the slope k' (\"as written\")," \
        "and with k'(Vov) = k0/(1 + θ Vov) (\"with θ\"). Differences are hand against D (or F)." ""
    set hdr "| level | v_in (V) | H as written (Ω) | H with θ (Ω) |"
    set sep "| --- | --- | --- | --- |"
    if {$fig ne ""} { append hdr " F ron (Ω) |" ; append sep " --- |" }
    if {$dt ne ""} { append hdr " D ron (Ω) |" ; append sep " --- |" }
    append hdr " as written vs sim | with θ vs sim |" ; append sep " --- | --- |"
    lappend L $hdr $sep
    set dev_aw {} ; set dev_th {}
    set vtt [lindex [deskim::hand::parse_corner tt_3v3_27] 1]
    foreach lev $levels {
        set a [hv $ht ron $lev] ; set t [hv $ht ron_theta $lev]
        set row "| $lev | [format %.3f [expr {$lev * $vtt}]] | [fmt $a 1 %.1f] | [fmt $t 1 %.1f] |"
        set ref ""
        if {$fig ne ""} { set fr [fv $fig ron $lev] ; append row " [fmt $fr 1 %.1f] |" ; set ref $fr }
        if {$dt ne ""} { set dr [fv $dt ron $lev] ; append row " [fmt $dr 1 %.1f] |" ; if {$ref eq ""} {set ref $dr} }
        append row " [pct $a $ref] | [pct $t $ref] |"
        if {$ref ne ""} { lappend dev_aw [expr {abs($a/$ref-1)}] ; lappend dev_th [expr {abs($t/$ref-1)}] }
        lappend L $row
    }
    lappend L ""
    if {[llength $dev_th]} {
        set mth [expr {100*[tcl::mathfunc::max {*}$dev_th]}]
        set maw [expr {100*[tcl::mathfunc::max {*}$dev_aw]}]
        lappend L [format "Agreement: with θ the hand R_on is within %.1f %% of the simulation at every level;\
as written (one constant k', the linear-region slope) it is off by up to %.0f %%, most at the top of the\
range, because µn Cox is not constant: it falls with overdrive (mobility degradation and the series\
resistance inside the model), so one k' fitted over the whole overdrive span is too low at small\
overdrive and too high at large. The relation as written is the reference's first-order trend; the\
reference itself says to use the model sweep for numbers. Sources: H, [expr {$fig ne "" ? "F" : "D"}]." $mth $maw] ""
    }

    # ---- bandwidth ----
    lappend L "## Track bandwidth, tt_3v3_27" ""
    lappend L "Hand: 1/(2π R_on C_H) with C_H = [fmt [hv $ht chold] 1e12 %.4f] pF only (no junction or wiring capacitance at out)." ""
    set hdr "| level | H as written (MHz) | H with θ (MHz) |"
    set sep "| --- | --- | --- |"
    if {$fig ne ""} { append hdr " F bw (MHz) |" ; append sep " --- |" }
    if {$dt ne ""} { append hdr " D bw (MHz) |" ; append sep " --- |" }
    append hdr " with θ vs sim |" ; append sep " --- |"
    lappend L $hdr $sep
    set devb {}
    set nocross {}
    foreach lev $levels {
        set a [hv $ht bw $lev] ; set t [hv $ht bw_theta $lev]
        set row "| $lev | [fmt $a 1e-6 %.1f] | [fmt $t 1e-6 %.1f] |"
        set ref ""
        if {$fig ne ""} { set fb [fv $fig bw $lev] ; append row " [fmt $fb 1e-6 %.1f] |" ; if {[isnum $fb]} {set ref $fb} elseif {$fb eq "nocross"} {lappend nocross "F at $lev"} }
        if {$dt ne ""} { set db [fv $dt bw $lev] ; append row " [fmt $db 1e-6 %.1f] |" ; if {$ref eq "" && [isnum $db]} {set ref $db} elseif {$db eq "nocross"} {lappend nocross "D at $lev"} }
        append row " [pct $t $ref] |"
        if {$ref ne ""} { lappend devb [expr {($t/$ref-1)}] }
        lappend L $row
    }
    lappend L ""
    if {[llength $devb]} {
        set lo [expr {100*[tcl::mathfunc::min {*}$devb]}]
        set hi [expr {100*[tcl::mathfunc::max {*}$devb]}]
        lappend L [format "Agreement: with θ the hand bandwidth is %+.1f %% to %+.1f %% from the simulation. The hand\
figure counts only C_H, from the area and perimeter capacitance (%.4f pF against the cap_mim_m3_1\
subcircuit's %.4f pF), and leaves out the drain/source junctions and overlaps of M1 and MD that the\
simulated node also carries; these two small terms act in opposite directions, and the rest of the\
difference follows that of R_on. Sources: H, [expr {$fig ne "" ? "F" : "D"}]." $lo $hi \
            [expr {[hv $ht chold]*1e12}] [expr {[hv $ht chold_model]*1e12}]] ""
    }

    if {[llength $nocross]} {
        lappend L "The simulation reports no −3 dB crossing (nocross) at: [join $nocross {, }]; there the hand\
figure has nothing to be compared with, and the specification counts a missing crossing as a failure." ""
    }

    # ---- pedestal ----
    lappend L "## Injected charge and pedestal, tt_3v3_27" ""
    lappend L "Hand: Q = (W L Cox)(VDD − v − Vth(v)); ΔV_M1 = −Q_M1/(2 C_H) − C_ov,M1 VDD/C_H;" \
        "ΔV_MD = +Q_MD/C_H + 2 C_ov,MD VDD/C_H (v_out = v_in); net = ΔV_M1 + ΔV_MD." \
        "C_ov,M1 = [fmt [hv $ht cov_m1] 1e15 %.3f] fF, C_ov,MD = [fmt [hv $ht cov_md] 1e15 %.3f] fF." ""
    set hdr "| level | Q_M1 (fC) | Q_MD (fC) | H ΔV_M1 (mV) | H ΔV_MD (mV) | H net (µV) |"
    set sep "| --- | --- | --- | --- | --- | --- |"
    if {$fig ne ""} { append hdr " F ped (µV) |" ; append sep " --- |" }
    if {$dt ne ""} { append hdr " D ped (µV) |" ; append sep " --- |" }
    append hdr " sim / abs(ΔV_M1) |" ; append sep " --- |"
    lappend L $hdr $sep
    set fr {}
    set npos 0
    foreach lev $levels {
        set d1 [hv $ht dv_m1 $lev]
        set row "| $lev | [fmt [hv $ht q_m1 $lev] 1e15 %.3f] | [fmt [hv $ht q_md $lev] 1e15 %.3f] | [fmt $d1 1e3 %.3f] | [fmt [hv $ht dv_md $lev] 1e3 %.3f] | [fmt [hv $ht ped_net $lev] 1e6 %.3g] |"
        set ref ""
        if {$fig ne ""} { set fp [fv $fig ped $lev] ; append row " [fmt $fp 1e6 %.1f] |" ; set ref $fp }
        if {$dt ne ""} { set dp [fv $dt ped $lev] ; append row " [fmt $dp 1e6 %.1f] |" ; if {$ref eq ""} {set ref $dp} }
        if {$ref ne "" && [isnum $ref]} {
            set x [expr {100.0*$ref/abs($d1)}] ; lappend fr [expr {abs($x)}]
            if {$ref > 0} { incr npos }
            append row " [format %+.1f%% $x] |"
        } else { append row " — |" }
        lappend L $row
    }
    lappend L ""
    set fsrc [expr {$fig ne "" ? "F" : "D"}]
    lappend L "Why the pedestal differs: the two first-order relations are equal and opposite by" \
        "construction when MD is half of M1 (same L, same Cox and C_ov per width, v_out = v_in), so the hand" \
        "net pedestal is zero at tt (the bench gives M1 and MD the same per-width parameters there). At ss the" \
        "kit's threshold shift depends on the drawn W ([expr {2 * [dict get [deskim::hand::sizing] wu]}] µm for M1, [dict get [deskim::hand::sizing] wu] µm for MD), so MD's per-width" \
        "parameters differ slightly from M1's, hence the few µV of hand net pedestal in Hs." \
        "The simulated pedestal ($fsrc) is the cancellation residual, which the first-order relations do not" \
        "contain:"
    lappend L "- the split of M1's channel charge is not exactly one half: it depends on the clock slew (100 ps)" \
        "  against R_on C_H and on the impedance at the input (an ideal source in D);" \
        "- M1's overlap does not couple the whole clock swing onto C_H: while M1 still conducts (gate above" \
        "  v_in + Vth) the input source supplies that charge, so the true feedthrough is below C_ov VDD/C_H," \
        "  whereas MD's channel and both overlaps draw their whole charge from C_H (it has no other path);" \
        "- clkb comes from the inverter one delay after clk, with its own slew, and the overlap and junction" \
        "  capacitances depend on bias; the channel charge is not (W L Cox)(VDD − v − Vth) exactly."
    if {[llength $fr]} {
        set sg [expr {$npos == [llength $fr] ? "positive at every level (the dummy over-cancels)" :
                      $npos == 0 ? "negative at every level (the dummy under-cancels)" :
                      "of both signs over the levels"}]
        lappend L [format "The simulated residual is %.1f %% to %.1f %% of |ΔV_M1| in magnitude and $sg.\
It is first-order zero in the hand relations, so no hand figure predicts it; this is the difference\
between the hand net pedestal and the simulated one, not an error of the individual terms ΔV_M1 and\
ΔV_MD, which this report does not simulate separately. Sources: H, $fsrc." \
            [tcl::mathfunc::min {*}$fr] [tcl::mathfunc::max {*}$fr]]
    }
    lappend L ""

    # ---- noise ----
    lappend L "## Sampled thermal noise" ""
    lappend L [format "sqrt(kT/C_H) at 27 °C with C_H = %.4f pF: **%.2f µV rms** (H). With the subcircuit's\
%.4f pF it would be %.2f µV. This is the analytic estimate; no noise simulation (trnoise or .noise) was run for this report." \
        [expr {[hv $ht chold]*1e12}] [expr {[hv $ht ktc_noise]*1e6}] [expr {[hv $ht chold_model]*1e12}] \
        [expr {sqrt(1.380649e-23*300.15/[hv $ht chold_model])*1e6}]]
    lappend L [format "The row (≤ 51.7 µV) holds at every corner, so its bound is set at 125 °C: sqrt(kT/C_H) there is\
**%.2f µV rms** with the same %.4f pF (%.2f µV with the subcircuit's %.4f pF); at −40 °C %.2f µV." \
        [expr {[deskim::hand::ktc [hv $ht chold] 125.0]*1e6}] [expr {[hv $ht chold]*1e12}] \
        [expr {[deskim::hand::ktc [hv $ht chold_model] 125.0]*1e6}] [expr {[hv $ht chold_model]*1e12}] \
        [expr {[deskim::hand::ktc [hv $ht chold] -40.0]*1e6}]] ""

    # ---- other corners ----
    if {$hs ne ""} {
        lappend L "## ss_3v0_125 (the worst corner for R_on)" ""
        set dss ""
        if {[dict exists $dres ss_3v0_125]} { set dss [dict get [dict get $dres ss_3v0_125] figs] }
        set hdr "| level | Hs R_on as written (Ω) | Hs R_on with θ (Ω) |" ; set sep "| --- | --- | --- |"
        if {$dss ne ""} { append hdr " D:ss R_on (Ω) | with θ vs sim |" ; append sep " --- | --- |" }
        append hdr " Hs bw with θ (MHz) |" ; append sep " --- |"
        if {$dss ne ""} { append hdr " D:ss bw (MHz) | D:ss ped (µV) | Hs net (µV) |" ; append sep " --- | --- | --- |" }
        lappend L $hdr $sep
        foreach lev $levels {
            set t [hv $hs ron_theta $lev]
            set row "| $lev | [fmt [hv $hs ron $lev] 1 %.1f] | [fmt $t 1 %.1f] |"
            if {$dss ne ""} { set r [fv $dss ron $lev] ; append row " [fmt $r 1 %.1f] | [pct $t $r] |" }
            append row " [fmt [hv $hs bw_theta $lev] 1e-6 %.1f] |"
            if {$dss ne ""} {
                append row " [fmt [fv $dss bw $lev] 1e-6 %.1f] | [fmt [fv $dss ped $lev] 1e6 %.1f] | [fmt [hv $hs ped_net $lev] 1e6 %.2f] |"
            }
            lappend L $row
        }
        lappend L "" "Sources: Hs[expr {$dss ne "" ? ", D:ss_3v0_125" : ""}]." ""
    }

    # ---- sizing note ----
    lappend L "## Sizing note: W_u and C_H from the relations" ""
    set sz [deskim::hand::sizing]
    set wu [dict get $sz wu]
    set hw [expr {$hs ne "" ? $hs : $ht}]
    set wc [expr {$hs ne "" ? "ss_3v0_125 (Hs, the bench run at ss, 3.0 V, 125 °C)" : "tt_3v3_27 (H; no ss run found)"}]
    # worst R_on over the levels at the bench's W_u
    set rw_th 0 ; set rw_aw 0
    foreach lev $levels {
        set rw_th [expr {max($rw_th, [hv $hw ron_theta $lev])}]
        set rw_aw [expr {max($rw_aw, [hv $hw ron $lev])}]
    }
    set ch [hv $ht chold]
    set ch_noise [deskim::hand::c_noise $vn_max 27.0]
    set mimtxt [deskim::hand::mim_params tt]
    set side_noise [deskim::hand::mim_side $mimtxt $ch_noise]
    # the row holds at every corner: its least C_H is set at the hottest, 125 degC
    set ch_noise_hot [deskim::hand::c_noise $vn_max 125.0]
    set nc [dict get $sz nc]
    set side_noise_hot [deskim::hand::mim_side $mimtxt [expr {$ch_noise_hot / $nc}]]
    set rtarget [expr {$ron_max / (1.0 + $margin)}]
    set wu_th [expr {$wu * $rw_th / $rtarget}]
    set wu_aw [expr {$wu * $rw_aw / $rtarget}]
    # bandwidth: R_on C_H <= 1/(2 pi f); with the margin on R_on
    set pi [expr {acos(-1)}]
    set ch_max_60 [expr {1.0/(2*$pi*$bw_min*$rw_th*(1.0+$margin))}]
    set wu_bw60 [expr {$wu * $rw_th * (1.0+$margin) * 2*$pi*$bw_min*$ch}]
    set wu_bw120 [expr {$wu * $rw_th * (1.0+$margin) * 2*$pi*$bw_stretch*$ch}]
    lappend L "Worst corner: $wc. R_on scales as 1/W_u at L = [dict get $sz l] µm (the bench's per-width k0, θ, Vth" \
        "at W_u = $wu µm; a different W_u changes the per-finger width and the model bin only slightly)." \
        [format "Margin: %.0f %% on R_on, for the first-order relation's error (compare the θ column with D above)," [expr {$margin*100}]] \
        "the source/drain and wiring resistance that extraction adds, and the capacitance at out beyond C_H." ""
    lappend L "| item | value |" "| --- | --- |"
    lappend L [format "| worst R_on at W_u = %s µm, with θ / as written | %.0f Ω / %.0f Ω (at 0.4·VDD) |" $wu $rw_th $rw_aw]
    lappend L [format "| R_on ≤ %.0f Ω (specification) with the margin: R_on,hand ≤ %.0f Ω | W_u ≥ **%.2f µm** (θ); %.2f µm from the relation as written |" $ron_max $rtarget $wu_th $wu_aw]
    lappend L [format "| sqrt(kT/C_H) ≤ %.1f µV at 27 °C | C_H ≥ **%.4f pF**, a square MiM of ≥ %.2f µm side |" [expr {$vn_max*1e6}] [expr {$ch_noise*1e12}] $side_noise]
    lappend L [format "| sqrt(kT/C_H) ≤ %.1f µV at 125 °C | C_H ≥ **%.4f pF**, %s square MiM units of ≥ %.2f µm side |" [expr {$vn_max*1e6}] [expr {$ch_noise_hot*1e12}] $nc $side_noise_hot]
    lappend L [format "| bandwidth ≥ %.0f MHz at the chosen C_H = %.4f pF, with the margin | W_u ≥ %.2f µm; at W_u = %s µm C_H may go up to %.3f pF |" [expr {$bw_min/1e6}] [expr {$ch*1e12}] $wu_bw60 $wu [expr {$ch_max_60*1e12}]]
    lappend L [format "| stretch bandwidth ≥ %.0f MHz at C_H = %.4f pF, with the margin | W_u ≥ %.2f µm |" [expr {$bw_stretch/1e6}] [expr {$ch*1e12}] $wu_bw120]
    lappend L ""
    set ok [expr {$wu >= $wu_th && $wu >= $wu_bw60 && $ch >= $ch_noise_hot}]
    lappend L [format "The sizing in \`cells/tah_params.tcl\` (W_u = %s µm, L = %s µm, C_H %s × %s × %s µm = %.4f pF) %s\
the binding R_on and bandwidth rows and the noise bound at 125 °C by these relations (R_on with θ) with the margin; it %s the stretch\
bandwidth by the hand estimate at $wc. These are hand estimates; the specification's rows are judged on the\
benches' figures, not on this note." \
        $wu [dict get $sz l] $nc [dict get $sz chw] [dict get $sz chl] [expr {$ch*1e12}] \
        [expr {$ok ? "meets" : "does not meet"}] [expr {$wu >= $wu_bw120 ? "meets" : "does not meet"}]]
    if {$wu < $wu_aw} {
        lappend L "" [format "By the relation as written (one constant k', which overstates R_on at the top of the range,\
see the tables above) W_u = %s µm falls short of the %.2f µm it asks for with the %.0f %% margin; without the\
margin it gives a worst R_on of %.0f Ω, %s the %.0f Ω limit." $wu $wu_aw [expr {$margin*100}] $rw_aw \
    [expr {$rw_aw <= $ron_max ? "within" : "over"}] $ron_max]
    }
    lappend L "" "Sources: [expr {$hs ne "" ? "Hs, H" : "H"}] (commands and dates in the table of sources)." ""

    file mkdir [file dirname $out]
    set fh [open $out w]
    puts $fh [join $L \n]
    close $fh
    puts "wrote $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {deskim::hand::report::main $::argv} msg]} {
        puts stderr "ERROR: $msg"
        exit 1
    }
}
