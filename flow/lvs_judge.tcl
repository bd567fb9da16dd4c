# Deskim flow: judge netgen's LVS JSON (tclsh, no packages).
#   tclsh flow/lvs_judge.tcl build/lvs/lvs.json build/lvs/lvs.rpt ?build/lvs/tah.spice?
# The verdict comes from the JSON, not from netgen's "match uniquely" line:
# for the top comparison (name tah/tah) the device classes and counts and
# the net counts must be equal, badnets and badelements empty, no
# "properties" entry (netgen lists property mismatches there), and the pin
# name lists equal.  With the extracted netlist given, its .subckt tah pin
# order must be: in out clk vdd vss.  Writes the report and exits 0 on a clean match, 1
# otherwise.

# --- minimal JSON reader: objects -> dict, arrays -> list ---------------
proc jparse {s} {
    set i 0
    set v [jvalue $s i]
    return $v
}
proc jws {s iv} {
    upvar $iv i
    while {$i < [string length $s] && [string is space [string index $s $i]]} { incr i }
}
proc jvalue {s iv} {
    upvar $iv i
    jws $s i
    set ch [string index $s $i]
    switch -- $ch {
        "\{" {
            incr i
            set d [dict create]
            jws $s i
            if {[string index $s $i] eq "\}"} { incr i; return $d }
            while 1 {
                set k [jvalue $s i]
                jws $s i
                if {[string index $s $i] ne ":"} { error "json: ':' expected at $i" }
                incr i
                dict set d $k [jvalue $s i]
                jws $s i
                set ch [string index $s $i]
                incr i
                if {$ch eq "\}"} { return $d }
                if {$ch ne ","} { error "json: ',' or '\}' expected at $i" }
            }
        }
        "\[" {
            incr i
            set l {}
            jws $s i
            if {[string index $s $i] eq "\]"} { incr i; return $l }
            while 1 {
                lappend l [jvalue $s i]
                jws $s i
                set ch [string index $s $i]
                incr i
                if {$ch eq "\]"} { return $l }
                if {$ch ne ","} { error "json: ',' or '\]' expected at $i" }
            }
        }
        "\"" {
            incr i
            set out ""
            while {[set c [string index $s $i]] ne "\""} {
                if {$c eq ""} { error "json: unterminated string" }
                if {$c eq "\\"} { incr i; set c [string index $s $i] }
                append out $c
                incr i
            }
            incr i
            return $out
        }
        default {
            if {[regexp {\A(?:-?[0-9.eE+-]+|true|false|null)} [string range $s $i end] tok]} {
                incr i [string length $tok]
                return $tok
            }
            error "json: unexpected '$ch' at $i"
        }
    }
}

lassign $argv jfile rfile xfile
set f [open $jfile]; set txt [read $f]; close $f
set all [jparse $txt]
set top {}
foreach e $all {
    if {[dict exists $e name]} { set top $e }
}
set problems {}
set lines {}
if {$top eq ""} {
    lappend problems "no named comparison in the JSON"
} else {
    lappend lines "circuits [dict get $top name]"
    lassign [dict get $top devices] d1 d2
    set c1 [dict create]; set c2 [dict create]
    foreach d $d1 { dict set c1 [lindex $d 0] [lindex $d 1] }
    foreach d $d2 { dict set c2 [lindex $d 0] [lindex $d 1] }
    lappend lines "devices layout [lsort -stride 2 -index 0 $c1]"
    lappend lines "devices schematic [lsort -stride 2 -index 0 $c2]"
    if {[lsort -stride 2 -index 0 $c1] ne [lsort -stride 2 -index 0 $c2]} {
        lappend problems "device classes/counts differ"
    }
    lassign [dict get $top nets] n1 n2
    lappend lines "nets $n1 $n2"
    if {$n1 != $n2} { lappend problems "net counts differ ($n1 vs $n2)" }
    foreach k {badnets badelements} {
        set v [expr {[dict exists $top $k] ? [dict get $top $k] : {}}]
        lappend lines "$k [llength $v]"
        if {[llength $v]} { lappend problems "$k: $v" }
    }
    set pr [expr {[dict exists $top properties] ? [dict get $top properties] : {}}]
    lappend lines "property_errors [llength $pr]"
    if {[llength $pr]} { lappend problems "property errors: $pr" }
    lassign [dict get $top pins] p1 p2
    lappend lines "pins layout $p1"
    lappend lines "pins schematic $p2"
    if {[lsort $p1] ne [lsort $p2]} { lappend problems "pin lists differ" }
}
if {$xfile ne ""} {
    set f [open $xfile]; set x [read $f]; close $f
    if {[regexp -line {^\.subckt\s+tah\s+(.*)$} $x -> plist]} {
        set plist [string trim $plist]
        lappend lines "subckt_pins $plist"
        if {$plist ne "in out clk vdd vss"} {
            lappend problems "extracted pin order \"$plist\" is not \"in out clk vdd vss\""
        }
    } else {
        lappend problems "no .subckt tah in $xfile"
    }
}
set verdict [expr {[llength $problems] ? "FAIL" : "MATCH"}]
set f [open $rfile w]
puts $f "lvs $verdict"
foreach l $lines { puts $f $l }
foreach p $problems { puts $f "problem $p" }
close $f
puts "lvs: $verdict ([llength $problems] problems; report $rfile)"
foreach p $problems { puts "  $p" }
exit [expr {$verdict eq "MATCH" ? 0 : 1}]
