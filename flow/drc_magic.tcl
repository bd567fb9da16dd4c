# Deskim flow: Magic DRC of `tah` in the full rule style.
# Run from the repository root after flow/layout.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/drc_magic.tcl
# Deletes the old build/drc/magic.rpt first, checks that Magic runs the kit's tech
# (flow/kit.tcl), then writes build/drc/magic.rpt:
#   style <name>                   the DRC style Magic ran in, read back with `drc list style`
#   total <N>                      (drc list count total, whole cell)
#   rule <count> <why>             one line per rule that fires
#   #   at <x1> <y1> <x2> <y2>     its error boxes in um (comment lines)
# checks/gate.tcl magic-drc judges the report (style drc(full), total 0).
# Exit status: 0 when total is 0, 1 otherwise (or on a flow error: then no report).

set root [pwd]
set mag [file join $root build layout tah.mag]
set rpt [file join $root build drc magic.rpt]
file mkdir [file dirname $rpt]
file delete -force $rpt $rpt.tmp
set status 0
if {[catch {
    source [file join $root flow kit.tcl]
    set tech [deskim_check_tech]
    if {![file exists $mag]} { error "no $mag: run flow/layout.tcl first" }
    cd [file join $root build layout]
    load tah
    cd $root
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    # the style the check ran in, as Magic reports it (not as this script asked)
    set style [drc list style]
    set total [drc list count total]
    if {$total eq ""} { set total 0 }
    # the why-listing covers only the current box: "select top cell" sets
    # the box to the whole cell
    select top cell
    set why [drc listall why]
    # internal units per um, read back from Magic (no assumed grid)
    box 0um 0um 1um 1um
    set upm [lindex [box values] 2]
    set f [open $rpt.tmp w]
    puts $f "# Magic DRC of tah ([file tail $mag]), tech $tech"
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
    puts "magic $style: total $total (report $rpt)"
    if {$total != 0} { set status 1 }
} err opts]} {
    cd $root
    file delete -force $rpt $rpt.tmp
    puts stderr "flow/drc_magic.tcl: ERROR: $err\n[dict get $opts -errorinfo]"
    set status 2
}
if {$status} { exit $status }
quit -noprompt
