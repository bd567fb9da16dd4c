# Deskim sign-off report readers: Magic DRC, KLayout DRC (the kit's sky130A_mr.drc),
# netgen LVS (its -json report) and the subcircuit port order. Each returns a dict
# with verdict PASS | FAIL | ERROR and a list of messages. ERROR: the report is
# missing, empty or garbled, or it shows that the check did not run in full.
package require json

namespace eval deskim::signoff {
    # KLayout: rule categories that must be in the report, one set per rule group
    # switched on by -rd feol=1 -rd beol=1 -rd offgrid=1. Without those switches the
    # deck declares no category and reports 0 violations.
    variable klayout_groups {
        feol    {difftap.1 poly.1a poly.2 licon.1 hvi.1 hvntm.1 nwell.1 capm.1}
        beol    {li.1 ct.1 m1.1 m1.2 via.1a m2.1 via2.1a m3.1 via3.1 m4.1}
        offgrid {poly_OFFGRID diff_OFFGRID m1_OFFGRID m4_OFFGRID}
    }
    # and at least this many categories in all (the deck declares 237 with the three groups)
    variable klayout_min_categories 200
}

proc deskim::signoff::slurp {path} {
    if {![file readable $path]} { return -code error "missing report $path" }
    set f [open $path r]
    set t [read $f]
    close $f
    if {[string trim $t] eq ""} { return -code error "empty report $path" }
    return $t
}

proc deskim::signoff::result {verdict msgs {extra {}}} {
    return [dict merge [dict create verdict $verdict messages $msgs] $extra]
}

# Magic: build/drc/magic.rpt, written by flow/drc_magic.tcl:
#   style <name>          the DRC style that was checked (must be drc(full))
#   total <N>             from `drc list count total` over the whole cell
#   rule <count> <text>   one line per rule that has errors (may be absent when 0)
proc deskim::signoff::magic_drc {path} {
    if {[catch {slurp $path} text]} { return [result ERROR [list $text]] }
    set style {}
    set totals {}
    set rules {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^style (\S+)$} $line -> s]} {
            lappend style $s
        } elseif {[regexp {^total ([0-9]+)$} $line -> n]} {
            lappend totals $n
        } elseif {[regexp {^rule ([0-9]+) (.+)$} $line -> n why]} {
            lappend rules $n $why
        } else {
            return [result ERROR [list "unparsed line in $path: $line"]]
        }
    }
    if {[llength $style] != 1 || [lindex $style 0] ne "drc(full)"} {
        return [result ERROR [list "report does not show exactly one check in style drc(full) (style: $style)"]]
    }
    if {[llength $totals] != 1} {
        return [result ERROR [list "report has [llength $totals] total lines, expected 1"]]
    }
    set n [lindex $totals 0]
    if {$n == 0} {
        return [result PASS {} [dict create count 0]]
    }
    set msgs [list "$n Magic DRC errors"]
    foreach {c why} $rules { lappend msgs "$c: $why" }
    return [result FAIL $msgs [dict create count $n]]
}

# KLayout: the .lyrdb report of sky130A_mr.drc.
proc deskim::signoff::klayout_drc {path} {
    variable klayout_groups
    variable klayout_min_categories
    if {[catch {slurp $path} text]} { return [result ERROR [list $text]] }
    if {![regexp {<report-database>.*</report-database>} $text]} {
        return [result ERROR [list "$path is not a complete KLayout report database"]]
    }
    if {![regexp {<categories>} $text]} {
        return [result ERROR [list "$path has no categories section"]]
    }
    # categories are declared as <category><name>..</name>; items only refer to them
    set names {}
    foreach {- n} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $text] {
        lappend names $n
    }
    set msgs {}
    if {[llength $names] < $klayout_min_categories} {
        lappend msgs "only [llength $names] rule categories checked (at least $klayout_min_categories expected: was the deck run with feol, beol and offgrid on?)"
    }
    foreach {group want} $klayout_groups {
        set missing {}
        foreach w $want { if {$w ni $names} { lappend missing $w } }
        if {[llength $missing] > 0} {
            lappend msgs "rule group $group not checked: no category [join $missing {, }]"
        }
    }
    if {[llength $msgs] > 0} { return [result ERROR $msgs] }
    if {![regexp {<items>(.*)</items>} $text -> items] && ![regexp {<items/>} $text]} {
        return [result ERROR [list "$path has no items section"]]
    }
    if {![info exists items]} { set items "" }
    set count [dict create]
    set n 0
    foreach {- c} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>} $items] {
        dict incr count $c
        incr n
    }
    set opened [regexp -all {<item>} $items]
    if {$opened != $n} {
        return [result ERROR [list "$path: $opened items but $n with a category"]]
    }
    if {$n == 0} {
        return [result PASS {} [dict create count 0 categories [llength $names]]]
    }
    set msgs [list "$n KLayout DRC violations"]
    dict for {c k} $count { lappend msgs "$c: $k" }
    return [result FAIL $msgs [dict create count $n categories [llength $names]]]
}

# The port list of subcircuit `cell` in a SPICE file (continuation lines joined).
proc deskim::signoff::subckt_ports {path cell} {
    set text [slurp $path]
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest] &&
            [string equal -nocase $name $cell]} {
            set ports {}
            foreach tok $rest {
                if {[string first = $tok] >= 0} break
                lappend ports [string tolower $tok]
            }
            return $ports
        }
    }
    return -code error "no .subckt $cell in $path"
}

# netgen's -json report. `top` is the cell compared; every circuit pair in the report
# must match with no property error, and no device of the top pair may be one of
# the project's own cells (a black box). Returns PASS/FAIL/ERROR.
proc deskim::signoff::lvs_json {path top} {
    if {[catch {slurp $path} text]} { return [result ERROR [list $text]] }
    if {[catch {::json::json2dict $text} data]} {
        return [result ERROR [list "$path is not valid JSON: $data"]]
    }
    set msgs {}
    set used {}
    set found 0
    foreach circ $data {
        if {![dict exists $circ name]} continue
        lassign [dict get $circ name] n1 n2
        foreach key {devices nets badnets badelements pins} {
            if {![dict exists $circ $key]} {
                return [result ERROR [list "$path: circuit $n1 has no '$key' entry"]]
            }
        }
        if {$n1 eq $top || $n2 eq $top} { set found 1 }
        if {$n1 ne $n2} { lappend msgs "circuits $n1 and $n2 compared" }
        lassign [dict get $circ devices] d1 d2
        set s1 [lsort $d1]
        set s2 [lsort $d2]
        if {$s1 ne $s2} { lappend msgs "$n1: devices differ: {$s1} vs {$s2}" }
        lassign [dict get $circ nets] e1 e2
        if {$e1 != $e2} { lappend msgs "$n1: nets differ: $e1 vs $e2" }
        if {[llength [dict get $circ badnets]] > 0} { lappend msgs "$n1: unmatched nets" }
        if {[llength [dict get $circ badelements]] > 0} { lappend msgs "$n1: unmatched devices" }
        if {[dict exists $circ properties] && [llength [dict get $circ properties]] > 0} {
            foreach pair [dict get $circ properties] {
                lappend msgs "$n1: property error: [string map {\n { }} $pair]"
            }
        }
        lassign [dict get $circ pins] p1 p2
        if {[lsort $p1] ne [lsort $p2] || "(nomatchingpin)" in $p1 || "(nomatchingpin)" in $p2} {
            lappend msgs "$n1: pins differ: {$p1} vs {$p2}"
        }
        foreach d [concat $d1 $d2] {
            lappend used [list $n1 [lindex $d 0]]
        }
    }
    # A device that is not the kit's must be an own cell compared in this report
    # (netgen compares subcircuits first, then uses them as devices); anything else
    # is a black box.
    set compared {}
    foreach circ $data {
        if {[dict exists $circ name]} { lappend compared {*}[dict get $circ name] }
    }
    foreach u [lsort -unique $used] {
        lassign $u n1 dev
        if {![string match sky130_fd_pr__* $dev] && $dev ni $compared} {
            lappend msgs "$n1: device '$dev' is neither a kit device nor a compared cell (a black box)"
        }
    }
    if {!$found} {
        return [result ERROR [list "$path: no comparison of $top"]]
    }
    if {[llength $msgs] > 0} { return [result FAIL $msgs] }
    return [result PASS {}]
}

# Ports of the layout's and the schematic's subcircuit in the same order.
proc deskim::signoff::port_order {layout_netlist schematic_netlist cell} {
    if {[catch {subckt_ports $layout_netlist $cell} p1]} { return [result ERROR [list $p1]] }
    if {[catch {subckt_ports $schematic_netlist $cell} p2]} { return [result ERROR [list $p2]] }
    if {[llength $p1] == 0} { return [result ERROR [list "no ports on $cell in $layout_netlist"]] }
    if {$p1 ne $p2} {
        return [result FAIL [list "port order differs: layout {$p1}, schematic {$p2}"]]
    }
    return [result PASS {}]
}
