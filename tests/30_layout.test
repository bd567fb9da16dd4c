# The layout gates on the real track-and-hold, and on damaged copies of its sources
# (tests/cases/damage/*.tcl, each a deliberate test bug applied to a copy under
# build/cases/, never to the project). Each copy is built and checked by the
# project's own flow scripts: Magic layout, Magic DRC in drc(full), the kit's
# KLayout deck with feol/beol/offgrid/seal/floating_met, netgen LVS through the
# positional wrapper. Flow-level faults are planted the same way into a copy of a flow
# script (tests/cases/flow/*.tcl): Magic DRC run in drc(fast) must read as ERROR.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks signoff.tcl]

set ::magic [list magic -dnull -noconsole -rcfile \
    [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

# A copy of the sources the flow reads, with one damage applied.
proc damaged_copy {name} {
    set d [case_dir layout/$name]
    foreach sub {tech primitives cells flow checks spec} {
        file copy [file join $::root $sub] [file join $d $sub]
    }
    set ::copy $d
    source [file join $::cases damage $name.tcl]
    return $d
}
# Used by the damage scripts: replace one exact text, once, in a file of the copy.
proc damage {rel old new} {
    set path [file join $::copy $rel]
    spit $path [replace_once [slurp $path] $old $new]
}
# Run a command in a folder; returns its exit status (output kept in a log).
proc run_in {dir log args} {
    set rc [catch {exec {*}$args > [file join $dir $log] 2>@1} msg opts]
    if {$rc == 0} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    return -1
}
# The flow steps of one copy, as one shell command run in the copy's folder: Magic
# layout, Magic DRC, KLayout DRC (one thread), LVS; each step's output in a log, the
# LVS flow's exit status in lvs.rc, and the file `done` written last.
proc copy_steps {steps} {
    set m [join $::magic " "]
    set c "mkdir -p build/layout build/drc; $m flow/layout.tcl > layout.out 2>&1"
    if {"drc" in $steps} {
        append c "; $m flow/drc_magic.tcl > drc_magic.out 2>&1"
        append c "; DESKIM_THREADS=1 sh flow/drc_klayout.sh > drc_klayout.out 2>&1"
    }
    if {"lvs" in $steps} { append c "; sh flow/lvs.sh > lvs.out 2>&1; echo \$? > lvs.rc" }
    return "$c; touch done"
}
# Build every damaged copy of `cases` ({name steps ...}) up front, DESKIM_TEST_JOBS
# (default 2) at a time in the background; the tests then read what each copy's flow
# wrote (check_copy). Waiting is bounded by a count of one-second polls.
proc prebuild {cases} {
    set jobs [expr {[info exists ::env(DESKIM_TEST_JOBS)] ? $::env(DESKIM_TEST_JOBS) : 2}]
    set queue {}
    foreach {name steps} $cases {
        # a damage that does not apply is kept for its test to report (check_copy)
        if {[catch {damaged_copy $name} d]} {
            set ::copy_error([file join $::build cases layout $name]) $d
            continue
        }
        lappend queue [list $d $steps]
    }
    set running {}
    set polls 0
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $queue]} {
            lassign [lindex $queue 0] d steps
            set queue [lrange $queue 1 end]
            exec sh -c "cd '$d' && ([copy_steps $steps])" > [file join $d steps.out] 2>@1 &
            lappend running $d
        }
        after 1000
        if {[incr polls] > 3600} { error "prebuild: copies not done after 3600 polls: $running" }
        set still {}
        foreach d $running { if {![file exists [file join $d done]]} { lappend still $d } }
        set running $still
    }
}
# Check a copy built by prebuild (or, when it was not, build it here); returns a dict:
# layout drc_magic drc_klayout lvs (PASS | FAIL | ERROR; layout is PASS when the GDS
# was written) and lvs_msgs (the messages of the LVS reader). lvs is the readers'
# verdict, held against the flow's exit status: FAIL only when a reader says FAIL
# (never ERROR) and the flow failed.
proc check_copy {d {steps {drc lvs}}} {
    if {[info exists ::copy_error($d)]} { error "damaged copy $d: $::copy_error($d)" }
    if {![file exists [file join $d done]]} {
        exec sh -c "cd '$d' && ([copy_steps $steps])" > [file join $d steps.out] 2>@1
    }
    set old [pwd]
    cd $d
    set r [dict create]
    set gds [file join $d build layout tah.gds]
    dict set r layout [expr {[file exists $gds] && [file size $gds] > 0 ? "PASS" : "ERROR"}]
    if {"drc" in $steps} {
        dict set r drc_magic [dict get [deskim::signoff::magic_drc build/drc/magic.rpt] verdict]
        dict set r drc_klayout [dict get [deskim::signoff::klayout_drc build/drc/klayout.lyrdb] verdict]
    }
    if {"lvs" in $steps} {
        set rc [expr {[file readable lvs.rc] ? [string trim [slurp lvs.rc]] : -1}]
        if {![string is integer -strict $rc]} { set rc -1 }
        set jr [deskim::signoff::lvs_json build/lvs/tah.json tah_pos]
        set j [dict get $jr verdict]
        set o [dict get [deskim::signoff::port_order build/lvs/tah_lvs.spice cells/tah.spice tah] verdict]
        dict set r lvs_msgs [dict get $jr messages]
        # the flow's exit status and the two readers must agree; a reader's ERROR
        # (a report missing a section) is never counted as a FAIL
        if {$j eq "ERROR" || $o eq "ERROR"} {
            dict set r lvs ERROR
        } elseif {$j eq "FAIL" || $o eq "FAIL"} {
            dict set r lvs [expr {$rc != 0 ? "FAIL" : "ERROR"}]
        } else {
            dict set r lvs [expr {$rc == 0 ? "PASS" : "ERROR"}]
        }
    }
    cd $old
    return $r
}

# ---- the real layout, from the main job's reports (make all) ----
test layout-1.1 {Magic DRC in drc(full) of the track-and-hold: 0 errors} -body {
    dict get [deskim::signoff::magic_drc [file join $::build drc magic.rpt]] verdict
} -result PASS
test layout-1.2 {KLayout DRC (kit deck, feol beol offgrid seal floating_met on) of the track-and-hold: 0 violations, groups checked} -body {
    dict get [deskim::signoff::klayout_drc [file join $::build drc klayout.lyrdb]] verdict
} -result PASS
test layout-1.3 {LVS of the track-and-hold (netgen JSON, through the positional wrapper)} -body {
    dict get [deskim::signoff::lvs_json [file join $::build lvs tah.json] tah_pos] verdict
} -result PASS
test layout-1.4 {port order of the extracted and the schematic subcircuit} -body {
    dict get [deskim::signoff::port_order [file join $::build lvs tah_lvs.spice] \
        [file join $::root cells tah.spice] tah] verdict
} -result PASS
# Every MiM device line of a netlist: a list of {l w}, as Magic writes them.
proc mim_sizes {net} {
    lmap {- l w} [regexp -all -line -inline {sky130_fd_pr__cap_mim_m3_1 .*l=([0-9.]+) w=([0-9.]+)} $net] {list $l $w}
}
# 1 when there are exactly nc MiMs and every one is chw x chl (cells/tah_params.tcl).
proc mims_drawn {sizes params} {
    if {[llength $sizes] != [dict get $params nc]} { return 0 }
    foreach s $sizes {
        lassign $s cl cw
        if {abs($cw - [dict get $params chw]) >= 1e-6 || abs($cl - [dict get $params chl]) >= 1e-6} { return 0 }
    }
    return 1
}
test layout-1.0 {the MiM size check: nc MiMs of the drawn size pass; one MiM missing, one too many, or one of them 5 nm off in w or in l (either one, the others right) fail} -body {
    set p [dict create nc 2 chw 22.9 chl 22.9]
    list [mims_drawn {{22.9 22.9} {22.9 22.9}} $p] [mims_drawn {{22.9 22.9}} $p] \
         [mims_drawn {{22.9 22.9} {22.9 22.9} {22.9 22.9}} $p] \
         [mims_drawn {{22.9 22.905} {22.9 22.9}} $p] [mims_drawn {{22.9 22.9} {22.9 22.895}} $p] \
         [mims_drawn {{22.905 22.9} {22.9 22.9}} $p] [mims_drawn {{22.9 22.9} {22.895 22.9}} $p]
} -result {1 0 0 0 0 0 0}
test layout-1.5 {the extracted devices and their sizes are those of cells/tah_params.tcl (the switch as 3*nu fingers of wu/2, C_H as nc MiMs each chw x chl)} -body {
    source [file join $::root cells tah_params.tcl]
    set net [slurp [file join $::build lvs tah_lvs.spice]]
    set ws [lsort -real [lmap {- w} [regexp -all -line -inline {sky130_fd_pr__nfet_g5v0d10v5 .*w=([0-9.]+)} $net] {set w}]]
    set wp [lmap {- w} [regexp -all -line -inline {sky130_fd_pr__pfet_g5v0d10v5 .*w=([0-9.]+)} $net] {set w}]
    set wf [expr {[dict get $tah_params wu] / 2.0}]
    set wi [dict get $tah_params wi]
    set want [lsort -real [concat [list $wi] [lrepeat [expr {3 * [dict get $tah_params nu]}] $wf]]]
    set same [expr {[llength $ws] == [llength $want]}]
    foreach a $ws b $want { if {$a eq "" || $b eq "" || abs($a - $b) > 1e-6} { set same 0 } }
    list $same \
         [expr {[llength $wp] == 1 && abs([lindex $wp 0] - 2 * $wi) < 1e-6}] \
         [mims_drawn [mim_sizes $net] $tah_params]
} -result {1 1 1}

test layout-1.6 {the R+C netlist for simulation: every MiM (nc of them) at its drawn size, and the clk and clkb couplings to out both kept} -body {
    source [file join $::root cells tah_params.tcl]
    set net [slurp [file join $::build extract tah_rc.spice]]
    set ok [expr {[llength [mim_sizes $net]] > 0}]
    set c {}
    foreach pair {{clk out} {clkb out}} {
        set v 0
        foreach {- a b val} [regexp -all -line -inline {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f} $net] {
            if {[lsort [list $a $b]] eq [lsort $pair]} { set v [expr {$v + $val}] }
        }
        lappend c [expr {$v > 0}]
    }
    list $ok [mims_drawn [mim_sizes $net] $tah_params] {*}$c
} -result {1 1 1 1}

# ---- every damaged copy of the DRC and LVS cases below, built up front ----
set ::prebuilt {drc_met1_space drc}
foreach name {lvs_w_up_past lvs_w_up_inside lvs_w_down_past lvs_w_down_inside lvs_l_up_past
              lvs_l_up_inside lvs_l_down_past lvs_l_down_inside lvs_port_swap lvs_short lvs_open} {
    lappend ::prebuilt $name {drc lvs}
}
if {[catch {prebuild $::prebuilt} err]} { puts "30_layout.test: prebuild: $err" }

# ---- DRC: a spacing cut just under a rule; missing and garbled input ----
test layout-2.1 {metal1 spacing cut 5 nm under met1.2: Magic and KLayout both fail} -body {
    set r [check_copy [file join $::build cases layout drc_met1_space] drc]
    list [dict get $r layout] [dict get $r drc_magic] [dict get $r drc_klayout]
} -result {PASS FAIL FAIL}
test layout-2.2 {KLayout DRC of a missing GDS, and of a GDS cut in half: the flow fails, no pass} -body {
    set d [case_dir layout/gds_garbled]
    set gds [file join $::build layout tah.gds]
    set f [open $gds rb]; set bytes [read $f]; close $f
    set f [open [file join $d cut.gds] wb]
    puts -nonewline $f [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $f
    set rc1 [run_in $d k1.out sh [file join $::root flow drc_klayout.sh] [file join $d nothere.gds] [file join $d k1.lyrdb]]
    set rc2 [run_in $d k2.out sh [file join $::root flow drc_klayout.sh] [file join $d cut.gds] [file join $d k2.lyrdb]]
    list [expr {$rc1 != 0}] [expr {$rc2 != 0}] \
         [dict get [deskim::signoff::klayout_drc [file join $d k1.lyrdb]] verdict] \
         [dict get [deskim::signoff::klayout_drc [file join $d k2.lyrdb]] verdict]
} -result {1 1 ERROR ERROR}
test layout-2.3 {Magic DRC with no layout to load: no report, ERROR} -body {
    set d [case_dir layout/nomag]
    foreach sub {tech primitives cells flow checks spec} { file copy [file join $::root $sub] [file join $d $sub] }
    set old [pwd]; cd $d
    set rc [run_in $d drc.out {*}$::magic flow/drc_magic.tcl]
    cd $old
    list [expr {$rc != 0}] [dict get [deskim::signoff::magic_drc [file join $d build drc magic.rpt]] verdict]
} -result {1 ERROR}

# ---- LVS: sizes just past and just inside netgen's 1 % tolerance, ports swapped,
# a short and an open; DRC of the same copy stays clean ----
set lvscases {
    lvs_w_up_past     FAIL
    lvs_w_up_inside   PASS
    lvs_w_down_past   FAIL
    lvs_w_down_inside PASS
    lvs_l_up_past     FAIL
    lvs_l_up_inside   PASS
    lvs_l_down_past   FAIL
    lvs_l_down_inside PASS
    lvs_port_swap     FAIL
    lvs_short         FAIL
    lvs_open          FAIL
}
# A short and an open change the connectivity: netgen's pair `tah` then does not
# match and has no 'pins' entry; their FAIL must come from the mismatch (messages on
# devices or nets), not from a missing section.
proc mismatch_named {r} {
    set m [dict get $r lvs_msgs]
    expr {[llength $m] > 0 && [regexp {(device count differs|net count differs|unmatched nets|unmatched devices)} [join $m \n]]
          && ![regexp {has no '} [join $m \n]]}
}
set i 0
foreach {name want} $lvscases {
    incr i
    if {$name in {lvs_short lvs_open}} {
        test layout-3.$i "$name: LVS $want from the mismatch logic (messages on devices or nets), Magic and KLayout DRC of the same copy clean" -body {
            set r [check_copy [file join $::build cases layout $name]]
            list [dict get $r layout] [dict get $r drc_magic] [dict get $r drc_klayout] [dict get $r lvs] [mismatch_named $r]
        } -result [list PASS PASS PASS $want 1]
        continue
    }
    test layout-3.$i "$name: LVS $want, Magic and KLayout DRC of the same copy clean" -body {
        set r [check_copy [file join $::build cases layout $name]]
        list [dict get $r layout] [dict get $r drc_magic] [dict get $r drc_klayout] [dict get $r lvs]
    } -result [list PASS PASS PASS $want]
}
test layout-3.20 {LVS with the extracted netlist missing: the flow fails and the reader says ERROR} -body {
    set d [case_dir layout/lvs_nonetlist]
    set rc [run_in $d lvs.out sh -c "cd [file join $d] && mkdir -p cells && touch cells/tah.spice && sh [file join $::root flow lvs.sh]"]
    list [expr {$rc != 0}] [dict get [deskim::signoff::lvs_json [file join $d build lvs tah.json] tah_pos] verdict]
} -result {1 ERROR}

# ---- the flow scripts themselves: Magic DRC style read back, KLayout top cell ----
# A copy of the flow with build/layout from the main job (no layout rebuilt); `patch`
# names a deliberate test bug in tests/cases/flow/ applied to the copy.
proc flow_copy {name {patch ""}} {
    set d [case_dir layout/$name]
    foreach sub {flow checks} { file copy [file join $::root $sub] [file join $d $sub] }
    file mkdir [file join $d build layout]
    foreach f {tah.mag tah.gds} {
        file copy [file join $::build layout $f] [file join $d build layout $f]
    }
    set ::copy $d
    if {$patch ne ""} { source [file join $::cases flow $patch.tcl] }
    return $d
}
test layout-4.1 {Magic DRC run in drc(fast) by a patched copy of flow/drc_report.tcl (called by flow/drc_magic.tcl): the report reads the style back, the reader says ERROR} -body {
    set d [flow_copy drc_fast drc_fast]
    set old [pwd]; cd $d
    run_in $d drc.out {*}$::magic flow/drc_magic.tcl
    cd $old
    set rpt [file join $d build drc magic.rpt]
    list [regexp -line {^style drc\(fast\)$} [slurp $rpt]] [dict get [deskim::signoff::magic_drc $rpt] verdict]
} -result {1 ERROR}
test layout-4.2 {Magic DRC by the unpatched copy: style drc(full) read back, PASS (the control of layout-4.1)} -body {
    set d [flow_copy drc_full]
    set old [pwd]; cd $d
    run_in $d drc.out {*}$::magic flow/drc_magic.tcl
    cd $old
    set rpt [file join $d build drc magic.rpt]
    list [regexp -line {^style drc\(full\)$} [slurp $rpt]] [dict get [deskim::signoff::magic_drc $rpt] verdict]
} -result {1 PASS}
test layout-4.3 {KLayout DRC of the track-and-hold GDS with a top cell it does not hold: the flow fails, ERROR; with tah: PASS} -body {
    set d [case_dir layout/klayout_top]
    set gds [file join $::build layout tah.gds]
    set rc1 [run_in $d k1.out sh [file join $::root flow drc_klayout.sh] $gds [file join $d k1.lyrdb] nosuchcell]
    set rc2 [run_in $d k2.out sh [file join $::root flow drc_klayout.sh] $gds [file join $d k2.lyrdb] tah]
    list [expr {$rc1 != 0}] [dict get [deskim::signoff::klayout_drc [file join $d k1.lyrdb]] verdict] \
         $rc2 [dict get [deskim::signoff::klayout_drc [file join $d k2.lyrdb]] verdict]
} -result {1 ERROR 0 PASS}

cleanupTests
