# The specification data (spec/tah_spec.tcl) and the corner table (spec/corners.tcl)
# against the text of the Deskim requirements (Anchor; Milestone 2, binding rows,
# stretch rows, corners), read from the committed copy
# tests/fixtures/deskim-requirements.md (copied byte for byte with cp from
# ../shared/reference; .ci/run fails when the two differ). A missing requirements
# file fails these tests. Also the CI check of that copy (.ci/same_reference.sh).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root spec tah_spec.tcl]
source [file join $::root spec corners.tcl]

set ::reqfile [file join $::root tests fixtures deskim-requirements.md]

# Unit words of the requirements -> SI multiplier.
set ::units [list k\u03a9 1e3 \u03a9 1 \u00b5V 1e-6 mV 1e-3 V 1 nA 1e-9 pA 1e-12 kV/s 1e3 V/s 1 MHz 1e6 GHz 1e9]

# Parse the bullet rows under a heading line that ends with `marker` (e.g. "Binding rows:")
# up to the first blank line. Returns {text {max X min Y} ...}.
proc req_rows {marker} {
    set text [slurp $::reqfile]
    set lines [split $text \n]
    set i [lsearch -glob $lines "*$marker"]
    if {$i < 0} { error "requirements: no line ending in '$marker'" }
    set out {}
    for {incr i} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[string trim $l] eq ""} break
        if {![regexp {^- (.*)$} $l -> body]} { error "requirements: unparsed row '$l'" }
        # the row's words: up to a colon, or up to the first comparison sign
        regexp {^([^:\u2264\u2265]*?)\s*(:|\u2264|\u2265)} $body -> words
        set lims {}
        foreach {- sign num unit} [regexp -all -inline {(\u2264|\u2265)\s*(-?[0-9.]+)\s*(k\u03a9|\u03a9|\u00b5V|mV|kV/s|V/s|nA|pA|MHz|GHz|V)} $body] {
            set v [expr {$num * [dict get $::units $unit]}]
            dict set lims [expr {$sign eq "\u2264" ? "max" : "min"}] $v
        }
        if {[dict size $lims] == 0} { error "requirements: no limit in '$l'" }
        lappend out $words $lims
    }
    return $out
}
proc spec_row_by_text {words} {
    foreach {rname row} $::rows {
        if {[dict get $row text] eq $words || [string match "$words,*" [dict get $row text]]} {
            return $rname
        }
    }
    return ""
}
proc close_to {a b} { expr {abs($a - $b) <= 1e-9 * abs($b)} }

test spec-1.1 {the requirements file is there to compare with} -body {
    file readable $::reqfile
} -result 1

foreach {marker kind} {{Binding rows:} binding {Stretch rows:} stretch} {
    test spec-1.2-$kind "every $kind row of Milestone 2 is in the specification data, with its limits" -body {
        set bad {}
        foreach {words lims} [req_rows $marker] {
            set r [spec_row_by_text $words]
            if {$r eq ""} { lappend bad "no row '$words'"; continue }
            set row [dict get $::rows $r]
            if {[dict get $row kind] ne $kind} { lappend bad "$r kind [dict get $row kind]" }
            foreach side {max min} {
                if {[dict exists $lims $side] != [dict exists $row $side]} {
                    lappend bad "$r: $side limit present in one, not the other"
                } elseif {[dict exists $lims $side] && ![close_to [dict get $row $side] [dict get $lims $side]]} {
                    lappend bad "$r: $side [dict get $row $side] vs requirements [dict get $lims $side]"
                }
            }
        }
        set bad
    } -result {}
}
test spec-1.3 {the specification data has no row the requirements lack} -body {
    set words {}
    foreach {w l} [req_rows {Binding rows:}] { lappend words $w }
    foreach {w l} [req_rows {Stretch rows:}] { lappend words $w }
    set extra {}
    foreach {rname row} $::rows {
        set t [dict get $row text]
        set found 0
        foreach w $words { if {$t eq $w || [string match "$w,*" $t]} { set found 1 } }
        if {!$found} { lappend extra $rname }
    }
    set extra
} -result {}
test spec-1.4 {the specification data cites its source} -body {
    set ::spec_source
} -result {Deskim requirements, Milestone 2}

# The corner table against the requirements: typical at the Anchor's VDD and the
# temperature of its kT/C relation, and ff and ss at each supply and temperature
# that Milestone 2 names.
test spec-2.1 {the corner table holds exactly the corners of the requirements} -body {
    set text [slurp $::reqfile]
    regexp {VDD = ([0-9.]+) V} $text -> vdd_typ
    regexp {recomputed at ([0-9]+) \u00b0C} $text -> t_typ
    regexp {Run typical corner, ff and ss at ([0-9.]+) V and ([0-9.]+) V, and (-?[0-9]+) \u00b0C and (-?[0-9]+) \u00b0C} \
        $text -> v1 v2 t1 t2
    set want [list [list tt $vdd_typ $t_typ]]
    foreach p {ff ss} { foreach v [list $v1 $v2] { foreach t [list $t1 $t2] { lappend want [list $p $v $t] } } }
    set have {}
    foreach {cname crow} $::corners {
        lappend have [list [dict get $crow process] [dict get $crow vdd] [dict get $crow temp]]
    }
    set norm {}
    foreach set [list $want $have] {
        set n {}
        foreach c $set { lassign $c p v t; lappend n [format "%s %.3f %.1f" $p $v $t] }
        lappend norm [lsort $n]
    }
    expr {[lindex $norm 0] eq [lindex $norm 1] ? "same" : "differ: want [lindex $norm 0] have [lindex $norm 1]"}
} -result same
test spec-2.2 {corner names carry the corner's own process, supply and temperature} -body {
    set bad {}
    foreach {cname crow} $::corners {
        set t [dict get $crow temp]
        set n [format "%s_%sv%s_%s" [dict get $crow process] [expr {int([dict get $crow vdd])}] \
            [expr {int(round(10 * [dict get $crow vdd])) % 10}] [expr {$t < 0 ? "m[expr {-$t}]" : $t}]]
        if {$n ne $cname} { lappend bad "$cname vs $n" }
    }
    set bad
} -result {}
test spec-2.3 {the seven levels run from 0 to 40 % of VDD, both ends included, evenly} -body {
    set text [slurp $::reqfile]
    regexp {input range is 0 to ([0-9]+) % of VDD} $text -> top
    regexp {measured at (seven) levels, including both ends} $text -> seven
    set want {}
    for {set i 0} {$i < 7} {incr i} { lappend want [expr {$top / 100.0 * $i / 6}] }
    set bad {}
    foreach a $::levels7 b $want { if {abs($a - $b) > 5e-4} { lappend bad "$a vs $b" } }
    list $seven [llength $::levels7] $bad
} -result {seven 7 {}}
test spec-2.4 {every corner of the table is run (a corner not run is printed as not run)} -body {
    set off {}
    foreach {cname crow} $::corners { if {![dict get $crow run]} { lappend off $cname } }
    set off
} -result {}

# The parser of these tests must itself fail on a garbled requirements row.
test spec-3.1 {a requirements row with no limit is an error, never passed over} -body {
    set keep $::reqfile
    set ::reqfile [file join [case_dir spec-garbled] req.md]
    spit $::reqfile "Binding rows:\n- on-resistance, worst over the range: about 1.5 k\u03a9\n\n"
    set rc [catch {req_rows {Binding rows:}} msg]
    set ::reqfile $keep
    list $rc $msg
} -result "1 {requirements: no limit in '- on-resistance, worst over the range: about 1.5 k\u03a9'}"

# The CI check of the committed copy (.ci/run compares it with ../shared/reference,
# which a clone elsewhere may lack, so these tests use copies of their own): the same
# bytes pass; one byte changed, a missing reference or a missing copy fail, with a message.
proc same_reference {copy ref} {
    set rc [catch {exec sh [file join $::root .ci same_reference.sh] $copy $ref} out]
    list $rc [string match "ci: *" $out]
}
test spec-4.1 {CI: the same bytes pass; a copy one byte off, a missing reference and a missing copy fail, with a message} -body {
    set d [case_dir spec-reference]
    set t [slurp $::reqfile]
    spit [file join $d ref.md] $t
    spit [file join $d same.md] $t
    spit [file join $d copy.md] [string replace $t 0 0 [expr {[string index $t 0] eq "#" ? "*" : "#"}]]
    list [same_reference [file join $d same.md] [file join $d ref.md]] \
         [same_reference [file join $d copy.md] [file join $d ref.md]] \
         [same_reference [file join $d ref.md] [file join $d nothere.md]] \
         [same_reference [file join $d nothere.md] [file join $d ref.md]]
} -result {{0 1} {1 1} {1 1} {1 1}}

# The Monte Carlo settings (spec/mc.tcl) against the requirements' sentence of
# Milestone 2 ("Add a 40-sample fixed-seed Monte Carlo on the pedestal"): the sample
# count, a fixed (integer) seed, the typical corner among its corners, and every
# pedestal row of the specification among its rows.
test spec-5.1 {Monte Carlo: sample count as the requirements say, a fixed seed, the typical corner, every pedestal row} -body {
    source [file join $::root spec mc.tcl]
    set t [slurp $::reqfile]
    if {![regexp {Add a ([0-9]+)-sample fixed-seed Monte Carlo on the pedestal} $t -> n]} {
        error "requirements: no Monte Carlo sentence"
    }
    set pedrows {}
    foreach {rname row} $::rows { if {[dict get $row figure] eq "ped"} { lappend pedrows $rname } }
    set missing {}
    foreach r $pedrows { if {$r ni [dict get $mc rows]} { lappend missing $r } }
    list [expr {[dict get $mc samples] == $n}] [string is integer -strict [dict get $mc seed]] \
        [expr {"tt_3v3_27" in [dict get $mc corners]}] [expr {"worst" in [dict get $mc corners]}] $missing
} -result {1 1 1 1 {}}

test spec-6.1 {every planted fault of the requirements (section Planted faults) is either a patch in tests/cases/faults/ that names it, or an entry of spec/todo.tcl; and no patch names a fault the requirements do not list} -body {
    set req [slurp $::reqfile]
    set faults {}
    set in 0
    foreach line [split $req \n] {
        if {[string match "Planted faults*" $line]} { set in 1; continue }
        if {$in && [regexp {^- (.*) \([^)]*\)$} $line -> f]} { lappend faults $f; continue }
        if {$in && $line ne "" && ![string match "- *" $line]} { break }
    }
    source [file join $::root spec todo.tcl]
    set named {}
    foreach p [glob [file join $::root tests cases faults *.tcl]] {
        set head [string map {"\n# " " "} [join [lrange [split [slurp $p] \n] 0 3] \n]]
        if {[regexp {planted fault "([^"]+)"} $head -> f]} { lappend named $f }
    }
    set missing {}
    foreach f $faults {
        set built [expr {$f in $named}]
        set todo_has 0
        foreach item $todo { if {[lindex $item 0] eq "fault" && [string match "$f*" [lindex $item 1]]} { set todo_has 1 } }
        if {!$built && !$todo_has} { lappend missing $f }
    }
    set stray {}
    foreach f [lsort -unique $named] { if {$f ni $faults} { lappend stray $f } }
    list [llength $faults] $missing $stray
} -result {5 {} {}}

cleanupTests
