# checks/worst_corner.tcl: the corner where a row is worst (the Monte Carlo's second
# corner comes from it). Inputs written here: two-corner tables and figure files with
# unequal values, in both orders; a missing and a garbled file.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::lv {0 0.0667 0.1333 0.2 0.2667 0.3333 0.4}
# a figure folder with corners ca and cb: figure `name` at every level, value `a` at
# corner ca and `b` at cb (the other levels a tenth of it)
proc two_corners {name fig a b} {
    set d [case_dir worst/$name]
    spit [file join $d corners.tcl] "set corners {\n ca {process tt vdd 3.3 temp 27 cap nom run 1}\n cb {process ss vdd 3.0 temp 125 cap nom run 1}\n cz {process ff vdd 3.6 temp -40 cap nom run 0}\n}\n"
    foreach c {ca cb} v [list $a $b] {
        set t ""
        foreach l $::lv {
            append t "FIG $fig $l [expr {$l == 0.2 ? $v : $v / 10.0}]\n"
        }
        spit [file join $d extracted $c.fig] $t
    }
    return $d
}
proc worst {d row} {
    set rc [catch {exec tclsh [file join $::root checks worst_corner.tcl] -row $row \
        -figdir $d -corners [file join $d corners.tcl] 2>@1} out]
    list $rc [string trim $out]
}

test worst-1.1 {ped_worst (a max limit on |ped|): the corner of the greater magnitude, in both orders, and a negative pedestal counts by its magnitude} -body {
    list [worst [two_corners p1 ped 300e-6 200e-6] ped_worst] \
         [worst [two_corners p2 ped 200e-6 300e-6] ped_worst] \
         [worst [two_corners p3 ped -300e-6 200e-6] ped_worst] \
         [worst [two_corners p4 ped 200e-6 -300e-6] ped_worst]
} -result {{0 ca} {0 cb} {0 ca} {0 cb}}

test worst-1.2 {bw_worst (a min limit): the corner of the lesser bandwidth, in both orders} -body {
    list [worst [two_corners b1 bw 100e6 80e6] bw_worst] [worst [two_corners b2 bw 80e6 100e6] bw_worst]
} -result {{0 cb} {0 ca}}

test worst-1.3 {a corner's file missing, or a garbled line in it: exit 1 and no corner named, never a choice among the rest} -body {
    set d [two_corners m1 ped 300e-6 200e-6]
    file delete [file join $d extracted cb.fig]
    set r1 [worst $d ped_worst]
    set d [two_corners m2 ped 300e-6 200e-6]
    set f [file join $d extracted cb.fig]
    spit $f [string map {"FIG ped 0.4" "FIG ped 0.4 x"} [slurp $f]]
    set r2 [worst $d ped_worst]
    list [lindex $r1 0] [regexp {^worst_corner.tcl: } [lindex $r1 1]] [lindex $r2 0] [regexp {^worst_corner.tcl: } [lindex $r2 1]]
} -result {1 1 1 1}

cleanupTests
