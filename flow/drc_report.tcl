# Deskim flow: the Magic DRC report of the cell loaded in Magic, shared by
# flow/drc_magic.tcl (the track-and-hold) and flow/primitives_magic.tcl (the sweep).
# deskim_drc_report CELL RPT -- checks the whole cell in style drc(full) and writes RPT
# (through RPT.tmp, renamed when complete), read by checks/signoff.tcl magic_drc:
#   style <name>                   the DRC style Magic ran in, read back with `drc list style`
#   total <N>                      drc list count total, whole cell
#   rule <count> <why>             one line per rule that fires
#   #   at <x1> <y1> <x2> <y2>     its error boxes in um (comment lines)
# Returns {style total}.
proc deskim_drc_report {cell rpt} {
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    # the style the check ran in, as Magic reports it (not as this script asked)
    set style [drc list style]
    set total [drc list count total]
    if {$total eq ""} { set total 0 }
    # the why-listing covers only the current box: "select top cell" sets it to
    # the whole cell
    select top cell
    set why [drc listall why]
    # internal units per um, read back from Magic (no assumed grid)
    box 0um 0um 1um 1um
    set upm [lindex [box values] 2]
    set f [open $rpt.tmp w]
    puts $f "# Magic DRC of $cell, tech [tech name]"
    puts $f "style $style"
    puts $f "total $total"
    set nlisted 0
    foreach {rule boxes} $why {
        puts $f "rule [llength $boxes] $rule"
        incr nlisted [llength $boxes]
        foreach b $boxes {
            puts $f "#   at [lmap v $b {format %.3f [expr {double($v) / $upm}]}]"
        }
    }
    puts $f "# boxes listed by drc listall why: $nlisted"
    close $f
    file rename -force $rpt.tmp $rpt
    return [list $style $total]
}
