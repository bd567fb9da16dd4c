# Deskim flow: Magic extraction of `tah` for LVS (called by flow/lvs.sh).
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/extract_lvs.tcl
# extract all; ext2spice lvs; ext2spice -> build/lvs/tah_lvs.spice
# (.ext files in build/lvs).  Ports come out in Magic port order:
# in out clk vdd vss. The old .ext files and netlist are deleted first, and Magic
# must run the kit's tech (flow/kit.tcl); on an error no netlist is left behind.

set root [pwd]
set out  [file join $root build lvs]
file mkdir $out
foreach f [glob -nocomplain -directory $out *.ext tah_lvs.spice] { file delete $f }
set status 0
if {[catch {
    source [file join $root flow kit.tcl]
    deskim_check_tech
    set mag [file join $root build layout tah.mag]
    if {![file exists $mag]} { error "no $mag: run flow/layout.tcl first" }
    cd [file join $root build layout]
    load tah
    cd $out
    select top cell
    extract path $out
    extract all
    ext2spice lvs
    ext2spice -o [file join $out tah_lvs.spice]
    cd $root
} err opts]} {
    cd $root
    file delete -force [file join $out tah_lvs.spice]
    puts stderr "flow/extract_lvs.tcl: ERROR: $err\n[dict get $opts -errorinfo]"
    set status 1
}
if {$status} { exit 1 }
quit -noprompt
