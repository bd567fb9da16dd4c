# Deskim: reader of the primitive sign-off table build/primitives/signoff.txt,
# written by flow/primitives.tcl (make primitives). Format, one record a line:
#   # ...                                                comment
#   primitive point magic_drc klayout_drc lvs ring args  the header, once, first record
#   <primitive> <point> <v> <v> <v> <v> <args ...>       one per sweep point, v = PASS|FAIL|ERROR
#   total <N> notpass <K>                                the last record
# deskim::primtable::judge PATH POINTS -> dict verdict PASS|FAIL|ERROR, messages, rows.
# POINTS is deskim::sweep::points (spec/primitives.tcl). ERROR when the table is
# missing, empty, cut or garbled (unparsed line, no header, no total line or a total
# that disagrees), or when a sweep point is missing, repeated, has other arguments,
# or a row names a point that is not in the sweep. FAIL when it is complete and some
# verdict is not PASS. PASS when every point of the sweep has four PASS.
# Command line: tclsh checks/primtable.tcl ?TABLE?  (default build/primitives/signoff.txt;
# prints "primitives: VERDICT" and the messages; exit 0 PASS, 1 otherwise).

namespace eval deskim::primtable {
    variable header {primitive point magic_drc klayout_drc lvs ring args}
}

proc deskim::primtable::judge {path points} {
    variable header
    set r [dict create verdict ERROR messages {} rows {}]
    if {![file readable $path]} {
        dict lappend r messages "missing table $path"
        return $r
    }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} {
        dict lappend r messages "empty table $path"
        return $r
    }
    set recs {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[catch {llength $t}]} {
            dict lappend r messages "unparsed line $n in $path: $line"
            return $r
        }
        lappend recs [list $n $t]
    }
    if {[llength $recs] == 0 || [lindex $recs 0 1] ne $header} {
        dict lappend r messages "$path: the first record is not the header \"$header\""
        return $r
    }
    set last [lindex $recs end 1]
    if {![regexp {^total ([0-9]+) notpass ([0-9]+)$} $last -> tn tk]} {
        dict lappend r messages "$path: no closing \"total N notpass K\" record (cut table?)"
        return $r
    }
    set rows [dict create]
    set notpass 0
    foreach rec [lrange $recs 1 end-1] {
        lassign $rec n t
        if {![regexp {^(\S+)\s+(\S+)\s+(PASS|FAIL|ERROR)\s+(PASS|FAIL|ERROR)\s+(PASS|FAIL|ERROR)\s+(PASS|FAIL|ERROR)\s+(.*)$} $t -> prim point v1 v2 v3 v4 args]} {
            dict lappend r messages "unparsed line $n in $path: $t"
            return $r
        }
        set key "$prim $point"
        if {[dict exists $rows $key]} {
            dict lappend r messages "$path: point $key listed twice"
            return $r
        }
        dict set rows $key [dict create verdicts [list $v1 $v2 $v3 $v4] args $args]
        foreach v [list $v1 $v2 $v3 $v4] { if {$v ne "PASS"} { incr notpass; break } }
    }
    dict set r rows $rows
    if {$tn != [dict size $rows] || $tk != $notpass} {
        dict lappend r messages "$path: total record ($tn points, $tk not PASS) disagrees with the rows ([dict size $rows], $notpass)"
        return $r
    }
    set want [dict create]
    foreach row $points {
        lassign $row prim point args
        dict set want "$prim $point" $args
    }
    set bad {}
    dict for {key a} $want {
        if {![dict exists $rows $key]} {
            lappend bad "sweep point $key missing from $path"
        } elseif {[catch {list {*}[dict get $rows $key args]} ta] || $ta ne [list {*}$a]} {
            lappend bad "point $key: table arguments {[dict get $rows $key args]} are not the sweep's {$a}"
        }
    }
    dict for {key -} $rows {
        if {![dict exists $want $key]} { lappend bad "row $key is not a point of the sweep" }
    }
    if {[llength $bad] > 0} {
        dict set r messages $bad
        return $r
    }
    set msgs {}
    set gates {magic_drc klayout_drc lvs ring}
    dict for {key row} $rows {
        foreach g $gates v [dict get $row verdicts] {
            if {$v ne "PASS"} { lappend msgs "$key: $g $v" }
        }
    }
    dict set r messages $msgs
    dict set r verdict [expr {[llength $msgs] == 0 ? "PASS" : "FAIL"}]
    return $r
}

if {[info exists ::argv0] && [file tail $::argv0] eq "primtable.tcl"} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root spec primitives.tcl]
    set path [expr {[llength $::argv] ? [lindex $::argv 0] : [file join $root build primitives signoff.txt]}]
    set r [deskim::primtable::judge $path $deskim::sweep::points]
    puts "primitives: [dict get $r verdict]"
    foreach m [dict get $r messages] { puts "  $m" }
    exit [expr {[dict get $r verdict] eq "PASS" ? 0 : 1}]
}
