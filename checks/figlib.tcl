# Deskim figure checker library: reads figure files (docs/conventions.md), makes one
# value per specification row and corner, and judges it against the row's limits.
# Verdicts: PASS, FAIL (a figure out of its limit, or a bandwidth level with no
# -3 dB crossing), ERROR (no figure: missing file, unparsed line, missing level,
# a bench that ran at the wrong supply or temperature).

namespace eval deskim::fig {
    # Two levels are the same level when they differ by less than this (fractions of VDD).
    variable level_tol 5e-4
    # A bench ran at its corner when v(vdd) is within vdd_tol volts and the read-back
    # temperature within temp_tol degC of the corner table.
    variable vdd_tol 1e-3
    variable temp_tol 0.5
    variable figure_names {ron ped leak chold bw ron_ac ped_twin leak_slope bw_step}
    variable meta_names {vdd temp}
    # Each figure against the same figure from a second, differently built simulation
    # (benches/tah_bench.spice): ron from DC current against ron_ac from the AC
    # impedance; bw from the AC -3 dB point against bw_step from the time constant of
    # a 10 mV step; ped against ped_twin, a twin circuit whose clock never falls; leak
    # from DC current against leak_slope, C*dV/dt of a long hold. Two values agree when
    # |a - b| <= rel * |a| + abs. These tolerances are the project's own (not limits of
    # the specification): tight enough that a factor of 2, a swapped sign or a swapped
    # level fails; abs is the numerical floor of the second method (leak_slope on an
    # extracted netlist resolves ~3e-13 A; the pedestal pair ~0.1 uV).
    variable pairs {
        ron  {second ron_ac     rel 0.05 abs 0}
        bw   {second bw_step    rel 0.10 abs 0}
        ped  {second ped_twin   rel 0.05 abs 2e-6}
        leak {second leak_slope rel 0.20 abs 1e-12}
    }
}

proc deskim::fig::isnum {s} {
    return [expr {[string is double -strict $s] && ![string match -nocase *nan* $s]
                  && ![string match -nocase *inf* $s]}]
}

# The record lines of a result file's text, shared by every reader (figure, Monte Carlo,
# noise, sequence and conditions-of-use files): blank lines and lines that start with #
# are passed over; a line that is not a Tcl list is an error "line N: unparsed: LINE".
# Returns {records errors}, each record {N LINE LENGTH} (N counts from 1 over all lines).
proc deskim::fig::records {text} {
    set records {}
    set errors {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} len]} {
            lappend errors "line $n: unparsed: $line"
            continue
        }
        lappend records [list $n $line $len]
    }
    return [list $records $errors]
}

# Parse the text of one figure file. Returns a dict:
#   figs   {name {level value level value ...}}   (value may be the word nocross for bw)
#   meta   {name value}
#   errors {message ...}
proc deskim::fig::parse {text} {
    variable figure_names
    variable meta_names
    set figs [dict create]
    set meta [dict create]
    # the record lines, numbered, and the unparsed ones (deskim::fig::records)
    lassign [deskim::fig::records $text] records errors
    foreach rec $records {
        lassign $rec n line len
        set kind [lindex $line 0]
        if {$kind eq "FIG" && $len == 4} {
            lassign $line - name level value
            if {$name ni $figure_names} {
                lappend errors "line $n: unknown figure '$name'"
                continue
            }
            if {![isnum $value] && !($name in {bw bw_step} && $value eq "nocross")} {
                lappend errors "line $n: value '$value' of $name is not a number"
                continue
            }
            dict lappend figs $name $level $value
        } elseif {$kind eq "META" && $len == 3} {
            lassign $line - name value
            if {$name ni $meta_names || ![isnum $value]} {
                lappend errors "line $n: unparsed: $line"
                continue
            }
            dict set meta $name $value
        } else {
            lappend errors "line $n: unparsed: $line"
        }
    }
    return [dict create figs $figs meta $meta errors $errors]
}

# The text of a result file: {text ""}, or {"" message} when it is missing or empty
# (shared with checks/mclib.tcl and checks/noiselib.tcl).
proc deskim::fig::file_text {path} {
    if {![file readable $path]} { return [list "" "missing file $path"] }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { return [list "" "empty file $path"] }
    return [list $text ""]
}

proc deskim::fig::read_file {path} {
    lassign [file_text $path] text err
    if {$err ne ""} { return [dict create figs {} meta {} errors [list $err]] }
    return [parse $text]
}

proc deskim::fig::same_level {a b} {
    variable level_tol
    if {[isnum $a] && [isnum $b]} {
        return [expr {abs($a - $b) < $level_tol}]
    }
    return [expr {$a eq $b}]
}

# Values of figure `name` at the wanted levels, in the order of `levels`.
# Returns {ok {v ...}} or {error message}.
proc deskim::fig::values_at {figs name levels} {
    if {![dict exists $figs $name]} {
        return [list error "no $name figure"]
    }
    set pairs [dict get $figs $name]
    set out {}
    foreach want $levels {
        set found {}
        foreach {lv v} $pairs {
            if {[same_level $lv $want]} {
                lappend found $v
            }
        }
        if {[llength $found] == 0} {
            return [list error "$name: level $want missing"]
        }
        if {[llength $found] > 1} {
            return [list error "$name: level $want given [llength $found] times"]
        }
        lappend out [lindex $found 0]
    }
    return [list ok $out]
}

# The leakage levels of a row: {in {a b} out {l1 l2 ...}} -> i<a>o<l1> ...
proc deskim::fig::leak_levels {spec_levels} {
    set out {}
    foreach i [dict get $spec_levels in] {
        foreach o [dict get $spec_levels out] {
            lappend out [list $i $o]
        }
    }
    return $out
}

# Leakage values: the level tokens are i<in>o<out>; match both parts numerically.
proc deskim::fig::leak_values {figs spec_levels} {
    if {![dict exists $figs leak]} {
        return [list error "no leak figure"]
    }
    set pairs [dict get $figs leak]
    set out {}
    foreach want [leak_levels $spec_levels] {
        lassign $want wi wo
        set found {}
        foreach {tok v} $pairs {
            if {![regexp {^i([-0-9.eE+]+)o([-0-9.eE+]+)$} $tok -> ti to]} {
                return [list error "leak: level token '$tok' unparsed"]
            }
            if {[same_level $ti $wi] && [same_level $to $wo]} {
                lappend found $v
            }
        }
        if {[llength $found] != 1} {
            return [list error "leak: level i${wi}o${wo} found [llength $found] times"]
        }
        lappend out [lindex $found 0]
    }
    return [list ok $out]
}

# The worst value of a list, as the row's agg asks. All inputs are numbers here.
proc deskim::fig::aggregate {agg vals levels} {
    switch -- [lindex $agg 0] {
        max {
            set w [lindex $vals 0]
            foreach v $vals { if {$v > $w} { set w $v } }
            return $w
        }
        min {
            set w [lindex $vals 0]
            foreach v $vals { if {$v < $w} { set w $v } }
            return $w
        }
        maxabs {
            set w [lindex $vals 0]
            foreach v $vals { if {abs($v) > abs($w)} { set w $v } }
            return $w
        }
        at {
            set want [lindex $agg 1]
            foreach v $vals lv $levels {
                if {[same_level $lv $want]} { return $v }
            }
            error "level $want not among the row's levels"
        }
        default {
            error "unknown aggregation '$agg'"
        }
    }
}

# One row's value at one corner from a parsed figure file.
# Returns a dict: status (ok | nocross | error), value, detail.
proc deskim::fig::row_value {row parsed} {
    if {[llength [dict get $parsed errors]] > 0} {
        return [dict create status error value {} detail [join [dict get $parsed errors] "; "]]
    }
    set figs [dict get $parsed figs]
    set figure [dict get $row figure]
    set agg [dict get $row agg]
    set levels [dict get $row levels]
    switch -- $figure {
        leak - droop {
            lassign [leak_values $figs $levels] st vals
            if {$st ne "ok"} {
                return [dict create status error value {} detail $vals]
            }
            set worst [aggregate maxabs $vals {}]
            if {$figure eq "leak"} {
                return [dict create status ok value [expr {abs($worst)}] detail ""]
            }
            lassign [values_at $figs chold {-}] st c
            if {$st ne "ok"} {
                return [dict create status error value {} detail $c]
            }
            set c [lindex $c 0]
            if {$c <= 0} {
                return [dict create status error value {} detail "chold $c is not positive"]
            }
            return [dict create status ok value [expr {abs($worst) / $c}] detail ""]
        }
        default {
            lassign [values_at $figs $figure $levels] st vals
            if {$st ne "ok"} {
                return [dict create status error value {} detail $vals]
            }
            set missing {}
            foreach v $vals lv $levels {
                if {$v eq "nocross"} { lappend missing $lv }
            }
            if {[llength $missing] > 0} {
                return [dict create status nocross value nocross \
                    detail "no -3 dB crossing at level(s) [join $missing ,]"]
            }
            set w [aggregate $agg $vals $levels]
            if {[lindex $agg 0] eq "maxabs"} {
                set w [expr {abs($w)}]
            }
            return [dict create status ok value $w detail ""]
        }
    }
}

# One agreement check of figure `first` at one corner. Returns a result dict like
# evaluate's: verdict PASS | FAIL | ERROR, value = worst |a-b| / (rel*|a| + abs).
proc deskim::fig::agreement {first levels parsed} {
    variable pairs
    set pr [dict get $pairs $first]
    set second [dict get $pr second]
    set rel [dict get $pr rel]
    set abs [dict get $pr abs]
    if {[llength [dict get $parsed errors]] > 0} {
        return [dict create verdict ERROR value {} margin {} detail [join [dict get $parsed errors] "; "]]
    }
    set figs [dict get $parsed figs]
    if {$first eq "leak"} {
        set labels [lmap lv [leak_levels $levels] {format i%so%s {*}$lv}]
        lassign [leak_values $figs $levels] s1 a
        if {$s1 eq "ok"} {
            dict set figs leak [dict get $figs $second]
            lassign [leak_values $figs $levels] s2 b
        }
    } else {
        set labels $levels
        lassign [values_at $figs $first $levels] s1 a
        if {$s1 eq "ok"} { lassign [values_at $figs $second $levels] s2 b }
    }
    if {$s1 ne "ok"} { return [dict create verdict ERROR value {} margin {} detail $a] }
    if {$s2 ne "ok"} { return [dict create verdict ERROR value {} margin {} detail "$second: $b"] }
    set worst 0.0
    set where {}
    foreach x $a y $b lv $labels {
        if {$x eq "nocross" || $y eq "nocross"} {
            if {$x ne $y} {
                return [dict create verdict FAIL value {} margin {} \
                    detail "$first $x, $second $y at level $lv"]
            }
            continue
        }
        set tol [expr {$rel * abs($x) + $abs}]
        set r [expr {$tol > 0 ? abs($x - $y) / $tol : (abs($x - $y) > 0 ? 1e300 : 0)}]
        if {$r > $worst || $where eq ""} {
            set worst $r
            set where "level $lv: $first $x, $second $y"
        }
    }
    set verdict [expr {$worst <= 1.0 ? "PASS" : "FAIL"}]
    return [dict create verdict $verdict value $worst margin [expr {1.0 - $worst}] \
        detail [expr {$verdict eq "PASS" ? "" : $where}]]
}

# Judge a value against a row's limits. Returns {verdict margin}; margin is the
# smallest distance to a limit as a fraction of that limit's magnitude
# (negative: out of limit).
proc deskim::fig::judge {row value} {
    set margins {}
    if {[dict exists $row max]} {
        set lim [dict get $row max]
        lappend margins [expr {($lim - $value) / abs($lim)}]
    }
    if {[dict exists $row min]} {
        set lim [dict get $row min]
        lappend margins [expr {($value - $lim) / abs($lim)}]
    }
    if {[llength $margins] == 0} {
        error "row has no limit"
    }
    set m [tcl::mathfunc::min {*}$margins]
    return [list [expr {$m >= 0 ? "PASS" : "FAIL"}] $m]
}

# Check that a figure file ran at its corner's supply and temperature.
# Returns "" when it did, or a message.
proc deskim::fig::check_conditions {parsed corner_row} {
    variable vdd_tol
    variable temp_tol
    set meta [dict get $parsed meta]
    set msgs {}
    foreach {key tol} [list vdd $vdd_tol temp $temp_tol] {
        if {![dict exists $meta $key]} {
            lappend msgs "no META $key"
            continue
        }
        set got [dict get $meta $key]
        set want [dict get $corner_row $key]
        if {abs($got - $want) > $tol} {
            lappend msgs "ran at $key $got, corner asks $want"
        }
    }
    return [join $msgs "; "]
}

# Evaluate every built row over the corners and netlists. `loader` is a command
# prefix called with {netlist corner} that returns a parsed figure file.
# Returns a list of result dicts: row corner netlist status value verdict margin detail.
proc deskim::fig::evaluate {rows corners netlists loader} {
    set results {}
    foreach netlist $netlists {
        foreach {cname crow} $corners {
            if {![dict get $crow run]} continue
            set parsed [{*}$loader $netlist $cname]
            set cond [check_conditions $parsed $crow]
            if {$cond ne ""} {
                dict lappend parsed errors $cond
            }
            foreach {rname row} $rows {
                if {![dict get $row built]} continue
                # a row judged on some netlists only (e.g. the sampled noise, extracted)
                if {[dict exists $row netlists] && $netlist ni [dict get $row netlists]} continue
                # the sampled noise has its own file and judge (noise_results)
                if {[dict get $row bench] eq "noise"} continue
                set r [dict create row $rname corner $cname netlist $netlist]
                set rv [row_value $row $parsed]
                dict set r detail [dict get $rv detail]
                switch -- [dict get $rv status] {
                    error {
                        dict set r verdict ERROR
                        dict set r value {}
                        dict set r margin {}
                    }
                    nocross {
                        dict set r verdict FAIL
                        dict set r value nocross
                        dict set r margin {}
                    }
                    ok {
                        lassign [judge $row [dict get $rv value]] verdict margin
                        dict set r verdict $verdict
                        dict set r value [dict get $rv value]
                        dict set r margin $margin
                    }
                }
                lappend results $r
            }
            # the independent check of each figure, on the levels of its first row
            foreach first [dict keys $::deskim::fig::pairs] {
                set levels {}
                set skip 0
                foreach {rname row} $rows {
                    if {[dict get $row figure] eq $first} {
                        set levels [dict get $row levels]
                        set skip [expr {![dict get $row built] || ([dict exists $row netlists] && $netlist ni [dict get $row netlists])}]
                        break
                    }
                }
                if {$levels eq "" || $skip} continue
                set r [agreement $first $levels $parsed]
                dict set r row "agree_$first"
                dict set r corner $cname
                dict set r netlist $netlist
                lappend results $r
            }
        }
    }
    return $results
}

# Engineering notation with the row's unit.
proc deskim::fig::eng {value unit} {
    if {![isnum $value]} { return $value }
    if {$value == 0} { return "0 $unit" }
    set a [expr {abs($value)}]
    foreach {p s} {1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
        if {$a >= $p * 0.9995} {
            return [format "%.4g %s%s" [expr {$value / $p}] $s $unit]
        }
    }
    return [format "%.4g %s" $value $unit]
}

proc deskim::fig::limit_text {row} {
    set u [dict get $row unit]
    set parts {}
    if {[dict exists $row min]} { lappend parts ">= [eng [dict get $row min] $u]" }
    if {[dict exists $row max]} { lappend parts "<= [eng [dict get $row max] $u]" }
    return [join $parts ", "]
}

proc deskim::fig::table {rows results} {
    set lines {}
    set fmt "%-11s %-9s %-11s %-10s %-16s %-26s %-9s %s"
    lappend lines [format $fmt row kind corner netlist value limit margin verdict]
    foreach r $results {
        set m [dict get $r margin]
        set mt [expr {$m eq "" ? "-" : [format "%+.1f%%" [expr {100.0 * $m}]]}]
        set v [dict get $r value]
        if {[dict exists $rows [dict get $r row]]} {
            set row [dict get $rows [dict get $r row]]
            set vt [expr {$v eq "" ? "-" : [eng $v [dict get $row unit]]}]
            set kind [dict get $row kind]
            set lt [limit_text $row]
        } else {
            # an agreement check: value is the worst |a-b| over its tolerance
            set vt [expr {$v eq "" ? "-" : [format "%.3g tol" $v]}]
            set kind check
            set lt "<= 1 tol"
        }
        set line [format $fmt [dict get $r row] $kind [dict get $r corner] \
            [dict get $r netlist] $vt $lt $mt [dict get $r verdict]]
        if {[dict get $r detail] ne ""} {
            append line "  ([dict get $r detail])"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The decisive (worst) result of a row over all its results: an ERROR first,
# then the FAIL or PASS with the least margin. Returns {} when the row has none.
proc deskim::fig::worst_of_row {rname results} {
    set worst {}
    set wkey {}
    foreach r $results {
        if {[dict get $r row] ne $rname} continue
        switch -- [dict get $r verdict] {
            ERROR { set key [list 0 0] }
            default {
                set m [dict get $r margin]
                # nocross has no margin: it is a failed figure, worse than any number
                set key [list 1 [expr {$m eq "" ? -1e300 : $m}]]
            }
        }
        if {$worst eq "" || [lindex $key 0] < [lindex $wkey 0] ||
            ([lindex $key 0] == [lindex $wkey 0] && [lindex $key 1] < [lindex $wkey 1])} {
            set worst $r
            set wkey $key
        }
    }
    return $worst
}

# The CI verdict of a set of results: a list of reasons to fail (empty: pass).
# ERROR always fails; FAIL fails when the row is binding and recorded as met.
proc deskim::fig::gate {rows results met} {
    set reasons {}
    foreach r $results {
        set rname [dict get $r row]
        if {![dict exists $rows $rname]} {
            # an agreement check: a figure its second simulation does not confirm is not a figure
            if {[dict get $r verdict] ne "PASS"} {
                lappend reasons "$rname [dict get $r corner] [dict get $r netlist]: [dict get $r verdict] ([dict get $r detail])"
            }
            continue
        }
        set kind [dict get [dict get $rows $rname] kind]
        switch -- [dict get $r verdict] {
            ERROR {
                lappend reasons "$rname [dict get $r corner] [dict get $r netlist]: ERROR ([dict get $r detail])"
            }
            FAIL {
                if {$kind eq "binding" && $rname in $met} {
                    lappend reasons "$rname [dict get $r corner] [dict get $r netlist]: FAIL on a row once met"
                }
            }
        }
    }
    return $reasons
}

# Judge a row on the least and on the greatest value at each level (ex: a dict {least
# {level value ...} greatest {level value ...}}, as deskim::mc::extremes and
# deskim::seq::extremes make): each side is made into one figure set (figure ped) and
# judged like a corner's figures; the worse of the two (ERROR, then FAIL, then the lesser
# margin) is returned as {verdict value margin detail}, detail "<side> <what>".
proc deskim::fig::judge_extremes {row ex what} {
    set best {}
    set rank [dict create ERROR 0 FAIL 1 PASS 2]
    foreach side {least greatest} {
        set figs [dict create [dict get $row figure] [dict get $ex $side]]
        set rv [row_value $row [dict create figs $figs meta {} errors {}]]
        if {[dict get $rv status] ne "ok"} {
            set cand [dict create verdict ERROR value {} margin {} detail "$side: [dict get $rv detail]"]
        } else {
            lassign [judge $row [dict get $rv value]] verdict margin
            set cand [dict create verdict $verdict value [dict get $rv value] margin $margin \
                detail "$side $what"]
        }
        if {$best eq "" || [dict get $rank [dict get $cand verdict]] < [dict get $rank [dict get $best verdict]] ||
            ([dict get $cand verdict] eq [dict get $best verdict] && [dict get $cand margin] ne "" &&
             [dict get $best margin] ne "" && [dict get $cand margin] < [dict get $best margin])} {
            set best $cand
        }
    }
    return $best
}

# ---- the Monte Carlo of the pedestal (spec/mc.tcl, checks/mclib.tcl) ----
set ::deskim::fig::libdir [file dirname [file normalize [info script]]]
# The rows of spec/mc.tcl judged over every sample and level of each Monte Carlo corner:
# at each level the least and the greatest value over the samples are each made into
# one figure set and judged like a corner's figures; the worse of the two verdicts
# (FAIL before PASS, then the lesser margin) is the row's result. The corners are
# spec/mc.tcl's, with `worst` the corner whose extracted `ped_worst` value is the
# greatest among `results` (an ERROR there, or no such result, makes every result of
# that corner ERROR). A file that is missing, garbled, of another seed or sample count,
# or run at another supply or temperature gives ERROR. Returns {results stats-text}:
# result dicts as evaluate's (netlist "<netlist>-mc<N>"), and a table of the mean,
# sigma and worst per level of each corner.
proc deskim::fig::mc_results {rows corners mc nsamples results figdir} {
    if {[namespace which deskim::mc::read_file] eq ""} {
        source [file join $::deskim::fig::libdir mclib.tcl]
    }
    set netlist [dict get $mc netlist]
    set label "$netlist-mc$nsamples"
    # the worst corner of the corner run
    set worst ""
    set wv ""
    set werr ""
    foreach r $results {
        if {[dict get $r row] ne "ped_worst" || [dict get $r netlist] ne $netlist} continue
        if {[dict get $r verdict] eq "ERROR"} { set werr "ped_worst at [dict get $r corner]: ERROR"; continue }
        set v [dict get $r value]
        if {$wv eq "" || $v > $wv} { set wv $v; set worst [dict get $r corner] }
    }
    if {$werr ne ""} { set worst "" }
    set cl {}
    foreach c [dict get $mc corners] {
        if {$c eq "worst"} {
            if {$worst eq ""} {
                set c worst
            } else {
                set c $worst
            }
        }
        if {$c ni $cl} { lappend cl $c }
    }
    set out {}
    set stext {}
    foreach c $cl {
        set errs {}
        if {$c eq "worst"} {
            lappend errs [expr {$werr ne "" ? "the worst-pedestal corner is not known ($werr)" : "no ped_worst result on $netlist to find the worst-pedestal corner"}]
        } elseif {![dict exists $corners $c]} {
            lappend errs "corner $c is not in the corner table"
        } else {
            set path [file join $figdir mc $netlist $c.mc]
            set data [deskim::mc::read_file $path]
            set errs [dict get $data errors]
            if {[llength $errs] == 0} {
                set meta [dict get $data meta]
                foreach {k want} [list seed [dict get $mc seed] samples $nsamples] {
                    if {![dict exists $meta $k] || [dict get $meta $k] != $want} {
                        lappend errs "$path: META $k [expr {[dict exists $meta $k] ? [dict get $meta $k] : {missing}}], not $want"
                    }
                }
                set crow [dict get $corners $c]
                lappend errs {*}[deskim::mc::check_meta $data [dict get $crow vdd] [dict get $crow temp]]
            }
        }
        if {[llength $errs] == 0 && [catch {set ex [deskim::mc::extremes $data]} err]} { lappend errs $err }
        foreach rname [dict get $mc rows] {
            set row [dict get $rows $rname]
            set r [dict create row $rname corner $c netlist $label]
            if {[llength $errs] > 0} {
                dict set r verdict ERROR; dict set r value {}; dict set r margin {}
                dict set r detail [join $errs "; "]
                lappend out $r
                continue
            }
            lappend out [dict merge $r [judge_extremes $row $ex "over $nsamples samples"]]
        }
        if {[llength $errs] == 0} {
            lappend stext "Monte Carlo of the pedestal, $netlist at $c:" \
                {*}[lmap l [split [string trimright [deskim::mc::table $data] \n] \n] {string cat "  " $l}]
        } else {
            lappend stext "Monte Carlo of the pedestal, $netlist at $c: ERROR ([join $errs {; }])"
        }
    }
    return [list $out [join $stext \n]]
}

# ---- the sampled noise (benches/noise.tcl, checks/noiselib.tcl) ----
# For every row with bench noise, at every corner that runs, on each of the row's
# netlists that is among `netlists` (the checker's -netlists): the row's value is the sampled rms at the row's level from
# <figdir>/noise/<netlist>/<corner>.noise, judged against its limit; and one check
# result agree_noise: the file's own checks (deskim::noise::verdict: the thermal twin's
# integral against kT/C_H within its tolerance, the sampled rms against sqrt(kT/C_H)
# within the tolerance of its sample count, the run's supply and temperature). A file
# missing or garbled, or a record missing, gives ERROR for both. Returns result dicts
# as evaluate's.
proc deskim::fig::noise_results {rows corners figdir {netlists {schematic extracted}}} {
    if {[namespace which deskim::noise::read_file] eq ""} {
        source [file join $::deskim::fig::libdir noiselib.tcl]
    }
    set out {}
    foreach {rname row} $rows {
        if {![dict get $row built] || [dict get $row bench] ne "noise"} continue
        set nets [expr {[dict exists $row netlists] ? [dict get $row netlists] : {schematic extracted}}]
        set levels [dict get $row levels]
        foreach netlist $nets {
            if {$netlist ni $netlists} continue
            foreach {cname crow} $corners {
                if {![dict get $crow run]} continue
                set path [file join $figdir noise $netlist $cname.noise]
                set p [deskim::noise::read_file $path]
                lassign [deskim::noise::verdict $p $crow $levels] v msgs
                set r [dict create row $rname corner $cname netlist $netlist]
                set a [dict create row agree_noise corner $cname netlist $netlist]
                if {$v eq "ERROR"} {
                    foreach d [list r a] {
                        dict set $d verdict ERROR; dict set $d value {}; dict set $d margin {}
                        dict set $d detail "$path: [join $msgs {; }]"
                    }
                    lappend out $r $a
                    continue
                }
                set vals [lmap l $levels {deskim::noise::value $p sampled $l}]
                set w [aggregate [dict get $row agg] $vals $levels]
                lassign [judge $row $w] verdict margin
                dict set r verdict $verdict; dict set r value $w; dict set r margin $margin
                dict set r detail [format "sqrt(kT/C_H) %.2f uV" [expr {[deskim::noise::value $p ktc [lindex $levels 0]] * 1e6}]]
                # the agreement: the worst of the sampled/sqrt(kT/C_H) deviations in units
                # of its tolerance (<= 1 passes), as the other checks of the table
                set worst 0.0
                foreach l $levels {
                    set ktc [deskim::noise::value $p ktc $l]
                    set tol [deskim::noise::tolerance [deskim::noise::value $p nsamples $l]]
                    set q [expr {abs([deskim::noise::value $p sampled $l] / $ktc - 1) / $tol}]
                    if {$q > $worst} { set worst $q }
                }
                dict set a verdict $v; dict set a value $worst; dict set a margin [expr {1.0 - $worst}]
                dict set a detail [join $msgs "; "]
                lappend out $r $a
            }
        }
    }
    return $out
}

# ---- the clocked sampling sequence (spec/seq.tcl, benches/seq.tcl, checks/seqlib.tcl) ----
# At each corner of spec/seq.tcl (ped_greatest and ped_least: the pedestal extremes of
# the corner run on the sequence's netlist, from <figdir>/<netlist>/*.fig), the rows of
# spec/seq.tcl are judged on the pedestal at the end of every hold of
# <figdir>/seq/<netlist>/<corner>.seq: at each level the least and the greatest over the
# holds at that level (deskim::fig::judge_extremes); and one check result agree_seq:
# every hold against the single-edge `ped` at its level, corner and netlist, within
# spec/seq.tcl's agree (deskim::seq::agree). A file missing or garbled, run at another
# supply, temperature or clock, or an extreme corner that cannot be found, gives ERROR.
# Returns result dicts as evaluate's, netlist "<netlist>-seq".
proc deskim::fig::seq_results {rows corners seq figdir} {
    if {[namespace which deskim::seq::parse] eq ""} {
        source [file join $::deskim::fig::libdir seqlib.tcl]
    }
    set netlist [dict get $seq netlist]
    set label "$netlist-seq"
    set ex [deskim::seq::ped_extremes $corners [file join $figdir $netlist]]
    set cl {}
    foreach c [dict get $seq corners] {
        if {$c in {ped_greatest ped_least}} {
            if {[dict get $ex error] eq ""} { set c [dict get $ex $c] }
        }
        if {$c ni $cl} { lappend cl $c }
    }
    set out {}
    foreach c $cl {
        set errs {}
        if {$c in {ped_greatest ped_least}} {
            lappend errs "the $c corner is not known ([dict get $ex error])"
        } elseif {![dict exists $corners $c]} {
            lappend errs "corner $c is not in the corner table"
        } else {
            set data [deskim::seq::read_file [file join $figdir seq $netlist $c.seq]]
            set errs [dict get $data errors]
            if {[llength $errs] == 0} {
                set crow [dict get $corners $c]
                set errs [deskim::seq::check_meta $data [dict get $crow vdd] [dict get $crow temp] $seq]
            }
        }
        foreach rname [dict get $seq rows] {
            set r [dict create row $rname corner $c netlist $label]
            if {[llength $errs]} {
                lappend out [dict merge $r [dict create verdict ERROR value {} margin {} detail [join $errs "; "]]]
                continue
            }
            set n [dict size [dict get $data holds]]
            lappend out [dict merge $r [judge_extremes [dict get $rows $rname] [deskim::seq::extremes $data] "over $n holds"]]
        }
        set r [dict create row agree_seq corner $c netlist $label margin {}]
        if {[llength $errs]} {
            lappend out [dict merge $r [dict create verdict ERROR value {} detail [join $errs "; "]]]
            continue
        }
        set single [read_file [file join $figdir $netlist $c.fig]]
        if {[llength [dict get $single errors]]} {
            lappend out [dict merge $r [dict create verdict ERROR value {} detail [lindex [dict get $single errors] 0]]]
            continue
        }
        set a [deskim::seq::agree $data [dict get $single figs] [dict get $seq agree]]
        lappend out [dict merge $r $a]
    }
    return $out
}
