# The gates of `make all` and the kit check, run cheaply: the closing step
# (`make gates`, checks/verdicts.tcl) on verdict files written by these tests; `make all`
# and `make drc lvs` in copies of the repository with PATH stripped to a folder without
# the EDA tools (every tool fails at once, so no flow runs in full); the kit checked by
# name in the Makefile and in flow/layout.tcl; Magic DRC in the wrong technology.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root checks signoff.tcl]

set ::gates {magic-drc klayout-drc lvs port-order ring primitives mim figures}

# Run make in `dir` without the variables of a make this test may run under, with
# PATH replaced when `path` is given. Returns {exit-status output}.
proc make_in {dir path args} {
    set envargs {-u MAKEFLAGS -u MAKELEVEL -u MFLAGS -u MAKEOVERRIDES -u DESKIM_GATES}
    if {$path ne ""} { lappend envargs PATH=$path }
    set rc [catch {exec env {*}$envargs make --no-print-directory -C $dir {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    list $rc $out
}
# A folder of verdict files: {gate verdict ...}; verdict "-" writes no file.
proc verdict_dir {name verdicts} {
    set d [case_dir gates/$name]
    foreach {g v} $verdicts {
        if {$v ne "-"} { spit [file join $d $g.verdict] "$v\n" }
    }
    return $d
}
proc all_pass {} { set v {}; foreach g $::gates { lappend v $g PASS }; return $v }
# A copy of what the Makefile reads (no build folder).
proc repo_copy {name} {
    set d [case_dir gates/$name]
    file copy [file join $::root Makefile] [file join $d Makefile]
    foreach sub {flow checks spec cells tech primitives benches} {
        file copy [file join $::root $sub] [file join $d $sub]
    }
    return $d
}
# A folder of links to the given tools only: a PATH without the others.
proc tool_bin {name tools} {
    set b [case_dir gates/$name]
    foreach t $tools {
        set p [auto_execok $t]
        if {$p eq ""} { error "test setup: no $t on PATH" }
        file link -symbolic [file join $b $t] [lindex $p 0]
    }
    return $b
}
# Shell tools the Makefile and the flow scripts call; none of magic, klayout, netgen, ngspice.
set ::plain_tools {make bash sh tclsh rm mkdir dirname cat env date timeout tail git}

# ---- the closing step ----
test gates-1.1 {make gates: every verdict PASS exits 0 (the control)} -body {
    set d [verdict_dir allpass [all_pass]]
    lindex [make_in $::root "" gates G=$d] 0
} -result 0
test gates-1.2 {make gates: one gate FAIL (lvs) exits non-zero and names it} -body {
    set d [verdict_dir onefail [dict replace [all_pass] lvs FAIL]]
    lassign [make_in $::root "" gates G=$d] rc out
    list [expr {$rc != 0}] [regexp -line {^  lvs +FAIL} $out] [regexp {gates: FAILED \(lvs FAIL\)} $out]
} -result {1 1 1}
test gates-1.3 {make gates: one verdict file missing (figures) is a gate not run: non-zero} -body {
    set d [verdict_dir onemissing [dict replace [all_pass] figures -]]
    lassign [make_in $::root "" gates G=$d] rc out
    list [expr {$rc != 0}] [regexp -line {^  figures +NOT RUN} $out]
} -result {1 1}
test gates-1.4 {make gates: an ERROR, an unreadable and an empty verdict file each exit non-zero} -body {
    set out {}
    foreach {name v} {oneerror ERROR garbled PASSED empty ""} {
        set d [verdict_dir $name [all_pass]]
        spit [file join $d magic-drc.verdict] $v
        lappend out [expr {[lindex [make_in $::root "" gates G=$d] 0] != 0}]
    }
    set out
} -result {1 1 1}
test gates-1.5 {make gates: an empty folder (nothing ran) exits non-zero, every gate NOT RUN} -body {
    set d [verdict_dir none {}]
    lassign [make_in $::root "" gates G=$d] rc out
    list [expr {$rc != 0}] [regexp -all -line {^  \S+ +NOT RUN} $out]
} -result [list 1 [llength $::gates]]

# ---- make all with no EDA tool on PATH (ngspice missing among them) ----
test gates-2.1 {make all with magic, klayout, netgen and ngspice missing: runs every step, prints every gate, exits non-zero} -body {
    set d [repo_copy all_notools]
    set bin [tool_bin all_notools-bin $::plain_tools]
    lassign [make_in $d $bin all] rc out
    set printed {}
    foreach g $::gates {
        if {[regexp -line "^  $g +(NOT RUN|ERROR|FAIL)" $out]} { lappend printed $g }
    }
    list [expr {$rc != 0}] [regexp {figures: GATE FAILED} $out] $printed \
         [regexp -line {^gates: FAILED} $out] [regexp {: PASS} $out] \
         [string trim [lindex [split [slurp [file join $d build gates figures.verdict]] \n] 0]]
} -result [list 1 1 $::gates 1 0 ERROR]

# ---- every gate deletes its old report: no PASS from the last run ----
test gates-2.2 {make drc lvs with magic, klayout and netgen missing, after a run that passed: no PASS, old reports gone, verdicts ERROR} -body {
    set d [repo_copy stale]
    set bin [tool_bin stale-bin $::plain_tools]
    # the sources older than the layout, so that make does not rebuild the layout
    set old [expr {[clock seconds] - 3600}]
    foreach f [glob -directory $d -type f * */* */*/*] { file mtime $f $old }
    file mkdir [file join $d build layout] [file join $d build drc] [file join $d build lvs] [file join $d build gates]
    foreach f {tah.mag tah.gds} {
        file copy [file join $::build layout $f] [file join $d build layout $f]
        file mtime [file join $d build layout $f] [expr {[clock seconds] - 60}]
    }
    # the reports and verdicts of a run that passed
    file copy [file join $::cases signoff magic_clean.rpt] [file join $d build drc magic.rpt]
    file copy [file join $::cases signoff clean.rdb.xml] [file join $d build drc klayout.lyrdb]
    file copy [file join $::build lvs tah.json] [file join $d build lvs tah.json]
    file copy [file join $::build lvs tah_lvs.spice] [file join $d build lvs tah_lvs.spice]
    foreach g {magic-drc klayout-drc lvs port-order} { spit [file join $d build gates $g.verdict] "PASS\n" }
    set before [list [deskim::signoff::magic_drc [file join $d build drc magic.rpt]] \
        [deskim::signoff::klayout_drc [file join $d build drc klayout.lyrdb]]]
    lassign [make_in $d $bin -k drc lvs] rc out
    set verdicts {}
    foreach g {magic-drc klayout-drc lvs port-order} {
        set p [file join $d build gates $g.verdict]
        lappend verdicts [expr {[file exists $p] ? [lindex [split [slurp $p] \n] 0] : "none"}]
    }
    list [lmap r $before {dict get $r verdict}] [expr {$rc != 0}] [regexp {: PASS} $out] \
         [file exists [file join $d build drc magic.rpt]] [file exists [file join $d build drc klayout.lyrdb]] \
         [file exists [file join $d build lvs tah.json]] [file exists [file join $d build lvs tah_lvs.spice]] \
         $verdicts [file exists [file join $d build layout tah.gds]]
} -result {{PASS PASS} 1 0 0 0 0 0 {ERROR ERROR ERROR ERROR} 1}

# ---- the kit, checked by name before anything runs ----
test gates-3.1 {make all with PDK=nokit stops at once, names the kit, writes nothing} -body {
    set d [repo_copy nokit]
    lassign [make_in $d "" all PDK=nokit] rc out
    list [expr {$rc != 0}] [regexp {kit 'nokit' is not a kit of this project} $out] [file exists [file join $d build]]
} -result {1 1 0}
test gates-3.2 {make layout with PDK_ROOT on a folder without sky130A stops at once, names it, writes nothing} -body {
    set d [repo_copy emptykit]
    set empty [case_dir gates/emptykit-root]
    lassign [make_in $d "" layout PDK_ROOT=$empty] rc out
    list [expr {$rc != 0}] [regexp "kit sky130A not found under PDK_ROOT=$empty" $out] [file exists [file join $d build]]
} -result {1 1 0}
set ::nokit_rc [file join $::build cases gates-empty.magicrc]
spit $::nokit_rc "# no technology: Magic starts in its built-in tech minimum\n"
test gates-3.3 {flow/layout.tcl in Magic without the kit (tech minimum): exits non-zero, names the tech, leaves no .mag or .gds} -body {
    set d [repo_copy layout_minimum]
    file mkdir [file join $d build layout]
    spit [file join $d build layout tah.mag] "magic\ntech minimum\n"
    spit [file join $d build layout tah.gds] ""
    set rc [catch {exec sh -c "cd $d && magic -dnull -noconsole -rcfile $::nokit_rc flow/layout.tcl" 2>@1} out]
    list $rc [regexp {Magic runs tech 'minimum', not the kit sky130A} $out] \
         [glob -nocomplain -directory [file join $d build layout] *]
} -result {1 1 {}}
test gates-3.4 {flow/drc_magic.tcl in Magic without the kit: no report (the old one deleted), the reader says ERROR} -body {
    set d [repo_copy drc_minimum]
    file mkdir [file join $d build layout] [file join $d build drc]
    file copy [file join $::build layout tah.mag] [file join $d build layout tah.mag]
    file copy [file join $::cases signoff magic_clean.rpt] [file join $d build drc magic.rpt]
    set rc [catch {exec sh -c "cd $d && magic -dnull -noconsole -rcfile $::nokit_rc flow/drc_magic.tcl" 2>@1} out]
    list $rc [file exists [file join $d build drc magic.rpt]] \
         [dict get [deskim::signoff::magic_drc [file join $d build drc magic.rpt]] verdict]
} -result {1 0 ERROR}


# ---- the ring and primitives gates through checks/gate.tcl ----
# Reports written here in the ring check's and the sweep table's formats.
proc gate_run {d args} {
    set rc [catch {exec tclsh [file join $::root checks gate.tcl] -gates $d {*}$args 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] 2] }
    set v [expr {[file exists [file join $d [lindex $args 0].verdict]] ? [string trim [lindex [split [slurp [file join $d [lindex $args 0].verdict]] \n] 0]] : "none"}]
    list $rc $v
}
test gates-4.1 {ring gate: a PASS report passes; a report with one FAIL device fails; a missing report and a PASS report with a non-zero exit status are ERROR} -body {
    set d [case_dir gates/ring]
    spit [file join $d pass.txt] "# ringcheck gds x top t\nDEVICE 1 PASS nmos diff (0,0)-(1,1) gates 1 hvi: closed p-tap ring contacted on b t l r\nSUMMARY PASS devices 1 pass 1 fail 0\n"
    spit [file join $d fail.txt] "# ringcheck gds x top t\nDEVICE 1 PASS nmos diff (0,0)-(1,1) gates 1 hvi: closed p-tap ring contacted on b t l r\nDEVICE 2 FAIL nmos diff (5,0)-(6,1) gates 1 hvi: no closed p-tap ring encloses the diffusion\nSUMMARY FAIL devices 2 pass 1 fail 1\n"
    list [gate_run $d ring [file join $d pass.txt] 0] [gate_run $d ring [file join $d fail.txt] 1] \
         [gate_run $d ring [file join $d nothere.txt] 2] [gate_run $d ring [file join $d pass.txt] 1]
} -result {{0 PASS} {1 FAIL} {1 ERROR} {1 ERROR}}
test gates-4.2 {primitives gate: the main job's table passes; a table with one point FAIL fails; a cut table is ERROR} -body {
    set d [case_dir gates/prims]
    set t [slurp [file join $::build primitives signoff.txt]]
    set lines [split [string trimright $t \n] \n]
    # one point's LVS verdict FAIL (the fifth field of the first point's record)
    set k [lsearch -regexp $lines {^unitswitch }]
    set l [lindex $lines $k]
    set l [regsub {^(\S+\s+\S+\s+\S+\s+\S+\s+)PASS} $l {\1FAIL}]
    if {![string match "*FAIL*" $l]} { error "test setup: no verdict replaced in '$l'" }
    set last [lindex $lines end]
    regexp {^total ([0-9]+) notpass 0$} $last -> n
    spit [file join $d fail.txt] "[join [lreplace [lreplace $lines $k $k $l] end end "total $n notpass 1"] \n]\n"
    spit [file join $d cut.txt] "[join [lrange $lines 0 3] \n]\n"
    list [gate_run $d primitives [file join $::build primitives signoff.txt]] \
         [gate_run $d primitives [file join $d fail.txt]] [gate_run $d primitives [file join $d cut.txt]]
} -result {{0 PASS} {1 FAIL} {1 ERROR}}

cleanupTests
