# Self-tests of the sign-off report readers (checks/signoff.tcl, checks/gate.tcl) on
# reports in tests/cases/signoff: made by the kit's KLayout deck (with all five rule
# groups, and with some left off) and by netgen with the kit's setup on small layouts
# and netlists of the project (make_rdb.sh, make_lvs.sh there; the short, open and
# extra-device cases through the positional wrapper of flow/lvs.sh), and Magic report
# texts written for these tests.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks signoff.tcl]
set ::sc [file join $::cases signoff]

proc verdict {kind args} {
    dict get [deskim::signoff::$kind {*}$args] verdict
}
# A copy of a case file cut after `n` characters (a garbled report).
proc cut_copy {name n} {
    set d [case_dir readers-cut-$name]
    set t [slurp [file join $::sc $name]]
    spit [file join $d $name] [string range $t 0 [expr {$n - 1}]]
    return [file join $d $name]
}

test readers-1.1 {Magic: total 0 in drc(full) passes} -body {
    verdict magic_drc [file join $::sc magic_clean.rpt]
} -result PASS
test readers-1.2 {Magic: errors fail, and their rules are listed} -body {
    set r [deskim::signoff::magic_drc [file join $::sc magic_fail.rpt]]
    list [dict get $r verdict] [dict get $r count] [lindex [dict get $r messages] 1]
} -result {FAIL 3 {3: Metal1 spacing < 0.14um (met1.2)}}
test readers-1.3 {Magic: a check in drc(fast) is not sign-off (ERROR)} -body {
    verdict magic_drc [file join $::sc magic_fast.rpt]
} -result ERROR
test readers-1.4 {Magic: two totals, a garbled total, no total, missing and empty report are ERROR} -body {
    set d [case_dir readers-magic-empty]
    spit [file join $d empty.rpt] ""
    list [verdict magic_drc [file join $::sc magic_twototals.rpt]] \
         [verdict magic_drc [file join $::sc magic_garbled.rpt]] \
         [verdict magic_drc [file join $::sc magic_nototal.rpt]] \
         [verdict magic_drc [file join $::sc nothere.rpt]] \
         [verdict magic_drc [file join $d empty.rpt]]
} -result {ERROR ERROR ERROR ERROR ERROR}

test readers-2.1 {KLayout: clean layout, all five rule groups checked: PASS} -body {
    verdict klayout_drc [file join $::sc clean.rdb.xml]
} -result PASS
test readers-2.2 {KLayout: a metal1 spacing 5 nm under m1.2 is a FAIL naming the rule} -body {
    set r [deskim::signoff::klayout_drc [file join $::sc m1space.rdb.xml]]
    list [dict get $r verdict] [dict get $r count] [lindex [dict get $r messages] 1]
} -result {FAIL 1 {m1.2: 1}}
test readers-2.3 {KLayout: the deck run without its group switches checked nothing: ERROR, not 0} -body {
    verdict klayout_drc [file join $::sc nogroups.rdb.xml]
} -result ERROR
test readers-2.4 {KLayout: front-end group only (back end, off-grid, seal and floating metal not checked): ERROR} -body {
    verdict klayout_drc [file join $::sc feolonly.rdb.xml]
} -result ERROR
test readers-2.6 {KLayout: four groups on and floating_met off: ERROR naming the floating-metal group} -body {
    set r [deskim::signoff::klayout_drc [file join $::sc nofloat.rdb.xml]]
    list [dict get $r verdict] [dict get $r messages]
} -result {ERROR {{rule group floating_met not checked: no category m1.x, m2.x, m3.x, m4.x, m5.x}}}
test readers-2.7 {KLayout: a report lacking one category of the seal group (via2.3_b): ERROR naming it} -body {
    set d [case_dir readers-klayout-seal]
    set t [replace_once [slurp [file join $::sc clean.rdb.xml]] {<name>via2.3_b</name>} {<name>other</name>}]
    spit [file join $d noseal.rdb.xml] $t
    set r [deskim::signoff::klayout_drc [file join $d noseal.rdb.xml]]
    list [dict get $r verdict] [dict get $r messages]
} -result {ERROR {{rule group seal not checked: no category via2.3_b}}}
test readers-2.5 {KLayout: a report cut short, a missing report: ERROR} -body {
    list [verdict klayout_drc [cut_copy clean.rdb.xml 20000]] \
         [verdict klayout_drc [cut_copy m1space.rdb.xml 37000]] \
         [verdict klayout_drc [file join $::sc nothere.rdb.xml]]
} -result {ERROR ERROR ERROR}

test readers-3.1 {LVS: same circuit passes} -body {
    verdict lvs_json [file join $::sc lvs_pass.json] top
} -result PASS
test readers-3.2 {LVS: a W past tolerance "matches uniquely" in netgen's words, and FAILs here on its property entry} -body {
    verdict lvs_json [file join $::sc lvs_prop.json] top
} -result FAIL
test readers-3.3 {LVS: a gate on another net fails} -body {
    verdict lvs_json [file join $::sc lvs_net.json] top
} -result FAIL
test readers-3.4 {LVS: garbled, cut, missing JSON and a report without the top cell are ERROR} -body {
    set d [case_dir readers-lvs]
    spit [file join $d garbled.json] "\[\{\"name\": \[\"top\", \"top\"\], \"devices\": "
    list [verdict lvs_json [file join $d garbled.json] top] \
         [verdict lvs_json [cut_copy lvs_pass.json 200] top] \
         [verdict lvs_json [file join $::sc nothere.json] top] \
         [verdict lvs_json [file join $::sc lvs_pass.json] othertop]
} -result {ERROR ERROR ERROR ERROR}
test readers-3.5 {LVS: a report with a key removed is ERROR} -body {
    set d [case_dir readers-lvs-key]
    set t [slurp [file join $::sc lvs_pass.json]]
    set t [replace_once $t {"badelements"} {"badthings"}]
    spit [file join $d nokey.json] $t
    verdict lvs_json [file join $d nokey.json] top
} -result ERROR
test readers-3.6 {LVS: a device of an own cell in the top circuit (a black box) fails} -body {
    set d [case_dir readers-lvs-bb]
    set t [slurp [file join $::sc lvs_pass.json]]
    regsub -all {"sky130_fd_pr__nfet_g5v0d10v5", 2} $t {"tah_switch", 2} t
    spit [file join $d bb.json] $t
    verdict lvs_json [file join $d bb.json] top
} -result FAIL

# LVS through the positional wrapper of flow/lvs.sh, as the flow runs it: netgen
# writes no 'pins' entry for the inner pair `top` that does not match. The mismatch
# decides (FAIL, naming nets and devices), never the missing entry.
proc lvs_msgs {name} {
    set r [deskim::signoff::lvs_json [file join $::sc $name] top_pos]
    list [dict get $r verdict] [join [dict get $r messages] \n]
}
test readers-3.7 {LVS: a short (nets a and c merged): FAIL on the net count and the unmatched nets, naming them} -body {
    lassign [lvs_msgs lvs_short.json] v m
    list $v [regexp -line {^top: net count differs: 4 \(layout\) vs 3 \(schematic\)$} $m] \
         [regexp -line {^top: unmatched nets: layout \{a, c\} vs schematic \{a, \(no matching net\)\}$} $m] \
         [regexp {pins} $m]
} -result {FAIL 1 1 0}
test readers-3.8 {LVS: an open (net c cut, c2 on its own): FAIL on the net count and the unmatched nets, naming c2} -body {
    lassign [lvs_msgs lvs_open.json] v m
    list $v [regexp -line {^top: net count differs: 4 \(layout\) vs 5 \(schematic\)$} $m] \
         [regexp -line {^top: unmatched nets: .*schematic \{a, c, c2\}$} $m] \
         [regexp {pins} $m]
} -result {FAIL 1 1 0}
test readers-3.9 {LVS: one device more: FAIL naming the device class and the unmatched device} -body {
    lassign [lvs_msgs lvs_extra.json] v m
    list $v [regexp -line {^top: device count differs: sky130_fd_pr__pfet_g5v0d10v5 0 \(layout\) vs 1 \(schematic\)$} $m] \
         [regexp -line {^top: unmatched devices: .*sky130_fd_pr__pfet_g5v0d10v5:M3} $m]
} -result {FAIL 1 1}
test readers-3.10 {LVS: the netgen cases of a short and an open lack 'pins' for the pair top (what the reader must decide without)} -body {
    set out {}
    foreach name {lvs_short.json lvs_open.json} {
        set data [::json::json2dict [slurp [file join $::sc $name]]]
        foreach circ $data {
            if {[dict exists $circ name] && [lindex [dict get $circ name] 0] eq "top"} {
                lappend out [dict exists $circ pins]
            }
        }
    }
    set out
} -result {0 0}
test readers-3.11 {LVS: a pair that matched but has no 'pins' entry is ERROR (pins never compared)} -body {
    set d [case_dir readers-lvs-nopins]
    set t [slurp [file join $::sc lvs_pass.json]]
    if {![regsub {("badelements": \[\s*\]),\s*"pins": \[.*\]\s*\}\s*\]\s*$} $t "\\1\n  \}\n\]\n" t]} {
        error "damage: no pins entry after badelements"
    }
    spit [file join $d nopins.json] $t
    set r [deskim::signoff::lvs_json [file join $d nopins.json] top]
    list [dict get $r verdict] [dict get $r messages]
} -result [list ERROR [list "[file join $::build cases readers-lvs-nopins nopins.json]: circuit top matched but has no 'pins' entry (pins not compared)"]]

test readers-4.1 {port order: same order passes, two ports swapped fails} -body {
    set d [case_dir readers-ports]
    spit [file join $d a.spice] ".subckt tah in out clk vdd vss\n.ends\n"
    spit [file join $d b.spice] ".subckt tah in out clk\n+ vdd vss\n.ends\n"
    spit [file join $d c.spice] ".subckt tah out in clk vdd vss\n.ends\n"
    list [verdict port_order [file join $d a.spice] [file join $d b.spice] tah] \
         [verdict port_order [file join $d a.spice] [file join $d c.spice] tah] \
         [verdict port_order [file join $d a.spice] [file join $d nothere.spice] tah] \
         [verdict port_order [file join $d a.spice] [file join $d b.spice] other]
} -result {PASS FAIL ERROR ERROR}

test readers-5.2 {gate.tcl -gates DIR writes DIR/<gate>.verdict: the verdict first, then the messages} -body {
    set d [case_dir readers-gates]
    set g [file join $::root checks gate.tcl]
    catch {exec tclsh $g -gates $d klayout-drc [file join $::sc clean.rdb.xml]}
    catch {exec tclsh $g -gates $d lvs [file join $::sc lvs_short.json] top_pos}
    catch {exec tclsh $g -gates $d magic-drc [file join $::sc nothere.rpt]}
    list [string trim [slurp [file join $d klayout-drc.verdict]]] \
         [lindex [split [slurp [file join $d lvs.verdict]] \n] 0] \
         [lindex [split [slurp [file join $d lvs.verdict]] \n] 1] \
         [lindex [split [slurp [file join $d magic-drc.verdict]] \n] 0]
} -result {PASS FAIL {top: net count differs: 4 (layout) vs 3 (schematic)} ERROR}
test readers-5.1 {gate.tcl exits 1 on FAIL and ERROR, 0 on PASS} -body {
    set g [file join $::root checks gate.tcl]
    list [catch {exec tclsh $g klayout-drc [file join $::sc clean.rdb.xml]}] \
         [catch {exec tclsh $g klayout-drc [file join $::sc m1space.rdb.xml]}] \
         [catch {exec tclsh $g klayout-drc [file join $::sc nogroups.rdb.xml]}] \
         [catch {exec tclsh $g magic-drc [file join $::sc magic_fail.rpt]}] \
         [catch {exec tclsh $g lvs [file join $::sc lvs_prop.json] top}]
} -result {0 1 1 1 1}

cleanupTests
