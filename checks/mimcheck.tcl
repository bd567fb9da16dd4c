#!/usr/bin/env tclsh
# The MiM counted once in the extracted netlist (flow/extract.tcl, flow/mimfix.tcl):
# one check line per item, then the verdict.
#
#   tclsh checks/mimcheck.tcl ?-summary F? ?-raw F? ?-net F? ?-tech F? ?-report F? ?-gates DIR?
#
# Reads build/extract/summary.txt, tah_rc_raw.spice (Magic's netlist as written) and
# tah_rc.spice (the corrected one), and the extract section of the kit's Magic tech
# file ($PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech). Checks, for every MiM device of
# the raw netlist:
#   device   the summary has its bare-MiM line (same name, nets, w and l)
#   bare     the bare-MiM figure lies between the tech file's metal4-over-metal3 area
#            term, A * overlap(allm4, allm3), and that plus the whole top-plate edge
#            fringe onto metal3, P * sideoverlap(allm4, allm3) (A, P of the drawn capm)
#   applied  the capacitance taken off between its plate nets in tah_rc.spice is the
#            sum of the bare figures of that pair (within 1e-4 relative)
# and once:
#   summary  the summary's raw and corrected out-vss figures are those of the two
#            netlists (within 1e-4 relative)
#   hold     the hold-node capacitance, C_model(tt, w, l) + every parasitic C on out
#            in tah_rc.spice, agrees within 2 % with an independent estimate: the
#            model's C plus the drawn areas and perimeters of net out per layer (the
#            summary's "out class" lines, from tah.ext) times the tech file's
#            defaultareacap and defaultperimeter to substrate, the metal4 area of
#            the capm (faced by the bottom plate, held by the model) left out;
#            diffusion and poly are left out (the device models hold them).
#            The 2 % is this project's tolerance (not a limit of the specification):
#            the double count is 4.3 % of the hold node.
# The report (default build/extract/mimcheck.txt) is deleted first; the verdict line
# is "mimcheck: PASS", "mimcheck: FAIL" (a check out of its bounds) or
# "mimcheck: ERROR" (a file or a line missing or unparsed: never a pass). With
# -gates DIR the verdict also goes to DIR/mim.verdict. Exit 0 on PASS, 1 otherwise.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root flow mimfix.tcl]

set kit [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
set pdkroot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set ex [file join $root build extract]
set opt [dict create -summary [file join $ex summary.txt] -raw [file join $ex tah_rc_raw.spice] \
    -net [file join $ex tah_rc.spice] \
    -tech [file join $pdkroot $kit libs.tech magic $kit.tech] \
    -report [file join $ex mimcheck.txt] -gates "" -tol 0.02]
if {[llength $argv] % 2} { puts stderr "mimcheck.tcl: odd argument list"; exit 2 }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "mimcheck.tcl: unknown option $k"; exit 2 }
    dict set opt $k $v
}
set report [dict get $opt -report]
set gates [dict get $opt -gates]
file delete -force $report
if {$gates ne ""} { file delete -force [file join $gates mim.verdict] }

set lines {}
set verdict PASS
proc item {kind name ok text} {
    global lines verdict
    set v [expr {$ok eq "error" ? "ERROR" : ($ok ? "PASS" : "FAIL")}]
    lappend lines [format "%-5s %-8s %-10s %s" $v $kind $name $text]
    if {$v eq "ERROR"} { set verdict ERROR } elseif {$v eq "FAIL" && $verdict eq "PASS"} { set verdict FAIL }
}
proc finish {} {
    global lines verdict report gates
    lappend lines "mimcheck: $verdict"
    file mkdir [file dirname $report]
    set f [open $report w]; puts $f [join $lines \n]; close $f
    puts [join $lines \n]
    if {$gates ne ""} {
        file mkdir $gates
        set f [open [file join $gates mim.verdict] w]
        puts $f $verdict
        foreach l $lines { if {[string match {FAIL *} $l] || [string match {ERROR *} $l]} { puts $f $l } }
        close $f
    }
    exit [expr {$verdict eq "PASS" ? 0 : 1}]
}
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }

foreach k {-summary -raw -net -tech} {
    if {![file readable [dict get $opt $k]]} {
        item input [string range $k 1 end] error "cannot read [dict get $opt $k]"
    }
}
if {$verdict ne "PASS"} finish

# ---- the tech file: coefficients to substrate, the m4-m3 overlap, resist classes ----
set tech [slurp [dict get $opt -tech]]
set exsec {}
set inside 0
foreach line [split $tech \n] {
    if {!$inside && [regexp {^extract\s*$} $line]} { set inside 1; continue }
    if {$inside && [regexp {^end\s*$} $line]} { set inside 2; break }
    if {$inside} { lappend exsec $line }
}
if {$inside != 2} {
    item tech extract error "no extract section in [dict get $opt -tech]"
    finish
}
set exsec [join $exsec \n]
set coef [dict create]
set classes {}
foreach line [split $exsec \n] {
    set t [regexp -all -inline {\S+} $line]
    if {[llength $t] == 0 || [string index [lindex $t 0] 0] eq "#"} continue
    switch -- [lindex $t 0] {
        resist {
            # the first variant block's classes, in order (a repeat starts the next block)
            set ty [lindex $t 1]
            if {$ty in $classes} { set stopres 1 }
            if {![info exists stopres]} { lappend classes $ty }
        }
        defaultareacap - defaultperimeter {
            if {[llength $t] == 4} {
                set key [list [lindex $t 0] [lindex $t 1]]
                if {![dict exists $coef $key]} { dict set coef $key [lindex $t 3] }
            }
        }
        defaultoverlap - defaultsideoverlap {
            if {[llength $t] == 6 && [lindex $t 1] eq "allm4" && [lindex $t 3] eq "allm3"} {
                set key [list [lindex $t 0] m4m3]
                if {![dict exists $coef $key]} { dict set coef $key [lindex $t 5] }
            }
        }
    }
}
# class index -> layer name for the metals and local interconnect
set layer_of {(allli)/locali allli (allm1)/metal1 allm1 (allm2)/metal2 allm2
              (allm3)/metal3 allm3 (allm4)/metal4 allm4 (allm5)/metal5 allm5}
set cls [dict create]
set i 0
foreach ty $classes {
    if {[dict exists $layer_of $ty]} { dict set cls $i [dict get $layer_of $ty] }
    incr i
}
foreach lay {allli allm1 allm2 allm3 allm4 allm5} {
    foreach k {defaultareacap defaultperimeter} {
        if {![dict exists $coef [list $k $lay]]} {
            item tech $lay error "no '$k $lay' coefficient in the extract section"
        }
    }
}
foreach k {defaultoverlap defaultsideoverlap} {
    if {![dict exists $coef [list $k m4m3]]} { item tech m4m3 error "no '$k allm4 metal4 allm3 metal3'" }
}
if {[dict size $cls] != 6} { item tech classes error "resist classes of the metals not found ($classes)" }
if {$verdict ne "PASS"} finish
set ov [expr {[dict get $coef {defaultoverlap m4m3}] * 1e-18}]
set sov [expr {[dict get $coef {defaultsideoverlap m4m3}] * 1e-18}]

# ---- the summary ----
set sum [slurp [dict get $opt -summary]]
set sdev [dict create]
set oclass [dict create]
set sv [dict create]
set cmod ""
foreach line [split $sum \n] {
    if {[regexp {^mim device (\S+) top (\S+) bot (\S+) w (\S+) l (\S+) bare (\S+) fF$} $line -> n t b w l c]} {
        if {![string is double -strict $c]} { item summary $n error "bare figure '$c' is not a number"; continue }
        dict set sdev $n [dict create top $t bot $b w $w l $l bare [expr {$c * 1e-15}]]
    } elseif {[regexp {^out class (\d+) area (\S+) perimeter (\S+)$} $line -> k a p]} {
        if {![string is double -strict $a] || ![string is double -strict $p]} {
            item summary class$k error "unparsed: $line"; continue
        }
        dict set oclass $k [list $a $p]
    } elseif {[regexp {^parasitic C (out-vss|on out, all) (raw|corrected) = (\S+) fF$} $line -> what which v]} {
        if {![string is double -strict $v]} { item summary $which error "unparsed: $line"; continue }
        dict set sv "$what $which" [expr {$v * 1e-15}]
    } elseif {[regexp {^mim model tt C = .* = (\S+) fF \(camimc (\S+) F/um2, cpmimc (\S+) F/um\)$} $line -> - ca cp]} {
        set cmod [list $ca $cp]
    }
}
foreach k {{out-vss raw} {out-vss corrected}} {
    if {![dict exists $sv $k]} { item summary [join $k -] error "no 'parasitic C $k' line" }
}
if {$cmod eq "" || ![string is double -strict [lindex $cmod 0]] || ![string is double -strict [lindex $cmod 1]]} {
    item summary model error "no 'mim model tt C' line with the kit's camimc and cpmimc"
}
if {[dict size $oclass] == 0} { item summary areas error "no 'out class' lines" }
if {$verdict ne "PASS"} finish

# ---- the netlists ----
if {[catch {
    set raw [slurp [dict get $opt -raw]]
    set net [slurp [dict get $opt -net]]
    set mims [deskim::mim::devices $raw]
    set mims_net [deskim::mim::devices $net]
} err]} {
    item netlist parse error $err
    finish
}
if {[llength $mims] == 0} { item netlist raw error "no MiM device in [dict get $opt -raw]"; finish }
if {[llength $mims_net] != [llength $mims]} {
    item netlist net error "[llength $mims_net] MiM devices in the corrected netlist, [llength $mims] in the raw one"
    finish
}

# device and bare, per MiM; the sums per plate pair for applied
set want [dict create]
foreach d $mims {
    set n [dict get $d name]
    if {![dict exists $sdev $n]} { item device $n 0 "no bare-MiM line in the summary"; continue }
    set s [dict get $sdev $n]
    set same 1
    foreach k {top bot} { if {[dict get $s $k] ne [dict get $d $k]} { set same 0 } }
    foreach k {w l} { if {abs([dict get $s $k] - [dict get $d $k]) > 1e-6} { set same 0 } }
    item device $n $same "summary: [dict get $s top]-[dict get $s bot] [dict get $s w]x[dict get $s l]; netlist: [dict get $d top]-[dict get $d bot] [dict get $d w]x[dict get $d l]"
    set w [dict get $d w]; set l [dict get $d l]
    set lo [expr {$ov * $w * $l}]
    set hi [expr {$lo + $sov * 2 * ($w + $l)}]
    set c [dict get $s bare]
    item bare $n [expr {$c >= $lo * (1 - 1e-4) && $c <= $hi * (1 + 1e-4)}] \
        [format "bare %.4f fF, tech file bounds %.4f .. %.4f fF (A*%.2f aF/um2 .. + P*%.2f aF/um)" \
            [expr {$c * 1e15}] [expr {$lo * 1e15}] [expr {$hi * 1e15}] [expr {$ov * 1e18}] [expr {$sov * 1e18}]]
    set key [list [dict get $d top] [dict get $d bot]]
    dict set want $key [expr {([dict exists $want $key] ? [dict get $want $key] : 0.0) + $c}]
}
dict for {key c} $want {
    lassign $key a b
    set taken [expr {[deskim::mim::pair_total $raw $a $b] - [deskim::mim::pair_total $net $a $b]}]
    item applied $a-$b [expr {abs($taken - $c) <= 1e-4 * $c + 1e-21}] \
        [format "taken off %.4f fF, bare-MiM figures %.4f fF" [expr {$taken * 1e15}] [expr {$c * 1e15}]]
}
foreach {k which text} [list {out-vss raw} $raw raw {out-vss corrected} $net corrected] {
    set v [deskim::mim::pair_total $which out vss]
    set s [dict get $sv $k]
    item summary $text [expr {abs($v - $s) <= 1e-4 * abs($v) + 1e-19}] \
        [format "summary %.4f fF, netlist %.4f fF" [expr {$s * 1e15}] [expr {$v * 1e15}]]
}

# hold: the MiMs with a plate on out, the corrected parasitics on out, the estimate
lassign $cmod ca cp
set cm 0.0
set capm_area 0.0
foreach d $mims {
    if {"out" ni [list [dict get $d top] [dict get $d bot]]} continue
    set w [dict get $d w]; set l [dict get $d l]
    set cm [expr {$cm + $ca * $w * $l + $cp * 2 * ($w + $l)}]
    if {[dict get $d top] eq "out"} { set capm_area [expr {$capm_area + $w * $l}] }
}
set par [deskim::mim::net_total $net out]
set ch [expr {$cm + $par}]
set est $cm
set parts {}
dict for {k ap} $oclass {
    if {![dict exists $cls $k]} continue
    lassign $ap a p
    set lay [dict get $cls $k]
    if {$lay eq "allm4"} { set a [expr {$a - $capm_area}] }
    set c [expr {($a * [dict get $coef [list defaultareacap $lay]] + $p * [dict get $coef [list defaultperimeter $lay]]) * 1e-18}]
    set est [expr {$est + $c}]
    lappend parts [format "%s %.3f fF" $lay [expr {$c * 1e15}]]
}
set dev [expr {$ch / $est - 1}]
set tol [dict get $opt -tol]
item hold out [expr {abs($dev) <= $tol}] \
    [format "C_model %.3f fF + parasitics on out %.3f fF = %.3f fF; estimate %.3f fF (model + %s); %+.2f %% (tolerance %.1f %%)" \
        [expr {$cm * 1e15}] [expr {$par * 1e15}] [expr {$ch * 1e15}] [expr {$est * 1e15}] [join $parts ", "] \
        [expr {$dev * 100}] [expr {$tol * 100}]]
finish
