# Deskim Monte Carlo library: reads the pedestal Monte Carlo files that benches/mc.tcl
# writes (build/figures/mc/<netlist>/<corner>.mc, format in docs/monte-carlo.md) and
# makes their statistics. Pure Tcl (tclsh 8.6), no ngspice.
#
#   deskim::mc::parse text       -> dict {samples {sample {level value ...} ...} meta {name value ...} errors {msg ...}}
#   deskim::mc::read_file path   -> the same; a missing or empty file is an error in the dict
#   deskim::mc::stats data       -> dict {levels {level {n mean sigma min max worst worst_sample}} worst {value sample level}}
#   deskim::mc::extremes data    -> dict {least {level value ...} greatest {level value ...}}
#   deskim::mc::check_meta data vdd temp -> list of messages (empty when the run was at vdd and temp)
# stats and extremes raise a Tcl error when the data has errors or fewer than two
# samples: a figure is never made from a partial file.

namespace eval deskim::mc {
    # The seven input levels k/15 of VDD, k = 0..6, named as the benches name them.
    variable levels {0 0.0667 0.1333 0.2 0.2667 0.3333 0.4}
    variable meta_names {seed samples vdd temp section}
}

# numbers and tolerances as the figure checker's (checks/figlib.tcl)
if {[namespace which deskim::fig::isnum] eq ""} {
    source [file join [file dirname [file normalize [info script]]] figlib.tcl]
}
interp alias {} deskim::mc::isnum {} deskim::fig::isnum

# Parse the text of one .mc file. Every line is a comment (#), blank, META or MC;
# anything else is an error naming the line. Completeness (every sample 1..N at every
# level, N from META samples) is checked at the end.
proc deskim::mc::parse {text} {
    variable levels
    variable meta_names
    set samples [dict create]
    set meta [dict create]
    # the record lines, numbered, and the unparsed ones (deskim::fig::records)
    lassign [deskim::fig::records $text] records errors
    foreach rec $records {
        lassign $rec n line len
        set kind [lindex $line 0]
        if {$kind eq "META" && $len == 3} {
            lassign $line - name value
            if {$name ni $meta_names} {
                lappend errors "line $n: unparsed: $line"
                continue
            }
            if {[dict exists $meta $name]} {
                lappend errors "line $n: duplicate META $name"
                continue
            }
            set ok [switch -- $name {
                seed - samples { expr {[string is integer -strict $value] && $value >= 1} }
                vdd - temp { isnum $value }
                section { regexp {^[a-z]+(_mm)?$} $value }
            }]
            if {!$ok} {
                lappend errors "line $n: META $name value '$value' is not valid"
                continue
            }
            dict set meta $name $value
        } elseif {$kind eq "MC" && $len == 5 && [lindex $line 1] eq "ped"} {
            lassign $line - - s lev value
            if {![string is integer -strict $s] || $s < 1} {
                lappend errors "line $n: sample '$s' is not a positive integer"
                continue
            }
            set s [expr {int($s)}]
            if {$lev ni $levels} {
                lappend errors "line $n: level '$lev' is not one of the seven ($levels)"
                continue
            }
            if {![isnum $value]} {
                lappend errors "line $n: value '$value' of sample $s level $lev is not a number"
                continue
            }
            if {[dict exists $samples $s $lev]} {
                lappend errors "line $n: duplicate sample $s level $lev"
                continue
            }
            dict set samples $s $lev $value
        } else {
            lappend errors "line $n: unparsed: $line"
        }
    }
    foreach name $meta_names {
        if {![dict exists $meta $name]} { lappend errors "missing META $name" }
    }
    if {[dict exists $meta samples]} {
        set N [dict get $meta samples]
        dict for {s -} $samples {
            if {$s > $N} { lappend errors "sample $s is beyond META samples $N" }
        }
        for {set s 1} {$s <= $N} {incr s} {
            if {![dict exists $samples $s]} {
                lappend errors "missing sample $s"
                continue
            }
            foreach lev $levels {
                if {![dict exists $samples $s $lev]} { lappend errors "missing sample $s level $lev" }
            }
        }
    }
    return [dict create samples $samples meta $meta errors $errors]
}

proc deskim::mc::read_file {path} {
    lassign [deskim::fig::file_text $path] text err
    if {$err ne ""} { return [dict create samples {} meta {} errors [list $err]] }
    return [parse $text]
}

# Error unless data is complete, error-free and has at least two samples.
proc deskim::mc::usable {data} {
    if {![dict exists $data errors] || ![dict exists $data samples]} {
        error "deskim::mc: not a parsed Monte Carlo file"
    }
    if {[llength [dict get $data errors]] > 0} {
        error "deskim::mc: the file has errors: [lindex [dict get $data errors] 0]"
    }
    if {[dict size [dict get $data samples]] < 2} {
        error "deskim::mc: fewer than two samples"
    }
}

# Samples in ascending order.
proc deskim::mc::sample_ids {data} {
    return [lsort -integer [dict keys [dict get $data samples]]]
}

# Per level: n, mean, sigma (n-1), min, max, worst (the signed value of largest
# magnitude; on equal magnitudes the lower sample) and the sample it came from; and the
# overall worst over all levels {value sample level} (on equal magnitudes: the lower
# sample, then the lower level).
proc deskim::mc::stats {data} {
    variable levels
    usable $data
    set ids [sample_ids $data]
    set per [dict create]
    set ow {}
    foreach lev $levels {
        set vals {}
        foreach s $ids { lappend vals [dict get $data samples $s $lev] }
        set n [llength $vals]
        set sum 0.0
        foreach v $vals { set sum [expr {$sum + $v}] }
        set mean [expr {$sum / $n}]
        set ss 0.0
        foreach v $vals { set ss [expr {$ss + ($v - $mean) * ($v - $mean)}] }
        set sigma [expr {sqrt($ss / ($n - 1))}]
        set lo {}
        set hi {}
        set worst {}
        set wsample {}
        foreach s $ids v $vals {
            if {$lo eq "" || $v < $lo} { set lo $v }
            if {$hi eq "" || $v > $hi} { set hi $v }
            if {$worst eq "" || abs($v) > abs($worst)} {
                set worst $v
                set wsample $s
            }
        }
        dict set per $lev [dict create n $n mean $mean sigma $sigma min $lo max $hi \
            worst $worst worst_sample $wsample]
        if {$ow eq "" || abs($worst) > abs([lindex $ow 0])} {
            set ow [list $worst $wsample $lev]
        }
    }
    return [dict create levels $per worst $ow]
}

# The least and the greatest pedestal over the samples at each level.
proc deskim::mc::extremes {data} {
    variable levels
    usable $data
    set least [dict create]
    set greatest [dict create]
    foreach lev $levels {
        set lo {}
        set hi {}
        foreach s [sample_ids $data] {
            set v [dict get $data samples $s $lev]
            if {$lo eq "" || $v < $lo} { set lo $v }
            if {$hi eq "" || $v > $hi} { set hi $v }
        }
        dict set least $lev $lo
        dict set greatest $lev $hi
    }
    return [dict create least $least greatest $greatest]
}

# Messages when the run was not at the corner's supply and temperature (read back).
proc deskim::mc::check_meta {data vdd temp} {
    # a run was at its corner within the figure checker's tolerances
    set vdd_tol $::deskim::fig::vdd_tol
    set temp_tol $::deskim::fig::temp_tol
    set msgs {}
    set meta [dict get $data meta]
    if {![dict exists $meta vdd]} {
        lappend msgs "no META vdd"
    } elseif {abs([dict get $meta vdd] - $vdd) > $vdd_tol} {
        lappend msgs "META vdd [dict get $meta vdd] is not the corner's $vdd"
    }
    if {![dict exists $meta temp]} {
        lappend msgs "no META temp"
    } elseif {abs([dict get $meta temp] - $temp) > $temp_tol} {
        lappend msgs "META temp [dict get $meta temp] is not the corner's $temp"
    }
    return $msgs
}

# Two runs side by side, over the samples of a (every one must be in b): the largest
# |a - b| and where {n max sample level}, and per level the change of mean and sigma
# when b has the same samples. Used for the comparisons of docs/monte-carlo.md.
proc deskim::mc::compare {a b} {
    variable levels
    usable $a
    usable $b
    set n 0
    set mx -1
    set at {}
    foreach s [sample_ids $a] {
        if {![dict exists $b samples $s]} { error "deskim::mc: sample $s is not in the second run" }
        foreach lev $levels {
            set d [expr {abs([dict get $a samples $s $lev] - [dict get $b samples $s $lev])}]
            incr n
            if {$d > $mx} { set mx $d; set at [list $s $lev] }
        }
    }
    set r [dict create n $n max $mx sample [lindex $at 0] level [lindex $at 1]]
    if {[sample_ids $a] eq [sample_ids $b]} {
        set sa [stats $a]
        set sb [stats $b]
        foreach lev $levels {
            dict set r dmean $lev [expr {[dict get $sb levels $lev mean] - [dict get $sa levels $lev mean]}]
            dict set r dsigma $lev [expr {[dict get $sb levels $lev sigma] - [dict get $sa levels $lev sigma]}]
        }
    }
    return $r
}

# A text table of one file's statistics, in uV: one row a level, then the overall worst.
proc deskim::mc::table {data} {
    variable levels
    set st [stats $data]
    set m [dict get $data meta]
    set out [format "# seed %s, %s samples, section %s, vdd %s V, temp %s degC (read back); values in uV\n" \
        [dict get $m seed] [dict get $m samples] [dict get $m section] [dict get $m vdd] [dict get $m temp]]
    append out [format "%-7s %9s %9s %9s %9s %9s %7s\n" level mean sigma min max worst sample]
    foreach lev $levels {
        set r [dict get $st levels $lev]
        append out [format "%-7s %9.2f %9.2f %9.2f %9.2f %9.2f %7s\n" $lev \
            [expr {[dict get $r mean] * 1e6}] [expr {[dict get $r sigma] * 1e6}] \
            [expr {[dict get $r min] * 1e6}] [expr {[dict get $r max] * 1e6}] \
            [expr {[dict get $r worst] * 1e6}] [dict get $r worst_sample]]
    }
    lassign [dict get $st worst] v s lev
    append out [format "worst   %.2f uV (sample %s, level %s)\n" [expr {$v * 1e6}] $s $lev]
    return $out
}

# tclsh checks/mclib.tcl FILE.mc ...: the table of each file; exit 1 when a file has
# errors (each printed) or cannot be read.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] == 0} {
        puts stderr "usage: tclsh checks/mclib.tcl FILE.mc ... | -compare A.mc B.mc"
        exit 2
    }
    if {[lindex $::argv 0] eq "-compare" && [llength $::argv] == 3} {
        lassign $::argv - fa fb
        set a [deskim::mc::read_file $fa]
        set b [deskim::mc::read_file $fb]
        foreach {f d} [list $fa $a $fb $b] {
            foreach e [dict get $d errors] { puts "ERROR $f: $e" }
        }
        if {[llength [dict get $a errors]] || [llength [dict get $b errors]]} { exit 1 }
        if {[catch {deskim::mc::compare $a $b} r]} { puts "ERROR $r"; exit 1 }
        puts [format "%d sample-level pairs; largest |difference| %.3f uV (sample %s, level %s)" \
            [dict get $r n] [expr {[dict get $r max] * 1e6}] [dict get $r sample] [dict get $r level]]
        if {[dict exists $r dmean]} {
            set row "change of mean (uV):"
            dict for {lev v} [dict get $r dmean] { append row [format " %s:%+.3f" $lev [expr {$v * 1e6}]] }
            puts $row
            set row "change of sigma (uV):"
            dict for {lev v} [dict get $r dsigma] { append row [format " %s:%+.3f" $lev [expr {$v * 1e6}]] }
            puts $row
        }
        exit 0
    }
    set bad 0
    foreach path $::argv {
        set d [deskim::mc::read_file $path]
        puts "== $path"
        if {[llength [dict get $d errors]]} {
            foreach e [dict get $d errors] { puts "ERROR $e" }
            set bad 1
            continue
        }
        puts -nonewline [deskim::mc::table $d]
    }
    exit $bad
}
