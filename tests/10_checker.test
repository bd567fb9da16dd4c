# Self-tests of the figure checker (checks/figlib.tcl, checks/figures.tcl) and of the
# summary (checks/summary.tcl) on figure files written for the tests
# (tests/cases/figures/base.fig, damaged per case) and on damaged copies of
# spec/tah_spec.tcl.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root spec tah_spec.tcl]
source [file join $::root spec corners.tcl]

set ::base [slurp [file join $::cases figures base.fig]]
set ::victim ss_3v0_125

# Write one figure file per corner run into DIR/schematic/, META set to the corner;
# `edits` is applied to the victim corner's file: a flat list old new old new ...
# (old "" appends new; new "" deletes the line's text).
proc make_figdir {name edits {victim ""}} {
    if {$victim eq ""} { set victim $::victim }
    set d [case_dir checker/$name]
    foreach {cname crow} $::corners {
        set t $::base
        append t "META vdd [dict get $crow vdd]\nMETA temp [dict get $crow temp]\n"
        if {$cname eq $victim} {
            foreach {old new} $edits {
                if {$old eq ""} {
                    append t $new\n
                } else {
                    set t [replace_once $t $old $new]
                }
            }
        }
        spit [file join $d schematic $cname.fig] $t
    }
    return $d
}
proc load_fig {d netlist corner} {
    deskim::fig::read_file [file join $d $netlist $corner.fig]
}
# Verdicts of one row as {corner verdict ...}.
proc verdicts {d rname} {
    set res [deskim::fig::evaluate $::rows $::corners {schematic} [list load_fig $d]]
    set out {}
    foreach r $res {
        if {[dict get $r row] eq $rname} {
            lappend out [dict get $r corner] [dict get $r verdict]
        }
    }
    return $out
}
# The verdict expected: PASS everywhere but `verdict` at the victim corner.
proc expect {verdict {victim ""}} {
    if {$victim eq ""} { set victim $::victim }
    set out {}
    foreach {cname crow} $::corners {
        lappend out $cname [expr {$cname eq $victim ? $verdict : "PASS"}]
    }
    return $out
}

test checker-0.1 {the undamaged files pass every built row judged on the schematic at every corner (the sampled noise, extracted only and from its own file, is tests/47_noisegate.test's)} -body {
    set d [make_figdir good {}]
    set bad {}
    foreach {rname row} $::rows {
        if {![dict get $row built]} continue
        if {[dict exists $row netlists] && "schematic" ni [dict get $row netlists]} continue
        if {[verdicts $d $rname] ne [expect PASS]} { lappend bad $rname }
    }
    set bad
} -result {}

# Each row, each side of its limit, just past (FAIL at the one corner while the
# others pass) and just inside (PASS). Past/inside by 0.1 % of the limit.
set sidecases {
    ron_worst  max {{FIG ron 0.4 1100} {FIG ron 0.4 1501.5}}   FAIL
    ron_worst  max {{FIG ron 0.4 1100} {FIG ron 0.4 1498.5}}   PASS
    ron_worst  max {{FIG ron 0 700} {FIG ron 0 1501.5}}        FAIL
    ped_worst  +   {{FIG ped 0.4 120e-6} {FIG ped 0.4 500.5e-6}} FAIL
    ped_worst  +   {{FIG ped 0.4 120e-6} {FIG ped 0.4 499.5e-6}} PASS
    ped_worst  -   {{FIG ped 0 -100e-6} {FIG ped 0 -500.5e-6}}   FAIL
    ped_worst  -   {{FIG ped 0 -100e-6} {FIG ped 0 -499.5e-6}}   PASS
    ped_mid    max {{FIG ped 0.2 40e-6} {FIG ped 0.2 500.5e-6}}  FAIL
    ped_mid    max {{FIG ped 0.2 40e-6} {FIG ped 0.2 499.5e-6}}  PASS
    ped_mid    min {{FIG ped 0.2 40e-6} {FIG ped 0.2 -500.5e-6}} FAIL
    ped_mid    min {{FIG ped 0.2 40e-6} {FIG ped 0.2 -499.5e-6}} PASS
    ped_mid    other-level {{FIG ped 0.4 120e-6} {FIG ped 0.4 900e-6}} PASS
    leak_worst + {{FIG leak i0.4o0.2 5e-12} {FIG leak i0.4o0.2 10.01e-9}}  FAIL
    leak_worst + {{FIG leak i0.4o0.2 5e-12} {FIG leak i0.4o0.2 9.99e-9}}   PASS
    leak_worst - {{FIG leak i0o0.4 -7e-12} {FIG leak i0o0.4 -10.01e-9}}    FAIL
    leak_worst - {{FIG leak i0o0.4 -7e-12} {FIG leak i0o0.4 -9.99e-9}}     PASS
    droop      max {{FIG chold - 1.6e-12} {FIG chold - 0.5e-12} {FIG leak i0o0 1e-12} {FIG leak i0o0 5.005e-9}} FAIL
    droop      max {{FIG chold - 1.6e-12} {FIG chold - 0.5e-12} {FIG leak i0o0 1e-12} {FIG leak i0o0 4.995e-9}} PASS
    droop      neg {{FIG chold - 1.6e-12} {FIG chold - 0.5e-12} {FIG leak i0o0 1e-12} {FIG leak i0o0 -5.005e-9}} FAIL
    bw_worst   min {{FIG bw 0.4 130e6} {FIG bw 0.4 59.94e6}}   FAIL
    bw_worst   min {{FIG bw 0.4 130e6} {FIG bw 0.4 60.06e6}}   PASS
    bw_worst   min {{FIG bw 0 200e6} {FIG bw 0 59.94e6}}       FAIL
    bw_stretch min {{FIG bw 0.4 130e6} {FIG bw 0.4 119.88e6}}  FAIL
    bw_stretch min {{FIG bw 0.4 130e6} {FIG bw 0.4 120.12e6}}  PASS
}
set i 0
foreach {rname side edits want} $sidecases {
    incr i
    test checker-1.$i "$rname, side $side, $edits: $want at one corner, PASS at the others" -body {
        verdicts [make_figdir side$i $edits] $rname
    } -result [expect $want]
}

# Rows that must not move when another figure is damaged (each row reads its own figure).
test checker-1.50 {a just-past on-resistance does not touch the pedestal rows} -body {
    set d [make_figdir side50 {{FIG ron 0.4 1100} {FIG ron 0.4 1501.5}}]
    list [verdicts $d ped_worst] [verdicts $d bw_worst]
} -result [list [expect PASS] [expect PASS]]

# Missing and garbled input: ERROR, never a pass or a zero.
test checker-2.1 {a missing level of a figure is ERROR at that corner} -body {
    verdicts [make_figdir miss1 {{FIG ron 0.2 850} {}}] ron_worst
} -result [expect ERROR]
test checker-2.2 {a missing figure (every bw line gone) is ERROR} -body {
    set d [make_figdir miss2 {}]
    set f [file join $d schematic $::victim.fig]
    set t {}
    foreach l [split [slurp $f] \n] { if {![string match "FIG bw *" $l]} { lappend t $l } }
    spit $f [join $t \n]
    verdicts $d bw_worst
} -result [expect ERROR]
test checker-2.3 {an unparsed line makes every row of that corner ERROR} -body {
    set d [make_figdir unparsed {{} {FIG ron 0.3 1.2e3 extra}}]
    list [verdicts $d ron_worst] [verdicts $d leak_worst]
} -result [list [expect ERROR] [expect ERROR]]
test checker-2.4 {a value that is not a number (nan) is ERROR} -body {
    verdicts [make_figdir nan {{FIG ped 0.2 40e-6} {FIG ped 0.2 nan}}] ped_mid
} -result [expect ERROR]
test checker-2.5 {a missing figure file is ERROR} -body {
    set d [make_figdir nofile {}]
    file delete [file join $d schematic $::victim.fig]
    verdicts $d ron_worst
} -result [expect ERROR]
test checker-2.6 {an empty figure file is ERROR} -body {
    set d [make_figdir empty {}]
    spit [file join $d schematic $::victim.fig] ""
    verdicts $d ron_worst
} -result [expect ERROR]
test checker-2.7 {a level given twice is ERROR} -body {
    verdicts [make_figdir twice {{} {FIG ron 0.4 1100}}] ron_worst
} -result [expect ERROR]
test checker-2.8 {a bandwidth level with no -3 dB crossing is a failed figure (FAIL), not a dropped level} -body {
    set d [make_figdir nocross {{FIG bw 0.2 170e6} {FIG bw 0.2 nocross}}]
    list [verdicts $d bw_worst] [verdicts $d bw_stretch]
} -result [list [expect FAIL] [expect FAIL]]
test checker-2.9 {a missing chold makes droop ERROR} -body {
    verdicts [make_figdir nochold {{FIG chold - 1.6e-12} {}}] droop
} -result [expect ERROR]
test checker-2.10 {a leak level token that does not parse is ERROR} -body {
    verdicts [make_figdir badtok {{FIG leak i0o0.2 -4e-12} {FIG leak in0out0.2 -4e-12}}] leak_worst
} -result [expect ERROR]

# The bench must have run at its corner's supply and temperature.
test checker-3.1 {a bench that ran at the wrong supply is ERROR} -body {
    verdicts [make_figdir wrongvdd {{META vdd 3.0} {META vdd 3.3}}] ron_worst
} -result [expect ERROR]
test checker-3.2 {a bench that ran at the wrong temperature is ERROR} -body {
    verdicts [make_figdir wrongtemp {{META temp 125} {META temp 27}}] ron_worst
} -result [expect ERROR]
test checker-3.3 {a bench that printed no temperature is ERROR} -body {
    verdicts [make_figdir notemp {{META temp 125} {}}] ped_worst
} -result [expect ERROR]
test checker-3.4 {supply off by just over the 1 mV tolerance is ERROR, just under is not} -body {
    list [verdicts [make_figdir vddpast {{META vdd 3.0} {META vdd 3.0011}}] ron_worst] \
         [verdicts [make_figdir vddin {{META vdd 3.0} {META vdd 3.0009}}] ron_worst]
} -result [list [expect ERROR] [expect PASS]]

# Worst values on unequal inputs, in both orders.
test checker-4.1 {greatest R_on: max in both orders} -body {
    list [deskim::fig::aggregate max {900 1400 1100} {}] [deskim::fig::aggregate max {1400 1100 900} {}] \
         [deskim::fig::aggregate max {900 1100 1400} {}]
} -result {1400 1400 1400}
test checker-4.2 {least bandwidth: min in both orders} -body {
    list [deskim::fig::aggregate min {70e6 200e6} {}] [deskim::fig::aggregate min {200e6 70e6} {}]
} -result {70e6 70e6}
test checker-4.3 {greatest |pedestal|: maxabs keeps the sign, in both orders} -body {
    list [deskim::fig::aggregate maxabs {-300e-6 200e-6} {}] [deskim::fig::aggregate maxabs {200e-6 -300e-6} {}] \
         [deskim::fig::aggregate maxabs {300e-6 -200e-6} {}] [deskim::fig::aggregate maxabs {-200e-6 300e-6} {}]
} -result {-300e-6 -300e-6 300e-6 300e-6}
test checker-4.4 {greatest leakage over the corners of a row: the worst result, in both orders} -body {
    set a [dict create row leak_worst corner c1 netlist schematic verdict PASS value 2e-9 margin 0.8 detail ""]
    set b [dict create row leak_worst corner c2 netlist schematic verdict PASS value 6e-9 margin 0.4 detail ""]
    list [dict get [deskim::fig::worst_of_row leak_worst [list $a $b]] corner] \
         [dict get [deskim::fig::worst_of_row leak_worst [list $b $a]] corner]
} -result {c2 c2}
test checker-4.5 {the worst of a row is the ERROR, then the least margin, in both orders} -body {
    set a [dict create row bw_worst corner c1 netlist schematic verdict FAIL value 50e6 margin -0.16 detail ""]
    set b [dict create row bw_worst corner c2 netlist schematic verdict ERROR value {} margin {} detail x]
    set c [dict create row bw_worst corner c3 netlist schematic verdict FAIL value nocross margin {} detail y]
    list [dict get [deskim::fig::worst_of_row bw_worst [list $a $b]] corner] \
         [dict get [deskim::fig::worst_of_row bw_worst [list $b $a]] corner] \
         [dict get [deskim::fig::worst_of_row bw_worst [list $a $c]] corner] \
         [dict get [deskim::fig::worst_of_row bw_worst [list $c $a]] corner]
} -result {c2 c2 c3 c3}
test checker-4.6 {the worst leakage over levels, in both orders of the file's lines} -body {
    set d1 [make_figdir order1 {{FIG leak i0o0 1e-12} {FIG leak i0o0 7e-9}}]
    set d2 [make_figdir order2 {{FIG leak i0.4o0.4 -1e-12} {FIG leak i0.4o0.4 7e-9}}]
    set v {}
    foreach d [list $d1 $d2] {
        foreach r [deskim::fig::evaluate $::rows $::corners {schematic} [list load_fig $d]] {
            if {[dict get $r row] eq "leak_worst" && [dict get $r corner] eq $::victim} {
                lappend v [dict get $r value]
            }
        }
    }
    set v
} -result {7e-9 7e-9}

# The gate: ERROR always fails; FAIL fails on a binding row recorded as met;
# a stretch row never fails. (The second figure is damaged alike, so that only the
# row under test moves and its agreement check still passes.)
test checker-5.1 {gate: FAIL on a binding row recorded as met fails} -body {
    set d [make_figdir gate1 {{FIG ron 0.4 1100} {FIG ron 0.4 1501.5} {FIG ron_ac 0.4 1100} {FIG ron_ac 0.4 1501.5}}]
    set res [deskim::fig::evaluate $::rows $::corners {schematic} [list load_fig $d]]
    list [llength [deskim::fig::gate $::rows $res {ron_worst}]] [llength [deskim::fig::gate $::rows $res {}]]
} -result {1 0}
test checker-5.2 {gate: ERROR fails with an empty met list} -body {
    set d [make_figdir gate2 {{FIG ron 0.2 850} {}}]
    set res [deskim::fig::evaluate $::rows $::corners {schematic} [list load_fig $d]]
    expr {[llength [deskim::fig::gate $::rows $res {}]] > 0}
} -result 1
test checker-5.3 {gate: a stretch row never fails, even if listed} -body {
    set d [make_figdir gate3 {{FIG bw 0.4 130e6} {FIG bw 0.4 100e6} {FIG bw_step 0.4 130e6} {FIG bw_step 0.4 100e6}}]
    set res [deskim::fig::evaluate $::rows $::corners {schematic} [list load_fig $d]]
    llength [deskim::fig::gate $::rows $res {bw_stretch}]
} -result 0

# The command line: exit status and table.
test checker-6.1 {figures.tcl exits 0 on good files and prints PASS rows} -body {
    set d [make_figdir cli1 {}]
    set out [exec tclsh [file join $::root checks figures.tcl] -figdir $d -netlists schematic \
        -out [file join $d report]]
    list [regexp {figures: 99 of 99 PASS} $out] [regexp {gate passed} $out]
} -result {1 1}
test checker-6.2 {figures.tcl exits 1 on a missing figure} -body {
    set d [make_figdir cli2 {{FIG ron 0.2 850} {}}]
    set rc [catch {exec tclsh [file join $::root checks figures.tcl] -figdir $d -netlists schematic \
        -out [file join $d report]} out]
    list $rc [regexp {GATE FAILED} $out]
} -result {1 1}
test checker-6.3 {figures.tcl exits 1 with a met row missed, 0 without it} -body {
    set d [make_figdir cli3 {{FIG bw 0.4 130e6} {FIG bw 0.4 59e6} {FIG bw_step 0.4 130e6} {FIG bw_step 0.4 59e6}}]
    spit [file join $d met.tcl] "set met {bw_worst}\n"
    spit [file join $d nomet.tcl] "set met {}\n"
    set rc1 [catch {exec tclsh [file join $::root checks figures.tcl] -figdir $d -netlists schematic \
        -met [file join $d met.tcl] -out [file join $d report]} out]
    set rc2 [catch {exec tclsh [file join $::root checks figures.tcl] -figdir $d -netlists schematic \
        -met [file join $d nomet.tcl] -out [file join $d report]} out]
    list $rc1 $rc2
} -result {1 0}
test checker-6.4 {unmet.tcl lists a failed row with its figure and exits 1 with no verdict file} -body {
    set d [make_figdir cli4 {{FIG bw 0.4 130e6} {FIG bw 0.4 59e6}}]
    catch {exec tclsh [file join $::root checks figures.tcl] -figdir $d -netlists schematic \
        -out [file join $d report]}
    set out [exec tclsh [file join $::root checks unmet.tcl] -verdict [file join $d report verdict.tcl]]
    set rc [catch {exec tclsh [file join $::root checks unmet.tcl] -verdict [file join $d nothere.tcl]}]
    list [regexp {UNMET +binding row bw_worst .*FAIL, worst 59 MHz at ss_3v0_125 schematic} $out] \
         [regexp {NOT RUN +netlist extracted} $out] $rc
} -result {1 1 1}

# The independent check of each figure: a factor of 2, a swapped sign or swapped
# levels in the second simulation fail its agreement check at that corner only;
# a difference just inside the tolerance passes; a missing second figure is ERROR.
set agreecases {
    agree_ron  {FIG ron_ac 0.4 1100}      {FIG ron_ac 0.4 2200}         FAIL
    agree_ron  {FIG ron_ac 0.4 1100}      {FIG ron_ac 0.4 550}          FAIL
    agree_ron  {FIG ron_ac 0.4 1100}      {FIG ron_ac 0.4 1154}         PASS
    agree_ron  {FIG ron_ac 0.4 1100}      {FIG ron_ac 0.4 1156}         FAIL
    agree_bw   {FIG bw_step 0 200e6}      {FIG bw_step 0 100e6}         FAIL
    agree_bw   {FIG bw_step 0 200e6}      {FIG bw_step 0 219e6}         PASS
    agree_bw   {FIG bw_step 0 200e6}      {FIG bw_step 0 221e6}         FAIL
    agree_bw   {FIG bw_step 0.2 170e6}    {FIG bw_step 0.2 nocross}     FAIL
    agree_ped  {FIG ped_twin 0.4 120e-6}  {FIG ped_twin 0.4 -120e-6}    FAIL
    agree_ped  {FIG ped_twin 0.4 120e-6}  {FIG ped_twin 0.4 60e-6}      FAIL
    agree_ped  {FIG ped_twin 0.4 120e-6}  {FIG ped_twin 0.4 127.9e-6}   PASS
    agree_ped  {FIG ped_twin 0.4 120e-6}  {FIG ped_twin 0.4 128.1e-6}   FAIL
    agree_leak {FIG leak_slope i0.4o0 8e-12} {FIG leak_slope i0.4o0 -8e-12} FAIL
    agree_leak {FIG leak_slope i0.4o0 8e-12} {FIG leak_slope i0.4o0 16e-12} FAIL
    agree_leak {FIG leak_slope i0.4o0 8e-12} {FIG leak_slope i0.4o0 10.5e-12} PASS
    agree_leak {FIG leak_slope i0.4o0 8e-12} {FIG leak_slope i0.4o0 10.7e-12} FAIL
    agree_ron  {FIG ron_ac 0.2 850}       {}                            ERROR
    agree_leak {FIG leak_slope i0o0.2 -4e-12} {}                        ERROR
}
set i 0
foreach {rname old new want} $agreecases {
    incr i
    test checker-7.$i "$rname: second figure '$new' against '$old': $want at one corner" -body {
        verdicts [make_figdir agree$i [list $old $new]] $rname
    } -result [expect $want]
}
test checker-7.30 {the two sides swapped over the levels (bw_step listed in reverse level order) fail} -body {
    set d [make_figdir agreeswap {}]
    set f [file join $d schematic $::victim.fig]
    set t [slurp $f]
    set vals {200e6 190e6 180e6 170e6 160e6 150e6 130e6}
    set rev [lreverse $vals]
    foreach lv $::levels7 v $vals r $rev {
        set t [replace_once $t "FIG bw_step $lv $v\n" "FIG bw_step $lv $r\n"]
    }
    spit $f $t
    verdicts $d agree_bw
} -result [expect FAIL]
test checker-7.31 {a failed agreement check fails the gate, with an empty met list} -body {
    set d [make_figdir agreegate {{FIG ron_ac 0.4 1100} {FIG ron_ac 0.4 2200}}]
    set res [deskim::fig::evaluate $::rows $::corners {schematic} [list load_fig $d]]
    llength [deskim::fig::gate $::rows $res {}]
} -result 1

# The table, the results and the summary come only from this run: a garbled limit in
# a copy of the specification stops the checker with an ERROR naming the row (no Tcl
# traceback), deletes the last run's figures.txt and verdict.tcl, writes the gate
# verdict ERROR, and summary.tcl then fails and leaves no summary of the last run.
proc good_run {name} {
    set d [make_figdir $name {}]
    set out [file join $d report]
    exec tclsh [file join $::root checks figures.tcl] -figdir $d -netlists schematic -out $out -gates $out
    exec tclsh [file join $::root checks summary.tcl] -verdict [file join $out verdict.tcl] -out [file join $out summary.md]
    return $d
}
proc garbled_spec {d old new} {
    set spec [file join $d tah_spec.tcl]
    spit $spec [replace_once [slurp [file join $::root spec tah_spec.tcl]] $old $new]
    return $spec
}
test checker-8.1 {a limit written 15OO.0: ERROR naming the row and the limit, exit 1, no traceback} -body {
    set d [good_run garbled1]
    set out [file join $d report]
    set spec [garbled_spec $d {max 1500.0} {max 15OO.0}]
    set rc [catch {exec tclsh [file join $::root checks figures.tcl] -figdir $d -netlists schematic \
        -spec $spec -out $out -gates $out} msg]
    list $rc [regexp -line "^figures: ERROR: .*row ron_worst: max limit '15OO.0' is not a number$" $msg] \
         [regexp {while executing|invoked from within} $msg]
} -result {1 1 0}
test checker-8.2 {after a garbled spec the last run's table and results are gone, and the gate verdict is ERROR} -body {
    set d [good_run garbled2]
    set out [file join $d report]
    set before [list [file exists [file join $out figures.txt]] [file exists [file join $out verdict.tcl]] \
        [string trim [slurp [file join $out figures.verdict]]]]
    set spec [garbled_spec $d {max 1500.0} {max 15OO.0}]
    catch {exec tclsh [file join $::root checks figures.tcl] -figdir $d -netlists schematic -spec $spec -out $out -gates $out}
    list $before [file exists [file join $out figures.txt]] [file exists [file join $out verdict.tcl]] \
         [lindex [split [slurp [file join $out figures.verdict]] \n] 0]
} -result {{1 1 PASS} 0 0 ERROR}
test checker-8.3 {after a garbled spec summary.tcl fails, and the summary of the last run is gone} -body {
    set d [good_run garbled3]
    set out [file join $d report]
    set before [file exists [file join $out summary.md]]
    set spec [garbled_spec $d {max 1500.0} {max 15OO.0}]
    catch {exec tclsh [file join $::root checks figures.tcl] -figdir $d -netlists schematic -spec $spec -out $out}
    set rc [catch {exec tclsh [file join $::root checks summary.tcl] -verdict [file join $out verdict.tcl] \
        -out [file join $out summary.md]}]
    list $before $rc [file exists [file join $out summary.md]]
} -result {1 1 0}
test checker-8.4 {a spec copy that does not load, one with a row without a limit, and one with a minimum not a number: ERROR, exit 1} -body {
    set d [make_figdir garbled4 {}]
    set out [file join $d report]
    set r {}
    foreach {name old new want} {
        brace  {set spec_source}        {set spec_source [}     {does not load}
        nolim  {max 10e3 unit V/s}      {unit V/s}              {row droop: no limit}
        minnan {min 60e6 unit Hz}       {min 6Oe6 unit Hz}      {row bw_worst: min limit '6Oe6' is not a number}
    } {
        set spec [file join $d $name.tcl]
        spit $spec [replace_once [slurp [file join $::root spec tah_spec.tcl]] $old $new]
        set rc [catch {exec tclsh [file join $::root checks figures.tcl] -figdir $d -netlists schematic \
            -spec $spec -out $out} msg]
        lappend r $rc [expr {[string first $want $msg] >= 0}] [regexp {while executing} $msg]
    }
    set r
} -result {1 1 0 1 1 0 1 1 0}

cleanupTests
