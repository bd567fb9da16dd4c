# Deskim flow: the kit, checked by name. Sourced by the Magic scripts of flow/
# (layout.tcl, drc_magic.tcl, extract.tcl, extract_lvs.tcl) after Magic has read its
# rcfile: the kit is $env(PDK) (set by the Makefile), sky130A when unset, and Magic's
# technology must carry that name. Without the kit's rcfile Magic falls back to its
# built-in tech `minimum`, where the project's layers do not exist.
proc deskim_kit {} {
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} { return $::env(PDK) }
    return sky130A
}
proc deskim_check_tech {} {
    set want [deskim_kit]
    set have [tech name]
    if {$have ne $want} {
        error "Magic runs tech '$have', not the kit $want (is \$PDK_ROOT/$want/libs.tech/magic/$want.magicrc the -rcfile?)"
    }
    return $have
}
