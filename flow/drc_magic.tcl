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
    source [file join $root flow drc_report.tcl]
    set tech [deskim_check_tech]
    if {![file exists $mag]} { error "no $mag: run flow/layout.tcl first" }
    cd [file join $root build layout]
    load tah
    cd $root
    lassign [deskim_drc_report tah $rpt] style total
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
