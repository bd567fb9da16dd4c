# Deskim noise library: reads the sampled-noise files written by benches/noise.tcl
# (build/figures/noise/<netlist>/<corner>.noise, format in docs/noise.md) and judges
# the agreement checks of the sampled-noise row (Deskim requirements, Milestone 2,
# stretch row "sampled noise"):
#   - the thermally sound .noise integral against kT/C_H, within 10 % (on V^2);
#   - the sampled figure (trnoise run) against sqrt(kT/C_H), within a tolerance set
#     by its sample count (deskim::noise::tolerance);
#   - the mean of the sampled differences near zero (the noiseless twin removes the
#     pedestal; a mean far from zero means the twin does not match).
# Verdicts: PASS, FAIL (a check out of its tolerance), ERROR (no figure: missing file,
# unparsed line, a number that is NaN or missing, a missing record). A figure that is
# not there is never read as zero.
#
# Procs (namespace deskim::noise):
#   parse TEXT            -> dict {recs {name {level value ...}} meta {name value} errors {...}}
#   read_file PATH        -> the same; a missing or empty file is an error in the dict
#   require PARSED ?SAMPLED_LEVELS? -> list of messages for missing records
#   value PARSED NAME LEVEL -> the value, or error (never a default)
#   ktc_rms C TEMP        -> sqrt(k T / C), V
#   tolerance N           -> relative tolerance of sampled against sqrt(kT/C) for N samples
#   check_thermal PARSED  -> list of failure messages (empty: every level agrees)
#   check_sampled PARSED ?LEVELS? -> list of failure messages
#   check_conditions PARSED CORNER_ROW -> "" or a message (META vdd/temp off the corner)
#   verdict PARSED ?CORNER_ROW? ?SAMPLED_LEVELS? -> {PASS|FAIL|ERROR {message ...}}

namespace eval deskim::noise {
    variable boltzmann 1.380649e-23
    # The seven input levels of the track-mode benches (fractions of VDD, as tah_bench.spice).
    variable levels {0 0.0667 0.1333 0.2 0.2667 0.3333 0.4}
    # Level of the sampled figure that every file must carry (mid-range).
    variable sampled_levels {0.2}
    # Records with a level and a numeric value. kit_integral and tnoimod0_integral may
    # instead carry the word `nan` (the kit's model gave NaN: printed as a defect of
    # the model, never as a zero). nsamples is a positive integer.
    variable level_names {ktc kit_integral tnoimod0_integral thermal_integral density
                          density_1meg ron ron_thermal tau}
    variable sampled_names {sampled sampled_mean nsamples trnoise_na trnoise_ts}
    variable nan_allowed {kit_integral tnoimod0_integral}
    variable meta_names {vdd temp seed}
    # Agreement of the thermally sound integral with kT/C_H: |integral^2 / (kT/C_H) - 1|
    # <= thermal_tol (10 %: this project's tolerance for the thermal density the trnoise
    # is sized against, not a limit of the specification).
    variable thermal_tol 0.10
    # Sampled against sqrt(kT/C_H): |sampled / sqrt(kT/C_H) - 1| <= k_sigma / sqrt(2 n)
    # + systematic. 1/sqrt(2n) is the relative standard error of an rms taken over n
    # independent zero-mean Gaussian samples. The systematic allowance covers what the
    # bench knowingly leaves between the two: the trnoise grid (time step TS = tau/10
    # lowers the rms by about 2.3 %, docs/noise.md), the thermal density against 4kT
    # R_on, and the capacitance the track-mode noise sees against C_H (hold). With n =
    # 300 the tolerance is 3 * 4.1 % + 5 % = 17.2 %: a factor of 2 in rms (or in
    # variance, 41 % in rms) is far outside it.
    variable k_sigma 3.0
    variable systematic 0.05
    # The sampled mean (differences to the noiseless twin) must stay within
    # mean_sigma standard errors of zero.
    variable mean_sigma 4.0
}

# numbers, levels, tolerances and file reading as the figure checker's (checks/figlib.tcl)
if {[namespace which deskim::fig::isnum] eq ""} {
    source [file join [file dirname [file normalize [info script]]] figlib.tcl]
}
interp alias {} deskim::noise::isnum {} deskim::fig::isnum
interp alias {} deskim::noise::same_level {} deskim::fig::same_level

proc deskim::noise::parse {text} {
    variable level_names
    variable sampled_names
    variable nan_allowed
    variable meta_names
    set recs [dict create]
    set meta [dict create]
    # the record lines, numbered, and the unparsed ones (deskim::fig::records)
    lassign [deskim::fig::records $text] records errors
    foreach rec $records {
        lassign $rec n line len
        set kind [lindex $line 0]
        if {$kind eq "NOISE" && $len == 4} {
            lassign $line - name level value
            if {$name eq "chold"} {
                if {$level ne "-"} { lappend errors "line $n: unparsed: $line"; continue }
            } elseif {$name in $level_names || $name in $sampled_names} {
                if {![isnum $level] || $level < 0 || $level > 1} {
                    lappend errors "line $n: level '$level' of $name is not a fraction of VDD"
                    continue
                }
            } else {
                lappend errors "line $n: unknown record '$name'"
                continue
            }
            if {$name in $nan_allowed && $value eq "nan"} {
                # the kit's model gave NaN at this level: kept as the word nan
            } elseif {![isnum $value]} {
                lappend errors "line $n: value '$value' of $name is not a number"
                continue
            } elseif {$name eq "nsamples" && !([string is integer -strict $value] && $value > 0)} {
                lappend errors "line $n: nsamples '$value' is not a positive count"
                continue
            } elseif {$name in {chold ktc thermal_integral density density_1meg ron ron_thermal
                                 tau sampled trnoise_na trnoise_ts} && $value <= 0} {
                lappend errors "line $n: $name '$value' is not positive"
                continue
            }
            foreach {l v} [expr {[dict exists $recs $name] ? [dict get $recs $name] : {}}] {
                if {[same_level $l $level]} {
                    lappend errors "line $n: $name at level $level given twice"
                }
            }
            dict lappend recs $name $level $value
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
    return [dict create recs $recs meta $meta errors $errors]
}

proc deskim::noise::read_file {path} {
    lassign [deskim::fig::file_text $path] text err
    if {$err ne ""} { return [dict create recs {} meta {} errors [list $err]] }
    return [parse $text]
}


# The value of record NAME at LEVEL ("-" for chold); an error when it is not there.
proc deskim::noise::value {parsed name level} {
    set recs [dict get $parsed recs]
    if {[dict exists $recs $name]} {
        foreach {l v} [dict get $recs $name] {
            if {[same_level $l $level]} { return $v }
        }
    }
    error "no record $name at level $level"
}

proc deskim::noise::has {parsed name level} {
    return [expr {![catch {value $parsed $name $level}]}]
}

# Messages for every record a complete file must hold.
proc deskim::noise::require {parsed {slevels {}}} {
    variable levels
    variable level_names
    variable sampled_names
    variable sampled_levels
    if {$slevels eq ""} { set slevels $sampled_levels }
    set msgs {}
    foreach m {vdd temp seed} {
        if {![dict exists [dict get $parsed meta] $m]} { lappend msgs "missing: META $m" }
    }
    if {![has $parsed chold -]} { lappend msgs "missing: NOISE chold -" }
    foreach name $level_names {
        foreach l $levels {
            if {![has $parsed $name $l]} { lappend msgs "missing: NOISE $name $l" }
        }
    }
    foreach name $sampled_names {
        foreach l $slevels {
            if {![has $parsed $name $l]} { lappend msgs "missing: NOISE $name $l" }
        }
    }
    return $msgs
}

proc deskim::noise::ktc_rms {c temp} {
    variable boltzmann
    return [expr {sqrt($boltzmann * ($temp + 273.15) / $c)}]
}

proc deskim::noise::tolerance {n} {
    variable k_sigma
    variable systematic
    if {![string is integer -strict $n] || $n < 2} { error "sample count '$n' too small" }
    return [expr {$k_sigma / sqrt(2.0 * $n) + $systematic}]
}

# Thermal integral against kT/C_H at every level: on variance, within thermal_tol.
# The ktc record must be the file's own sqrt(kT/C_H) (chold and META temp): checked too.
proc deskim::noise::check_thermal {parsed} {
    variable levels
    variable thermal_tol
    set msgs {}
    set c [value $parsed chold -]
    set temp [dict get [dict get $parsed meta] temp]
    set ktc [ktc_rms $c $temp]
    foreach l $levels {
        set rec [value $parsed ktc $l]
        if {abs($rec / $ktc - 1) > 1e-3} {
            lappend msgs "level $l: NOISE ktc $rec is not sqrt(kT/C_H) = [format %.4g $ktc] of the file's chold and temp"
        }
        set th [value $parsed thermal_integral $l]
        set ratio [expr {($th * $th) / ($ktc * $ktc)}]
        if {abs($ratio - 1) > $thermal_tol} {
            lappend msgs [format "level %s: thermal integral %.4g V^2 is %.3f x kT/C_H (%.4g V^2); allowed 1 +- %.2f" \
                $l [expr {$th * $th}] $ratio [expr {$ktc * $ktc}] $thermal_tol]
        }
    }
    return $msgs
}

# Sampled figure against sqrt(kT/C_H), and its mean near zero.
proc deskim::noise::check_sampled {parsed {slevels {}}} {
    variable sampled_levels
    variable mean_sigma
    if {$slevels eq ""} { set slevels $sampled_levels }
    set msgs {}
    set c [value $parsed chold -]
    set temp [dict get [dict get $parsed meta] temp]
    set ktc [ktc_rms $c $temp]
    foreach l $slevels {
        set s [value $parsed sampled $l]
        set n [value $parsed nsamples $l]
        set tol [tolerance $n]
        set ratio [expr {$s / $ktc}]
        if {abs($ratio - 1) > $tol} {
            lappend msgs [format "level %s: sampled %.4g V rms is %.3f x sqrt(kT/C_H) (%.4g V); allowed 1 +- %.3f for %d samples" \
                $l $s $ratio $ktc $tol $n]
        }
        set m [value $parsed sampled_mean $l]
        set lim [expr {$mean_sigma * $s / sqrt($n)}]
        if {abs($m) > $lim} {
            lappend msgs [format "level %s: mean of the sampled differences %.4g V is over %.1f standard errors (%.4g V): the noiseless twin does not match" \
                $l $m $mean_sigma $lim]
        }
    }
    return $msgs
}

proc deskim::noise::check_conditions {parsed corner_row} {
    set vdd_tol $::deskim::fig::vdd_tol
    set temp_tol $::deskim::fig::temp_tol
    set meta [dict get $parsed meta]
    set msgs {}
    foreach {key tol} [list vdd $vdd_tol temp $temp_tol] {
        if {![dict exists $meta $key]} { lappend msgs "no META $key"; continue }
        set got [dict get $meta $key]
        set want [dict get $corner_row $key]
        if {abs($got - $want) > $tol} { lappend msgs "ran at $key $got, corner asks $want" }
    }
    return [join $msgs "; "]
}

# {verdict messages}: ERROR when the file cannot give its figures, FAIL when a check fails.
proc deskim::noise::verdict {parsed {corner_row {}} {slevels {}}} {
    set errs [dict get $parsed errors]
    if {[llength $errs] == 0} { set errs [require $parsed $slevels] }
    if {[llength $errs] == 0 && $corner_row ne ""} {
        set m [check_conditions $parsed $corner_row]
        if {$m ne ""} { lappend errs $m }
    }
    if {[llength $errs]} { return [list ERROR $errs] }
    set fails [concat [check_thermal $parsed] [check_sampled $parsed $slevels]]
    if {[llength $fails]} { return [list FAIL $fails] }
    return [list PASS {}]
}

# Statistics of sampled differences: {n rms mean} (rms about zero: the twin removed).
proc deskim::noise::stats {values} {
    set n [llength $values]
    if {$n < 2} { error "too few samples ($n)" }
    set s2 0.0
    set s1 0.0
    foreach v $values {
        if {![isnum $v]} { error "sample '$v' is not a number" }
        set s2 [expr {$s2 + $v * $v}]
        set s1 [expr {$s1 + $v}]
    }
    return [list $n [expr {sqrt($s2 / $n)}] [expr {$s1 / $n}]]
}

# ---- command line ----
#   tclsh checks/noiselib.tcl FILE...
# One line a file: corner (the file's name), netlist (its folder), the sampled figure at
# each sampled level, sqrt(kT/C_H), their ratio and tolerance, the thermal integral's
# worst ratio to kT/C_H, the levels where the kit's model gave NaN, and the verdict, then
# the messages. The corner row (spec/corners.tcl) holds META vdd/temp. Exit status 0
# when every file is PASS, 1 otherwise (a missing or garbled file is ERROR).
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root spec corners.tcl]
    if {[llength $::argv] == 0} {
        puts stderr "usage: tclsh checks/noiselib.tcl FILE..."
        exit 2
    }
    set bad 0
    foreach path $::argv {
        set corner [file rootname [file tail $path]]
        set netl [file tail [file dirname $path]]
        set p [deskim::noise::read_file $path]
        set row [expr {[dict exists $corners $corner] ? [dict get $corners $corner] : {}}]
        if {$row eq ""} {
            dict lappend p errors "corner '$corner' is not in spec/corners.tcl"
        }
        lassign [deskim::noise::verdict $p $row] v msgs
        set figs {}
        if {$v ne "ERROR"} {
            set c [deskim::noise::value $p chold -]
            set ktc [deskim::noise::ktc_rms $c [dict get [dict get $p meta] temp]]
            foreach l $deskim::noise::sampled_levels {
                set s [deskim::noise::value $p sampled $l]
                set n [deskim::noise::value $p nsamples $l]
                lappend figs [format "sampled(%s) %.2f uV n %d, sqrt(kT/C_H) %.2f uV, ratio %.3f (tol %.3f)" \
                    $l [expr {$s * 1e6}] $n [expr {$ktc * 1e6}] [expr {$s / $ktc}] [deskim::noise::tolerance $n]]
            }
            set worst 1.0
            set nan {}
            foreach l $deskim::noise::levels {
                set th [deskim::noise::value $p thermal_integral $l]
                set r [expr {$th * $th / ($ktc * $ktc)}]
                if {abs($r - 1) > abs($worst - 1)} { set worst $r }
                if {[deskim::noise::value $p kit_integral $l] eq "nan"} { lappend nan $l }
            }
            lappend figs [format "thermal/kTC worst %.3f" $worst] "kit NaN at {$nan}"
        }
        puts [format "%-12s %-10s %-5s %s" $corner $netl $v [join $figs "; "]]
        foreach m $msgs { puts "    $m" }
        if {$v ne "PASS"} { set bad 1 }
    }
    exit $bad
}
