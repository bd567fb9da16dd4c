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
    run_bench timeout -netlist [file join $::root cells tah.spice] -timeout 2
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

cleanupTests
