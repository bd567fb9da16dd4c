# Deskim flow: build the Magic layout of `tah`.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/layout.tcl
# Writes build/layout/tah.mag and build/layout/tah.gds (nothing else).

set root [pwd]
if {![file exists [file join $root cells tah_params.tcl]]} {
    puts stderr "flow/layout.tcl: run from the repository root"
    quit -noprompt
}
file mkdir [file join $root build layout]
source [file join $root cells tah_params.tcl]
source [file join $root cells tah_layout.tcl]

set status 0
if {[catch {
    # start from an empty cell whatever is on Magic's search path
    load tah -silent
    box -1000um -1000um 1000um 1000um
    erase *
    erase labels
    set geo [deskim::tah_layout -params $tah_params]
    select top cell
    puts "tah: bbox (um) [lmap v [dict get $geo bbox] {format %.3f $v}]"
    # save from inside build/layout so the cell (and GDS structure) is
    # named plain "tah"
    cd [file join $root build layout]
    save tah
    gds write tah.gds
    cd $root
    puts "tah: wrote build/layout/tah.mag and build/layout/tah.gds"
} err opts]} {
    puts stderr "flow/layout.tcl: ERROR: $err ([dict get $opts -errorcode])\n[dict get $opts -errorinfo]"
    set status 1
}
if {$status} { exit 1 }
quit -noprompt
