# Deskim sign-off report readers: Magic DRC, KLayout DRC (the kit's sky130A_mr.drc),
# netgen LVS (its -json report) and the subcircuit port order. Each returns a dict
# with verdict PASS | FAIL | ERROR and a list of messages. ERROR: the report is
# missing, empty or garbled, or it shows that the check did not run in full.
package require json

namespace eval deskim::signoff {
    # KLayout: rule categories that must be in the report, one set per rule group of
    # $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc switched on by
    # -rd feol=1 -rd beol=1 -rd offgrid=1 -rd seal=1 -rd floating_met=1 (flow/drc_klayout.sh).
    # Without a group's switch the deck declares none of its categories and still
    # reports 0 violations. seal: the ring-shaped contact and via rules, declared under
    # beol when seal is on; floating_met: metal that touches no via, m1.x to m5.x.
    variable klayout_groups {
        feol         {difftap.1 poly.1a poly.2 licon.1 hvi.1 hvntm.1 nwell.1 capm.1}
        beol         {li.1 ct.1 m1.1 m1.2 via.1a m2.1 via2.1a m3.1 via3.1 m4.1}
        offgrid      {poly_OFFGRID diff_OFFGRID m1_OFFGRID m4_OFFGRID}
        seal         {ct.3 ct.3_a ct.3_b via.3 via.3_a via.3_b via2.3 via2.3_a via2.3_b via4.3 via4.3_a via4.3_b}
        floating_met {m1.x m2.x m3.x m4.x m5.x}
    }
    # and at least this many categories in all (the deck declares 253 with the five groups,
    # 237 with feol, beol and offgrid only)
    variable klayout_min_categories 245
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
        lappend msgs "only [llength $names] rule categories checked (at least $klayout_min_categories expected: was the deck run with feol, beol, offgrid, seal and floating_met on?)"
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

# The names in one side of netgen's "badnets" or "badelements" list: a list of
# groups, each group a pair {first second}, each side a list of {name connections}.
proc deskim::signoff::bad_names {groups side} {
    set out {}
    foreach g $groups {
        foreach item [lindex $g $side] { lappend out [lindex $item 0] }
    }
    return $out
}

# netgen's -json report. `top` is the cell compared; every circuit pair in the report
# must match with no property error, and no device of the top pair may be one of
# the project's own cells (a black box). The first netlist is the layout's, the
# second the schematic's (flow/lvs.sh). Returns PASS/FAIL/ERROR.
# The mismatch is judged first, pair by pair: device counts by class, net counts,
# badnets and badelements, each a FAIL message naming the devices or nets. netgen
# writes no 'pins' entry for a pair that does not match (it then flattens the cell
# into its parent); there the FAIL stands on the mismatch. A pair with no mismatch
# and no 'pins' entry is ERROR: its pins were never compared.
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
        foreach key {devices nets badnets badelements} {
            if {![dict exists $circ $key]} {
                return [result ERROR [list "$path: circuit $n1 has no '$key' entry"]]
            }
        }
        if {$n1 eq $top || $n2 eq $top} { set found 1 }
        set mismatch {}
        if {$n1 ne $n2} { lappend mismatch "circuits $n1 and $n2 compared" }
        # devices: {class count} per side; netgen pads a side with
        # "(no matching element)" 0 where the other has a class it lacks
        lassign [dict get $circ devices] d1 d2
        set count [dict create]
        foreach side {0 1} dl [list $d1 $d2] {
            foreach d $dl {
                lassign $d cls k
                if {[string match "(no matching*" $cls]} continue
                if {![dict exists $count $cls]} { dict set count $cls {0 0} }
                dict set count $cls [lreplace [dict get $count $cls] $side $side $k]
            }
        }
        dict for {cls k} $count {
            if {[lindex $k 0] != [lindex $k 1]} {
                lappend mismatch "$n1: device count differs: $cls [lindex $k 0] (layout) vs [lindex $k 1] (schematic)"
            }
        }
        if {[lsort $d1] ne [lsort $d2] && [llength $mismatch] == 0} {
            lappend mismatch "$n1: devices differ: {[lsort $d1]} vs {[lsort $d2]}"
        }
        lassign [dict get $circ nets] e1 e2
        if {$e1 != $e2} { lappend mismatch "$n1: net count differs: $e1 (layout) vs $e2 (schematic)" }
        set bn [dict get $circ badnets]
        if {[llength $bn] > 0} {
            lappend mismatch "$n1: unmatched nets: layout {[join [bad_names $bn 0] {, }]} vs schematic {[join [bad_names $bn 1] {, }]}"
        }
        set be [dict get $circ badelements]
        if {[llength $be] > 0} {
            lappend mismatch "$n1: unmatched devices: layout {[join [bad_names $be 0] {, }]} vs schematic {[join [bad_names $be 1] {, }]}"
        }
        lappend msgs {*}$mismatch
        if {[dict exists $circ properties] && [llength [dict get $circ properties]] > 0} {
            foreach pair [dict get $circ properties] {
                lappend msgs "$n1: property error: [string map {\n { }} $pair]"
            }
        }
        if {[dict exists $circ pins]} {
            lassign [dict get $circ pins] p1 p2
            if {[lsort $p1] ne [lsort $p2] || "(no matching pin)" in $p1 || "(no matching pin)" in $p2} {
                lappend msgs "$n1: pins differ: {$p1} vs {$p2}"
            }
        } elseif {[llength $mismatch] == 0} {
            return [result ERROR [list "$path: circuit $n1 matched but has no 'pins' entry (pins not compared)"]]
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
        if {[string match "(no matching*" $dev]} continue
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
