# Deskim flow: build every point of the primitive sweep (spec/primitives.tcl) in one
# Magic run (called by flow/primitives.tcl). Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/primitives_magic.tcl
# Optional: env DESKIM_POINTS = cell names to build (default: every point).
# Per point, one cell <primitive>_<point> drawn by the proc with the point's
# arguments, its pins made with deskim::pin from the returned lead dict, and in
# build/primitives/<cell>/:
#   <cell>.mag, <cell>.gds     the layout
#   <cell>.spice               the schematic from the same arguments
#   magic.rpt                  Magic DRC in drc(full) (the format of flow/drc_magic.tcl,
#                              read by checks/signoff.tcl magic_drc; style read back from Magic)
#   <cell>.ext, <cell>_lvs.spice  extract all; ext2spice lvs; ext2spice
# A point whose build fails prints "primitives_magic: <cell>: ERROR ..." and leaves
# its remaining files missing (its gates then read ERROR). Exit status 1 when any
# point failed.

set root [pwd]
set status 0
if {[catch {
    if {![file exists [file join $root spec primitives.tcl]]} { error "run from the repository root" }
    source [file join $root tech rules.tcl]
    foreach f {base mos guard switch mimcap ringmos} {
        source [file join $root primitives $f.tcl]
    }
    source [file join $root spec primitives.tcl]
    source [file join $root flow drc_report.tcl]
} err]} {
    puts stderr "primitives_magic: ERROR: $err"
    exit 2
}

# ports of each primitive, in Magic port order = the schematic's .subckt order
set ports {unitswitch {in out clk clkb vss} guardring {d g s b}}

proc write_drc_report {cell rpt} {
    return [lindex [deskim_drc_report $cell $rpt] 1]
}

set want {}
if {[info exists ::env(DESKIM_POINTS)]} { set want $::env(DESKIM_POINTS) }
set cells {}
foreach row $deskim::sweep::points {
    set cell [deskim::sweep::cell $row]
    if {[llength $want] > 0 && $cell ni $want} continue
    lappend cells $cell $row
}

# Two passes. With magic 8.3, extraction after `drc style drc(full)` or after
# `gds write` in the same run gives an empty subcircuit for NMOS cells (seen on
# the unit switch), so every point is drawn, saved and extracted first, and only
# then written to GDS and checked by DRC.
set built {}
foreach {cell row} $cells {
    lassign $row prim point args
    set dir [file join $root build primitives $cell]
    file mkdir $dir
    foreach f [list $cell.mag $cell.gds $cell.spice magic.rpt $cell.ext ${cell}_lvs.spice] {
        file delete -force [file join $dir $f]
    }
    if {[catch {
        cd $root
        load $cell -silent
        box -1000um -1000um 1000um 1000um
        erase *
        erase labels
        switch -- $prim {
            unitswitch {
                set r [deskim::unitswitch {*}$args]
                set sch [deskim::unitswitch_netlist $cell {*}$args]
            }
            guardring {
                set r [deskim::ringmos {*}$args]
                set sch [deskim::ringmos_netlist $cell {*}$args]
            }
            default { error "unknown primitive $prim" }
        }
        set i 1
        foreach n [dict get $ports $prim] {
            lassign [dict get $r lead $n] layer rr
            deskim::pin $n $layer $rr $i
            incr i
        }
        cd $dir
        save $cell
        set f [open $cell.spice w]
        puts $f "* schematic of $cell from the sweep arguments: $prim $args"
        puts $f $sch
        close $f
        select top cell
        extract path $dir
        extract all
        ext2spice lvs
        ext2spice -o [file join $dir ${cell}_lvs.spice]
        cd $root
        lappend built $cell
        puts "primitives_magic: $cell: built and extracted, bbox [lmap v [dict get $r bbox] {format %.3f $v}]"
    } err opts]} {
        cd $root
        puts "primitives_magic: $cell: ERROR $err ([dict get $opts -errorcode])"
        set status 1
    }
}
foreach {cell row} $cells {
    if {$cell ni $built} continue
    set dir [file join $root build primitives $cell]
    if {[catch {
        load $cell
        cd $dir
        gds write $cell.gds
        set total [write_drc_report $cell [file join $dir magic.rpt]]
        cd $root
        puts "primitives_magic: $cell: GDS written, Magic DRC total $total"
    } err opts]} {
        cd $root
        puts "primitives_magic: $cell: ERROR $err ([dict get $opts -errorcode])"
        set status 1
    }
}
if {$status} { exit 1 }
quit -noprompt
