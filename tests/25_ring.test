# The ring check (checks/ringcheck.sh, checks/ringcheck.py, checks/ringread.tcl):
# every MOS device inside a closed, contacted guard ring of the matching kind.
# Cases: layouts the project draws with its own procs (tests/cases/ring/*.tcl, Magic
# scripts writing GDS under build/cases/ring), damaged copies of them
# (tests/cases/ring/strip.py), and cut or garbled GDS files and reports.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks ringread.tcl]

set ::magic [list magic -dnull -noconsole -rcfile \
    [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set ::ringdir [file join $::build cases ring]

# ring_check GDS TOP ?REPORT? -- the ring check of any GDS, as `sh checks/ringcheck.sh`
# runs it. Returns a dict: rc (exit status), verdict (its last line), devices (PASS or
# FAIL per device, in order), lines (the DEVICE lines), errors (the ERROR lines).
# verdict is the word of the line "ringcheck: PASS|FAIL|ERROR" ({} when there is none).
# For the track-and-hold: ring_check build/layout/tah.gds tah
proc ring_check {gds top {report ""}} {
    if {$report eq ""} { set report [file join $::ringdir reports $top.txt] }
    set rc [catch {exec sh [file join $::root checks ringcheck.sh] $gds $top $report 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set lines [split [regsub {\nchild process exited abnormally$} $out ""] \n]
    set verdict [lindex [regexp -inline -line {^ringcheck: (PASS|FAIL|ERROR)$} [join $lines \n]] 1]
    set devs {}; set dl {}; set errs {}
    foreach l $lines {
        if {[regexp {^DEVICE [0-9]+ (PASS|FAIL) } $l -> v]} { lappend devs $v; lappend dl $l }
        if {[string match "ERROR *" $l]} { lappend errs $l }
    }
    return [dict create rc $rc verdict $verdict devices $devs lines $dl errors $errs]
}
# ring_case NAME -- draw tests/cases/ring/NAME.tcl with Magic (once per test run);
# returns its GDS.
proc ring_case {name} {
    set gds [file join $::ringdir $name.gds]
    if {![info exists ::drawn($name)]} {
        file mkdir $::ringdir
        file delete -force $gds
        catch {exec {*}$::magic [file join $::cases ring $name.tcl] > [file join $::ringdir $name.log] 2>@1}
        set ::drawn($name) 1
    }
    if {![file exists $gds]} { error "ring case $name was not drawn, see [file join $::ringdir $name.log]" }
    return $gds
}
proc brief {r} { list [dict get $r rc] [dict get $r verdict] [dict get $r devices] }

test ring-1.1 {a complete p-tap ring around an NMOS passes} -body {
    brief [ring_check [ring_case p_nmos] p_nmos]
} -result {0 PASS PASS}
test ring-1.2 {a complete n-tap ring in its nwell around a PMOS passes} -body {
    brief [ring_check [ring_case n_pmos] n_pmos]
} -result {0 PASS PASS}
test ring-1.3 {the passing line names the device type, the ring kind and the four sides; the MiM part says it is not built} -body {
    set l [lindex [dict get [ring_check [ring_case n_pmos] n_pmos] lines] 0]
    list [regexp {DEVICE 1 PASS pmos diff \(} $l] [regexp {closed n-tap ring .* contacted on b t l r$} $l] \
         [regexp -line {^NOTBUILT mim-dummy-ring: .*not built} [slurp [file join $::ringdir reports n_pmos.txt]]]
} -result {1 1 1}

test ring-2.1 {one side of the ring removed: FAIL, not closed} -body {
    set r [ring_check [ring_case side_removed] side_removed]
    list {*}[brief $r] [regexp {no closed p-tap ring} [lindex [dict get $r lines] 0]]
} -result {1 FAIL FAIL 1}
test ring-2.2 {a gap of difftap.3 (the smallest tap-to-tap space of the rule table) across one side: FAIL} -body {
    set r [ring_check [ring_case gap_min] gap_min]
    list {*}[brief $r] [regexp {no closed p-tap ring} [lindex [dict get $r lines] 0]]
} -result {1 FAIL FAIL 1}
test ring-2.3 {an NMOS inside an n-tap ring (wrong kind): FAIL, gate in nwell and no p-tap ring} -body {
    set r [ring_check [ring_case wrong_kind] wrong_kind]
    set l [lindex [dict get $r lines] 0]
    list {*}[brief $r] [regexp {NMOS gate \(nsdm\) inside nwell} $l] [regexp {wrong kind} $l]
} -result {1 FAIL FAIL 1 1}
test ring-2.4 {two devices, one ringed and one not: one PASS, one FAIL, exit non-zero} -body {
    set r [ring_check [ring_case two_devices] two_devices]
    list {*}[brief $r] [regexp {DEVICE 2 FAIL nmos diff \(10.000,0.000\)} [lindex [dict get $r lines] 1]]
} -result {1 FAIL {PASS FAIL} 1}
test ring-2.5 {ring closed but one side without contacts (no licon, no mcon): FAIL, names the side} -body {
    set r [ring_check [ring_case uncontacted] uncontacted]
    list {*}[brief $r] [regexp {not contacted on side\(s\) t: no licon$} [lindex [dict get $r lines] 0]]
} -result {1 FAIL FAIL 1}
test ring-2.6 {ring closed but one side without metal1 (Magic drops the mcons with it): FAIL} -body {
    set r [ring_check [ring_case no_metal1] no_metal1]
    list {*}[brief $r] [regexp {not contacted on side\(s\) t: no mcon on its li$} [lindex [dict get $r lines] 0]]
} -result {1 FAIL FAIL 1}
test ring-2.7 {a copy of the passing layout with metal1 cut from the top side, mcons kept: FAIL, no metal1} -body {
    set gds [ring_case p_nmos]
    set l [lindex [dict get [ring_check $gds p_nmos] lines] 0]
    regexp {closed p-tap ring \(([-0-9.]+),([-0-9.]+)\)-\(([-0-9.]+),([-0-9.]+)\)} $l -> x1 y1 x2 y2
    set d [case_dir ring-strip]
    set w 0.41
    set box [format %.3f,%.3f,%.3f,%.3f $x1 [expr {$y2 - $w}] $x2 $y2]
    exec klayout -b -r [file join $::cases ring strip.py] -rd src=$gds -rd dst=[file join $d nom1.gds] \
        -rd top=p_nmos -rd layer=68/20 -rd box=$box
    set r [ring_check [file join $d nom1.gds] p_nmos [file join $d nom1.txt]]
    list {*}[brief $r] [regexp {not contacted on side\(s\) t: no metal1 on its mcon$} [lindex [dict get $r lines] 0]]
} -result {1 FAIL FAIL 1}
test ring-2.8 {the same copy with the tap cut from the top side (licon left on nothing): FAIL, not closed} -body {
    set gds [ring_case p_nmos]
    set l [lindex [dict get [ring_check $gds p_nmos] lines] 0]
    regexp {closed p-tap ring \(([-0-9.]+),([-0-9.]+)\)-\(([-0-9.]+),([-0-9.]+)\)} $l -> x1 y1 x2 y2
    set d [case_dir ring-striptap]
    set box [format %.3f,%.3f,%.3f,%.3f $x1 [expr {$y2 - 0.41}] $x2 $y2]
    exec klayout -b -r [file join $::cases ring strip.py] -rd src=$gds -rd dst=[file join $d notap.gds] \
        -rd top=p_nmos -rd layer=65/44 -rd box=$box
    brief [ring_check [file join $d notap.gds] p_nmos [file join $d notap.txt]]
} -result {1 FAIL FAIL}

test ring-2.9 {the documented command inside klayout gives the same lines and exit status as the wrapper} -body {
    set out {}
    foreach c {p_nmos two_devices no_device} {
        set rep [file join $::ringdir reports kl_$c.txt]
        set rc [catch {exec klayout -b -r [file join $::root checks ringcheck.py] -rd gds=[ring_case $c] -rd top=$c -rd report=$rep 2>@1} o opts]
        if {$rc} { set rc [lindex [dict get $opts -errorcode] 2] }
        ring_check [ring_case $c] $c
        set same [expr {[slurp $rep] eq [slurp [file join $::ringdir reports $c.txt]]}]
        lappend out "$c $rc $same"
    }
    set out
} -result {{p_nmos 0 1} {two_devices 1 1} {no_device 2 1}}

test ring-3.1 {a layout with no device at all is ERROR, never a pass} -body {
    set r [ring_check [ring_case no_device] no_device]
    list {*}[brief $r] [llength [dict get $r errors]]
} -result {2 ERROR {} 1}
test ring-3.2 {a missing GDS is ERROR} -body {
    brief [ring_check [file join $::ringdir nothere.gds] p_nmos]
} -result {2 ERROR {}}
test ring-3.3 {a garbled GDS (the passing one cut in half) is ERROR} -body {
    set gds [ring_case p_nmos]
    set d [case_dir ring-cut]
    set f [open $gds rb]; set b [read $f]; close $f
    set f [open [file join $d half.gds] wb]; puts -nonewline $f [string range $b 0 [expr {[string length $b] / 2}]]; close $f
    brief [ring_check [file join $d half.gds] p_nmos [file join $d half.txt]]
} -result {2 ERROR {}}
test ring-3.4 {a GDS of text, an empty GDS, and a top cell that is not in the GDS are ERROR} -body {
    set d [case_dir ring-garbled]
    spit [file join $d text.gds] "this is not a GDS stream\n"
    spit [file join $d empty.gds] ""
    list [dict get [ring_check [file join $d text.gds] p_nmos [file join $d text.txt]] verdict] \
         [dict get [ring_check [file join $d empty.gds] p_nmos [file join $d empty.txt]] verdict] \
         [brief [ring_check [ring_case p_nmos] nosuchcell [file join $d nocell.txt]]]
} -result {ERROR ERROR {2 ERROR {}}}
test ring-3.5 {ringcheck.sh without its arguments is ERROR} -body {
    set rc [catch {exec sh [file join $::root checks ringcheck.sh] 2>@1} out]
    list $rc [regexp -line {^ringcheck: ERROR$} $out]
} -result {1 1}
test ring-3.6 {the old report is deleted before the run: a failed run leaves no passing report} -body {
    set d [case_dir ring-stale]
    set rep [file join $d stale.txt]
    ring_check [ring_case p_nmos] p_nmos
    file copy [file join $::ringdir reports p_nmos.txt] $rep
    ring_check [file join $d nothere.gds] p_nmos $rep
    dict get [deskim::ringcheck::judge $rep 0] verdict
} -result ERROR

# The report reader on damaged copies of a passing report.
proc report_case {name text} {
    set d [case_dir ring-reports]
    spit [file join $d $name.txt] $text
    return [file join $d $name.txt]
}
test ring-4.1 {reader: the passing report with exit status 0 passes; with exit status 1 or 2 it is ERROR} -body {
    ring_check [ring_case p_nmos] p_nmos
    set rep [file join $::ringdir reports p_nmos.txt]
    list [dict get [deskim::ringcheck::judge $rep 0] verdict] [dict get [deskim::ringcheck::judge $rep 1] verdict] \
         [dict get [deskim::ringcheck::judge $rep 2] verdict]
} -result {PASS ERROR ERROR}
test ring-4.2 {reader: a report cut before its SUMMARY line, an empty and a missing report are ERROR} -body {
    set t [slurp [file join $::ringdir reports p_nmos.txt]]
    set cut [string range $t 0 [expr {[string first SUMMARY $t] - 1}]]
    list [dict get [deskim::ringcheck::judge [report_case cut $cut] 0] verdict] \
         [dict get [deskim::ringcheck::judge [report_case empty ""] 0] verdict] \
         [dict get [deskim::ringcheck::judge [file join $::ringdir reports nothere.txt] 0] verdict]
} -result {ERROR ERROR ERROR}
test ring-4.3 {reader: an unparsed line, a SUMMARY that disagrees with the DEVICE lines, a line after SUMMARY are ERROR} -body {
    set t [slurp [file join $::ringdir reports p_nmos.txt]]
    list [dict get [deskim::ringcheck::judge [report_case unparsed [string map {"DEVICE 1 PASS" "DEVICE 1 PAS"} $t]] 0] verdict] \
         [dict get [deskim::ringcheck::judge [report_case disagree [string map {"devices 1 pass 1" "devices 2 pass 2"} $t]] 0] verdict] \
         [dict get [deskim::ringcheck::judge [report_case after "${t}DEVICE 2 PASS nmos diff x\n"] 0] verdict]
} -result {ERROR ERROR ERROR}
test ring-4.4 {reader: a FAIL report with exit status 1 is FAIL; a PASS summary over a FAIL line is ERROR} -body {
    ring_check [ring_case two_devices] two_devices
    set t [slurp [file join $::ringdir reports two_devices.txt]]
    list [dict get [deskim::ringcheck::judge [file join $::ringdir reports two_devices.txt] 1] verdict] \
         [dict get [deskim::ringcheck::judge [report_case liar [string map {"SUMMARY FAIL" "SUMMARY PASS"} $t]] 0] verdict]
} -result {FAIL ERROR}

test ring-5.1 {the ring check passes on every point of the primitive sweep (reports of make primitives)} -body {
    source [file join $::root spec primitives.tcl]
    set bad {}
    foreach row $deskim::sweep::points {
        set cell [deskim::sweep::cell $row]
        set r [deskim::ringcheck::judge [file join $::build primitives $cell ring.txt] 0]
        if {[dict get $r verdict] ne "PASS"} { lappend bad "$cell [dict get $r verdict]" }
    }
    set bad
} -result {}


# ---- the track-and-hold: the main job's layout, and the planted fault "guard ring
# deleted" (Deskim requirements, Planted faults) on a copy of its layout source ----
test ring-6.1 {the ring check passes on the track-and-hold of the main job (switch strip, MI1, MI2 each in its ring)} -body {
    set r [ring_check [file join $::build layout tah.gds] tah [file join $::ringdir reports tah_main.txt]]
    list [dict get $r rc] [dict get $r verdict] [dict get $r devices]
} -result {0 PASS {PASS PASS PASS}}
test ring-6.2 {planted fault "guard ring deleted" (MI1's ring tap erased on a copy): the ring check fails MI1 alone and exits non-zero} -body {
    set d [case_dir ring/guard_ring_deleted]
    foreach sub {tech primitives cells flow} { file copy [file join $::root $sub] [file join $d $sub] }
    set ::copy $d
    proc damage {rel old new} {
        set path [file join $::copy $rel]
        spit $path [replace_once [slurp $path] $old $new]
    }
    source [file join $::cases faults guard_ring_deleted.tcl]
    set old [pwd]; cd $d
    catch {exec {*}$::magic flow/layout.tcl > [file join $d layout.out] 2>@1}
    cd $old
    set r [ring_check [file join $d build layout tah.gds] tah [file join $d ring.txt]]
    set fails [lsearch -all -inline [dict get $r lines] {DEVICE * FAIL *}]
    list [dict get $r rc] [dict get $r verdict] [lsort [dict get $r devices]] [llength $fails]
} -result {1 FAIL {FAIL PASS PASS} 1}

cleanupTests
