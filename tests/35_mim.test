# The MiM counted once in the extracted netlist (flow/mimbare.tcl, flow/mimfix.tcl,
# flow/extract.tcl) and its check (checks/mimcheck.tcl, gate mim):
#   mim-1.*  the main job's extraction: the check passes on every line of each of the
#            nc MiM units; the correction term is nc times the
#            top-to-bottom capacitance of a bare MiM of one unit's drawn size, extracted here
#            by a Magic run of this test that reads ext2spice's netlist (not the
#            flow's .ext reader); the hold-node capacitance raw and corrected
#   mim-2.*  the checker on copies of committed inputs (tests/cases/mim: summary.txt,
#            raw.spice and net.spice as the run of 2026-12-17 on commit 1b10e04 wrote
#            them), each damaged just past one bound, on each side; one of two MiMs
#            wrong while the other is right, in both orders; inputs missing or garbled
#   mim-3.*  every MiM the primitive draws: two MiMs of other sizes in one cell
#   mim-4.*  planted faults on a copy of the flow: the correction left out, and a bare
#            figure of the area term alone (the rim fringe dropped)
#   mim-5.*  the netlist parser and the corrector on unequal inputs
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root flow mimfix.tcl]
set ::magic [list magic -dnull -noconsole -rcfile \
    [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set ::mc [file join $::cases mim]
source [file join $::root cells tah_params.tcl]

# mimcheck on given files; returns {exit-status verdict-line report-text}
proc mimcheck {args} {
    set rc [catch {exec tclsh [file join $::root checks mimcheck.tcl] {*}$args} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set v ""
    regexp -line {^mimcheck: (\S+)$} $out -> v
    list $rc $v $out
}
# a case folder with the three committed inputs, each passed through a damage
# command prefix (a proc name taking and returning the text; "" for none)
proc mimcase {name {dsum ""} {draw ""} {dnet ""}} {
    set d [case_dir mim/$name]
    foreach {f dmg} [list summary.txt $dsum raw.spice $draw net.spice $dnet] {
        set t [slurp [file join $::mc $f]]
        if {$dmg ne ""} { set t [{*}$dmg $t] }
        spit [file join $d $f] $t
    }
    return $d
}
proc check_case {d args} {
    mimcheck -summary [file join $d summary.txt] -raw [file join $d raw.spice] \
        -net [file join $d net.spice] -report [file join $d mimcheck.txt] {*}$args
}
proc run_magic {dir script envs} {
    set rc [catch {exec env {*}$envs {*}$::magic $script < /dev/null 2>@1} out]
    return $out
}
# the independent bare-MiM figure of W x L (F), from tests/cases/mim/bare_extract.tcl
proc bare_here {name w l} {
    set d [case_dir mim/$name]
    set out [run_magic $d [file join $::mc bare_extract.tcl] \
        [list DESKIM_ROOT=$::root DESKIM_MIM_W=$w DESKIM_MIM_L=$l DESKIM_OUT=$d]]
    if {![regexp -line {^BARE (\S+)$} $out -> c]} { error "bare_extract: $out" }
    return $c
}
proc rel {a b} { expr {abs($a / $b - 1)} }
# a planted fault's patch, on the copy in ::copy
proc damage {rel old new} {
    set path [file join $::copy $rel]
    spit $path [replace_once [slurp $path] $old $new]
}

# ---- mim-1: the main job's extraction ----
set ::ex [file join $::build extract]
test mim-1.1 {the main job's MiM check: PASS on every line (device and bare for each of the nc MiMs; applied once, all on out-vss; summary raw and corrected; hold), its verdict file PASS} -body {
    set t [slurp [file join $::ex mimcheck.txt]]
    set nc [dict get $::tah_params nc]
    list [expr {[regexp -all -line {^PASS } $t] == 2 * $nc + 4}] [expr {[regexp -all -line {^PASS  device } $t] == $nc}] \
        [expr {[regexp -all -line {^PASS  bare } $t] == $nc}] [regexp -all -line {^(FAIL|ERROR) } $t] \
        [string trim [lindex [split [slurp [file join $::build gates mim.verdict]] \n] 0]]
} -result {1 1 1 0 PASS}

test mim-1.2 {the correction taken off out-vss is nc times the bare-MiM figure of one unit's drawn size, extracted apart (within 0.01 %); that figure is 79 to 90 aF per drawn um2 (70 to 80 fF at 29.8 um)} -body {
    set raw [slurp [file join $::ex tah_rc_raw.spice]]
    set net [slurp [file join $::ex tah_rc.spice]]
    set taken [expr {[deskim::mim::pair_total $raw out vss] - [deskim::mim::pair_total $net out vss]}]
    set w [dict get $::tah_params chw]; set l [dict get $::tah_params chl]
    set here [bare_here bare_tah $w $l]
    set nc [dict get $::tah_params nc]
    set pa [expr {$here / ($w * $l)}]
    list [expr {[rel $taken [expr {$nc * $here}]] < 1e-4}] [expr {$pa > 79e-18 && $pa < 90e-18}]
} -result {1 1}

test mim-1.3 {hold node: raw out-vss over 4.4 %, corrected under 0.55 % of the MiMs' model capacitance (80 fF and 10 fF at the one 29.8 um MiM's 1.80 pF); C_H corrected within 2 % of the estimate, raw not} -body {
    set t [slurp [file join $::ex mimcheck.txt]]
    regexp -line {^PASS  hold .* = ([0-9.]+) fF; estimate ([0-9.]+) fF} $t -> ch est
    set s [slurp [file join $::ex summary.txt]]
    regexp -line {^parasitic C out-vss raw = (\S+) fF} $s -> r
    regexp -line {^parasitic C out-vss corrected = (\S+) fF} $s -> c
    regexp -line {^parasitic C on out, all raw = (\S+) fF} $s -> ar
    regexp -line {^parasitic C on out, all corrected = (\S+) fF} $s -> ac
    regexp -line {^PASS  hold .*C_model ([0-9.]+) fF} $t -> cm
    set chraw [expr {$ch - $ac + $ar}]
    list [expr {$r > 0.044 * $cm}] [expr {$c < 0.0055 * $cm}] [expr {abs($ch / $est - 1) < 0.02}] [expr {abs($chraw / $est - 1) > 0.02}]
} -result {1 1 1 1}

# ---- mim-2: the checker on damaged copies ----
test mim-2.0 {the committed inputs as they are: PASS} -body {
    lrange [check_case [mimcase asis]] 0 1
} -result {0 PASS}

# a coupling of C (F) from out to in, added to both netlists: C_H rises, nothing else moves
proc add_out_in {c t} { return [string map [list ".ends" "Cdmg out in [expr {$c * 1e15}]f\n.ends"] $t] }
# the hold estimate from the committed report: C_H and the estimate (F)
proc hold_of {d} {
    regexp -line {= ([0-9.]+) fF; estimate ([0-9.]+) fF} [lindex [check_case $d] 2] -> ch est
    list [expr {$ch * 1e-15}] [expr {$est * 1e-15}]
}
test mim-2.1 {hold: C_H 2.05 % over the estimate FAILs, 1.95 % over PASSes} -body {
    lassign [hold_of [mimcase h0]] ch est
    set out {}
    foreach f {1.0205 1.0195} {
        set add [expr {$f * $est - $ch}]
        set d [mimcase h$f "" [list add_out_in $add] [list add_out_in $add]]
        lappend out [lindex [check_case $d] 1]
    }
    set out
} -result {FAIL PASS}
# the estimate raised through the drawn metal1 area of out (coefficient 25.78 aF/um2)
proc grow_m1 {da t} {
    regexp -line {^out class 18 area (\S+) perimeter (\S+)$} $t line a p
    return [string map [list $line [format "out class 18 area %.6f perimeter %s" [expr {$a + $da}] $p]] $t]
}
test mim-2.2 {hold: C_H 2.05 % under the estimate FAILs, 1.95 % under PASSes} -body {
    lassign [hold_of [mimcase h1]] ch est
    set out {}
    foreach f {1.0205 1.0195} {
        # est' = ch * f: the metal1 area that adds (est' - est)
        set da [expr {($ch * $f - $est) / 25.78e-18}]
        set d [mimcase hu$f [list grow_m1 $da]]
        lappend out [lindex [check_case $d] 1]
    }
    set out
} -result {FAIL PASS}

# the bare figure of the summary set to a value (fF); the corrected netlist then
# carries the same correction (so only the bounds can fail)
proc set_bare {fF t} {
    regsub -line {bare \S+ fF$} $t "bare $fF fF" t
    regexp -line {^parasitic C out-vss raw = (\S+) fF$} $t -> raw
    regsub -line {^parasitic C out-vss corrected = \S+ fF$} $t \
        [format "parasitic C out-vss corrected = %.4f fF" [expr {$raw - $fF}]] t
    return $t
}
proc redo_net {fF t} {
    set raw [slurp [file join $::mc raw.spice]]
    return [deskim::mim::correct $raw [list [list out vss [expr {$fF * 1e-15}]]]]
}
test mim-2.3 {bare: just under the area term (74.6220 fF) FAILs, just over PASSes; just over area + edge (83.0280 fF) FAILs, just under PASSes} -body {
    set out {}
    foreach v {74.60 74.64 83.04 83.01} {
        set d [mimcase b$v [list set_bare $v] "" [list redo_net $v]]
        lassign [check_case $d] rc verdict text
        lappend out $verdict [regexp -line {^FAIL  bare } $text]
    }
    set out
} -result {FAIL 1 PASS 0 FAIL 1 PASS 0}

test mim-2.4 {applied: the corrected netlist takes off 0.1 % less, or 0.1 % more, than the bare figure: FAIL} -body {
    set out {}
    foreach f {0.999 1.001} {
        set d [mimcase a$f "" "" [list redo_net [expr {75.8586 * $f}]]]
        lassign [check_case $d] rc verdict text
        lappend out $verdict [regexp -line {^FAIL  applied } $text]
    }
    set out
} -result {FAIL 1 FAIL 1}

# two MiMs: a second device X9 (10 x 10 um, nets aux-vss) with its bare line, and
# an aux-vss capacitor to take it from; `which` names the device given the wrong
# correction (applied 1 % short)
proc two_case {name which} {
    set raw [slurp [file join $::mc raw.spice]]
    set raw [string map [list ".ends" "X9 aux vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nC99 aux vss 9.1f\n.ends"] $raw]
    set sum [slurp [file join $::mc summary.txt]]
    set sum [string map [list "parasitic C out-vss raw" "mim device X9 top aux bot vss w 10 l 10 bare 8.8180 fF\nparasitic C out-vss raw"] $sum]
    set c7 75.8586e-15; set c9 8.818e-15
    if {$which eq "X7"} { set c7 [expr {$c7 * 0.99}] } else { set c9 [expr {$c9 * 0.99}] }
    set net [deskim::mim::correct $raw [list [list out vss $c7] [list aux vss $c9]]]
    set d [case_dir mim/$name]
    spit [file join $d summary.txt] $sum
    spit [file join $d raw.spice] $raw
    spit [file join $d net.spice] $net
    return $d
}
test mim-2.5 {two MiMs, one given a correction 1 % short while the other is right, in both orders: FAIL naming that one only} -body {
    set out {}
    foreach w {X7 X9} {
        lassign [check_case [two_case two_$w $w]] rc verdict text
        set bad [regexp -all -inline -line {^FAIL  applied +(\S+)} $text]
        lappend out $verdict [lindex $bad 1]
    }
    set out
} -result {FAIL out-vss FAIL aux-vss}

test mim-2.6 {inputs missing or garbled: ERROR, never a pass} -body {
    set out {}
    set d [mimcase miss]
    file delete [file join $d summary.txt]
    lappend out [lindex [check_case $d] 1]
    set d [mimcase garb [list apply {{t} { regsub {bare (\S+) fF} $t {bare 75.8S86 fF} t; return $t }}]]
    lappend out [lindex [check_case $d] 1]
    set d [mimcase noareas [list apply {{t} { regsub -all -line {^out class .*$} $t {} t; return $t }}]]
    lappend out [lindex [check_case $d] 1]
    set d [mimcase nomim "" [list apply {{t} { regsub -line {^X7 .*$} $t {} t; return $t }}]]
    lappend out [lindex [check_case $d] 1]
    set d [mimcase notech]
    lappend out [lindex [check_case $d -tech [file join $d nokit.tech]] 1]
    set d [mimcase nosum [list apply {{t} { regsub -line {^parasitic C out-vss corrected.*$} $t {} t; return $t }}]]
    lappend out [lindex [check_case $d] 1]
    set out
} -result {ERROR ERROR ERROR ERROR ERROR ERROR}

# ---- mim-3: every MiM the primitive draws ----
test mim-3.1 {two MiMs of other sizes (10 x 10, 20 x 12 um) in one cell: each pair loses its own bare-MiM figure, found apart; what stays is under 0.5 fF a pair} -body {
    set d [case_dir mim/two_mims]
    set out [run_magic $d [file join $::mc two_mims.tcl] [list DESKIM_ROOT=$::root DESKIM_OUT=$d]]
    if {![regexp -line {^DONE$} $out]} { error "two_mims.tcl: $out" }
    set raw [slurp [file join $d raw.spice]]
    set net [slurp [file join $d net.spice]]
    set res {}
    foreach {top w l} {ta 10.0 10.0 tb 20.0 12.0} {
        set taken [expr {[deskim::mim::pair_total $raw $top bot] - [deskim::mim::pair_total $net $top bot]}]
        set here [bare_here bare_$top $w $l]
        lappend res [expr {[rel $taken $here] < 1e-4}] [expr {[deskim::mim::pair_total $net $top bot] < 0.5e-15}]
    }
    set res
} -result {1 1 1 1}

# ---- mim-4: planted faults on a copy of the flow ----
proc flow_copy {name fault} {
    set d [case_dir mim/$name]
    foreach sub {tech primitives cells flow checks} {
        file copy [file join $::root $sub] [file join $d $sub]
    }
    file mkdir [file join $d build layout]
    file copy [file join $::build layout tah.mag] [file join $d build layout tah.mag]
    set ::copy $d
    source [file join $::cases faults $fault.tcl]
    set rc [catch {exec sh -c "cd '$d' && [join $::magic { }] flow/extract.tcl" < /dev/null > [file join $d extract.out] 2>@1}]
    return $d
}
test mim-4.1 {fault "MiM correction left out" (tests/cases/faults/mim_uncorrected.tcl): the check FAILs on applied and hold} -body {
    set d [flow_copy mim_uncorrected mim_uncorrected]
    set ex [file join $d build extract]
    lassign [mimcheck -summary [file join $ex summary.txt] -raw [file join $ex tah_rc_raw.spice] \
        -net [file join $ex tah_rc.spice] -report [file join $d mimcheck.txt]] rc verdict text
    list $verdict [regexp -line {^FAIL  applied } $text] [regexp -line {^FAIL  hold } $text]
} -result {FAIL 1 1}

test mim-4.2 {fault "bare figure of the area term alone" (tests/cases/faults/mim_area_only.tcl): the correction differs from the bare MiM extracted apart, and this test fails the copy} -body {
    set d [flow_copy mim_area_only mim_area_only]
    set ex [file join $d build extract]
    set raw [slurp [file join $ex tah_rc_raw.spice]]
    set net [slurp [file join $ex tah_rc.spice]]
    set taken [expr {[deskim::mim::pair_total $raw out vss] - [deskim::mim::pair_total $net out vss]}]
    set here [expr {[dict get $::tah_params nc] * [bare_here bare_tah_f [dict get $::tah_params chw] [dict get $::tah_params chl]]}]
    list [expr {[rel $taken $here] < 1e-4}] [expr {$taken < $here}]
} -result {0 1}

# ---- mim-5: parser and corrector ----
test mim-5.1 {cvalue: f, p, a suffixes and plain numbers; a garbled value is an error} -body {
    list {*}[lmap v {0.5f 2p 300a 3e-15} {format %.6g [deskim::mim::cvalue $v]}] [catch {deskim::mim::cvalue 0.5x}] [catch {deskim::mim::cvalue 1.2.3f}]
} -result {5e-16 2e-12 3e-16 3e-15 1 1}

test mim-5.2 {correct: takes from the largest capacitor of the pair first, in either order of the lines; refuses more than the pair holds} -body {
    set a "C1 out vss 2f\nC2 out.t1 vss 10f\n"
    set b "C2 out.t1 vss 10f\nC1 out vss 2f\n"
    set out {}
    foreach t [list $a $b] {
        set n [deskim::mim::correct $t {{out vss 11e-15}}]
        lappend out [format %.3g [expr {[deskim::mim::pair_total $n out vss] * 1e15}]] \
            [regexp -line {^C2 out.t1 vss 0f$} $n]
    }
    lappend out [catch {deskim::mim::correct $a {{out vss 13e-15}}}]
} -result {1 1 1 1 1}

# ---- mim-6: an unchanged extraction does not rerun the extracted benches ----
test mim-6.1 {same_netlist: the same elements in another order and numbering, or a C line's nodes swapped, are the same; a value changed, a line missing, a node changed are not} -body {
    set a "* netlist\n.subckt tah in out\nX0 out.t1 vss sky130_fd_pr__cap_mim_m3_1 l=22.9 w=22.9\nR3 out out.t1 0.05\nC1 out vss 1.5f\nC2 in out 0.7f\n.ends\n"
    set b "* other comment\n.subckt tah in out\nC7 out in 0.7f\nX9 out.t1 vss sky130_fd_pr__cap_mim_m3_1 l=22.9 w=22.9\nC1 vss out 1.5f\nR0 out out.t1 0.05\n.ends\n"
    list [deskim::mim::same_netlist $a $b] \
        [deskim::mim::same_netlist $a [string map {1.5f 1.6f} $a]] \
        [deskim::mim::same_netlist $a [string map {"C2 in out 0.7f\n" ""} $a]] \
        [deskim::mim::same_netlist $a [string map {"C1 out vss" "C1 out vdd"} $a]]
} -result {1 0 0 0}

test mim-6.2 {make figures in a copy: the layout rewritten, the extraction reruns and finds the same netlist: tah_rc.spice keeps its time stamp and no bench starts; with a netlist that differs, it is replaced and every extracted bench starts} -body {
    set d [case_dir mim/rerun]
    file copy [file join $::root Makefile] [file join $d Makefile]
    foreach sub {tech primitives cells flow checks spec benches} { file copy [file join $::root $sub] [file join $d $sub] }
    foreach sub {layout extract figures} {
        file mkdir [file join $d build $sub]
        foreach f [glob -nocomplain -type f -directory [file join $::build $sub] *] { file copy $f [file join $d build $sub] }
    }
    foreach n {extracted schematic} {
        file mkdir [file join $d build figures $n]
        foreach f [glob -nocomplain -directory [file join $::build figures $n] *.fig] { file copy $f [file join $d build figures $n] }
    }
    # time stamps in make's order: sources, layout, netlist, then the figures
    set now [clock seconds]
    foreach f [glob -type f -directory $d */*.tcl */*.spice] { file mtime $f [expr {$now - 400}] }
    file mtime [file join $d build layout tah.gds] [expr {$now - 300}]
    file mtime [file join $d build layout tah.mag] [expr {$now - 300}]
    set net [file join $d build extract tah_rc.spice]
    file mtime $net [expr {$now - 200}]
    foreach f [glob -directory [file join $d build figures] */*.fig] { file mtime $f [expr {$now - 100}] }
    set envargs {-u MAKEFLAGS -u MAKELEVEL -u MFLAGS -u MAKEOVERRIDES}
    # the layout rewritten (newer than the netlist): extraction runs again
    file mtime [file join $d build layout tah.gds] [expr {$now - 150}]
    # make figures for real, with an ngspice that fails at once (a bench that make
    # starts shows in its output and costs nothing): the extraction runs (the layout
    # is newer), finds the same netlist and keeps its time stamp, so no bench starts
    set bin [file join $d bin]
    file mkdir $bin
    spit [file join $bin ngspice] "#!/bin/sh\nexit 1\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set path "$bin:$::env(PATH)"
    catch {exec env {*}$envargs PATH=$path make -k -C $d --no-print-directory figures 2>@1} dry1
    set kept [expr {[file mtime $net] == $now - 200}]
    # a netlist that differs in one value: the next extraction replaces it
    spit $net [regsub {(C\d+ out\S* vss )([0-9.]+)f} [slurp $net] {\1999f}]
    file mtime $net [expr {$now - 200}]
    file mtime [file join $d build layout tah.gds] [expr {$now - 150}]
    catch {exec env {*}$envargs PATH=$path make -k -C $d --no-print-directory figures 2>@1} dry2
    set replaced [expr {[file mtime $net] > $now - 200}]
    list $kept [regexp -all {benches/run.tcl} $dry1] $replaced [regexp -all {benches/run.tcl -netlist build/extract} $dry2]
} -result {1 0 1 9}

cleanupTests
