# Deskim sampling-sequence library: the settings of spec/seq.tcl and the files that
# benches/seq.tcl writes (build/figures/seq/<netlist>/<corner>.seq; records in
# benches/seq.tcl's header). Pure Tcl (tclsh 8.6), no ngspice.
#
#   deskim::seq::load_spec path     -> the dict of spec/seq.tcl, checked (an error names
#                                      the key that is missing or wrong)
#   deskim::seq::level_k level      -> k of level k/15 of VDD (an error for another level)
#   deskim::seq::parse text         -> dict {holds {n {level value}} clkb {n frac} t50 s
#                                      meta {name value} errors {msg ...}}
#   deskim::seq::read_file path     -> the same; a missing or empty file is an error
#   deskim::seq::check_meta data vdd temp spec -> messages (empty: the file ran at the
#                                      corner's supply and temperature with spec's clock)
#   deskim::seq::extremes data      -> dict {least {level value ...} greatest {level value ...}}
#                                      over the holds at each level
#   deskim::seq::agree data figs tol -> dict {value detail verdict}: the largest
#                                      |hold's pedestal - single-edge `ped` at its level|
#                                      over tol (PASS when <= 1)

namespace eval deskim::seq {
    variable levels {0 0.0667 0.1333 0.2 0.2667 0.3333 0.4}
    variable spec_keys {track hold edge order netlist corners rows agree tmax}
}
if {[namespace which deskim::fig::isnum] eq ""} {
    source [file join [file dirname [file normalize [info script]]] figlib.tcl]
}
interp alias {} deskim::seq::isnum {} deskim::fig::isnum

proc deskim::seq::level_k {lev} {
    variable levels
    set k [lsearch -exact $levels $lev]
    if {$k < 0} { error "level '$lev' is not one of the seven ($levels)" }
    return $k
}

proc deskim::seq::load_spec {path} {
    variable spec_keys
    variable levels
    if {![file readable $path]} { error "cannot read $path" }
    set i [interp create -safe]
    set f [open $path r]; set txt [read $f]; close $f
    if {[catch {$i eval $txt} err]} { interp delete $i; error "$path does not load: $err" }
    if {![$i eval {info exists seq}]} { interp delete $i; error "$path sets no 'seq'" }
    set s [$i eval {set seq}]
    interp delete $i
    if {[catch {dict size $s}]} { error "$path: seq is not a dict" }
    foreach k $spec_keys {
        if {![dict exists $s $k]} { error "$path: no '$k'" }
    }
    foreach k {track hold edge agree tmax} {
        set v [dict get $s $k]
        if {![isnum $v] || $v <= 0} { error "$path: $k '$v' is not a positive number" }
    }
    if {[dict get $s edge] >= [dict get $s hold] || [dict get $s edge] >= [dict get $s track]} {
        error "$path: edge [dict get $s edge] s is not shorter than the track and the hold"
    }
    set order [dict get $s order]
    foreach lev $order { level_k $lev }
    foreach lev $levels {
        if {$lev ni $order} { error "$path: order '$order' leaves out level $lev" }
    }
    # both up and down
    set up 0; set down 0
    for {set j 1} {$j < [llength $order]} {incr j} {
        set a [level_k [lindex $order $j-1]]; set b [level_k [lindex $order $j]]
        if {$b > $a} { incr up } elseif {$b < $a} { incr down }
    }
    if {!$up || !$down} { error "$path: order '$order' does not step both up and down" }
    return $s
}

proc deskim::seq::parse {text} {
    variable levels
    set holds [dict create]
    set clkb [dict create]
    set t50 ""
    set meta [dict create]
    # the record lines, numbered, and the unparsed ones (deskim::fig::records)
    lassign [deskim::fig::records $text] records errors
    foreach rec $records {
        lassign $rec n line len
        lassign $line kind a b c
        if {$kind eq "META" && $len == 3} {
            if {$a ni {vdd temp track hold edge order}} { lappend errors "line $n: unparsed: $line"; continue }
            if {[dict exists $meta $a]} { lappend errors "line $n: duplicate META $a"; continue }
            if {$a eq "order"} {
                if {[catch {foreach l $b { level_k $l }} err]} { lappend errors "line $n: $err"; continue }
            } elseif {![isnum $b]} {
                lappend errors "line $n: META $a value '$b' is not a number"; continue
            }
            dict set meta $a $b
        } elseif {$kind eq "SEQ" && $len == 4} {
            if {![string is integer -strict $a] || $a < 1} { lappend errors "line $n: hold '$a' is not a positive integer"; continue }
            set a [expr {int($a)}]
            if {$b ni $levels} { lappend errors "line $n: level '$b' is not one of the seven"; continue }
            if {![isnum $c]} { lappend errors "line $n: pedestal '$c' of hold $a is not a number"; continue }
            if {[dict exists $holds $a]} { lappend errors "line $n: duplicate hold $a"; continue }
            dict set holds $a [list $b $c]
        } elseif {$kind eq "CLKB" && $len == 3} {
            if {![isnum $b]} { lappend errors "line $n: CLKB value '$b' is not a number"; continue }
            if {$a eq "t50"} {
                if {$t50 ne ""} { lappend errors "line $n: duplicate CLKB t50"; continue }
                set t50 $b
            } elseif {[string is integer -strict $a] && $a >= 1} {
                set a [expr {int($a)}]
                if {[dict exists $clkb $a]} { lappend errors "line $n: duplicate CLKB $a"; continue }
                dict set clkb $a $b
            } else {
                lappend errors "line $n: unparsed: $line"
            }
        } else {
            lappend errors "line $n: unparsed: $line"
        }
    }
    foreach k {vdd temp track hold edge order} {
        if {![dict exists $meta $k]} { lappend errors "no META $k" }
    }
    if {[dict exists $meta order]} {
        set order [dict get $meta order]
        set i 0
        foreach lev $order {
            incr i
            if {![dict exists $holds $i]} {
                lappend errors "hold $i (level $lev) is missing"
            } elseif {[lindex [dict get $holds $i] 0] ne $lev} {
                lappend errors "hold $i is at level [lindex [dict get $holds $i] 0], the order says $lev"
            }
            if {![dict exists $clkb $i]} { lappend errors "CLKB $i is missing" }
        }
        foreach h [dict keys $holds] {
            if {$h > [llength $order]} { lappend errors "hold $h is past the order's [llength $order] holds" }
        }
    }
    if {$t50 eq ""} { lappend errors "no CLKB t50" }
    return [dict create holds $holds clkb $clkb t50 $t50 meta $meta errors $errors]
}

proc deskim::seq::read_file {path} {
    lassign [deskim::fig::file_text $path] text err
    if {$err ne ""} {
        return [dict create holds {} clkb {} t50 {} meta {} errors [list $err]]
    }
    set d [parse $text]
    if {[llength [dict get $d errors]]} {
        dict set d errors [lmap e [dict get $d errors] {string cat "$path: " $e}]
    }
    return $d
}

proc deskim::seq::check_meta {data vdd temp spec} {
    set msgs {}
    set meta [dict get $data meta]
    foreach {k want tol} [list vdd $vdd $::deskim::fig::vdd_tol temp $temp $::deskim::fig::temp_tol] {
        if {![dict exists $meta $k]} { lappend msgs "no META $k"; continue }
        if {abs([dict get $meta $k] - $want) > $tol} { lappend msgs "ran at $k [dict get $meta $k], the corner asks $want" }
    }
    foreach k {track hold edge} {
        if {![dict exists $meta $k]} { lappend msgs "no META $k"; continue }
        set want [dict get $spec $k]
        if {abs([dict get $meta $k] - $want) > 1e-6 * $want} { lappend msgs "META $k [dict get $meta $k], spec/seq.tcl says $want" }
    }
    if {![dict exists $meta order] || [dict get $meta order] ne [dict get $spec order]} {
        lappend msgs "META order is not spec/seq.tcl's order"
    }
    return $msgs
}

proc deskim::seq::extremes {data} {
    if {[llength [dict get $data errors]]} { error "the sequence file has errors: [lindex [dict get $data errors] 0]" }
    set least [dict create]
    set greatest [dict create]
    dict for {h lv} [dict get $data holds] {
        lassign $lv lev v
        if {![dict exists $least $lev] || $v < [dict get $least $lev]} { dict set least $lev $v }
        if {![dict exists $greatest $lev] || $v > [dict get $greatest $lev]} { dict set greatest $lev $v }
    }
    return [dict create least $least greatest $greatest]
}

# The largest |pedestal at the end of a hold - single-edge pedestal at that level| over
# every hold, in units of tol. figs: the .fig's FIG records (deskim::fig::read_file's
# figs). A level the single-edge file lacks is an ERROR.
proc deskim::seq::agree {data figs tol} {
    if {[llength [dict get $data errors]]} {
        return [dict create value {} verdict ERROR detail [lindex [dict get $data errors] 0]]
    }
    set worst -1
    set detail ""
    dict for {h lv} [dict get $data holds] {
        lassign $lv lev v
        set got [deskim::fig::values_at $figs ped [list $lev]]
        if {[lindex $got 0] ne "ok"} {
            return [dict create value {} verdict ERROR detail "no single-edge ped at level $lev"]
        }
        set s [lindex $got 1 0]
        set r [expr {abs($v - $s) / $tol}]
        if {$r > $worst} {
            set worst $r
            set detail [format "hold %d level %s: %+.2f uV against single-edge %+.2f uV" $h $lev [expr {$v * 1e6}] [expr {$s * 1e6}]]
        }
    }
    if {$worst < 0} { return [dict create value {} verdict ERROR detail "no hold"] }
    return [dict create value $worst verdict [expr {$worst <= 1 ? "PASS" : "FAIL"}] detail $detail]
}

# The pedestal extremes of the corner run: over every corner that runs (corners: the
# table of spec/corners.tcl) and the seven levels of <figdir>/<corner>.fig, the corner of
# the greatest signed pedestal and that of the least. Returns a dict {ped_greatest
# <corner> greatest <V> ped_least <corner> least <V> error <message or "">}; any corner's
# file missing or garbled, or a level missing, is an error (no choice among the corners
# that happen to be there).
proc deskim::seq::ped_extremes {corners figdir} {
    variable levels
    set out [dict create ped_greatest "" greatest "" ped_least "" least "" error ""]
    foreach {cname crow} $corners {
        if {![dict get $crow run]} continue
        set p [deskim::fig::read_file [file join $figdir $cname.fig]]
        if {[llength [dict get $p errors]]} {
            dict set out error "$cname: [lindex [dict get $p errors] 0]"
            return $out
        }
        set got [deskim::fig::values_at [dict get $p figs] ped $levels]
        if {[lindex $got 0] ne "ok"} {
            dict set out error "$cname: [lindex $got 1]"
            return $out
        }
        foreach v [lindex $got 1] {
            if {[dict get $out greatest] eq "" || $v > [dict get $out greatest]} {
                dict set out greatest $v
                dict set out ped_greatest $cname
            }
            if {[dict get $out least] eq "" || $v < [dict get $out least]} {
                dict set out least $v
                dict set out ped_least $cname
            }
        }
    }
    if {[dict get $out ped_greatest] eq ""} { dict set out error "no corner runs" }
    return $out
}
