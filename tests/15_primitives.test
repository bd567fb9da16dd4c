# The primitive sweep (spec/primitives.tcl, make primitives): its sign-off table
# build/primitives/signoff.txt, the table's reader (checks/primtable.tcl) on garbled
# and missing copies, the parameter range checks of the primitives at and just past
# each limit, and planted faults (tests/cases/primfaults/*.tcl, each a deliberate
# test bug applied to a copy of the sources) run through flow/primitives.tcl on
# one point. The table is written by `make primitives`; this file does not build it.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root spec primitives.tcl]
source [file join $::root checks primtable.tcl]
source [file join $::root tech rules.tcl]
foreach f {base mos guard switch mimcap ringmos} { source [file join $::root primitives $f.tcl] }

set ::ptable [file join $::build primitives signoff.txt]
set ::magic [list magic -dnull -noconsole -rcfile \
    [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

proc ptverdict {path} { dict get [deskim::primtable::judge $path $deskim::sweep::points] verdict }

# An all-PASS table of the sweep, written the way flow/primitives.tcl writes it.
proc clean_table {} {
    set t "# table written by tests/15_primitives.test\nprimitive point magic_drc klayout_drc lvs ring args\n"
    foreach row $deskim::sweep::points {
        lassign $row prim point args
        append t [format "%-10s %-8s PASS      PASS        PASS  PASS  %s" $prim $point [list {*}$args]] \n
    }
    append t "total [llength $deskim::sweep::points] notpass 0\n"
    return $t
}
proc table_case {name text} {
    set d [case_dir primtable]
    set p [file join $d $name.txt]
    spit $p $text
    return $p
}

# ---- the table of make primitives ----
test prim-1.1 {the sign-off table of make primitives exists and passes: every sweep point, four PASS} -body {
    set r [deskim::primtable::judge $::ptable $deskim::sweep::points]
    list [dict get $r verdict] [dict get $r messages]
} -result {PASS {}}
test prim-1.2 {every point of the sweep is a row of the table, in sweep order, with four PASS} -body {
    set rows {}
    foreach line [split [slurp $::ptable] \n] {
        if {[regexp {^(unitswitch|guardring)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> p n a b c d]} {
            lappend rows [list $p $n $a $b $c $d]
        }
    }
    set want {}
    foreach row $deskim::sweep::points { lappend want [list {*}[lrange $row 0 1] PASS PASS PASS PASS] }
    expr {$rows eq $want ? "ok" : "table rows $rows"}
} -result ok
test prim-1.3 {the sweep: each primitive has its smallest, track-and-hold, large and off-default points; both ring kinds} -body {
    set names {}
    foreach row $deskim::sweep::points { lappend names [deskim::sweep::cell $row] }
    set miss {}
    foreach c {unitswitch_min unitswitch_tah unitswitch_large unitswitch_off
               guardring_p_min guardring_p_tah guardring_p_large guardring_p_off
               guardring_n_min guardring_n_tah guardring_n_large guardring_n_off} {
        if {$c ni $names} { lappend miss $c }
    }
    set miss
} -result {}
test prim-1.4 {every sweep point is legal for its proc's parameter table} -body {
    set bad {}
    foreach row $deskim::sweep::points {
        lassign $row prim point args
        set proc [expr {$prim eq "unitswitch" ? "unitswitch" : "ringmos"}]
        if {[catch {if {$proc eq "ringmos"} { deskim::ringmos_check $args } else { deskim::getparams $proc $args }} m]} {
            lappend bad "$prim $point: $m"
        }
    }
    set bad
} -result {}
test prim-1.5 {the smallest points are the limits: one grid step less of each value is refused} -body {
    set g [deskim::rule x.1b]
    set out {}
    foreach row $deskim::sweep::points {
        lassign $row prim point args
        if {$point ni {min p_min n_min}} continue
        set keys [expr {$prim eq "unitswitch" ? {wf l} : {w pitch dw dl}}]
        foreach k $keys {
            set a [dict create {*}$args]
            set v [expr {[dict exists $a -$k] ? [dict get $a -$k] : [lindex [lsearch -inline -index 0 [deskim::paramtable ringmos] $k] 1]}]
            dict set a -$k [format %.3f [expr {$v - $g}]]
            if {$prim eq "unitswitch"} {
                set rc [catch {deskim::getparams unitswitch $a} m o]
            } else {
                set rc [catch {deskim::ringmos_check $a} m o]
            }
            lappend out "$point $k [expr {$rc ? [lindex [dict get $o -errorcode] 2] : "accepted"}]"
        }
        if {$prim eq "unitswitch"} {
            set a [dict create {*}$args]
            dict set a -nu [expr {[dict get $a -nu] - 1}]
            lappend out "$point nu [expr {[catch {deskim::getparams unitswitch $a}] ? "refused" : "accepted"}]"
        }
    }
    set out
} -result {{min wf wf} {min l l} {min nu refused} {p_min w w} {p_min pitch pitch} {p_min dw dw} {p_min dl dl} {n_min w w} {n_min pitch pitch} {n_min dw dw} {n_min dl dl}}

# ---- the table's reader on damaged tables ----
test prim-2.1 {reader: the clean table of the sweep passes} -body {
    ptverdict [table_case clean [clean_table]]
} -result PASS
test prim-2.2 {reader: a missing and an empty table are ERROR} -body {
    list [ptverdict [file join $::build cases primtable nothere.txt]] [ptverdict [table_case empty ""]]
} -result {ERROR ERROR}
test prim-2.3 {reader: the table cut in half is ERROR} -body {
    set t [clean_table]
    ptverdict [table_case cut [string range $t 0 [expr {[string length $t] / 2}]]]
} -result ERROR
test prim-2.4 {reader: one point's row deleted (total adjusted) is ERROR} -body {
    set t [clean_table]
    set t [regsub -line {^guardring  n_off .*\n} $t ""]
    set t [regsub {total 12 } $t {total 11 }]
    set r [deskim::primtable::judge [table_case dropped $t] $deskim::sweep::points]
    list [dict get $r verdict] [lindex [dict get $r messages] 0]
} -result {ERROR {sweep point guardring n_off missing from *dropped.txt}} -match glob
test prim-2.5 {reader: one verdict FAIL (total adjusted) is FAIL and names the point and gate} -body {
    set t [replace_once [clean_table] "unitswitch off      PASS      PASS        PASS  PASS" "unitswitch off      PASS      PASS        FAIL  PASS"]
    set t [regsub {notpass 0} $t {notpass 1}]
    set r [deskim::primtable::judge [table_case onefail $t] $deskim::sweep::points]
    list [dict get $r verdict] [dict get $r messages]
} -result {FAIL {{unitswitch off: lvs FAIL}}}
test prim-2.6 {reader: an ERROR verdict is not a pass} -body {
    set t [replace_once [clean_table] "guardring  p_min    PASS      PASS" "guardring  p_min    PASS      ERROR"]
    ptverdict [table_case oneerror [regsub {notpass 0} $t {notpass 1}]]
} -result FAIL
test prim-2.7 {reader: a garbled verdict word, a row without the total line, a total that disagrees are ERROR} -body {
    set t [clean_table]
    list [ptverdict [table_case word [replace_once $t "unitswitch tah      PASS" "unitswitch tah      PAS"]]] \
         [ptverdict [table_case nototal [regsub {total 12 notpass 0\n} $t ""]]] \
         [ptverdict [table_case badtotal [regsub {total 12} $t {total 13}]]] \
         [ptverdict [table_case badnotpass [regsub {notpass 0} $t {notpass 2}]]]
} -result {ERROR ERROR ERROR ERROR}
test prim-2.8 {reader: a point with other arguments, a row not in the sweep, a row twice, no header are ERROR} -body {
    set t [clean_table]
    set extra [regsub {total 12} [string map [list "guardring  n_off " "guardring  n_more "] \
        [regexp -inline -line {^guardring  n_off .*\n} $t]] {}]
    list [ptverdict [table_case args [replace_once $t {-wf 1.895 -l 0.5} {-wf 1.9 -l 0.5}]]] \
         [ptverdict [table_case extra [regsub {total 12} [string map [list "total" "${extra}total"] $t] {total 13}]]] \
         [ptverdict [table_case twice [regsub {total 12} [string map [list "total" "[regexp -inline -line {^guardring  n_off .*\n} $t]total"] $t] {total 13}]]] \
         [ptverdict [table_case nohead [replace_once $t "primitive point magic_drc klayout_drc lvs ring args\n" ""]]]
} -result {ERROR ERROR ERROR ERROR}

# ---- parameter range checks: refused just past each limit, the limit accepted ----
proc refused {proc args} {
    if {$proc eq "ringmos"} {
        set rc [catch {deskim::ringmos_check $args} m o]
    } else {
        set rc [catch {deskim::getparams $proc $args} m o]
    }
    if {!$rc} { return accepted }
    return [list [dict get $o -errorcode] $m]
}
proc names_rule {res rule} {
    lassign $res code msg
    list $code [expr {[string first $rule $msg] >= 0 ? "names $rule" : "does not name $rule: $msg"}]
}
test prim-3.1 {guardring -w: 0.40 refused naming licon.7, 0.41 (licon.1 + 2*licon.7) accepted} -body {
    list [names_rule [refused guardring -w 0.40] licon.7] [names_rule [refused guardring -w 0.405] licon.7] [refused guardring -w 0.41]
} -result {{{DESKIM PARAM w} {names licon.7}} {{DESKIM PARAM w} {names licon.7}} accepted}
test prim-3.2 {guardring -pitch: 0.35 and 0.355 refused naming mcon.2, 0.36 (mcon.1 + mcon.2) accepted} -body {
    list [names_rule [refused guardring -pitch 0.35] mcon.2] [names_rule [refused guardring -pitch 0.355] mcon.2] [refused guardring -pitch 0.36]
} -result {{{DESKIM PARAM pitch} {names mcon.2}} {{DESKIM PARAM pitch} {names mcon.2}} accepted}
test prim-3.3 {guardring -inner: a side of 0.265 refused naming licon.2, 0.27 (2*licon.1 + 2*licon.2 - w) accepted} -body {
    list [names_rule [refused guardring -inner {0 0 0.265 1}] licon.2] [refused guardring -inner {0 0 0.27 0.27}]
} -result {{{DESKIM PARAM inner} {names licon.2}} accepted}
test prim-3.4 {guardring -kind: only p and n} -body {
    lindex [refused guardring -kind x] 0
} -result {DESKIM PARAM kind}
test prim-3.5 {unitswitch -nu: 3, 1 and 0 refused (even, at least 2: the dummy is split in two halves), 2 accepted} -body {
    list [names_rule [refused unitswitch -nu 3] even] [lindex [refused unitswitch -nu 1] 0] [lindex [refused unitswitch -nu 0] 0] [refused unitswitch -nu 2]
} -result {{{DESKIM PARAM nu} {names even}} {DESKIM PARAM nu} {DESKIM PARAM nu} accepted}
test prim-3.6 {unitswitch -l: 0.495 refused naming poly.13, 0.5 accepted} -body {
    list [names_rule [refused unitswitch -l 0.495] poly.13] [refused unitswitch -l 0.5]
} -result {{{DESKIM PARAM l} {names poly.13}} accepted}
test prim-3.7 {unitswitch -wf: 0.415 refused naming difftap.2, 0.42 accepted} -body {
    list [names_rule [refused unitswitch -wf 0.415] difftap.2] [refused unitswitch -wf 0.42]
} -result {{{DESKIM PARAM wf} {names difftap.2}} accepted}
test prim-3.8 {unitswitch -lead: 0.295 refused naming met3.1, 0.3 accepted; an off-grid wf refused} -body {
    list [names_rule [refused unitswitch -lead 0.295] met3.1] [refused unitswitch -lead 0.3] [lindex [refused unitswitch -wf 1.6021] 0]
} -result {{{DESKIM PARAM lead} {names met3.1}} accepted {DESKIM PARAM wf}}
test prim-3.9 {ringmos (guard-ring point): device dw 0.415 and dl 0.495 refused under their own names naming difftap.2 and poly.13; ring w 0.40 refused} -body {
    list [names_rule [refused ringmos -dw 0.415] difftap.2] [names_rule [refused ringmos -dl 0.495] poly.13] \
         [lindex [refused ringmos -w 0.40] 0] [refused ringmos -dw 0.42 -dl 0.5 -w 0.41 -pitch 0.36] \
         [lindex [refused ringmos -size {1}] 0]
} -result {{{DESKIM PARAM dw} {names difftap.2}} {{DESKIM PARAM dl} {names poly.13}} {DESKIM PARAM w} accepted {DESKIM PARAM size}}
test prim-3.10 {ringmos -size: the smallest inner box accepted, one grid step narrower or lower refused (Magic run)} -body {
    set d [case_dir primitives-size]
    catch {exec {*}$::magic [file join $::cases primitives size_limit.tcl] > [file join $d size.log] 2>@1}
    set out {}
    foreach line [split [slurp [file join $d size.log]] \n] {
        if {[regexp {^SIZE (p|n) (\S+) (\S+) (ok|\{DESKIM PARAM size\})} $line -> k w h r]} { lappend out "$k $r" }
        if {$line eq "SIZE done"} { lappend out done }
    }
    set out
} -result {{p ok} {p {DESKIM PARAM size}} {p {DESKIM PARAM size}} {n ok} {n {DESKIM PARAM size}} {n {DESKIM PARAM size}} done}

# ---- planted faults through flow/primitives.tcl on a copy, one point each ----
# A copy of the sources the flow reads with one fault applied; returns its folder.
proc fault_copy {name} {
    set d [case_dir primfaults/$name]
    foreach sub {tech primitives spec flow checks} {
        file copy [file join $::root $sub] [file join $d $sub]
    }
    set ::copy $d
    source [file join $::cases primfaults $name.tcl]
    return $d
}
proc damage {rel old new} {
    set path [file join $::copy $rel]
    spit $path [replace_once [slurp $path] $old $new]
}
# Run the flow on one point of a copy; returns {exit-status verdict-row} where the row
# is the point's four verdicts from the copy's table ({} when no row).
proc run_point {d cell} {
    set old [pwd]
    cd $d
    set ::env(DESKIM_POINTS) $cell
    set rc [catch {exec tclsh flow/primitives.tcl > [file join $d flow.log] 2>@1}]
    unset ::env(DESKIM_POINTS)
    cd $old
    set row {}
    set t [file join $d build primitives signoff.txt]
    if {[file exists $t]} {
        lassign [split $cell _] prim
        set point [string range $cell [string length $prim]+1 end]
        foreach line [split [slurp $t] \n] {
            if {[regexp "^$prim\\s+$point\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)" $line -> a b c e]} {
                set row [list $a $b $c $e]
            }
        }
    }
    return [list $rc $row]
}
test prim-4.1 {planted fault: ring one grid step too close to the diffusion (p_min): Magic DRC FAIL, make exits non-zero} -body {
    set d [fault_copy ring_margin_short]
    lassign [run_point $d guardring_p_min] rc row
    list $rc [lindex $row 0] [lindex $row 3]
} -result {1 FAIL PASS}
test prim-4.2 {planted fault: schematic width doubled (n_min): LVS FAIL, make exits non-zero} -body {
    set d [fault_copy schematic_w_double]
    lassign [run_point $d guardring_n_min] rc row
    list $rc $row
} -result {1 {PASS PASS FAIL PASS}}
test prim-4.3 {planted fault: the point's build stops; old passing reports in the copy are not read: all four ERROR} -body {
    set d [fault_copy build_breaks]
    set src [file join $::build primitives guardring_p_min]
    set dst [file join $d build primitives guardring_p_min]
    file mkdir $dst
    # old reports of a passing run (those of make primitives, else the clean copies
    # the test writes), left where the flow writes its own
    foreach f {magic.rpt klayout.lyrdb lvs.json ring.txt guardring_p_min.gds guardring_p_min_lvs.spice guardring_p_min.spice} {
        if {[file exists [file join $src $f]]} { file copy -force [file join $src $f] [file join $dst $f] }
    }
    lassign [run_point $d guardring_p_min] rc row
    list $rc $row [file exists [file join $dst magic.rpt]] [file exists [file join $dst ring.txt]]
} -result {1 {ERROR ERROR ERROR ERROR} 0 1}

cleanupTests
