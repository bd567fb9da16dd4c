# Deskim conditions-of-use library: reads the files of benches/cond.tcl
# (build/figures/cond/<netlist>/<corner>.cond, format in "Deskim conditions of use", Record format), makes the
# figures of the datasheet's conditions of use from them, chooses the worst corner of
# each figure, and runs each figure's independent check. The figures are
# characterisation: they gate nothing and carry no limit of "Deskim requirements,
# Milestone 2"; the pedestal limits of the resistance and fall-time searches are that
# specification's rows ped_worst and ped_mid, read from spec/tah_spec.tcl.
# A figure that is not there is an error, never a zero or a pass.
#
# Procs (namespace deskim::cond):
#   sweep ROOT                 -> dict of spec/cond.tcl (rs_grid rs_cap rs_res tf_grid_ps tf_res_ps ac_points)
#   ped_limits ROOT            -> dict {worst_max mid_level mid_min mid_max} from the rows ped_worst, ped_mid
#   parse TEXT                 -> dict {recs {fig {key value ...}} meta {name value} errors {...}}
#   read_file PATH             -> the same; a missing or empty file is an error in the dict
#   require PARSED SWEEP       -> messages for missing records
#   check_conditions PARSED CORNER_ROW -> "" or a message (supply/temperature off the corner)
#   value PARSED FIG KEY       -> the value, or an error
#   peds PARSED FIG COND       -> the seven pedestals of one condition (r30, tf300, ...)
#   passes PEDS LIMITS         -> 1 when both pedestal rows hold at the seven levels
#   edge POINTS RES LIMITS     -> {value V next N} / {value none} / {value beyond top N}: the
#                                 largest passing point with the next simulated point failing
#   figures PARSED SWEEP LIMITS -> dict name -> value (see `names`)
#   coupling NETLIST A B       -> sum of the C lines of subckt tah between nets A and B (F)
#   checks PARSED FIG LIMITS SWEEP CIO -> list of {check verdict message}
#   worst SENSE CORNER_VALUES  -> {corner value} of the worst corner
#   table DIR FIGDIR NETLIST ROOT ?CORNERS? -> text lines of the figure table

namespace eval deskim::cond {
    variable levels {0 0.0667 0.1333 0.2 0.2667 0.3333 0.4}
    # input levels of the AC feedthrough: mid-points of the ramp's six intervals
    variable ft_levels {0.0333 0.1 0.1667 0.2333 0.3 0.3667}
    variable decks {ped hold acq clk droop}
    # records: fig -> kind of key
    variable rec_names {rb_vdd rb_temp ped_r ped_rc ped_tf r_max r_next tf_max tf_next
        ft_dout ft_din ft_ac psr_dout psr_dvdd psr_ac acq_band acq acq_end
        clk_charge clk_energy vdd_charge count_clk_charge count_vdd_charge count_clk_energy
        cclk_ac droop_hold droop}
    variable word_ok {r_max {none beyond} tf_max {none beyond}}
    # The figures, their unit and the sense of "worst" over the corners:
    #   maxabs  the greatest magnitude; max  the greatest; min  the least (for r_max
    #   and tf_max: the word none, no grid point passes, is worse than any number, and
    #   beyond, the top grid point passes, better than any).
    # Derived per corner by `figures`; ped_r<R>/ped_tf<ps>: the pedestal of the level of
    # greatest magnitude (signed).
    # Tolerances of the independent checks (this project's, not the specification's):
    #   ped_fig   0-ohm / 100-ps pedestal against the single-edge bench's ped at each
    #             level: |a - b| <= 2 uV + 2 % |b| (same cell, edge and read-out time in
    #             another deck; the two decks' time steps differ: tah_bench.spice found
    #             0.3 uV between step limits)
    #   ft_ac     ramp feedthrough against the AC v(out)/v(in) in hold at the mid-points
    #             of the ramp's six intervals (out at level 0), averaged (mid-point
    #             rule): 5 % (the ramp is the same integral over the input voltage; the
    #             rest is the 6-point rule and the leakage the twin does not cancel,
    #             2 % at ff_3v6_125)
    #   ft_wire   the feedthrough is at least 0.95 x the extracted in-out wiring
    #             capacitance over C_H (the devices add their own coupling on top)
    #   psr_ac    supply coupling step against the AC v(out)/v(vdd) at level 0.2: 10 %
    #             + 1e-5 (the step is 10 mV; the AC small signal)
    #   acq_bw    acquisition time against 13 ln2 / (2 pi bw_min), bw_min the least
    #             track bandwidth of the .fig: the ratio within 0.85 .. 1.15. The last
    #             12 bits of the rising step settle at 0.4 VDD, the level of the least
    #             bandwidth, nearly as one pole (the ratio was 0.965 .. 1.009 over the
    #             nine corners in the run of "Deskim conditions of use", Figures); the earlier, larger
    #             part of the step settles faster (more gate drive). The falling step
    #             alone (the min for the max) gives 0.58 at tt: a fail.
    #   cclk_ac   clk charge per edge against the integral of the AC capacitance at clk
    #             over the swing (the charges are state functions of the bias, so the
    #             two differ only by the quadrature over ac_points intervals and the
    #             end-state difference of out, the pedestal): 3 %
    #   count     charge and energy by `meas integ` against the charge counters in the
    #             circuit: 1 % + 1e-17 (C or J)
    #   droop     droop against leak / chold of the .fig at the same key: 20 % + 1e-12 A /
    #             chold (the figure checker's leak pair: the numerical floor of the
    #             leakage on the extracted netlist is about 1e-12 A)
    variable tol {
        ped_fig {rel 0.02 abs 2e-6}
        ft_ac   {rel 0.05 abs 0}
        ft_wire {min 0.95}
        psr_ac  {rel 0.10 abs 1e-5}
        acq_bw  {lo 0.85 hi 1.15}
        cclk_ac {rel 0.03 abs 0}
        count   {rel 0.01 abs 1e-17}
        droop   {rel 0.20 abs 1e-12}
    }
}

if {[namespace which deskim::fig::isnum] eq ""} {
    source [file join [file dirname [file normalize [info script]]] figlib.tcl]
}
interp alias {} deskim::cond::isnum {} deskim::fig::isnum

proc deskim::cond::safe_read {path var} {
    if {![file readable $path]} { error "$path not readable" }
    set i [interp create -safe]
    set f [open $path r]; set txt [read $f]; close $f
    if {[catch {$i eval $txt} err]} { interp delete $i; error "$path: $err" }
    if {![$i eval [list info exists $var]]} { interp delete $i; error "$path: no variable $var" }
    set v [$i eval [list set $var]]
    interp delete $i
    return $v
}

proc deskim::cond::sweep {root} {
    set s [safe_read [file join $root spec cond.tcl] cond]
    foreach k {rs_grid rs_cap rs_res tf_grid_ps tf_res_ps ac_points} {
        if {![dict exists $s $k]} { error "spec/cond.tcl: no $k" }
    }
    foreach k {rs_grid tf_grid_ps} {
        set prev -1
        foreach g [dict get $s $k] {
            if {![string is integer -strict $g] || $g <= $prev} { error "spec/cond.tcl: $k must rise in integers: [dict get $s $k]" }
            set prev $g
        }
    }
    return $s
}

# The pedestal limits from the specification's rows (never typed here).
proc deskim::cond::ped_limits {root} {
    set rows [safe_read [file join $root spec tah_spec.tcl] rows]
    foreach r {ped_worst ped_mid} {
        if {![dict exists $rows $r]} { error "spec/tah_spec.tcl: no row $r" }
    }
    set w [dict get $rows ped_worst]
    set m [dict get $rows ped_mid]
    if {[dict get $w agg] ne "maxabs" || ![dict exists $w max]} { error "row ped_worst is not maxabs with a max" }
    if {[lindex [dict get $m agg] 0] ne "at" || ![dict exists $m min] || ![dict exists $m max]} {
        error "row ped_mid is not 'at <level>' with min and max"
    }
    return [dict create worst_max [dict get $w max] mid_level [lindex [dict get $m agg] 1] \
        mid_min [dict get $m min] mid_max [dict get $m max]]
}

proc deskim::cond::parse {text} {
    variable rec_names
    variable word_ok
    set recs [dict create]
    set meta [dict create]
    # the record lines, numbered, and the unparsed ones (deskim::fig::records)
    lassign [deskim::fig::records $text] records errors
    foreach rec $records {
        lassign $rec n line len
        set kind [lindex $line 0]
        if {$kind eq "COND" && $len == 4} {
            lassign $line - fig key value
            if {$fig ni $rec_names} { lappend errors "line $n: unknown record '$fig'"; continue }
            set ok [isnum $value]
            if {!$ok && [dict exists $word_ok $fig] && $value in [dict get $word_ok $fig]} { set ok 1 }
            if {!$ok} { lappend errors "line $n: value '$value' of $fig $key is not a number"; continue }
            if {[dict exists $recs $fig $key]} { lappend errors "line $n: $fig $key given twice"; continue }
            dict set recs $fig $key $value
        } elseif {$kind eq "META" && $len == 3} {
            lassign $line - name value
            if {$name ni {vdd temp} || ![isnum $value]} { lappend errors "line $n: unparsed: $line"; continue }
            if {[dict exists $meta $name]} { lappend errors "line $n: META $name given twice"; continue }
            dict set meta $name $value
        } else {
            lappend errors "line $n: unparsed: $line"
        }
    }
    return [dict create recs $recs meta $meta errors $errors]
}

proc deskim::cond::read_file {path} {
    lassign [deskim::fig::file_text $path] text err
    if {$err ne ""} { return [dict create recs {} meta {} errors [list $err]] }
    return [parse $text]
}

proc deskim::cond::has {p fig key} { return [dict exists $p recs $fig $key] }
proc deskim::cond::value {p fig key} {
    if {![dict exists $p recs $fig $key]} { error "missing: COND $fig $key" }
    return [dict get $p recs $fig $key]
}

proc deskim::cond::droop_keys {} {
    variable levels
    set out {}
    foreach i {0 0.4} { foreach o $levels { lappend out i${i}o$o } }
    return $out
}

proc deskim::cond::require {p sw} {
    variable levels
    variable decks
    set miss {}
    foreach m {vdd temp} { if {![dict exists $p meta $m]} { lappend miss "missing: META $m" } }
    foreach d $decks { foreach r {rb_vdd rb_temp} { if {![has $p $r $d]} { lappend miss "missing: COND $r $d" } } }
    set want {}
    foreach r [dict get $sw rs_grid] { foreach l $levels { lappend want [list ped_r r$r/$l] } }
    lassign [dict get $sw rs_cap] rc cc
    foreach l $levels { lappend want [list ped_rc r${rc}c[format %.9g $cc]/$l] }
    foreach t [dict get $sw tf_grid_ps] { foreach l $levels { lappend want [list ped_tf tf$t/$l] } }
    lappend want {r_max -} {tf_max -} {ft_dout -} {ft_din -} {psr_dout 0.2} {psr_dvdd 0.2} {psr_ac 0.2} \
        {acq_band -} {acq rise} {acq fall} {acq_end rise} {acq_end fall} \
        {clk_charge fall} {clk_charge rise} {clk_energy src} {vdd_charge cycle} \
        {count_clk_charge fall} {count_clk_charge rise} {count_vdd_charge cycle} {count_clk_energy src} \
        {droop_hold -}
    variable ft_levels
    foreach l $ft_levels { lappend want [list ft_ac $l] }
    set np [dict get $sw ac_points]
    for {set j 0} {$j <= $np} {incr j} { lappend want [list cclk_ac $j/$np] }
    foreach k [droop_keys] { lappend want [list droop $k] }
    foreach w $want { if {![has $p {*}$w]} { lappend miss "missing: COND [join $w { }]" } }
    foreach t {r tf} {
        if {[has $p ${t}_max -] && [isnum [value $p ${t}_max -]] && ![has $p ${t}_next -]} {
            lappend miss "missing: COND ${t}_next -"
        }
    }
    # every pedestal condition that is there has all seven levels
    foreach fig {ped_r ped_tf} {
        foreach c [conditions $p $fig] {
            foreach l $levels { if {![has $p $fig $c/$l]} { lappend miss "missing: COND $fig $c/$l" } }
        }
    }
    return $miss
}

# The supply and temperature of every deck against the corner (the figure checker's
# tolerances, checks/figlib.tcl).
proc deskim::cond::check_conditions {p crow} {
    set vt $deskim::fig::vdd_tol
    set tt $deskim::fig::temp_tol
    set vdd [dict get $crow vdd]
    set temp [dict get $crow temp]
    set got {}
    if {[dict exists $p meta vdd]} { lappend got META [dict get $p meta vdd] [dict get $p meta temp] }
    variable decks
    foreach d $decks {
        if {[has $p rb_vdd $d] && [has $p rb_temp $d]} { lappend got $d [value $p rb_vdd $d] [value $p rb_temp $d] }
    }
    foreach {who v t} $got {
        if {$v eq "" || $t eq ""} continue
        if {abs($v - $vdd) > $vt} { return "$who: supply $v V is not the corner's $vdd V" }
        if {abs($t - $temp) > $tt} { return "$who: temperature $t degC is not the corner's $temp degC" }
    }
    return ""
}

# The conditions (r30, tf300, ...) that FIG carries.
proc deskim::cond::conditions {p fig} {
    set out {}
    if {![dict exists $p recs $fig]} { return {} }
    foreach key [dict keys [dict get $p recs $fig]] {
        set c [lindex [split $key /] 0]
        if {$c ni $out} { lappend out $c }
    }
    return $out
}

proc deskim::cond::peds {p fig c} {
    variable levels
    set out {}
    foreach l $levels { lappend out [value $p $fig $c/$l] }
    return $out
}

proc deskim::cond::passes {peds lim} {
    variable levels
    set m [lsearch -exact $levels [dict get $lim mid_level]]
    if {$m < 0} { error "ped_mid level [dict get $lim mid_level] is not a bench level" }
    foreach v $peds { if {!([isnum $v] && abs($v) <= [dict get $lim worst_max])} { return 0 } }
    set v [lindex $peds $m]
    return [expr {$v >= [dict get $lim mid_min] && $v <= [dict get $lim mid_max]}]
}

# POINTS: dict x -> seven pedestals. The largest x that passes with the next simulated
# x above it failing, found over the highest such pair; none when no point passes;
# beyond when the top point passes. Error when that pair is more than RES apart (the
# search did not finish).
proc deskim::cond::edge {points res lim} {
    set xs [lsort -real [dict keys $points]]
    if {[llength $xs] == 0} { error "no points" }
    set ok {}
    foreach x $xs { lappend ok [passes [dict get $points $x] $lim] }
    if {[lindex $ok end]} { return [list value beyond top [lindex $xs end]] }
    if {[lsearch -exact $ok 1] < 0} { return [list value none] }
    for {set i [expr {[llength $xs] - 2}]} {$i >= 0} {incr i -1} {
        if {[lindex $ok $i] && ![lindex $ok [expr {$i + 1}]]} {
            set a [lindex $xs $i]; set b [lindex $xs [expr {$i + 1}]]
            if {$b - $a > $res} { error "search unfinished: $a passes, $b fails, [expr {$b - $a}] apart (resolution $res)" }
            return [list value $a next $b]
        }
    }
    error "no passing point below a failing one"
}

proc deskim::cond::points {p fig prefix} {
    set pts [dict create]
    foreach c [conditions $p $fig] {
        if {[regexp "^$prefix\(\[0-9\]+\)\$" $c -> x]} { dict set pts $x [peds $p $fig $c] }
    }
    return $pts
}

proc deskim::cond::worst_level {peds} {
    set w [lindex $peds 0]
    foreach v $peds { if {abs($v) > abs($w)} { set w $v } }
    return $w
}

# The figures of one corner: dict name -> value. Names:
#   ped_r<R> ped_rc ped_tf<ps>  pedestal, V (level of greatest magnitude, signed)
#   r_max (ohm) tf_max (s)      largest passing source resistance / slowest passing fall
#   feedthrough                 dv(out)/dv(in) in hold over 0 .. 0.4 VDD
#   psr                         dv(out)/dv(vdd) in hold at level 0.2
#   acq                         acquisition time to 12 bits, s (worse direction)
#   cclk                        clk input capacitance, F (charge per edge / VDD, mean of both edges)
#   e_vdd e_drv e_cycle         energy per cycle from vdd; from a CMOS driver at VDD
#                               (VDD x the clk charge of the rising edge); their sum, J
#   e_src                       net energy from the ideal clk source over the cycle, J
#   droop                       V/s = uV/us (key of greatest magnitude, signed)
proc deskim::cond::figures {p sw lim} {
    set f [dict create]
    set vdd [dict get $p meta vdd]
    foreach r [dict get $sw rs_grid] { dict set f ped_r$r [worst_level [peds $p ped_r r$r]] }
    lassign [dict get $sw rs_cap] rc cc
    dict set f ped_rc [worst_level [peds $p ped_rc r${rc}c[format %.9g $cc]]]
    foreach t [dict get $sw tf_grid_ps] { dict set f ped_tf$t [worst_level [peds $p ped_tf tf$t]] }
    set e [edge [points $p ped_r r] [dict get $sw rs_res] $lim]
    dict set f r_max [dict get $e value]
    set e [edge [points $p ped_tf tf] [dict get $sw tf_res_ps] $lim]
    set v [dict get $e value]
    dict set f tf_max [expr {[isnum $v] ? $v * 1e-12 : $v}]
    dict set f feedthrough [expr {[value $p ft_dout -] / [value $p ft_din -]}]
    dict set f psr [expr {[value $p psr_dout 0.2] / [value $p psr_dvdd 0.2]}]
    dict set f acq [expr {max([value $p acq rise], [value $p acq fall])}]
    dict set f cclk [expr {([value $p clk_charge rise] - [value $p clk_charge fall]) / (2.0 * $vdd)}]
    dict set f e_vdd [expr {$vdd * [value $p vdd_charge cycle]}]
    dict set f e_drv [expr {$vdd * [value $p clk_charge rise]}]
    dict set f e_cycle [expr {[dict get $f e_vdd] + [dict get $f e_drv]}]
    dict set f e_src [value $p clk_energy src]
    set w {}
    foreach k [droop_keys] {
        set v [value $p droop $k]
        if {$w eq "" || abs($v) > abs($w)} { set w $v }
    }
    dict set f droop $w
    return $f
}

proc deskim::cond::names {sw} {
    set n {}
    foreach r [dict get $sw rs_grid] { lappend n ped_r$r }
    lappend n ped_rc r_max
    foreach t [dict get $sw tf_grid_ps] { lappend n ped_tf$t }
    lappend n tf_max feedthrough psr acq cclk e_cycle e_vdd e_drv e_src droop
    return $n
}
# worst over corners: the sense of each figure
proc deskim::cond::sense_of {name} {
    switch -glob -- $name {
        ped_* - feedthrough - psr - droop { return maxabs }
        r_max - tf_max { return min }
        acq - cclk - e_* { return max }
    }
    error "no sense for figure $name"
}

# CV: list {corner value ...}. Returns {corner value} of the worst corner.
proc deskim::cond::rank {sense v} {
    switch -- $sense {
        maxabs { return [expr {abs($v)}] }
        max { return $v }
        min {
            if {$v eq "none"} { return inf }
            if {$v eq "beyond"} { return -inf }
            return [expr {-$v}]
        }
    }
    error "unknown sense $sense"
}
proc deskim::cond::worst {sense cv} {
    if {[llength $cv] == 0 || [llength $cv] % 2} { error "worst: no corner values" }
    set best {}
    foreach {c v} $cv {
        if {!([isnum $v] || ($sense eq "min" && $v in {none beyond}))} { error "worst: $c value '$v' is not a number" }
        set r [rank $sense $v]
        if {$best eq "" || $r > [lindex $best 2]} { set best [list $c $v $r] }
    }
    return [lrange $best 0 1]
}

# The extracted in-out wiring capacitance: C lines of subckt tah whose nodes are net A
# (A or A.<anything>) and net B.
proc deskim::cond::coupling {path a b} {
    set f [open $path r]; set txt [read $f]; close $f
    set in 0
    set sum 0.0
    set n 0
    foreach line [split $txt \n] {
        set t [string trim $line]
        if {[regexp -nocase {^\.subckt\s+tah\s} $t]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $t]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $t -> n1 n2 val]} continue
        set n1 [lindex [split $n1 .] 0]; set n2 [lindex [split $n2 .] 0]
        if {!(($n1 eq $a && $n2 eq $b) || ($n1 eq $b && $n2 eq $a))} continue
        if {![regexp -nocase {^([0-9.eE+-]+)(f|p|n|u|m)?$} $val -> num unit]} { error "$path: capacitor value '$val' not understood" }
        set mult [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $unit]]
        set sum [expr {$sum + $num * $mult}]
        incr n
    }
    if {$n == 0} { error "$path: no capacitor between $a and $b" }
    return $sum
}

proc deskim::cond::near {a b rel abs} { return [expr {abs($a - $b) <= $rel * abs($b) + $abs}] }

# The independent checks of one corner. P: the .cond; FIG: the .fig of the same
# netlist and corner (deskim::fig::read_file); CIO: extracted in-out capacitance (F),
# or "" when there is none to compare (the check is then ERROR). Returns a list of
# {check verdict message}, verdict PASS, FAIL or ERROR.
proc deskim::cond::checks {p fig lim sw cio} {
    variable tol
    variable levels
    set out {}
    foreach {name body} {
        ped_fig {
            lassign [deskim::fig::values_at [dict get $fig figs] ped $levels] st fv
            if {$st ne "ok"} { error "the .fig: $fv" }
            set t [dict get $tol ped_fig]
            set bad {}
            foreach l $levels a [peds $p ped_r r0] b $fv a2 [peds $p ped_tf tf100] {
                if {![isnum $b]} { error "the .fig ped at $l is not a number" }
                if {![near $a $b [dict get $t rel] [dict get $t abs]] || $a != $a2} {
                    lappend bad "level $l: [deskim::fig::eng $a V] against the single-edge bench's [deskim::fig::eng $b V]"
                }
            }
            if {[llength $bad]} { return [list FAIL [join $bad {; }]] }
            return [list PASS "0 ohm / 100 ps equals the single-edge ped at all 7 levels"]
        }
        r_search { return [search_check $p [dict get $sw rs_res] $lim ped_r r r_max r_next ohm] }
        tf_search { return [search_check $p [dict get $sw tf_res_ps] $lim ped_tf tf tf_max tf_next ps] }
        ft_ac {
            set ft [expr {[value $p ft_dout -] / [value $p ft_din -]}]
            set s 0.0
            foreach l $deskim::cond::ft_levels { set s [expr {$s + [value $p ft_ac $l]}] }
            set ac [expr {$s / [llength $deskim::cond::ft_levels]}]
            set t [dict get $tol ft_ac]
            set m "ramp [format %.4g $ft], AC mean [format %.4g $ac]"
            return [list [expr {[near $ft $ac [dict get $t rel] [dict get $t abs]] ? "PASS" : "FAIL"}] $m]
        }
        ft_wire {
            if {$cio eq ""} { return [list ERROR "no extracted in-out capacitance"] }
            set ft [expr {[value $p ft_dout -] / [value $p ft_din -]}]
            lassign [deskim::fig::values_at [dict get $fig figs] chold -] st ch
            if {$st ne "ok" || ![isnum $ch]} { error "the .fig: no chold" }
            set w [expr {$cio / $ch}]
            set m "ramp [format %.4g $ft], wiring C_io/C_H [format %.4g $w]"
            return [list [expr {$ft >= [dict get $tol ft_wire min] * $w ? "PASS" : "FAIL"}] $m]
        }
        psr_ac {
            set s [expr {[value $p psr_dout 0.2] / [value $p psr_dvdd 0.2]}]
            set a [value $p psr_ac 0.2]
            set t [dict get $tol psr_ac]
            return [list [expr {[near $s $a [dict get $t rel] [dict get $t abs]] ? "PASS" : "FAIL"}] \
                "step [format %.4g $s], AC [format %.4g $a]"]
        }
        acq_bw {
            set band [value $p acq_band -]
            foreach d {rise fall} {
                if {!([value $p acq_end $d] < $band)} { return [list FAIL "$d: not inside the band at the end of the run"] }
            }
            lassign [deskim::fig::values_at [dict get $fig figs] bw $levels] st bws
            if {$st ne "ok"} { error "the .fig: $bws" }
            set bmin {}
            foreach b $bws {
                if {![isnum $b]} { error "the .fig: bw '$b' is not a number" }
                if {$bmin eq "" || $b < $bmin} { set bmin $b }
            }
            set t1 [expr {13 * log(2) / (2 * acos(-1) * $bmin)}]
            set a [expr {max([value $p acq rise], [value $p acq fall])}]
            set r [expr {$a / $t1}]
            set t [dict get $tol acq_bw]
            return [list [expr {$r >= [dict get $t lo] && $r <= [dict get $t hi] ? "PASS" : "FAIL"}] \
                "[deskim::fig::eng $a s] against 13 ln2/(2 pi [deskim::fig::eng $bmin Hz]) = [deskim::fig::eng $t1 s] (ratio [format %.3f $r])"]
        }
        cclk_ac {
            set vdd [dict get $p meta vdd]
            set np [dict get $sw ac_points]
            set q 0.0
            for {set j 0} {$j < $np} {incr j} {
                set q [expr {$q + 0.5 * ([value $p cclk_ac $j/$np] + [value $p cclk_ac [expr {$j + 1}]/$np]) * $vdd / $np}]
            }
            set cqs [expr {$q / $vdd}]
            set c [expr {([value $p clk_charge rise] - [value $p clk_charge fall]) / (2.0 * $vdd)}]
            set t [dict get $tol cclk_ac]
            return [list [expr {[near $c $cqs [dict get $t rel] [dict get $t abs]] ? "PASS" : "FAIL"}] \
                "edges [deskim::fig::eng $c F], AC integral [deskim::fig::eng $cqs F]"]
        }
        count {
            set t [dict get $tol count]
            set bad {}
            foreach {a b} {clk_charge count_clk_charge} {
                foreach k {fall rise} {
                    if {![near [value $p $a $k] [value $p $b $k] [dict get $t rel] [dict get $t abs]]} { lappend bad "$a $k" }
                }
            }
            if {![near [value $p vdd_charge cycle] [value $p count_vdd_charge cycle] [dict get $t rel] [dict get $t abs]]} { lappend bad "vdd_charge" }
            if {![near [value $p clk_energy src] [value $p count_clk_energy src] [dict get $t rel] [dict get $t abs]]} { lappend bad "clk_energy" }
            if {[llength $bad]} { return [list FAIL "integral and counter differ: [join $bad {, }]"] }
            return [list PASS "meas integ = counters (clk charges, vdd charge, clk energy)"]
        }
        droop {
            lassign [deskim::fig::values_at [dict get $fig figs] chold -] st ch
            if {$st ne "ok" || ![isnum $ch]} { error "the .fig: no chold" }
            set t [dict get $tol droop]
            set bad {}
            set pairs [dict get $fig figs leak]
            set n 0
            foreach k [droop_keys] {
                # i0o0 and i0.4o0.4: the .fig holds out at the input's own level (no
                # voltage across the open switch), the droop cell a pedestal away from it
                # (a subthreshold current through the switch the .fig does not see: 3 pA
                # at ff_3v6_125): not compared
                if {$k in {i0o0 i0.4o0.4}} continue
                incr n
                set lk {}
                foreach {lv v} $pairs { if {$lv eq $k} { set lk $v } }
                if {![isnum $lk]} { error "the .fig: no leak $k" }
                set want [expr {$lk / $ch}]
                set got [value $p droop $k]
                if {![near $got $want [dict get $t rel] [expr {[dict get $t abs] / $ch}]]} {
                    lappend bad "$k: [format %.3g $got] V/s against leak/chold [format %.3g $want] V/s"
                }
            }
            if {[llength $bad]} { return [list FAIL [join $bad {; }]] }
            return [list PASS "$n keys within 20 % + [format %.2g [expr {[dict get $t abs] / $ch}]] V/s of leak/chold"]
        }
    } {
        if {[catch {apply [list {p fig lim sw cio} "variable tol; variable levels; $body" deskim::cond] $p $fig $lim $sw $cio} r]} {
            lappend out [list $name ERROR $r]
        } else {
            lappend out [list $name {*}$r]
        }
    }
    return $out
}

# The check of one search (r_search, tf_search): the largest passing point and the next
# simulated one, found again from the deck's own points (fig/prefix, resolution res),
# against the deck's claim (records maxrec and nextrec). Returns {verdict message}.
proc deskim::cond::search_check {p res lim fig prefix maxrec nextrec unit} {
    set e [edge [points $p $fig $prefix] $res $lim]
    set claim [value $p $maxrec -]
    if {$claim ne [dict get $e value] || ([dict exists $e next] && [value $p $nextrec -] != [dict get $e next])} {
        return [list FAIL "the deck says $claim, the points say [dict get $e value]"]
    }
    if {[dict exists $e next]} { return [list PASS "[dict get $e value] $unit passes, [dict get $e next] $unit fails"] }
    return [list PASS "[dict get $e value]"]
}

# Which check stands behind each figure.
proc deskim::cond::check_of {name} {
    switch -glob -- $name {
        ped_r0 - ped_tf100 { return ped_fig }
        ped_* { return ped_fig }
        r_max { return r_search }
        tf_max { return tf_search }
        feedthrough { return {ft_ac ft_wire} }
        psr { return psr_ac }
        acq { return acq_bw }
        cclk - e_drv { return cclk_ac }
        e_cycle { return {cclk_ac count} }
        e_vdd - e_src { return count }
        droop { return droop }
    }
    error "no check for $name"
}

proc deskim::cond::fmt {name v} {
    if {![isnum $v]} { return $v }
    switch -glob -- $name {
        ped_* { return [deskim::fig::eng $v V] }
        r_max { return "[format %g $v] ohm" }
        tf_max - acq { return [deskim::fig::eng $v s] }
        cclk { return [deskim::fig::eng $v F] }
        e_* { return [deskim::fig::eng $v J] }
        droop { return "[format %.3g $v] uV/us" }
        default { return [format %.4g $v] }
    }
}

# The text lines of the table: each figure at tt_3v3_27 and at its worst corner, and
# the result of its check(s) over the corners. DIR holds <corner>.cond, FIGDIR
# <corner>.fig of the same netlist; NETLIST is the extracted netlist (for the in-out
# wiring capacitance). A corner whose file or check input is missing shows ERROR.
proc deskim::cond::table {dir figdir netlist root {corners {}}} {
    set sw [sweep $root]
    set lim [ped_limits $root]
    if {$corners eq ""} {
        set corners [dict keys [safe_read [file join $root spec corners.tcl] corners]]
    }
    set cio ""
    catch {set cio [coupling $netlist in out]}
    set figs [dict create]
    set results [dict create]
    set errs {}
    foreach c $corners {
        set p [read_file [file join $dir $c.cond]]
        set fg [deskim::fig::read_file [file join $figdir $c.fig]]
        if {[llength [dict get $p errors]]} { lappend errs "$c: [lindex [dict get $p errors] 0]"; continue }
        set miss [require $p $sw]
        if {[llength $miss]} { lappend errs "$c: [lindex $miss 0]"; continue }
        if {[catch {figures $p $sw $lim} f]} { lappend errs "$c: $f"; continue }
        dict set figs $c $f
        if {[llength [dict get $fg errors]]} {
            dict set results $c [list [list all ERROR "the .fig: [lindex [dict get $fg errors] 0]"]]
        } else {
            dict set results $c [checks $p $fg $lim $sw $cio]
        }
    }
    set lines [list [format "%-12s %-14s %-26s %s" figure tt_3v3_27 "worst (corner)" "check over the corners"]]
    foreach e $errs { lappend lines "ERROR $e" }
    foreach name [names $sw] {
        set cv {}
        foreach c $corners { if {[dict exists $figs $c]} { lappend cv $c [dict get $figs $c $name] } }
        set tt [expr {[dict exists $figs tt_3v3_27] ? [fmt $name [dict get $figs tt_3v3_27 $name]] : "ERROR"}]
        if {[llength $cv]} {
            lassign [worst [sense_of $name] $cv] wc wv
            set w "[fmt $name $wv] ($wc)"
        } else { set w ERROR }
        set verdict {}
        foreach ck [check_of $name] {
            set bad {}
            set n 0
            foreach c $corners {
                set r ERROR
                if {[dict exists $results $c]} {
                    foreach x [dict get $results $c] { if {[lindex $x 0] in [list $ck all]} { set r [lindex $x 1] } }
                }
                if {$r eq "PASS"} { incr n } else { lappend bad "$c $r" }
            }
            lappend verdict "$ck: [expr {[llength $bad] ? "[join $bad {, }]" : "PASS $n/[llength $corners]"}]"
        }
        if {[llength $errs]} { lappend verdict "([llength $errs] corners not read)" }
        lappend lines [format "%-12s %-14s %-26s %s" $name $tt $w [join $verdict {; }]]
    }
    return $lines
}

# Command line: tclsh checks/condlib.tcl ?CONDDIR? ?FIGDIR? ?NETLIST?
# (defaults build/figures/cond/extracted, build/figures/extracted,
# build/extract/tah_rc.spice): prints the table; exit status 1 when a check over the
# corners is not PASS (FAIL or ERROR) or a file cannot be read. The figures gate
# nothing: a caller that only prints the table ignores the status.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lassign $::argv cdir fdir net
    if {$cdir eq ""} { set cdir [file join $root build figures cond extracted] }
    if {$fdir eq ""} { set fdir [file join $root build figures extracted] }
    if {$net eq ""} { set net [file join $root build extract tah_rc.spice] }
    if {[catch {deskim::cond::table $cdir $fdir $net $root} lines]} {
        puts stderr "condlib: $lines"
        exit 1
    }
    set bad 0
    foreach l $lines {
        puts $l
        if {[regexp {FAIL|ERROR} $l]} { set bad 1 }
    }
    exit $bad
}
