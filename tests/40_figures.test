# The figures of the track-and-hold from the main job (make all: benches on the
# schematic and on the extracted netlist at every corner run), the figure gate's
# verdict on them with a limit tightened, and the bench runner's own failures: a run
# that cannot give a figure, or whose ngspice output shows a singular matrix, failed
# gmin or source stepping or a timestep too small (stand-in netlists in
# tests/cases/runner/), must fail and never leave a figure file.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root spec corners.tcl]
source [file join $::root spec tah_spec.tcl]

test figures-1.1 {every corner run has a figure file on both netlists, with no unparsed line} -body {
    set bad {}
    foreach netlist {schematic extracted} {
        foreach {cname crow} $::corners {
            if {![dict get $crow run]} continue
            set p [deskim::fig::read_file [file join $::build figures $netlist $cname.fig]]
            if {[llength [dict get $p errors]] > 0} { lappend bad "$netlist $cname: [dict get $p errors]" }
        }
    }
    set bad
} -result {}
test figures-1.2 {each bench ran at its corner's supply and temperature (read back from the running deck)} -body {
    set bad {}
    foreach netlist {schematic extracted} {
        foreach {cname crow} $::corners {
            if {![dict get $crow run]} continue
            set p [deskim::fig::read_file [file join $::build figures $netlist $cname.fig]]
            set m [deskim::fig::check_conditions $p $crow]
            if {$m ne ""} { lappend bad "$netlist $cname: $m" }
        }
    }
    set bad
} -result {}
test figures-1.3 {the figure gate passes on the main job's figures (no ERROR, each second simulation agrees, no row once met is missed)} -body {
    set rc [catch {exec tclsh [file join $::root checks figures.tcl] -out [file join $::build cases figures-gate]} out]
    list $rc [lindex [split [string trim $out] \n] end]
} -result {0 {figures: gate passed (ERROR-free; every row recorded as met still met)}}
test figures-1.4 {the list of unmet figures is made and names every entry of spec/todo.tcl} -body {
    source [file join $::root spec todo.tcl]
    set out [exec tclsh [file join $::root checks unmet.tcl]]
    set missing {}
    foreach item $todo {
        if {[string first [lindex $item 1] $out] < 0} { lappend missing [lindex $item 1] }
    }
    list [regexp {^List of unmet figures \(([0-9]+) entries} $out -> n] $missing
} -result {1 {}}
test figures-1.4b {the list of unmet figures no longer names what is built: the split-dummy switch, the guard ring, the ring check of guard rings, the faults "guard ring deleted" and "dummy doubled"} -body {
    set out [exec tclsh [file join $::root checks unmet.tcl]]
    set named {}
    foreach w {{unit switch} {guard ring (Milestone 1)} {layout check that fails when a guard ring} {guard ring deleted} {dummy doubled}} {
        if {[string first $w $out] >= 0} { lappend named $w }
    }
    set named
} -result {}
test figures-1.5 {the specification's rows each appear in the figure table of both netlists (or of the netlists the row names) at every corner run} -body {
    set t [slurp [file join $::build report figures.txt]]
    set bad {}
    foreach {rname row} $::rows {
        if {![dict get $row built]} continue
        # a row judged on some netlists only (the sampled noise: extracted) appears on those
        set nets [expr {[dict exists $row netlists] ? [dict get $row netlists] : {schematic extracted}}]
        foreach netlist $nets {
            foreach {cname crow} $::corners {
                if {![dict get $crow run]} continue
                if {![regexp -line "^$rname +\\S+ +$cname +$netlist " $t]} { lappend bad "$rname $cname $netlist" }
            }
        }
    }
    set bad
} -result {}

test figures-1.6 {the on-resistance limit tightened to 600 ohm in a spec copy: the figure gate verdict is FAIL and make gates exits non-zero} -body {
    set d [case_dir figures-600]
    spit [file join $d spec.tcl] [replace_once [slurp [file join $::root spec tah_spec.tcl]] {max 1500.0} {max 600.0}]
    set rc [catch {exec tclsh [file join $::root checks figures.tcl] -spec [file join $d spec.tcl] \
        -out [file join $d report] -gates $d} out]
    foreach g {magic-drc klayout-drc lvs port-order} { spit [file join $d $g.verdict] "PASS\n" }
    set mrc [catch {exec env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make --no-print-directory -C $::root gates G=$d 2>@1} mout]
    list $rc [lindex [split [slurp [file join $d figures.verdict]] \n] 0] $mrc [regexp -line {^  figures +FAIL +ron_worst} $mout]
} -result {1 FAIL 1 1}

# The runner: a run that cannot give a figure fails and leaves no figure file.
proc run_bench {case args} {
    set d [case_dir runner/$case]
    set rc [catch {exec tclsh [file join $::root benches run.tcl] -name $case -corner tt_3v3_27 \
        -build $d {*}$args} out]
    list $rc [file exists [file join $d figures $case tt_3v3_27.fig]]
}
test figures-2.1 {runner: a missing netlist fails, no figure file} -body {
    run_bench nonetlist -netlist [file join $::build cases nothere.spice]
} -result {1 0}
test figures-2.2 {runner: a netlist that ngspice cannot read (garbled) fails, no figure file} -body {
    set d [case_dir runner/garbled-src]
    spit [file join $d tah.spice] ".subckt tah in out clk vdd vss\nXM1 in clk out vss sky130_fd_pr__nfet_g5v0d10v5 W=\n"
    run_bench garbled -netlist [file join $d tah.spice]
} -result {1 0}
test figures-2.3 {runner: a supply that disagrees with the corner table fails before running} -body {
    run_bench wrongvdd -netlist [file join $::root cells tah.spice] -vdd 3.0
} -result {1 0}
test figures-2.4 {runner: a run stopped by its time-out fails, no figure file} -body {
    run_bench timeout -netlist [file join $::root cells tah.spice] -timeout 0.5
} -result {1 0}
test figures-2.5 {runner: a corner missing from the table without its process, supply and temperature fails} -body {
    set rc [catch {exec tclsh [file join $::root benches run.tcl] -name nocorner -corner nokit_3v3_27 \
        -netlist [file join $::root cells tah.spice] -build [case_dir runner/nocorner]} out]
    set rc
} -result 1

test figures-2.6 {runner: a clean stand-in netlist (plain RC) runs and gives its figure file (the control of 2.7 to 2.9)} -body {
    run_bench clean -netlist [file join $::cases runner clean.spice]
} -result {0 1}
# The runner's messages on ngspice's convergence trouble, as {exit-status fig-left named...}.
proc run_trouble {case} {
    set d [case_dir runner/$case]
    set rc [catch {exec tclsh [file join $::root benches run.tcl] -name $case -corner tt_3v3_27 \
        -build $d -netlist [file join $::cases runner $case.spice]} out]
    set named {}
    foreach what {{singular matrix} {gmin stepping failed} {source stepping failed} {timestep too small}} {
        if {[regexp -line "^  ngspice: $what \\(" $out]} { lappend named $what }
    }
    list $rc [file exists [file join $d figures $case tt_3v3_27.fig]] $named
}
test figures-2.7 {runner: a node tied only through capacitors (singular matrix, gmin and source stepping failed, then figures printed) fails, no figure file} -body {
    run_trouble singular
} -result {1 0 {{singular matrix} {gmin stepping failed} {source stepping failed}}}
test figures-2.8 {runner: a loop of voltage sources (singular matrix, stepping failed, timestep too small in the operating point) fails, no figure file} -body {
    run_trouble vloop
} -result {1 0 {{singular matrix} {gmin stepping failed} {source stepping failed} {timestep too small}}}
test figures-2.9 {runner: a transient stopped by "Timestep too small" fails, names it, no figure file} -body {
    run_trouble timestep
} -result {1 0 {{timestep too small}}}
test figures-2.10 {runner: ngspice missing from PATH fails before running, no figure file} -body {
    set d [case_dir runner/nongspice]
    set bin [file join $d bin]
    file mkdir $bin
    file link -symbolic [file join $bin timeout] [lindex [auto_execok timeout] 0]
    set rc [catch {exec env PATH=$bin [info nameofexecutable] [file join $::root benches run.tcl] -name nongspice \
        -corner tt_3v3_27 -build $d -netlist [file join $::cases runner clean.spice]} out]
    list $rc [regexp {ngspice is not on PATH} $out] [file exists [file join $d figures nongspice tt_3v3_27.fig]]
} -result {1 1 0}

test figures-2.11 {runner: the kit's continuous/ model files alone (-kitlib continuous, the default) give the figures of the kit's whole section (-kitlib full), every record, on the schematic at tt} -body {
    set d [case_dir figures/kitlib]
    exec tclsh [file join $::root benches run.tcl] -netlist [file join $::root cells tah.spice] \
        -name full -corner tt_3v3_27 -build $d -kitlib full
    set a [lsearch -all -inline -regexp [split [slurp [file join $d figures full tt_3v3_27.fig]] \n] {^(FIG|META)}]
    set b [lsearch -all -inline -regexp [split [slurp [file join $::build figures schematic tt_3v3_27.fig]] \n] {^(FIG|META)}]
    list [expr {$a eq $b}] [llength $a]
} -result {1 73}

# ---- the recorded attempts at a stretch row in the unmet list (spec/attempts.tcl) ----
proc attempts_file {d text} {
    spit [file join $d attempts.tcl] $text
    return [file join $d attempts.tcl]
}
proc attempt {n bw binding} {
    return "$n {change c$n bw_worst $bw corner ss_3v0_125 binding $binding}"
}
proc attempts_rec {list} {
    return "set attempts {bw_stretch {analysis {docs/sizing.md, section X} not_adopted {reason R} attempts {[join $list { }]}}}"
}
proc unmet_line {path} {
    set out [exec tclsh [file join $::root checks unmet.tcl] -attempts $path]
    foreach l [split $out \n] { if {[string match "*bw_stretch*" $l]} { return [string trim $l] } }
    return ""
}
test figures-3.1 {unmet list: the main job's record names the best figure reached by an attempt that kept every binding row, and three attempts} -body {
    set l [unmet_line [file join $::root spec attempts.tcl]]
    list [regexp {best figure reached 122 MHz at ss_3v0_125 by attempt 2 of 3} $l] [string match "*out of reach*" $l] [string match "*not adopted: *" $l]
} -result {1 0 1}
test figures-3.2 {unmet list: no attempt at the limit prints "out of reach after analysis and three recorded attempts" with the best figure, the greatest passing attempt in either order; an attempt that lost a binding row is not the best, however fast} -body {
    set d [case_dir figures/attempts]
    set out {}
    foreach order {{1 2 3} {3 2 1}} {
        set l {}
        foreach n $order { lappend l [attempt $n [lindex {0 125e6 110e6 90e6} $n] [lindex {- fail pass pass} $n]] }
        set line [unmet_line [attempts_file $d [attempts_rec $l]]]
        lappend out [regexp {out of reach after analysis and three recorded attempts; best figure reached 110 MHz .* by attempt 2 of 3} $line]
    }
    set out
} -result {1 1}
test figures-3.3 {unmet list: an attempt just over the limit is met (no "out of reach", the reason it is not adopted), just under it out of reach; a record that is wrong says ERROR: two attempts, a figure that is not a number, a binding verdict that is neither pass nor fail; none passing is out of reach} -body {
    set d [case_dir figures/attempts-bad]
    set out {}
    foreach {name rec} [list \
        over [attempts_rec [list [attempt 1 100e6 pass] [attempt 2 120.1e6 pass] [attempt 3 90e6 pass]]] \
        under [attempts_rec [list [attempt 1 100e6 pass] [attempt 2 119.9e6 pass] [attempt 3 90e6 pass]]] \
        two [attempts_rec [list [attempt 1 100e6 pass] [attempt 2 110e6 pass]]] \
        nan [attempts_rec [list [attempt 1 100e6 pass] [attempt 2 nan pass] [attempt 3 90e6 pass]]] \
        word [attempts_rec [list [attempt 1 100e6 pass] [attempt 2 110e6 maybe] [attempt 3 90e6 pass]]] \
        nonepass [attempts_rec [list [attempt 1 130e6 fail] [attempt 2 125e6 fail] [attempt 3 121e6 fail]]]] {
        set line [unmet_line [attempts_file $d $rec]]
        lappend out $name [string match "*ERROR in attempts.tcl*" $line] [string match "*out of reach*" $line] [string match "*not adopted: reason R*" $line]
    }
    set out
} -result {over 0 0 1 under 0 1 0 two 1 0 0 nan 1 0 0 word 1 0 0 nonepass 0 1 0}
test figures-3.4 {unmet list: a record file that does not load stops the list (exit 1), never an empty list} -body {
    set d [case_dir figures/attempts-garbled]
    set p [attempts_file $d "set attempts \{bw_stretch"]
    list [catch {exec tclsh [file join $::root checks unmet.tcl] -attempts $p} out] [string match "*does not load*" $out]
} -result {1 1}

test figures-4.1 {the conditions of use are printed in the main job's figure table, each figure at tt and its worst corner with its check} -body {
    set t [slurp [file join $::build report figures.txt]]
    list [regexp {Conditions of use \(extracted} $t] [regexp -line {^\s+r_max\s+\S+ ohm\s+\S+ ohm \(\S+\)\s+r_search: PASS 9/9} $t] \
        [regexp -line {^\s+acq\s+.*\(\S+\)\s+acq_bw: PASS 9/9} $t]
} -result {1 1 1}
test figures-4.2 {the figure gate says ERROR when a corner's conditions-of-use file is missing or garbled (a check that cannot run), though they judge no row} -body {
    set out {}
    foreach how {missing garbled} {
        set d [case_dir figures/cond-$how]
        file copy [file join $::build figures] [file join $d figures]
        set f [file join $d figures cond extracted ss_3v0_125.cond]
        if {$how eq "missing"} { file delete $f } else { spit $f "[slurp $f]COND garbled\n" }
        set rc [catch {exec tclsh [file join $::root checks figures.tcl] -figdir [file join $d figures] \
            -out [file join $d report] -gates [file join $d gates]} msg]
        lappend out $how $rc [lindex [split [slurp [file join $d gates figures.verdict]] \n] 0] \
            [regexp {conditions of use: .*ss_3v0_125} $msg]
    }
    set out
} -result {missing 1 ERROR 1 garbled 1 ERROR 1}

cleanupTests
