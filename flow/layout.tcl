# Deskim flow: build the Magic layout of `tah`.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/layout.tcl
# Writes build/layout/tah.mag and build/layout/tah.gds (nothing else), and only when
# the whole layout was drawn in the kit's technology: the old pair is deleted first,
# Magic's `tech name` must be the kit's (flow/kit.tcl: $PDK, default sky130A), the cell
# is saved into build/layout/tmp and the two files are moved into build/layout last.
# On any error neither file is left behind and the exit status is 1.

set root [pwd]
if {![file exists [file join $root cells tah_params.tcl]]} {
    puts stderr "flow/layout.tcl: run from the repository root"
    exit 1
}
set dir [file join $root build layout]
set tmp [file join $dir tmp]
file mkdir $dir
file delete -force [file join $dir tah.mag] [file join $dir tah.gds] $tmp

set status 0
if {[catch {
    source [file join $root flow kit.tcl]
    deskim_check_tech
    source [file join $root cells tah_params.tcl]
    source [file join $root cells tah_layout.tcl]
    # start from an empty cell whatever is on Magic's search path
    load tah -silent
    box -1000um -1000um 1000um 1000um
    erase *
    erase labels
    set geo [deskim::tah_layout -params $tah_params]
    select top cell
    puts "tah: bbox (um) [lmap v [dict get $geo bbox] {format %.3f $v}]"
    # save from inside build/layout/tmp so the cell (and GDS structure) is
    # named plain "tah"; then move both files into build/layout
    file mkdir $tmp
    cd $tmp
    save tah
    gds write tah.gds
    cd $root
    foreach f {tah.mag tah.gds} {
        if {![file exists [file join $tmp $f]] || [file size [file join $tmp $f]] == 0} {
            error "Magic wrote no $f"
        }
    }
    foreach f {tah.mag tah.gds} { file rename -force [file join $tmp $f] [file join $dir $f] }
    file delete -force $tmp
    puts "tah: wrote build/layout/tah.mag and build/layout/tah.gds (tech [tech name])"
} err opts]} {
    cd $root
    file delete -force [file join $dir tah.mag] [file join $dir tah.gds] $tmp
    puts stderr "flow/layout.tcl: ERROR: $err ([dict get $opts -errorcode])\n[dict get $opts -errorinfo]"
    set status 1
}
if {$status} { exit 1 }
quit -noprompt
